* lsa10 standby: the front end's own supply current and its output with en low
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include standby.inc

* supply ramp from 0 V, en held low through 1 kOhm
vsup vsupply 0 pwl(0 0 10u {vdd})
iload 0 sensep dc 0
ren en 0 1k

* trim code 0
vmagnitude magnitude 0 0
vsign sign 0 0

* The bench current enters at ibias, so the front end's own current is the one at its vdd pin.
vpin vdd vdd_pin 0
xdut sensep 0 vref ibias out vdd_pin 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
save i(vpin) v(out) v(ibias)
tran 10n 50u
meas tran pin_avg avg i(vpin) from=30u to=50u
meas tran out_avg avg v(out) from=30u to=50u
let pdown_ua = abs(pin_avg)*1e6
let pdown_out_mv = abs(out_avg)*1e3
print pdown_ua pdown_out_mv
.endc
.end
