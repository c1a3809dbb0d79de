* lsa10_stage1 alone: the nulling pair's current into n1 over gm1 against tp - tn, at -40, 27 and 125 C
.include ../build/netlist/lsa10_bias.spice
.include ../build/netlist/lsa10_stage1.spice

vsup vdd 0 {vdd}
ibench vdd ibias 10u
ribench vdd ibias 10meg
ven en 0 {vdd}
xbias ibias vbp vbn vdd 0 en lsa10_bias

* Main pair at the middle of its input range. n1 is held at n1d's voltage, as stage 2 holds it,
* and the current that the holding source takes is the stage's output current.
vinn inn 0 0.03
vinp inp 0 0.03
vtn tn 0 0
vtp tp 0 0
xs1 inp inn n1 n1d vbp vdd 0 tp tn lsa10_stage1
ehold hold 0 n1d 0 1
vhold hold n1 0

.control
echo "temp_c vid_mv ratio" > nulling_pair.txt
foreach celsius -40 27 125
  option temp=$celsius

* gm1 from a 0.1 mV step at inp
  op
  let base = i(vhold)
  set base = $&base
  alter vinp dc = 0.0301
  op
  let gm1 = abs(i(vhold) - $base)/1e-4
  set gm1 = $&gm1
  alter vinp dc = 0.03

* tp raised from 0 to 98 mV with tn at the foot, then tn raised with tp there
  dc vtp 0 0.0985 0.0015
  let rise = abs(i(vhold) - $base)/$gm1
  let vid = v(tp)
  let count = length(vid)
  let point = 1
  while point < count
    let ratio = rise[point]/(vid[point]/33)
    let millivolts = vid[point]*1e3
    echo "$celsius $&millivolts $&ratio" >> nulling_pair.txt
    let point = point + 1
  end
  let full_scale_ratio = rise[count - 1]/(vid[count - 1]/33)
  print full_scale_ratio
  dc vtn 0 0.0985 0.0015
  let fall = abs(i(vhold) - $base)/$gm1
  let vid = v(tn)
  let count = length(vid)
  let reverse_ratio = fall[count - 1]/(vid[count - 1]/33)
  print reverse_ratio
end
.endc
.end
