* lsa10 offset trim range: input-referred offset at +0, +63 and -63, the short bench of the trim range
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include trimcode.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0

* The trim bits follow the code that a swept index picks (trimcode.inc): index 0, 1 and 2 give
* code 0 (+0), 63 (+63) and 127 (-63).
vindex index 0 0
bcode code 0 v = 63*v(index) + floor(v(index)/2 + 1e-6)

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
* As in the trim bench: the offset is a difference of two outputs of up to 0.7 V, and the shunt
* lets each code start from the one before.
option reltol=1e-6 rshunt=1e12

* codes +0, +63 and -63 at 5 mV, then again at 60 mV (0.25 A and 3 A). Two sweeps, each from
* its own operating point at +0, so that no step turns every unit off at once (see the trim bench).
alter iload dc = 0.25
dc vindex 0 2 1
set first = $curplot
let low_out = v(out)
let low_in = v(sensep)
let reference = v(vref)
let codes = v(code)
alter iload dc = 3
dc vindex 0 2 1
let high_out = v(out)
let high_in = v(sensep)
let low_out = {$first}.low_out
let low_in = {$first}.low_in
let reference = {$first}.reference
let codes = {$first}.codes
let slope = (high_out - low_out)/(high_in - low_in)
let offset = (low_out - slope*low_in - reference)/slope*1e3

* offset from the line through both points, referred to the input
echo "sign magnitude offset_mv" > trim_ends.txt
let point = 0
while point < 3
  let sign = floor(codes[point]/64 + 1e-6)
  let magnitude = floor(codes[point] + 1e-6) - 64*sign
  let value = offset[point]
  echo "$&sign $&magnitude $&value" >> trim_ends.txt
  let point = point + 1
end
.endc
.end
