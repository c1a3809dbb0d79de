v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 bias: bench current into an NMOS diode, copied once into the PMOS diode} 40 -560 0 0 0.3 0.3 {}
C {ipin.sym} 60 -480 0 0 {name=p1 lab=ibias}
C {opin.sym} 60 -450 0 0 {name=p2 lab=vbp}
C {opin.sym} 60 -420 0 0 {name=p3 lab=vbn}
C {iopin.sym} 60 -390 0 0 {name=p4 lab=vdd}
C {iopin.sym} 60 -360 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MB1 l=4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 240 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 280 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 280 -200 0 1 {name=l4 lab=vss}
T {four 3.5 um fingers, the unit of the stage-2 tail (M7 is the same four);
L = 4 um for output resistance, moderate inversion at 10 uA} 320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -380 0 0 {name=RF w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -410 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 260 -350 0 1 {name=l6 lab=vbn}
T {about 2.6 kOhm; with the NMOS gates on vbn it filters the bench current's noise.
No dc current flows, so vbn sits at the diode voltage} 320 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MB2 l=4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l7 lab=mb2d}
C {lab_pin.sym} 540 -200 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 580 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 580 -200 0 1 {name=l10 lab=vss}
T {same as MB1, copying 10 uA into the PMOS diode;
RD keeps its drain near the diode's 0.35 V instead of vbp} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -320 0 0 {name=RD w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -350 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} 760 -290 0 1 {name=l16 lab=mb2d}
T {about 21 kOhm: drops 0.2 V at 10 uA, so MB2 sees the diode's drain voltage within 0.1 V to 0.25 V
over the supply range; without it the copy ran 39 % high at L = 1 um and 13 % at L = 4 um} 820 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -440 0 0 {name=MB3 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -410 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 540 -440 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 580 -470 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -440 0 1 {name=l14 lab=vdd}
T {one 10 um finger, the unit of the stage-1 tail (M0 takes ten);
L = 2 um for output resistance and matching} 620 -500 0 0 0.2 0.2 {}
