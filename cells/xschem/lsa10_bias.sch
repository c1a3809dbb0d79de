v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 bias: bench current into an NMOS diode, copied once into the PMOS diode; en low cuts both rails} 40 -720 0 0 0.3 0.3 {}
N 100 -300 360 -300 {lab=ibias}
N 300 -300 300 -230 {lab=ibias}
N 260 -200 240 -200 {lab=ibias}
N 240 -200 240 -260 {lab=ibias}
N 240 -260 300 -260 {lab=ibias}
N 180 -230 180 -300 {lab=ibias}
N 360 -240 360 -120 {lab=vbn}
N 360 -200 440 -200 {lab=vbn}
N 360 -120 700 -120 {lab=vbn}
N 480 -230 480 -260 {lab=mb2d}
N 480 -320 480 -390 {lab=vbp}
N 440 -420 420 -420 {lab=vbp}
N 420 -420 420 -360 {lab=vbp}
N 420 -360 480 -360 {lab=vbp}
N 480 -360 700 -360 {lab=vbp}
N 620 -390 620 -360 {lab=vbp}
N 180 -550 180 -520 {lab=enb}
N 140 -580 140 -490 {lab=en}
N 100 -540 140 -540 {lab=en}
N 180 -540 240 -540 {lab=enb}
C {ipin.sym} 100 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} 700 -360 0 0 {name=p2 lab=vbp}
C {opin.sym} 700 -120 0 0 {name=p3 lab=vbn}
C {iopin.sym} 60 -660 0 0 {name=p4 lab=vdd}
C {iopin.sym} 60 -630 0 0 {name=p5 lab=vss}
C {ipin.sym} 100 -540 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=MB1 l=4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 300 -200 0 1 {name=l4 lab=vss}
T {four 3.5 um fingers, the unit of the stage-2 tail (M7 is the same four);
L = 4 um for output resistance, moderate inversion at 10 uA} 200 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 -270 0 0 {name=RF w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RF: about 2.6 kOhm; with the NMOS gates on vbn it filters the bench current's noise.
No dc current flows, so vbn sits at the diode voltage} 380 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=MB2 l=4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 480 -200 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 480 -250 0 0 {name=l26 lab=mb2d}
T {MB2: same as MB1, copying 10 uA into the PMOS diode} 500 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -290 0 0 {name=RD w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RD: about 21 kOhm, drops 0.2 V at 10 uA, so MB2 sees the diode's drain voltage within 0.1 V to 0.25 V
over the supply range; without it the copy ran 39 % high at L = 1 um and 13 % at L = 4 um} 500 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -420 0 0 {name=MB3 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -450 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -420 0 1 {name=l14 lab=vdd}
T {MB3: one 10 um finger, the unit of the stage-1 tail (M0 takes ten);
L = 2 um for output resistance and matching} 300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -420 0 0 {name=l15 lab=en}
C {lab_pin.sym} 620 -450 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 620 -420 0 1 {name=l17 lab=vdd}
T {MEP: en low, vbp to vdd: every PMOS tail and the cb replica off} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=MEN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -200 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 180 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 180 -200 0 1 {name=l20 lab=vss}
T {MEN: en low, the bench current to vss and vbn to vss through RF;
L = 1 um keeps its off current a thousandth of the trim step} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -580 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -610 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 -580 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -490 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -460 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 180 -490 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 240 -540 0 1 {name=l25 lab=enb}
T {inverter for MEN's gate; L = 0.5 um for low standby leakage} 260 -550 0 0 0.2 0.2 {}
