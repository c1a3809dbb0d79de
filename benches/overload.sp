* lsa10 recovery from overload at both rails
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include modes.inc

vsup vsupply 0 {vdd}
* 30 mV, up to 120 mV (out clips at vdd) for 5 us, back to 30 mV,
* then down to -30 mV (out clips at ground) for 5 us and back, 50 ns edges
iload 0 sensep pwl(0 1.5 4u 1.5 4.05u 6 9.05u 6 9.1u 1.5 16u 1.5 16.05u -1.5 21.05u -1.5 21.1u 1.5 28u 1.5)

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sensep)
tran 2n 28u
let vout = v(out)
let shunt = v(sensep)
wrdata overload.txt vout shunt
.endc
.end
