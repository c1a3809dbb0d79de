v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 offset trim: sign-magnitude current DAC on vbn, sinking from n1 or n1d} 40 -200 0 0 0.3 0.3 {}
T {Sign: trim6 low connects the units to n1 and raises the input-referred offset by about 1.1 I/gm1;
trim6 high connects them to n1d and lowers it. The signed code runs from -63 (trim6 to trim0 high)
through -0 and +0 to +63 (trim6 low, trim5 to trim0 high).
en is not used here: vbn sits at vss while en is low, so every unit is off.} 40 -140 0 0 0.2 0.2 {}
T {MSN, MSP: sign switches, 1 um x 0.13 um. The stacks stay saturated behind them,
so only their small capacitance on n1 and n1d counts} 120 360 0 0 0.2 0.2 {}
T {MIP, MIN: inverter for MSP;
L = 0.5 um for low standby leakage} 480 60 0 0 0.2 0.2 {}
T {Units: MB1's finger (3.5 um x 4 um, the same length so that thresholds track) in series stacks on vbn,
switched at their sources so that n1 and n1d see no switch charge. trim5 to trim3 weigh by fingers in parallel
(8 in series), trim2 to trim0 by stack length (16, 32 and 64 in series): 168 fingers and 2350 um2 of gate on vbn,
where weighting by fingers alone would take 4030.
One LSB is about 37 nA, 1/64 of a finger's 2.5 uA. With gm1 over the corners a step is about 0.047 mV
(ff, -40 C) to 0.073 mV (ss, 125 C) at the input, and 63 steps give at least 2.9 mV.} 760 20 0 0 0.2 0.2 {}
T {MS0 to MS5: L = 0.13 um, where the threshold is highest, for the least leakage while off
(the off switches' leakage reaches n1 or n1d, about 9 nA in all at ff, 125 C).
Widths follow the bit current from trim2 up, so each switch drops under 1 mV.} 1320 1240 0 0 0.2 0.2 {}
T {MU0_1 to MU0_64: 64 in series,
the LSB, about 37 nA
MS0: 0.15 um, the minimum width} 840 4220 0 0 0.2 0.2 {}
T {MU1_1 to MU1_32: 32 in series, 2 LSB
MS1: 0.15 um, the minimum width} 1080 2300 0 0 0.2 0.2 {}
T {MU2_1 to MU2_16: 16 in series, 4 LSB
MS2: 0.15 um} 1320 1340 0 0 0.2 0.2 {}
T {MU3_1 to MU3_8: 8 in series, 8 LSB
MS3: 0.3 um} 1420 960 0 0 0.2 0.2 {}
T {MU4_1 to MU4_8: 8 in series, two fingers each, 16 LSB
MS4: 0.6 um} 1660 1020 0 0 0.2 0.2 {}
T {MU5_1 to MU5_8: 8 in series, four fingers each, 32 LSB
MS5: 1.2 um} 1900 1080 0 0 0.2 0.2 {}
N 40 20 620 20 {lab=n1}
N 620 20 620 220 {lab=n1}
N 40 60 320 60 {lab=n1d}
N 320 60 320 220 {lab=n1d}
N 460 160 460 180 {}
N 420 130 400 130 {lab=trim6}
N 400 130 400 210 {lab=trim6}
N 400 210 420 210 {lab=trim6}
N 400 170 380 170 {lab=trim6}
N 460 170 540 170 {}
N 540 170 540 250 {}
N 540 250 580 250 {}
N 780 390 780 280 {}
N 740 420 740 340 {lab=vbn}
N 740 420 740 4200 {lab=vbn}
N 780 420 810 420 {lab=vss}
N 780 480 810 480 {lab=vss}
N 780 540 810 540 {lab=vss}
N 780 600 810 600 {lab=vss}
N 780 660 810 660 {lab=vss}
N 780 720 810 720 {lab=vss}
N 780 780 810 780 {lab=vss}
N 780 840 810 840 {lab=vss}
N 780 900 810 900 {lab=vss}
N 780 960 810 960 {lab=vss}
N 780 1020 810 1020 {lab=vss}
N 780 1080 810 1080 {lab=vss}
N 780 1140 810 1140 {lab=vss}
N 780 1200 810 1200 {lab=vss}
N 780 1260 810 1260 {lab=vss}
N 780 1320 810 1320 {lab=vss}
N 780 1380 810 1380 {lab=vss}
N 780 1440 810 1440 {lab=vss}
N 780 1500 810 1500 {lab=vss}
N 780 1560 810 1560 {lab=vss}
N 780 1620 810 1620 {lab=vss}
N 780 1680 810 1680 {lab=vss}
N 780 1740 810 1740 {lab=vss}
N 780 1800 810 1800 {lab=vss}
N 780 1860 810 1860 {lab=vss}
N 780 1920 810 1920 {lab=vss}
N 780 1980 810 1980 {lab=vss}
N 780 2040 810 2040 {lab=vss}
N 780 2100 810 2100 {lab=vss}
N 780 2160 810 2160 {lab=vss}
N 780 2220 810 2220 {lab=vss}
N 780 2280 810 2280 {lab=vss}
N 780 2340 810 2340 {lab=vss}
N 780 2400 810 2400 {lab=vss}
N 780 2460 810 2460 {lab=vss}
N 780 2520 810 2520 {lab=vss}
N 780 2580 810 2580 {lab=vss}
N 780 2640 810 2640 {lab=vss}
N 780 2700 810 2700 {lab=vss}
N 780 2760 810 2760 {lab=vss}
N 780 2820 810 2820 {lab=vss}
N 780 2880 810 2880 {lab=vss}
N 780 2940 810 2940 {lab=vss}
N 780 3000 810 3000 {lab=vss}
N 780 3060 810 3060 {lab=vss}
N 780 3120 810 3120 {lab=vss}
N 780 3180 810 3180 {lab=vss}
N 780 3240 810 3240 {lab=vss}
N 780 3300 810 3300 {lab=vss}
N 780 3360 810 3360 {lab=vss}
N 780 3420 810 3420 {lab=vss}
N 780 3480 810 3480 {lab=vss}
N 780 3540 810 3540 {lab=vss}
N 780 3600 810 3600 {lab=vss}
N 780 3660 810 3660 {lab=vss}
N 780 3720 810 3720 {lab=vss}
N 780 3780 810 3780 {lab=vss}
N 780 3840 810 3840 {lab=vss}
N 780 3900 810 3900 {lab=vss}
N 780 3960 810 3960 {lab=vss}
N 780 4020 810 4020 {lab=vss}
N 780 4080 810 4080 {lab=vss}
N 780 4140 810 4140 {lab=vss}
N 780 4200 810 4200 {lab=vss}
N 780 4260 810 4260 {lab=vss}
N 780 4290 810 4290 {lab=vss}
N 810 420 810 4290 {lab=vss}
N 1020 390 1020 280 {}
N 980 420 980 340 {lab=vbn}
N 980 420 980 2280 {lab=vbn}
N 1020 420 1050 420 {lab=vss}
N 1020 480 1050 480 {lab=vss}
N 1020 540 1050 540 {lab=vss}
N 1020 600 1050 600 {lab=vss}
N 1020 660 1050 660 {lab=vss}
N 1020 720 1050 720 {lab=vss}
N 1020 780 1050 780 {lab=vss}
N 1020 840 1050 840 {lab=vss}
N 1020 900 1050 900 {lab=vss}
N 1020 960 1050 960 {lab=vss}
N 1020 1020 1050 1020 {lab=vss}
N 1020 1080 1050 1080 {lab=vss}
N 1020 1140 1050 1140 {lab=vss}
N 1020 1200 1050 1200 {lab=vss}
N 1020 1260 1050 1260 {lab=vss}
N 1020 1320 1050 1320 {lab=vss}
N 1020 1380 1050 1380 {lab=vss}
N 1020 1440 1050 1440 {lab=vss}
N 1020 1500 1050 1500 {lab=vss}
N 1020 1560 1050 1560 {lab=vss}
N 1020 1620 1050 1620 {lab=vss}
N 1020 1680 1050 1680 {lab=vss}
N 1020 1740 1050 1740 {lab=vss}
N 1020 1800 1050 1800 {lab=vss}
N 1020 1860 1050 1860 {lab=vss}
N 1020 1920 1050 1920 {lab=vss}
N 1020 1980 1050 1980 {lab=vss}
N 1020 2040 1050 2040 {lab=vss}
N 1020 2100 1050 2100 {lab=vss}
N 1020 2160 1050 2160 {lab=vss}
N 1020 2220 1050 2220 {lab=vss}
N 1020 2280 1050 2280 {lab=vss}
N 1020 2340 1050 2340 {lab=vss}
N 1020 2370 1050 2370 {lab=vss}
N 1050 420 1050 2370 {lab=vss}
N 1260 390 1260 280 {}
N 1220 420 1220 340 {lab=vbn}
N 1220 420 1220 1320 {lab=vbn}
N 1260 420 1290 420 {lab=vss}
N 1260 480 1290 480 {lab=vss}
N 1260 540 1290 540 {lab=vss}
N 1260 600 1290 600 {lab=vss}
N 1260 660 1290 660 {lab=vss}
N 1260 720 1290 720 {lab=vss}
N 1260 780 1290 780 {lab=vss}
N 1260 840 1290 840 {lab=vss}
N 1260 900 1290 900 {lab=vss}
N 1260 960 1290 960 {lab=vss}
N 1260 1020 1290 1020 {lab=vss}
N 1260 1080 1290 1080 {lab=vss}
N 1260 1140 1290 1140 {lab=vss}
N 1260 1200 1290 1200 {lab=vss}
N 1260 1260 1290 1260 {lab=vss}
N 1260 1320 1290 1320 {lab=vss}
N 1260 1380 1290 1380 {lab=vss}
N 1260 1410 1290 1410 {lab=vss}
N 1290 420 1290 1410 {lab=vss}
N 1500 390 1500 280 {}
N 1460 420 1460 340 {lab=vbn}
N 1460 420 1460 840 {lab=vbn}
N 1500 420 1530 420 {lab=vss}
N 1500 480 1530 480 {lab=vss}
N 1500 540 1530 540 {lab=vss}
N 1500 600 1530 600 {lab=vss}
N 1500 660 1530 660 {lab=vss}
N 1500 720 1530 720 {lab=vss}
N 1500 780 1530 780 {lab=vss}
N 1500 840 1530 840 {lab=vss}
N 1500 900 1530 900 {lab=vss}
N 1500 930 1530 930 {lab=vss}
N 1530 420 1530 930 {lab=vss}
N 1740 390 1740 280 {}
N 1700 420 1700 340 {lab=vbn}
N 1700 420 1700 840 {lab=vbn}
N 1740 420 1770 420 {lab=vss}
N 1740 480 1770 480 {lab=vss}
N 1740 540 1770 540 {lab=vss}
N 1740 600 1770 600 {lab=vss}
N 1740 660 1770 660 {lab=vss}
N 1740 720 1770 720 {lab=vss}
N 1740 780 1770 780 {lab=vss}
N 1740 840 1770 840 {lab=vss}
N 1740 900 1770 900 {lab=vss}
N 1740 930 1770 930 {lab=vss}
N 1770 420 1770 930 {lab=vss}
N 1980 390 1980 280 {}
N 1940 420 1940 340 {lab=vbn}
N 1940 420 1940 840 {lab=vbn}
N 1980 420 2010 420 {lab=vss}
N 1980 480 2010 480 {lab=vss}
N 1980 540 2010 540 {lab=vss}
N 1980 600 2010 600 {lab=vss}
N 1980 660 2010 660 {lab=vss}
N 1980 720 2010 720 {lab=vss}
N 1980 780 2010 780 {lab=vss}
N 1980 840 2010 840 {lab=vss}
N 1980 900 2010 900 {lab=vss}
N 1980 930 2010 930 {lab=vss}
N 2010 420 2010 930 {lab=vss}
N 320 280 1980 280 {}
N 40 340 1940 340 {lab=vbn}
C {ipin.sym} 40 20 0 0 {name=p1 lab=n1}
C {ipin.sym} 40 60 0 0 {name=p2 lab=n1d}
C {ipin.sym} 40 340 0 0 {name=p3 lab=vbn}
C {iopin.sym} 40 440 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 480 0 0 {name=p5 lab=vss}
C {ipin.sym} 40 520 0 0 {name=p6 lab=en}
C {ipin.sym} 40 560 0 0 {name=p7 lab=trim6}
C {ipin.sym} 40 600 0 0 {name=p8 lab=trim5}
C {ipin.sym} 40 640 0 0 {name=p9 lab=trim4}
C {ipin.sym} 40 680 0 0 {name=p10 lab=trim3}
C {ipin.sym} 40 720 0 0 {name=p11 lab=trim2}
C {ipin.sym} 40 760 0 0 {name=p12 lab=trim1}
C {ipin.sym} 40 800 0 0 {name=p13 lab=trim0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MSN l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MSP l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 130 0 0 {name=MIP l=0.5u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 210 0 0 {name=MIN l=0.5u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 460 130 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 460 210 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 460 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 170 0 0 {name=l7 lab=trim6}
C {lab_pin.sym} 280 250 0 0 {name=l8 lab=trim6}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 420 0 0 {name=MU0_1 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 480 0 0 {name=MU0_2 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 540 0 0 {name=MU0_3 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 600 0 0 {name=MU0_4 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 660 0 0 {name=MU0_5 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 720 0 0 {name=MU0_6 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 780 0 0 {name=MU0_7 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 840 0 0 {name=MU0_8 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 900 0 0 {name=MU0_9 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 960 0 0 {name=MU0_10 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1020 0 0 {name=MU0_11 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1080 0 0 {name=MU0_12 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1140 0 0 {name=MU0_13 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1200 0 0 {name=MU0_14 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1260 0 0 {name=MU0_15 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1320 0 0 {name=MU0_16 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1380 0 0 {name=MU0_17 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1440 0 0 {name=MU0_18 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1500 0 0 {name=MU0_19 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1560 0 0 {name=MU0_20 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1620 0 0 {name=MU0_21 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1680 0 0 {name=MU0_22 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1740 0 0 {name=MU0_23 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1800 0 0 {name=MU0_24 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1860 0 0 {name=MU0_25 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1920 0 0 {name=MU0_26 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1980 0 0 {name=MU0_27 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2040 0 0 {name=MU0_28 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2100 0 0 {name=MU0_29 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2160 0 0 {name=MU0_30 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2220 0 0 {name=MU0_31 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2280 0 0 {name=MU0_32 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2340 0 0 {name=MU0_33 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2400 0 0 {name=MU0_34 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2460 0 0 {name=MU0_35 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2520 0 0 {name=MU0_36 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2580 0 0 {name=MU0_37 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2640 0 0 {name=MU0_38 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2700 0 0 {name=MU0_39 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2760 0 0 {name=MU0_40 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2820 0 0 {name=MU0_41 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2880 0 0 {name=MU0_42 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2940 0 0 {name=MU0_43 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3000 0 0 {name=MU0_44 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3060 0 0 {name=MU0_45 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3120 0 0 {name=MU0_46 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3180 0 0 {name=MU0_47 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3240 0 0 {name=MU0_48 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3300 0 0 {name=MU0_49 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3360 0 0 {name=MU0_50 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3420 0 0 {name=MU0_51 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3480 0 0 {name=MU0_52 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3540 0 0 {name=MU0_53 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3600 0 0 {name=MU0_54 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3660 0 0 {name=MU0_55 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3720 0 0 {name=MU0_56 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3780 0 0 {name=MU0_57 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3840 0 0 {name=MU0_58 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3900 0 0 {name=MU0_59 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3960 0 0 {name=MU0_60 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4020 0 0 {name=MU0_61 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4080 0 0 {name=MU0_62 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4140 0 0 {name=MU0_63 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4200 0 0 {name=MU0_64 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4260 0 0 {name=MS0 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 4290 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 740 4260 0 0 {name=l10 lab=trim0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MU1_1 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MU1_2 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 0 {name=MU1_3 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MU1_4 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MU1_5 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MU1_6 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=MU1_7 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=MU1_8 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MU1_9 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=MU1_10 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1020 0 0 {name=MU1_11 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1080 0 0 {name=MU1_12 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=MU1_13 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MU1_14 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=MU1_15 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=MU1_16 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1380 0 0 {name=MU1_17 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=MU1_18 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MU1_19 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1560 0 0 {name=MU1_20 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1620 0 0 {name=MU1_21 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1680 0 0 {name=MU1_22 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1740 0 0 {name=MU1_23 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MU1_24 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1860 0 0 {name=MU1_25 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1920 0 0 {name=MU1_26 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1980 0 0 {name=MU1_27 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2040 0 0 {name=MU1_28 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MU1_29 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2160 0 0 {name=MU1_30 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2220 0 0 {name=MU1_31 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2280 0 0 {name=MU1_32 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2340 0 0 {name=MS1 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 2370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 980 2340 0 0 {name=l12 lab=trim1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 420 0 0 {name=MU2_1 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 480 0 0 {name=MU2_2 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 540 0 0 {name=MU2_3 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MU2_4 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 660 0 0 {name=MU2_5 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 720 0 0 {name=MU2_6 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 780 0 0 {name=MU2_7 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 840 0 0 {name=MU2_8 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 900 0 0 {name=MU2_9 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 960 0 0 {name=MU2_10 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1020 0 0 {name=MU2_11 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1080 0 0 {name=MU2_12 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1140 0 0 {name=MU2_13 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=MU2_14 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1260 0 0 {name=MU2_15 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1320 0 0 {name=MU2_16 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1380 0 0 {name=MS2 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1290 1410 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1220 1380 0 0 {name=l14 lab=trim2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 420 0 0 {name=MU3_1 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 0 {name=MU3_2 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 540 0 0 {name=MU3_3 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=MU3_4 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 660 0 0 {name=MU3_5 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 720 0 0 {name=MU3_6 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 780 0 0 {name=MU3_7 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 840 0 0 {name=MU3_8 l=4u w=3.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 900 0 0 {name=MS3 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 930 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 900 0 0 {name=l16 lab=trim3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 420 0 0 {name=MU4_1 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 480 0 0 {name=MU4_2 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 540 0 0 {name=MU4_3 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 600 0 0 {name=MU4_4 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 660 0 0 {name=MU4_5 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 720 0 0 {name=MU4_6 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 780 0 0 {name=MU4_7 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 840 0 0 {name=MU4_8 l=4u w=7u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 900 0 0 {name=MS4 l=0.13u w=0.6u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 930 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1700 900 0 0 {name=l18 lab=trim4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 420 0 0 {name=MU5_1 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 480 0 0 {name=MU5_2 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 540 0 0 {name=MU5_3 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 600 0 0 {name=MU5_4 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 660 0 0 {name=MU5_5 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 720 0 0 {name=MU5_6 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 780 0 0 {name=MU5_7 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 840 0 0 {name=MU5_8 l=4u w=14u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 900 0 0 {name=MS5 l=0.13u w=1.2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2010 930 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1940 900 0 0 {name=l20 lab=trim5}
