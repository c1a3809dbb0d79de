* lsa10 dc transfer: gain, offset and headroom margins
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include modes.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0

* The top is built from the blocks, as in lsa10, because signoff renames a probe into the
* extracted amplifier only where this deck instantiates it.
xbias ibias vbp vbn vdd 0 en lsa10_bias
xamp inp inn out vbp vbn vdd 0 n1 n1d en tp tn lsa10_amp
xtrim vref tp tn vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10_trim
xcmsw n1 out vbp cmb cmo cmbp vdd 0 lsa10_cmsw
xrnet sensep 0 vref out inp inn 0 tap21 tap10 lsa10_rnet

.control
set wr_singlescale
set wr_vecnames

* margins at idle
op
let v_ps = v(xamp.xs1.ps)
let v_n1 = v(n1)
let v_s2 = v(xamp.xs2.s2)
print v_ps v_n1 v_s2 > margins.txt

* 0 to 70 mV shunt voltage
dc iload 0 3.5 0.05
let shunt = v(sensep)
let vout = v(out)
let vrefv = v(vref)
wrdata dc.txt shunt vout vrefv
.endc
.end
