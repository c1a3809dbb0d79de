* lsa10 on-resistance of the Kelvin switches and of Cm1b's three switches at their operating voltages
.include fixture.inc

vsup vsupply 0 {vdd}
ven en 0 {vdd}

* Cm1b's switches, with n1 and out held by sources and the replica on its own bias
vn1 n1 0 0.35
vout out 0 0.4
vcmb cmb 0 {vdd}
vcmo cmo 0 0
vcmbp cmbp 0 0
xbias ibias vbp vbn vdd 0 en lsa10_bias
xcmsw n1 out vbp cmb cmo cmbp vdd 0 lsa10_cmsw
itest 0 xcmsw.cb dc 0

* the network with its output at vref + gain x shunt voltage, as the loop holds it
vsensep sensep 0 0
vgain gain 0 10
eout nout 0 value={0.1 + v(gain)*v(sensep)}
vtap21 tap21 0 0
vtap10 tap10 0 0
xrnet sensep 0 vref nout inp inn 0 tap21 tap10 lsa10_rnet
itapp 0 inp dc 0
itapn 0 inn dc 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vsupply)
set high = $&supply

* Each switch carries +1 uA and -1 uA (10 uA for the Kelvin taps) in turn, so offsets cancel.
* The files end in the sign of the current.
* cmb: cb to n1 over n1's range. One switch is always on, so that cb never floats.
foreach sign 1 -1
  let current = $sign*1e-6
  set current = $&current
  alter itest dc = $current
  dc vn1 0.2 0.5 0.025
  let node = v(n1)
  let plate = v(xcmsw.cb)
  wrdata sw_cmb_{$sign}.txt node plate
end

* cmo: cb to out over the output range
alter vcmo dc = $high
alter vcmb dc = 0
foreach sign 1 -1
  let current = $sign*1e-6
  set current = $&current
  alter itest dc = $current
  dc vout 0 0.8 0.05
  let node = v(out)
  let plate = v(xcmsw.cb)
  wrdata sw_cmo_{$sign}.txt node plate
end

* cmbp: cb to the replica of n1
alter vcmbp dc = $high
alter vcmo dc = 0
foreach sign 1 -1
  let current = $sign*1e-6
  set current = $&current
  alter itest dc = $current
  dc vout 0.1 0.7 0.3
  let node = v(xcmsw.rep)
  let plate = v(xcmsw.cb)
  wrdata sw_cmbp_{$sign}.txt node plate
end
alter itest dc = 0

* Kelvin switches at gain 10 over 0 to 70 mV, then at gain 21 over 0 to 33.5 mV
alter vtap10 dc = $high
foreach sign 1 -1
  let current = $sign*10e-6
  set current = $&current
  alter itapp dc = $current
  alter itapn dc = $current
  dc vsensep 0 0.07 0.005
  let inp = v(inp)
  let tapp = v(xrnet.pb)
  let inn = v(inn)
  let tapn = v(xrnet.nb)
  wrdata kelvin_tap10_{$sign}.txt inp tapp inn tapn
end
alter vtap10 dc = 0
alter vtap21 dc = $high
alter vgain dc = 21
foreach sign 1 -1
  let current = $sign*10e-6
  set current = $&current
  alter itapp dc = $current
  alter itapn dc = $current
  dc vsensep 0 0.0335 0.0025
  let inp = v(inp)
  let tapp = v(xrnet.pa)
  let inn = v(inn)
  let tapn = v(xrnet.na)
  wrdata kelvin_tap21_{$sign}.txt inp tapp inn tapn
end
.endc
.end
