v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 stage 1: PMOS pair with n-wells on vdd, NMOS mirror load, and the trim's nulling pair} 40 -860 0 0 0.3 0.3 {}
N 180 -720 1000 -720 {lab=vdd}
N 420 -670 420 -720 {lab=vdd}
N 820 -670 820 -720 {lab=vdd}
N 420 -640 450 -640 {lab=vdd}
N 450 -640 450 -720 {lab=vdd}
N 820 -640 850 -640 {lab=vdd}
N 850 -640 850 -720 {lab=vdd}
N 160 -640 380 -640 {lab=vbp}
N 360 -640 360 -690 {lab=vbp}
N 360 -690 760 -690 {lab=vbp}
N 760 -690 760 -640 {lab=vbp}
N 760 -640 780 -640 {lab=vbp}
N 420 -610 420 -570 {lab=ps}
N 320 -570 540 -570 {lab=ps}
N 320 -570 320 -530 {lab=ps}
N 540 -570 540 -530 {lab=ps}
N 820 -610 820 -570 {lab=psa}
N 760 -570 940 -570 {lab=psa}
N 760 -570 760 -530 {lab=psa}
N 940 -570 940 -530 {lab=psa}
N 200 -500 280 -500 {lab=inn}
N 500 -500 440 -500 {lab=inp}
N 440 -500 440 -440 {lab=inp}
N 440 -440 200 -440 {lab=inp}
N 680 -500 720 -500 {lab=tn}
N 860 -500 900 -500 {lab=tp}
N 320 -470 320 -330 {lab=n1d}
N 760 -470 760 -420 {lab=n1d}
N 760 -420 320 -420 {lab=n1d}
N 540 -470 540 -330 {lab=n1}
N 940 -470 940 -400 {lab=n1}
N 940 -400 540 -400 {lab=n1}
N 540 -380 600 -380 {lab=n1}
N 320 -390 240 -390 {lab=n1d}
N 280 -300 260 -300 {lab=n1d}
N 260 -300 260 -360 {lab=n1d}
N 260 -360 320 -360 {lab=n1d}
N 320 -360 480 -360 {lab=n1d}
N 480 -360 480 -300 {lab=n1d}
N 480 -300 500 -300 {lab=n1d}
N 320 -270 320 -230 {lab=vss}
N 540 -270 540 -230 {lab=vss}
N 320 -300 340 -300 {lab=vss}
N 340 -300 340 -230 {lab=vss}
N 540 -300 560 -300 {lab=vss}
N 560 -300 560 -230 {lab=vss}
N 180 -230 1000 -230 {lab=vss}
C {ipin.sym} 200 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} 200 -500 0 0 {name=p2 lab=inn}
C {opin.sym} 600 -380 0 0 {name=p3 lab=n1}
C {opin.sym} 240 -390 0 1 {name=p4 lab=n1d}
C {ipin.sym} 160 -640 0 0 {name=p5 lab=vbp}
C {iopin.sym} 180 -720 0 1 {name=p6 lab=vdd}
C {iopin.sym} 180 -230 0 1 {name=p7 lab=vss}
C {ipin.sym} 860 -500 0 0 {name=p8 lab=tp}
C {ipin.sym} 680 -500 0 0 {name=p9 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=M0 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail: ten 10 um fingers against MB3's one, 100 uA; gm1 sets the thermal noise} 460 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M1 l=1.5u w=140u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -500 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 0 {name=M2 l=1.5u w=140u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -500 0 1 {name=l2 lab=vdd}
T {pair: twenty 7 um fingers, 210 um2 each for offset and flicker noise; moderate inversion at 50 uA.
L = 1.5 um keeps |Vt| up and, with the n-well on vdd, lifts ps for the drain margin above n1 at sf, 125 C} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=MA0 l=2u w=3.03u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -500 0 0 {name=MA1 l=1.5u w=4.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -500 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=MA2 l=1.5u w=4.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -500 0 1 {name=l4 lab=vdd}
T {nulling pair and its tail: 1/33 of the main pair's width and of M0's, at the same lengths, so both
pairs run at one current density and gm_a/gm1 = 1/33 over process, supply and temperature.
tp - tn then acts as an input offset of (tp - tn)/33. The n-wells sit on vdd like the main pair's} 640 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=4u w=86.4u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=M4 l=4u w=86.4u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror: eighteen 4.8 um fingers, 346 um2 each, gm3 about gm1 at 50 uA.
Sets n1 near 0.31 V: low enough for the pair's drain margin and for MN near saturation at idle,
high enough for the stage-2 pair and tail; 4.8 um fingers are the unit of MN} 620 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -570 0 1 {name=l5 lab=ps}
C {lab_pin.sym} 820 -570 0 1 {name=l6 lab=psa}
