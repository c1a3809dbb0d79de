* lsa10: low-side current-sense front end
.subckt lsa10 sensep sensen vref ibias out vdd vss
xbias ibias vbp vbn vdd vss lsa10_bias
xamp inp inn out vbp vbn vdd vss lsa10_amp
xrnet sensep sensen vref out inp inn vss lsa10_rnet
.ends lsa10
