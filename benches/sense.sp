* lsa10 sensing after supply start-up: the 3 A load step through the shunt
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc

* supply ramp from 0 V, then 0 to 3 A and back with 50 ns edges
vsup vsupply 0 pwl(0 0 10u {vdd})
iload 0 sensep pwl(0 0 40u 0 40.05u 3 50u 3 50.05u 0)

xdut sensep 0 vref ibias out vdd 0 lsa10

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sensep) v(vdd)
tran 5n 58u uic
let vout = v(out)
let shunt = v(sensep)
let supply = v(vdd)
wrdata sense.txt vout shunt supply
.endc
.end
