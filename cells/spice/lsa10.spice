* lsa10: low-side current-sense front end
.subckt lsa10 sensep sensen vref ibias out vdd vss en tap21 tap10 cmb cmo cmbp
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
xbias ibias vbp vbn vdd vss en lsa10_bias
xamp inp inn out vbp vbn vdd vss n1 n1d en tp tn lsa10_amp
xrnet sensep sensen vref out inp inn vss tap21 tap10 lsa10_rnet
xtrim vref tp tn vdd vss en trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10_trim
xcmsw n1 out vbp cmb cmo cmbp vdd vss lsa10_cmsw
.ends lsa10
