v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 output: PMOS driven by stage 2, feedforward NMOS driven by stage 1, power-down devices} 40 -640 0 0 0.3 0.3 {}
N 100 -400 380 -400 {lab=n2}
N 100 -200 380 -200 {lab=n1}
N 420 -370 420 -230 {lab=out}
N 420 -300 620 -300 {lab=out}
N 260 -450 260 -400 {lab=n2}
N 540 -170 540 -140 {lab=vss}
N 540 -230 540 -300 {lab=out}
N 160 -90 160 -70 {lab=enb}
N 120 -120 120 -40 {lab=en}
N 80 -80 120 -80 {lab=en}
N 160 -80 220 -80 {lab=enb}
C {ipin.sym} 100 -200 0 0 {name=p1 lab=n1}
C {ipin.sym} 100 -400 0 0 {name=p2 lab=n2}
C {opin.sym} 620 -300 0 0 {name=p3 lab=out}
C {iopin.sym} 60 -580 0 0 {name=p4 lab=vdd}
C {iopin.sym} 60 -550 0 0 {name=p5 lab=vss}
C {ipin.sym} 60 -520 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP l=0.3u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=vdd}
T {ten 6 um fingers against the one of M8 in stage 2: 64 uA at idle
with n2 at the mirror's own level, so the loop absorbs no systematic offset} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN l=4u w=124.8u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=vss}
T {twenty-six 4.8 um fingers against the eighteen of M3: a 1.44 copy of M3, because stage 2 holds n1 at n1d.
It shares M3's length, so its gate voltage and Vdsat follow M3. Near weak inversion its Vdsat is 0.12 V to 0.2 V,
so at the 0.1 V idle output it is at the edge of saturation, not deep in triode} 460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -480 0 0 {name=MU2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l9 lab=en}
C {lab_pin.sym} 260 -510 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 260 -480 0 1 {name=l11 lab=vdd}
T {en low: n2 to vdd, so MP is off whatever stage 2's floating nodes do} 120 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=MD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -200 0 0 {name=l12 lab=enb}
C {lab_pin.sym} 540 -140 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 540 -200 0 1 {name=l14 lab=vss}
T {MD: en low, out held at vss, so the ADC reads 0 V; nothing but leakage drives out then.
A pull-up on n1 instead would feed the mirror diode through the input pair} 580 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -120 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -150 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 160 -120 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -40 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -10 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 160 -40 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 80 -80 0 0 {name=l19 lab=en}
C {lab_pin.sym} 220 -80 0 1 {name=l20 lab=enb}
T {inverter for MD's gate; L = 0.5 um for low standby leakage} 240 -90 0 0 0.2 0.2 {}
