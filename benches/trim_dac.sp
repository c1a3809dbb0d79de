* lsa10_trim string DAC: tp - tn at every signed code from -63 to +63
vsup vdd 0 {vdd}
ven en 0 {vdd}
vsource source 0 0.1
rsource source vref 10

* the nulling pair's gates
ctp tp 0 50f
ctn tn 0 50f

* The index runs the signed code from -63 to +63 with one zero: raw codes 127 down to 65, then
* 0 up to 63, sign in bit 6.
vindex index 0 0
bcode code 0 v = v(index) < 62.5 ? 127 - v(index) : v(index) - 63
btrim6 trim6 0 v = {vdd}*(floor(v(code)/64 + 1e-6) - 2*floor(v(code)/128 + 1e-6))
btrim5 trim5 0 v = {vdd}*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
btrim4 trim4 0 v = {vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
btrim3 trim3 0 v = {vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
btrim2 trim2 0 v = {vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
btrim1 trim1 0 v = {vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
btrim0 trim0 0 v = {vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))

xdut vref tp tn vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10_trim

.control
* A step is 1.56 mV, read to a thousandth of that.
* The extraction leaves every rppd body as a net held only by capacitors, and each code change
* then fell back to gmin stepping (ten minutes a corner). 1 Tohm from every node to ground holds
* them; it draws 0.1 pA at 0.1 V against the string's 1 uA.
option reltol=1e-6 rshunt=1e12
dc vindex 0 126 1
let signed = v(index) - 63
let difference = v(tp) - v(tn)
let supply = v(source)

echo "code tp_tn_v source_v" > trim_dac.txt
let point = 0
while point < 127
  let code = signed[point]
  let value = difference[point]
  let level = supply[point]
  echo "$&code $&value $&level" >> trim_dac.txt
  let point = point + 1
end
.endc
.end
