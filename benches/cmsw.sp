* lsa10_cmsw on-resistance of cmb, cmo and cmbp at the voltages where each conducts
.include ../build/netlist/lsa10_bias.spice
.include fixture.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0
ven en 0 {vdd}

* n1 and out held by sources, vbp from the schematic bias block on the bench current
vn1 n1 0 0.35
vout out 0 0.4
vcmb cmb 0 {vdd}
vcmo cmo 0 0
vcmbp cmbp 0 0
xbias ibias vbp vbn vdd 0 en lsa10_bias
xcmsw n1 out vbp cmb cmo cmbp vdd 0 lsa10_cmsw
itest 0 xcmsw.cb dc 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vsupply)
set high = $&supply

* Each switch carries +1 uA and -1 uA in turn, so offsets cancel. The files end in the sign.
* cmb: cb to n1 around n1's idle voltage at every corner
foreach sign 1 -1
  let current = $sign*1e-6
  set current = $&current
  alter itest dc = $current
  dc vn1 0.25 0.5 0.025
  let node = v(n1)
  let plate = v(xcmsw.cb)
  wrdata sw_cmb_{$sign}.txt node plate
end

* cmo: cb to out over the output range, cmb opened first
alter vcmb dc = 0
alter vcmo dc = $high
foreach sign 1 -1
  let current = $sign*1e-6
  set current = $&current
  alter itest dc = $current
  dc vout 0.1 0.7 0.05
  let node = v(out)
  let plate = v(xcmsw.cb)
  wrdata sw_cmo_{$sign}.txt node plate
end

* cmbp: cb to the replica of n1, which out does not move
alter vcmo dc = 0
alter vcmbp dc = $high
foreach sign 1 -1
  let current = $sign*1e-6
  set current = $&current
  alter itest dc = $current
  dc vout 0.1 0.7 0.3
  let node = v(xcmsw.rep)
  let plate = v(xcmsw.cb)
  wrdata sw_cmbp_{$sign}.txt node plate
end
.endc
.end
