v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter.sch    1.8 V to 5 V shifter, powers up low} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=DVDD}
C {iopin.sym} -200 -250 0 1 {name=p2 lab=AVDD}
C {iopin.sym} -200 400 0 1 {name=p3 lab=AVSS}
C {ipin.sym} -200 100 0 0 {name=p4 lab=IN}
C {ipin.sym} 1100 -130 0 1 {name=p5 lab=HOLD}
C {opin.sym} 1600 160 0 0 {name=p6 lab=OUT}
C {opin.sym} 1600 80 0 0 {name=p7 lab=OUTB}
T {input inverter on DVDD} -160 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {thick gate, 1.8 V swing only} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {cross-coupled pair} 460 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M5 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak pull-up, ratioed against M3} 300 -40 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 0 0 1 {name=M6 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak pull-up, ratioed against M4} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -130 0 1 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {opens X pull-up under HOLD} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide: wins at 1.62 V gate drive} 300 290 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 250 0 1 {name=M4 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide: wins at 1.62 V gate drive} 580 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 250 0 1 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {HOLD forces X, so OUT, low} 870 330 0 1 0.2 0.2 {}
T {power-up bias} 980 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 330 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {holds X low while AVDD ramps} 1040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -150 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {lifts XB with AVDD} 540 -140 0 1 0.2 0.2 {}
T {output buffer} 1180 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 0 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {drives switch drivers} 1500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 250 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -200 -120 20 -120 {lab=DVDD}
N 20 -120 60 -120 {lab=DVDD}
N -200 -250 420 -250 {lab=AVDD}
N 420 -250 560 -250 {lab=AVDD}
N 560 -250 740 -250 {lab=AVDD}
N 740 -250 1220 -250 {lab=AVDD}
N 1220 -250 1470 -250 {lab=AVDD}
N -200 400 20 400 {lab=AVSS}
N 20 400 420 400 {lab=AVSS}
N 420 400 740 400 {lab=AVSS}
N 740 400 880 400 {lab=AVSS}
N 880 400 1020 400 {lab=AVSS}
N 1020 400 1220 400 {lab=AVSS}
N 1220 400 1470 400 {lab=AVSS}
N 20 -120 20 -30 {lab=DVDD}
N 20 0 60 0 {lab=DVDD}
N 60 -120 60 0 {lab=DVDD}
N 420 -250 420 -30 {lab=AVDD}
N 740 -250 740 -160 {lab=AVDD}
N 1220 -250 1220 -30 {lab=AVDD}
N 1470 -250 1470 -30 {lab=AVDD}
N 560 -250 560 -180 {lab=AVDD}
N 20 230 20 400 {lab=AVSS}
N 420 280 420 400 {lab=AVSS}
N 740 280 740 400 {lab=AVSS}
N 880 280 880 400 {lab=AVSS}
N 1020 360 1020 400 {lab=AVSS}
N 1220 280 1220 400 {lab=AVSS}
N 1470 280 1470 400 {lab=AVSS}
N -200 100 -60 100 {lab=IN}
N -60 0 -20 0 {lab=IN}
N -60 0 -60 100 {lab=IN}
N -60 100 -60 200 {lab=IN}
N -60 200 -60 330 {lab=IN}
N -60 330 340 330 {lab=IN}
N 340 250 340 330 {lab=IN}
N 340 250 380 250 {lab=IN}
N -60 200 -20 200 {lab=IN}
N 20 30 20 100 {lab=INB}
N 20 100 20 170 {lab=INB}
N 20 100 200 100 {lab=INB}
N 200 100 200 360 {lab=INB}
N 200 360 800 360 {lab=INB}
N 800 250 800 360 {lab=INB}
N 780 250 800 250 {lab=INB}
N 740 -100 740 -30 {lab=XH}
N 780 -130 960 -130 {lab=HOLD}
N 960 -130 960 250 {lab=HOLD}
N 920 250 960 250 {lab=HOLD}
N 960 -130 1100 -130 {lab=HOLD}
N 420 30 420 80 {lab=XB}
N 420 80 420 220 {lab=XB}
N 420 80 560 80 {lab=XB}
N 560 80 820 80 {lab=XB}
N 820 0 820 80 {lab=XB}
N 780 0 820 0 {lab=XB}
N 560 -120 560 80 {lab=XB}
N 740 30 740 120 {lab=X}
N 740 120 740 160 {lab=X}
N 740 160 740 220 {lab=X}
N 340 120 740 120 {lab=X}
N 340 0 340 120 {lab=X}
N 340 0 380 0 {lab=X}
N 740 160 880 160 {lab=X}
N 880 160 880 220 {lab=X}
N 880 160 1020 160 {lab=X}
N 1020 160 1020 300 {lab=X}
N 1020 160 1140 160 {lab=X}
N 1140 0 1140 160 {lab=X}
N 1140 160 1140 250 {lab=X}
N 1140 0 1180 0 {lab=X}
N 1140 250 1180 250 {lab=X}
N 1220 30 1220 120 {lab=OUTB}
N 1220 120 1220 220 {lab=OUTB}
N 1220 120 1400 120 {lab=OUTB}
N 1400 0 1400 80 {lab=OUTB}
N 1400 80 1400 120 {lab=OUTB}
N 1400 120 1400 250 {lab=OUTB}
N 1400 0 1430 0 {lab=OUTB}
N 1400 250 1430 250 {lab=OUTB}
N 1400 80 1600 80 {lab=OUTB}
N 1470 30 1470 160 {lab=OUT}
N 1470 160 1470 220 {lab=OUT}
N 1470 160 1600 160 {lab=OUT}
C {lab_pin.sym} 20 200 0 1 {name=l1 lab=AVSS}
C {lab_pin.sym} 420 0 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} 740 0 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 740 -130 0 0 {name=l4 lab=AVDD}
C {lab_pin.sym} 420 250 0 1 {name=l5 lab=AVSS}
C {lab_pin.sym} 740 250 0 0 {name=l6 lab=AVSS}
C {lab_pin.sym} 880 250 0 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 1220 0 0 1 {name=l8 lab=AVDD}
C {lab_pin.sym} 1220 250 0 1 {name=l9 lab=AVSS}
C {lab_pin.sym} 1470 0 0 1 {name=l10 lab=AVDD}
C {lab_pin.sym} 1470 250 0 1 {name=l11 lab=AVSS}
C {lab_wire.sym} 500 360 0 0 {name=l12 lab=INB}
C {lab_wire.sym} 540 120 0 0 {name=l13 lab=X}
C {lab_wire.sym} 690 80 0 0 {name=l14 lab=XB}
C {lab_wire.sym} 740 -60 0 0 {name=l15 lab=XH}
