v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 output: PMOS driven by stage 2, feedforward NMOS driven by stage 1} 40 -560 0 0 0.3 0.3 {}
C {ipin.sym} 60 -480 0 0 {name=p1 lab=n1}
C {ipin.sym} 60 -450 0 0 {name=p2 lab=n2}
C {opin.sym} 60 -420 0 0 {name=p3 lab=out}
C {iopin.sym} 60 -390 0 0 {name=p4 lab=vdd}
C {iopin.sym} 60 -360 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=MP l=0.3u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l1 lab=out}
C {lab_pin.sym} 280 -380 0 0 {name=l2 lab=n2}
C {lab_pin.sym} 320 -410 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -380 0 1 {name=l4 lab=vdd}
T {ten 6 um fingers against the one of M8 in stage 2: 64 uA at idle
with n2 at the mirror's own level, so the loop absorbs no systematic offset} 360 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN l=4u w=124.8u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=out}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}
T {twenty-six 4.8 um fingers against the eighteen of M3: a 1.44 copy of M3, because stage 2 holds n1 at n1d.
It shares M3's length, so its gate voltage and Vdsat follow M3. Near weak inversion its Vdsat is 0.12 V to 0.2 V,
so at the 0.1 V idle output it is at the edge of saturation, not deep in triode} 360 -260 0 0 0.2 0.2 {}
