v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 Cm1b and the three switches of its top plate cb, with the n1 replica for the pre-charge} 40 -960 0 0 0.3 0.3 {}
T {The switches that can join n1 to out are split in two, with their middle held on the replica while off.
A single off NMOS there draws about 10 nA at ff_hot, and its transconductance from out back into n1
took 4.9 dB of loop gain at idle. With the middle on rep no off device sees out on one side and n1 on the other} 40 -900 0 0 0.2 0.2 {}
N 100 -280 320 -280 {lab=n1}
N 320 -280 320 -300 {lab=n1}
N 320 -360 320 -390 {lab=cbn}
N 320 -375 420 -375 {lab=cbn}
N 320 -450 320 -500 {lab=cb}
N 320 -500 760 -500 {lab=cb}
N 480 -480 480 -500 {lab=cb}
N 480 -420 480 -400 {lab=cbo}
N 480 -410 540 -410 {lab=cbo}
N 480 -340 480 -300 {lab=out}
N 640 -440 640 -500 {lab=cb}
N 640 -380 640 -300 {lab=out}
N 760 -440 760 -300 {lab=out}
N 480 -300 860 -300 {lab=out}
N 720 -520 720 -500 {lab=cb}
N 720 -580 720 -630 {lab=rep}
N 720 -600 840 -600 {lab=rep}
N 800 -570 780 -570 {lab=rep}
N 780 -570 780 -600 {lab=rep}
N 220 -150 220 -130 {lab=cmob}
N 180 -180 180 -100 {lab=cmo}
N 140 -140 180 -140 {lab=cmo}
N 220 -140 280 -140 {lab=cmob}
N 460 -150 460 -130 {lab=cmbb}
N 420 -180 420 -100 {lab=cmb}
N 380 -140 420 -140 {lab=cmb}
N 460 -140 520 -140 {lab=cmbb}
C {ipin.sym} 100 -280 0 0 {name=p1 lab=n1}
C {iopin.sym} 860 -300 0 0 {name=p2 lab=out}
C {ipin.sym} 60 -840 0 0 {name=p3 lab=vbp}
C {ipin.sym} 60 -810 0 0 {name=p4 lab=cmb}
C {ipin.sym} 60 -780 0 0 {name=p5 lab=cmo}
C {ipin.sym} 60 -750 0 0 {name=p6 lab=cmbp}
C {iopin.sym} 60 -720 0 0 {name=p7 lab=vdd}
C {iopin.sym} 60 -690 0 0 {name=p8 lab=vss}
C {lab_wire.sym} 560 -500 0 0 {name=l1 lab=cb}
C {lab_wire.sym} 760 -600 0 0 {name=l2 lab=rep}
C {lab_wire.sym} 370 -375 0 0 {name=l38 lab=cbn}
C {lab_wire.sym} 510 -410 0 0 {name=l39 lab=cbo}
C {sg13g2_pr/cap_cmim.sym} 760 -470 0 0 {name=CM1B model=cap_cmim w=34.1e-6 l=34.1e-6 m=1 spiceprefix=X}
T {Cm1b: 1.75 pF, Cm1 of the gain-10 loop less Cm1a (make sizing); bottom plate on out} 780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -330 0 0 {name=MSB1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -330 0 0 {name=l3 lab=cmb}
C {lab_pin.sym} 320 -330 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=MSB2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -420 0 0 {name=l5 lab=cmb}
C {lab_pin.sym} 320 -420 0 1 {name=l6 lab=vss}
T {cmb: cb to n1 at 0.3 V to 0.45 V through two 40 um halves at the shortest length,
the highest threshold of the kit's NMOS and so the least leakage; under 3 kOhm up to n1 = 0.5 V} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -405 0 0 {name=MBR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -405 0 0 {name=l7 lab=cmbb}
C {lab_pin.sym} 420 -405 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 -435 0 1 {name=l9 lab=rep}
T {MBR: holds the middle of cmb on rep while cmb is off} 340 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -450 0 0 {name=MON1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -450 0 0 {name=l10 lab=cmo}
C {lab_pin.sym} 480 -450 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -370 0 0 {name=MON2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -370 0 0 {name=l12 lab=cmo}
C {lab_pin.sym} 480 -370 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -440 0 0 {name=MOR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -440 0 0 {name=l14 lab=cmob}
C {lab_pin.sym} 540 -440 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 -470 0 1 {name=l16 lab=rep}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -410 0 0 {name=MOP l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -410 0 0 {name=l17 lab=cmob}
C {lab_pin.sym} 640 -410 0 1 {name=l18 lab=vdd}
T {cmo: transmission gate, because out spans 0 V to 0.8 V; the PMOS takes the upper half.
At 1.08 V and -40 C both halves are weak near 0.55 V, which sets the widths for 3 kOhm.
MOR holds the NMOS halves' middle on rep while cmo is off} 500 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -550 0 0 {name=MSP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -550 0 0 {name=l19 lab=cmbp}
C {lab_pin.sym} 720 -550 0 1 {name=l20 lab=vss}
T {cmbp: cb to the replica, never to n1d} 560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -660 0 0 {name=MRP l=2u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -660 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 720 -690 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 720 -660 0 1 {name=l23 lab=vdd}
T {MRP: 2.8 um of the stage-1 tail's 100 um at its length, 2.8 uA} 740 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -570 0 0 {name=MRN l=4u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -540 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 840 -570 0 1 {name=l25 lab=vss}
T {MRN: one finger of the stage-1 mirror at that finger's current,
so rep sits at n1d and n1; about 12 kOhm} 880 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 -180 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 140 -140 0 0 {name=l30 lab=cmo}
C {lab_pin.sym} 280 -140 0 1 {name=l31 lab=cmob}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -180 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -210 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 460 -180 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -70 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 460 -100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 -140 0 0 {name=l36 lab=cmb}
C {lab_pin.sym} 520 -140 0 1 {name=l37 lab=cmbb}
T {inverters for MOP, MOR and MBR} 300 -40 0 0 0.2 0.2 {}
