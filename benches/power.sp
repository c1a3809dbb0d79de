* lsa10 supply power at idle, bench bias current included
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include modes.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
save i(vsup) v(vsupply)
tran 10n 20u
let psupply = -i(vsup)*v(vsupply)
meas tran psupply_avg avg psupply from=10u to=20u
let power_mw = psupply_avg*1e3
print power_mw
.endc
.end
