* lsa10 input-referred noise at 100 kHz, resistor network included, at trim codes 0, +63 and -63
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include modes.inc

vsup vsupply 0 {vdd}
rsup vsupply vdd 0.1
ibench vdd ibias 10u
ribench vdd ibias 10meg
vrefsrc vrefs 0 0.1
rref vrefs vref 10
cadc out 0 5p

* The load current source carries no ac current, so sensep follows vsig exactly.
iload 0 sensep dc 0
rshunt sensep shunt_l 20m
lshunt shunt_l shunt_v 1n
vsig shunt_v 0 dc 0 ac 1

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
op
let supply = v(vsupply)
set high = $&supply

* code 0, then +63 (trim0 to trim5 high), then -63 (trim6 high too)
foreach code 0 63 127
  if $code = 63
    alter vtrim5 dc = $high
    alter vtrim4 dc = $high
    alter vtrim3 dc = $high
    alter vtrim2 dc = $high
    alter vtrim1 dc = $high
    alter vtrim0 dc = $high
  end
  if $code = 127
    alter vtrim6 dc = $high
  end
  noise v(out) vsig lin 1 100k 100k
  let en_nv = inoise_spectrum*1e9
  print en_nv
end
.endc
.end
