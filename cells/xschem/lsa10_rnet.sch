v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 difference network, written by lsa10_rnet.py: edit that script, not this file} 40 -960 0 0 0.3 0.3 {}
T {Every segment is the same 2 um x 19 um rppd (about 2.5 kOhm), so both gains are ratios of identical
segments whatever the sheet resistance, width delta, head resistance and temperature coefficients.
Inputs on pb and nb: R1 = 2 segments, R2 = 20, gain 10. On pa and na: R1 = 1, R2 = 21, gain 21.} 40 -920 0 0 0.2 0.2 {}
T {Kelvin switches: they carry only the pair's gate current, so their resistance adds no gain error.
10 um at the shortest length keeps it under 200 Ohm at every corner with vdd on the gate} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -600 1 0 {name=RP0 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 -600 170 -600 {lab=sensep}
C {sg13g2_pr/rppd.sym} 300 -600 1 0 {name=RP1 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 230 -600 270 -600 {lab=pa}
C {sg13g2_pr/rppd.sym} 400 -600 1 0 {name=RP2 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 330 -600 370 -600 {lab=pb}
C {sg13g2_pr/rppd.sym} 500 -600 1 0 {name=RP3 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 430 -600 470 -600 {lab=p3}
C {sg13g2_pr/rppd.sym} 600 -600 1 0 {name=RP4 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 530 -600 570 -600 {lab=p4}
C {sg13g2_pr/rppd.sym} 700 -600 1 0 {name=RP5 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 630 -600 670 -600 {lab=p5}
C {sg13g2_pr/rppd.sym} 800 -600 1 0 {name=RP6 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 730 -600 770 -600 {lab=p6}
C {sg13g2_pr/rppd.sym} 900 -600 1 0 {name=RP7 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 830 -600 870 -600 {lab=p7}
C {sg13g2_pr/rppd.sym} 1000 -600 1 0 {name=RP8 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 930 -600 970 -600 {lab=p8}
C {sg13g2_pr/rppd.sym} 1100 -600 1 0 {name=RP9 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1030 -600 1070 -600 {lab=p9}
C {sg13g2_pr/rppd.sym} 1200 -600 1 0 {name=RP10 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1130 -600 1170 -600 {lab=p10}
C {sg13g2_pr/rppd.sym} 1300 -600 1 0 {name=RP11 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1230 -600 1270 -600 {lab=p11}
C {sg13g2_pr/rppd.sym} 1400 -600 1 0 {name=RP12 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1330 -600 1370 -600 {lab=p12}
C {sg13g2_pr/rppd.sym} 1500 -600 1 0 {name=RP13 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1430 -600 1470 -600 {lab=p13}
C {sg13g2_pr/rppd.sym} 1600 -600 1 0 {name=RP14 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1530 -600 1570 -600 {lab=p14}
C {sg13g2_pr/rppd.sym} 1700 -600 1 0 {name=RP15 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1630 -600 1670 -600 {lab=p15}
C {sg13g2_pr/rppd.sym} 1800 -600 1 0 {name=RP16 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1730 -600 1770 -600 {lab=p16}
C {sg13g2_pr/rppd.sym} 1900 -600 1 0 {name=RP17 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1830 -600 1870 -600 {lab=p17}
C {sg13g2_pr/rppd.sym} 2000 -600 1 0 {name=RP18 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1930 -600 1970 -600 {lab=p18}
C {sg13g2_pr/rppd.sym} 2100 -600 1 0 {name=RP19 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2030 -600 2070 -600 {lab=p19}
C {sg13g2_pr/rppd.sym} 2200 -600 1 0 {name=RP20 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2130 -600 2170 -600 {lab=p20}
C {sg13g2_pr/rppd.sym} 2300 -600 1 0 {name=RP21 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2230 -600 2270 -600 {lab=p21}
N 2330 -600 2400 -600 {lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -520 0 0 {name=M21P l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 250 -550 250 -600 {lab=pa}
C {lab_wire.sym} 250 -600 0 0 {name=tpa lab=pa}
N 250 -490 250 -460 {lab=inp}
C {lab_pin.sym} 210 -520 0 0 {name=g21P lab=tap21}
C {lab_pin.sym} 250 -520 0 1 {name=b21P lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -520 0 0 {name=M10P l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 350 -550 350 -600 {lab=pb}
C {lab_wire.sym} 350 -600 0 0 {name=tpb lab=pb}
N 350 -490 350 -460 {lab=inp}
C {lab_pin.sym} 310 -520 0 0 {name=g10P lab=tap10}
C {lab_pin.sym} 350 -520 0 1 {name=b10P lab=vss}
N 250 -460 450 -460 {lab=inp}
C {sg13g2_pr/rppd.sym} 200 -300 1 0 {name=RN0 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 -300 170 -300 {lab=sensen}
C {sg13g2_pr/rppd.sym} 300 -300 1 0 {name=RN1 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 230 -300 270 -300 {lab=na}
C {sg13g2_pr/rppd.sym} 400 -300 1 0 {name=RN2 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 330 -300 370 -300 {lab=nb}
C {sg13g2_pr/rppd.sym} 500 -300 1 0 {name=RN3 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 430 -300 470 -300 {lab=n3}
C {sg13g2_pr/rppd.sym} 600 -300 1 0 {name=RN4 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 530 -300 570 -300 {lab=n4}
C {sg13g2_pr/rppd.sym} 700 -300 1 0 {name=RN5 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 630 -300 670 -300 {lab=n5}
C {sg13g2_pr/rppd.sym} 800 -300 1 0 {name=RN6 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 730 -300 770 -300 {lab=n6}
C {sg13g2_pr/rppd.sym} 900 -300 1 0 {name=RN7 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 830 -300 870 -300 {lab=n7}
C {sg13g2_pr/rppd.sym} 1000 -300 1 0 {name=RN8 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 930 -300 970 -300 {lab=n8}
C {sg13g2_pr/rppd.sym} 1100 -300 1 0 {name=RN9 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1030 -300 1070 -300 {lab=n9}
C {sg13g2_pr/rppd.sym} 1200 -300 1 0 {name=RN10 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1130 -300 1170 -300 {lab=n10}
C {sg13g2_pr/rppd.sym} 1300 -300 1 0 {name=RN11 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1230 -300 1270 -300 {lab=n11}
C {sg13g2_pr/rppd.sym} 1400 -300 1 0 {name=RN12 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1330 -300 1370 -300 {lab=n12}
C {sg13g2_pr/rppd.sym} 1500 -300 1 0 {name=RN13 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1430 -300 1470 -300 {lab=n13}
C {sg13g2_pr/rppd.sym} 1600 -300 1 0 {name=RN14 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1530 -300 1570 -300 {lab=n14}
C {sg13g2_pr/rppd.sym} 1700 -300 1 0 {name=RN15 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1630 -300 1670 -300 {lab=n15}
C {sg13g2_pr/rppd.sym} 1800 -300 1 0 {name=RN16 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1730 -300 1770 -300 {lab=n16}
C {sg13g2_pr/rppd.sym} 1900 -300 1 0 {name=RN17 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1830 -300 1870 -300 {lab=n17}
C {sg13g2_pr/rppd.sym} 2000 -300 1 0 {name=RN18 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1930 -300 1970 -300 {lab=n18}
C {sg13g2_pr/rppd.sym} 2100 -300 1 0 {name=RN19 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2030 -300 2070 -300 {lab=n19}
C {sg13g2_pr/rppd.sym} 2200 -300 1 0 {name=RN20 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2130 -300 2170 -300 {lab=n20}
C {sg13g2_pr/rppd.sym} 2300 -300 1 0 {name=RN21 w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2230 -300 2270 -300 {lab=n21}
N 2330 -300 2400 -300 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -220 0 0 {name=M21N l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 250 -250 250 -300 {lab=na}
C {lab_wire.sym} 250 -300 0 0 {name=tna lab=na}
N 250 -190 250 -160 {lab=inn}
C {lab_pin.sym} 210 -220 0 0 {name=g21N lab=tap21}
C {lab_pin.sym} 250 -220 0 1 {name=b21N lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -220 0 0 {name=M10N l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 350 -250 350 -300 {lab=nb}
C {lab_wire.sym} 350 -300 0 0 {name=tnb lab=nb}
N 350 -190 350 -160 {lab=inn}
C {lab_pin.sym} 310 -220 0 0 {name=g10N lab=tap10}
C {lab_pin.sym} 350 -220 0 1 {name=b10N lab=vss}
N 250 -160 450 -160 {lab=inn}
C {ipin.sym} 100 -600 0 0 {name=p1 lab=sensep}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=sensen}
C {ipin.sym} 2400 -600 0 0 {name=p3 lab=vref}
C {iopin.sym} 2400 -300 0 0 {name=p4 lab=out}
C {opin.sym} 450 -460 0 0 {name=p5 lab=inp}
C {opin.sym} 450 -160 0 0 {name=p6 lab=inn}
C {iopin.sym} 60 -820 0 0 {name=p7 lab=vss}
C {ipin.sym} 60 -790 0 0 {name=p8 lab=tap21}
C {ipin.sym} 60 -760 0 0 {name=p9 lab=tap10}
