* lsa10 settling of the 0.6 V output step at gain 21, rising and falling
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include gain21.inc

vsup vsupply 0 {vdd}
* 0 to 1.43 A and back (0 to 28.6 mV), 50 ns edges
iload 0 sensep pwl(0 0 4u 0 4.05u 1.43 11u 1.43 11.05u 0)

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 2n 18u
let vout = v(out)
wrdata step21.txt vout
.endc
.end
