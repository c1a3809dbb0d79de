* lsa10 offset trim: input-referred offset at every signed code, both zeros included
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include trimcode.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0

* The trim bits follow a swept index (trimcode.inc), so that one dc sweep
* steps through every code from the solution of the one before; a fresh operating point for each
* code took minutes, because the off units' stacks float. The index runs the signed code from -63
* through -0 and +0 to +63 (raw codes 127 down to 64, then 0 up to 63), so that no step turns
* every unit off at once: after such a step (+63 to -0) the schematic at ss_cold came out 89 uV
* off at the input, a solution that depended on the code before.
vindex index 0 0
bcode code 0 v = v(index) < 63.5 ? 127 - v(index) : v(index) - 64

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
* The offset is a difference of two outputs of up to 0.7 V, read to a small part of a 50 uV step.
* At reltol 1e-4 a few codes came out up to 5 uV off at the input.
* The off units' sources float on leakage, and each code change fell back to gmin stepping that
* took up to half a minute; 1 Tohm from every node to ground (1 pA at 1 V, against an LSB of
* nanoamperes) lets Newton start from the code before. It moved out by under 1 uV at tt, a tenth
* of that at the input.
option reltol=1e-6 rshunt=1e12

* every signed code at 5 mV and 60 mV (0.25 A and 3 A)
dc vindex 0 127 1 iload 0.25 3 2.75
let low_out = v(out)[0,127]
let high_out = v(out)[128,255]
let low_in = v(sensep)[0,127]
let high_in = v(sensep)[128,255]
let reference = v(vref)[0,127]
let codes = v(code)[0,127]
let slope = (high_out - low_out)/(high_in - low_in)
let offset = (low_out - slope*low_in - reference)/slope*1e3

* offset from the line through both points, referred to the input
echo "sign magnitude offset_mv" > trim.txt
let point = 0
while point < 128
  let sign = floor(codes[point]/64 + 1e-6)
  let magnitude = floor(codes[point] + 1e-6) - 64*sign
  let value = offset[point]
  echo "$&sign $&magnitude $&value" >> trim.txt
  let point = point + 1
end
.endc
.end
