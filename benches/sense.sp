* lsa10 sensing after supply start-up: the 3 A load step through the shunt
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc

* The controls follow the supply ramp as the controller's outputs would: en high, gain 10, code 0.
ren vdd en 1k
rtap21 tap21 0 1k
rtap10 vdd tap10 1k
rcmb vdd cmb 1k
rcmo cmo 0 1k
rcmbp cmbp 0 1k
rtrim6 trim6 0 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* supply ramp from 0 V, then 0 to 3 A and back with 50 ns edges
vsup vsupply 0 pwl(0 0 10u {vdd})
iload 0 sensep pwl(0 0 40u 0 40.05u 3 50u 3 50.05u 0)

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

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
