* lsa10_rnet gain ratios read through the Kelvin switches
* Each string has its sense end at 0 V and its far end at 0.1 V and then 0.7 V, the span of out in
* the front end, and its tap is read through the switch that is on, with no current drawn. The post
* script takes R2/R1 from the changes between the two points. The on switch's gate current (a few nA
* at ff) shifts the tap by a nearly constant amount, which the front end sees as offset, and driving
* the far end keeps that out of the ratio: driving sensep instead leaves only 1/(G + 1) of the
* change across R1 and reads the gate current's slope G times larger than the gain does.

vsup vsupply 0 {vdd}
vsensep sensep 0 0
vsensen sensen 0 0
vvref vref 0 0.1
vout out 0 0.1
vtap21 tap21 0 0
vtap10 tap10 0 0
xdut sensep sensen vref out inp inn 0 tap21 tap10 lsa10_rnet

.control
set wr_singlescale
set wr_vecnames
option vntol=1e-12 abstol=1e-15
op
let supply = v(vsupply)
set high = $&supply

* gain 10, then gain 21: each string's far end over out's span
foreach gain 10 21
  if $gain = 10
    alter vtap21 dc = 0
    alter vtap10 dc = $high
  else
    alter vtap10 dc = 0
    alter vtap21 dc = $high
  end
  dc vvref 0.1 0.7 0.6
  let near = v(sensep)
  let far = v(vref)
  let tap = v(inp)
  wrdata ratio_p{$gain}.txt near far tap
  dc vout 0.1 0.7 0.6
  let near = v(sensen)
  let far = v(out)
  let tap = v(inn)
  wrdata ratio_n{$gain}.txt near far tap
end
.endc
.end
