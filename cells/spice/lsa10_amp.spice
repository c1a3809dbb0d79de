* lsa10_amp: three-stage NMCF amplifier
.subckt lsa10_amp inp inn out vbp vbn vdd vss
xs1 inp inn n1 n1d vbp vdd vss lsa10_stage1
xs2 n1 n1d n2 vbn vdd vss lsa10_stage2
xout n1 n2 out vdd vss lsa10_output

* Miller capacitors, bottom plates on out so that their substrate parasitic sits on a driven node.
* Cm1 = 3.60 pF and Cm2 = 1.30 pF from sizing/nmcf_record.toml, at 1.5 fF/um2 and 40 aF/um of edge.
XCM1 n1 out cap_cmim w=48.9e-6 l=48.9e-6 m=1
XCM2 n2 out cap_cmim w=29.4e-6 l=29.4e-6 m=1

.ends lsa10_amp
