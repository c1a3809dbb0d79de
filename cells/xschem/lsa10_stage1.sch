v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 stage 1: PMOS pair with n-wells on vdd, NMOS mirror load} 40 -760 0 0 0.3 0.3 {}
C {ipin.sym} 60 -680 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -650 0 0 {name=p2 lab=inn}
C {opin.sym} 60 -620 0 0 {name=p3 lab=n1}
C {opin.sym} 60 -590 0 0 {name=p4 lab=n1d}
C {ipin.sym} 60 -560 0 0 {name=p5 lab=vbp}
C {iopin.sym} 60 -530 0 0 {name=p6 lab=vdd}
C {iopin.sym} 60 -500 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -620 0 0 {name=M0 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -590 0 1 {name=l1 lab=ps}
C {lab_pin.sym} 440 -620 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 480 -650 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 480 -620 0 1 {name=l4 lab=vdd}
T {tail: ten 10 um fingers against MB3's one, 100 uA; gm1 sets the thermal noise} 520 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=M1 l=1.5u w=140u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -390 0 1 {name=l5 lab=n1d}
C {lab_pin.sym} 280 -420 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 -450 0 1 {name=l7 lab=ps}
C {lab_pin.sym} 320 -420 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 0 {name=M2 l=1.5u w=140u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -390 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 600 -420 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 640 -450 0 1 {name=l11 lab=ps}
C {lab_pin.sym} 640 -420 0 1 {name=l12 lab=vdd}
T {pair: twenty 7 um fingers, 210 um2 each for offset and flicker noise; moderate inversion at 50 uA.
L = 1.5 um keeps |Vt| up and, with the n-well on vdd, lifts ps for the drain margin above n1 at sf, 125 C} 680 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M3 l=4u w=86.4u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=n1d}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=n1d}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=M4 l=4u w=86.4u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -230 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 600 -200 0 0 {name=l18 lab=n1d}
C {lab_pin.sym} 640 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 640 -200 0 1 {name=l20 lab=vss}
T {mirror: eighteen 4.8 um fingers, 346 um2 each, gm3 about gm1 at 50 uA.
Sets n1 near 0.31 V: low enough for the pair's drain margin and for MN near saturation at idle,
high enough for the stage-2 pair and tail; 4.8 um fingers are the unit of MN} 680 -260 0 0 0.2 0.2 {}
