* lsa10 dc transfer at gain 21: gain and offset
.include ../cells/spice/lsa10_amp.spice
.include fixture.inc
.include gain21.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc 0

* the blocks of lsa10, as in the dc testbench
xbias ibias vbp vbn vdd 0 en lsa10_bias
xamp inp inn out vbp vbn vdd 0 n1 n1d en tp tn lsa10_amp
xtrim vref tp tn vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10_trim
xcmsw n1 out vbp cmb cmo cmbp vdd 0 lsa10_cmsw
xrnet sensep 0 vref out inp inn 0 tap21 tap10 lsa10_rnet

.control
set wr_singlescale
set wr_vecnames

* 0 to 35 mV shunt voltage
dc iload 0 1.75 0.025
let shunt = v(sensep)
let vout = v(out)
let vrefv = v(vref)
wrdata dc21.txt shunt vout vrefv
.endc
.end
