* lsa10 input-referred noise from 10 Hz to 10 MHz, resistor network included
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include modes.inc

vsup vsupply 0 {vdd}
rsup vsupply vdd 0.1
ibench vdd ibias 10u
ribench vdd ibias 10meg
vrefsrc vrefs 0 0.1
rref vrefs vref 10
cadc out 0 5p

* The load current source carries no ac current, so sensep follows vsig exactly.
iload 0 sensep dc 0
rshunt sensep shunt_l 20m
lshunt shunt_l shunt_v 1n
vsig shunt_v 0 dc 0 ac 1

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsig dec 20 10 10meg
setplot noise1
wrdata noise_sweep.txt inoise_spectrum
let en_1khz_nv = inoise_spectrum[40]*1e9
print en_1khz_nv
.endc
.end
