* lsa10 wake-up: en rising at idle and at 60 mV, output settling to 0.1 % of full scale
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include standby.inc

* supply up by 10 us; en rises at 20 us with a 1 ns edge behind 1 kOhm, as a cell's output would
vsup vsupply 0 pwl(0 0 10u {vdd})
iload 0 sensep dc 0
ven en_drive 0 pwl(0 0 20u 0 20.001u {vdd})
ren en_drive en 1k

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
set wr_singlescale
set wr_vecnames
save v(out)
foreach load 0 3
  alter iload dc = $load
  tran 5n 40u
  let vout = v(out)
  wrdata wake_{$load}.txt vout
end
.endc
.end
