* lsa10 trim drift: the full-scale trim at the corner's temperature and at 27 C in one deck
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include trimcode.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0

* index 0, 1 and 2 give code 0 (+0), 63 (+63) and 127 (-63), as in the trim_ends bench
vindex index 0 0
bcode code 0 v = 63*v(index) + floor(v(index)/2 + 1e-6)

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
option reltol=1e-6 rshunt=1e12
echo "run sign magnitude offset_mv" > trim_drift.txt

* run 0 at the corner's own temperature, run 1 at 27 C; each from 5 mV to 60 mV
foreach run 0 1
  if $run = 1
    option temp=27
  end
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
  let point = 0
  while point < 3
    let sign = floor(codes[point]/64 + 1e-6)
    let magnitude = floor(codes[point] + 1e-6) - 64*sign
    let value = offset[point]
    echo "$run $&sign $&magnitude $&value" >> trim_drift.txt
    let point = point + 1
  end
end
.endc
.end
