v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 difference network, written by lsa10_rnet.py: edit that script, not this file} 40 -960 0 0 0.3 0.3 {}
T {Every segment is the same 2 um x 38 um rppd (about 5 kOhm), so R2/R1 = 10 holds
whatever the sheet resistance, width delta, head resistance and temperature coefficients.
2 um is the precision width of rppd. R1 is one segment, R2 is ten in series.} 40 -920 0 0 0.2 0.2 {}
C {ipin.sym} 60 -820 0 0 {name=p1 lab=sensep}
C {ipin.sym} 60 -790 0 0 {name=p2 lab=sensen}
C {ipin.sym} 60 -760 0 0 {name=p3 lab=vref}
C {iopin.sym} 60 -730 0 0 {name=p4 lab=out}
C {opin.sym} 60 -700 0 0 {name=p5 lab=inp}
C {opin.sym} 60 -670 0 0 {name=p6 lab=inn}
C {iopin.sym} 60 -640 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=R1B w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -630 0 1 {name=l1a lab=sensep}
C {lab_pin.sym} 300 -570 0 1 {name=l1b lab=inp}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R1A w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l2a lab=sensen}
C {lab_pin.sym} 300 -270 0 1 {name=l2b lab=inn}
C {sg13g2_pr/rppd.sym} 420 -600 0 0 {name=R2B0 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -630 0 1 {name=lB0a lab=inp}
C {lab_pin.sym} 420 -570 0 1 {name=lB0b lab=r2b1}
C {sg13g2_pr/rppd.sym} 520 -600 0 0 {name=R2B1 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -630 0 1 {name=lB1a lab=r2b1}
C {lab_pin.sym} 520 -570 0 1 {name=lB1b lab=r2b2}
C {sg13g2_pr/rppd.sym} 620 -600 0 0 {name=R2B2 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -630 0 1 {name=lB2a lab=r2b2}
C {lab_pin.sym} 620 -570 0 1 {name=lB2b lab=r2b3}
C {sg13g2_pr/rppd.sym} 720 -600 0 0 {name=R2B3 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -630 0 1 {name=lB3a lab=r2b3}
C {lab_pin.sym} 720 -570 0 1 {name=lB3b lab=r2b4}
C {sg13g2_pr/rppd.sym} 820 -600 0 0 {name=R2B4 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -630 0 1 {name=lB4a lab=r2b4}
C {lab_pin.sym} 820 -570 0 1 {name=lB4b lab=r2b5}
C {sg13g2_pr/rppd.sym} 920 -600 0 0 {name=R2B5 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -630 0 1 {name=lB5a lab=r2b5}
C {lab_pin.sym} 920 -570 0 1 {name=lB5b lab=r2b6}
C {sg13g2_pr/rppd.sym} 1020 -600 0 0 {name=R2B6 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -630 0 1 {name=lB6a lab=r2b6}
C {lab_pin.sym} 1020 -570 0 1 {name=lB6b lab=r2b7}
C {sg13g2_pr/rppd.sym} 1120 -600 0 0 {name=R2B7 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -630 0 1 {name=lB7a lab=r2b7}
C {lab_pin.sym} 1120 -570 0 1 {name=lB7b lab=r2b8}
C {sg13g2_pr/rppd.sym} 1220 -600 0 0 {name=R2B8 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -630 0 1 {name=lB8a lab=r2b8}
C {lab_pin.sym} 1220 -570 0 1 {name=lB8b lab=r2b9}
C {sg13g2_pr/rppd.sym} 1320 -600 0 0 {name=R2B9 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -630 0 1 {name=lB9a lab=r2b9}
C {lab_pin.sym} 1320 -570 0 1 {name=lB9b lab=vref}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=R2A0 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -330 0 1 {name=lA0a lab=inn}
C {lab_pin.sym} 420 -270 0 1 {name=lA0b lab=r2a1}
C {sg13g2_pr/rppd.sym} 520 -300 0 0 {name=R2A1 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -330 0 1 {name=lA1a lab=r2a1}
C {lab_pin.sym} 520 -270 0 1 {name=lA1b lab=r2a2}
C {sg13g2_pr/rppd.sym} 620 -300 0 0 {name=R2A2 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -330 0 1 {name=lA2a lab=r2a2}
C {lab_pin.sym} 620 -270 0 1 {name=lA2b lab=r2a3}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=R2A3 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -330 0 1 {name=lA3a lab=r2a3}
C {lab_pin.sym} 720 -270 0 1 {name=lA3b lab=r2a4}
C {sg13g2_pr/rppd.sym} 820 -300 0 0 {name=R2A4 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -330 0 1 {name=lA4a lab=r2a4}
C {lab_pin.sym} 820 -270 0 1 {name=lA4b lab=r2a5}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=R2A5 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 1 {name=lA5a lab=r2a5}
C {lab_pin.sym} 920 -270 0 1 {name=lA5b lab=r2a6}
C {sg13g2_pr/rppd.sym} 1020 -300 0 0 {name=R2A6 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -330 0 1 {name=lA6a lab=r2a6}
C {lab_pin.sym} 1020 -270 0 1 {name=lA6b lab=r2a7}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=R2A7 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -330 0 1 {name=lA7a lab=r2a7}
C {lab_pin.sym} 1120 -270 0 1 {name=lA7b lab=r2a8}
C {sg13g2_pr/rppd.sym} 1220 -300 0 0 {name=R2A8 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -330 0 1 {name=lA8a lab=r2a8}
C {lab_pin.sym} 1220 -270 0 1 {name=lA8b lab=r2a9}
C {sg13g2_pr/rppd.sym} 1320 -300 0 0 {name=R2A9 w=2e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -330 0 1 {name=lA9a lab=r2a9}
C {lab_pin.sym} 1320 -270 0 1 {name=lA9b lab=out}
