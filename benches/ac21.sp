* lsa10 closed-loop response at gain 21, at 0 mV and 28.6 mV
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include gain21.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0 ac 1

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
set wr_singlescale
set wr_vecnames

* 28.6 mV fills out to 0.7 V at gain 21
foreach load 0 1.43
  alter iload dc = $load
  ac dec 40 10 1g
  let h = v(out)/v(sensep)
  wrdata ac21_{$load}.txt h
end
.endc
.end
