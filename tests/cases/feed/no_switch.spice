* feed test netlist: the resistor on sensep ends on a net with no switch
.subckt top sensep pa inp vref g vss
XR1 pa sensep vss rppd l=19u w=2u
XR2 vref pa vss rppd l=19u w=2u
XM1 vref g inp vss sg13_lv_nmos w=5u l=0.13u
.ends
