* a stage with multi-finger devices, for the finger-split tests
.subckt stage inp inn n1 n1d vbp vdd vss
XM0 ps vbp vdd vdd sg13_lv_pmos w=100u l=2u ng=10 m=1
XM1 n1d inn ps vdd sg13_lv_pmos w=140u l=1.5u ng=20 m=1
XM3 n1d n1d vss vss sg13_lv_nmos w=86.4u l=4u ng=18 m=1
.ends
