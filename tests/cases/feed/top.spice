* feed test netlist: sensep on R1, whose far end pa carries a switch
.subckt top sensep pa inp vref g vss
XR1 pa sensep vss rppd l=19u w=2u
XR2 vref pa vss rppd
+ l=19u w=2u
XD vss vss vss rppd l=19u w=2u
XM1 pa g inp vss sg13_lv_nmos w=5u l=0.13u
.ends
