* lsa10_amp: three-stage NMCF amplifier
.subckt lsa10_amp inp inn out vbp vbn vdd vss n1 n1d en tp tn
xs1 inp inn n1 n1d vbp vdd vss tp tn lsa10_stage1
xs2 n1 n1d n2 vbn vdd vss lsa10_stage2
xout n1 n2 out vdd vss en lsa10_output

* Miller capacitors, bottom plates on out so that their substrate parasitic sits on a driven node.
* Cm1a = 1.85 pF (sizing/nmcf_split.toml) and Cm2 = 1.30 pF (sizing/nmcf_record.toml), at 1.5 fF/um2 and 40 aF/um of edge.
* Cm1b, the rest of the gain-10 Cm1, sits in lsa10_cmsw.
XCM1A n1 out cap_cmim w=35.07e-6 l=35.07e-6 m=1
XCM2 n2 out cap_cmim w=29.4e-6 l=29.4e-6 m=1

.ends lsa10_amp
