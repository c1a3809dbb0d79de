* lsa10 bench models shared by the testbenches (datasheet test copy)
rsup vsupply vdd 0.1
ibench vdd ibias 10u
ribench vdd ibias 10meg
vrefsrc vrefs 0 0.1
rref vrefs vref 10
rshunt sensep shunt_l 20m
lshunt shunt_l 0 1n
cadc out 0 5p
