* lsa10 input-referred supply rejection at 100 kHz
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include modes.inc

vsup vsupply 0 dc {vdd} ac 1
iload 0 sensep dc 0

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
ac dec 10 1k 10meg
meas ac supply_gain find vm(out) at=100k
let psrr_db = 20*log10(10/supply_gain)
print psrr_db
.endc
.end
