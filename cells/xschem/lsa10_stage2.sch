v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 stage 2: non-inverting NMOS pair with PMOS mirror load} 40 -760 0 0 0.3 0.3 {}
C {ipin.sym} 60 -680 0 0 {name=p1 lab=n1}
C {ipin.sym} 60 -650 0 0 {name=p2 lab=n1d}
C {opin.sym} 60 -620 0 0 {name=p3 lab=n2}
C {ipin.sym} 60 -590 0 0 {name=p4 lab=vbn}
C {iopin.sym} 60 -560 0 0 {name=p5 lab=vdd}
C {iopin.sym} 60 -530 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -620 0 0 {name=M8 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l1 lab=n2d}
C {lab_pin.sym} 280 -620 0 0 {name=l2 lab=n2d}
C {lab_pin.sym} 320 -650 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -620 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -620 0 0 {name=M9 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -590 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 600 -620 0 0 {name=l6 lab=n2d}
C {lab_pin.sym} 640 -650 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 -620 0 1 {name=l8 lab=vdd}
T {mirror: one 6 um finger, the unit of the output PMOS, so n2 rests where MP carries its share;
short to keep the gate load on n2 small} 680 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M5 l=4u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=n2d}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -400 0 0 {name=M6 l=4u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 600 -400 0 0 {name=l14 lab=n1d}
C {lab_pin.sym} 640 -370 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 640 -400 0 1 {name=l16 lab=vss}
T {pair: thirty 10 um fingers, deep weak inversion at 5 uA for a low Vgs under n1;
L = 4 um for a low threshold and output resistance. Wider left the tail margin at -40 C short} 680 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=M7 l=4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l17 lab=s2}
C {lab_pin.sym} 440 -200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 480 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 -200 0 1 {name=l20 lab=vss}
T {tail: the four 3.5 um fingers of MB1, 10 uA} 520 -260 0 0 0.2 0.2 {}
