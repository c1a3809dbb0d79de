* feed test netlist: cut short before .ends
.subckt top sensep pa inp vref g vss
XR1 pa sensep vss rppd l=19u w=2u
