v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter.sch    1.8 V to 5 V shifter, powers up low} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=AVDD}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=AVSS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=IN}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=HOLD}
C {opin.sym} -300 -250 0 0 {name=p6 lab=OUT}
C {opin.sym} -300 -220 0 0 {name=p7 lab=OUTB}
T {input inverter on DVDD} -100 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -50 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -80 0 1 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=DVDD}
T {thick gate, 1.8 V swing only} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -50 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 380 -50 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 -20 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 420 -50 0 1 {name=l8 lab=AVSS}
T {cross-coupled pair} -100 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=XB}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=AVSS}
T {wide: wins at 1.62 V gate drive} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=X}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=AVSS}
T {wide: wins at 1.62 V gate drive} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M5 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l17 lab=XB}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=X}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 820 200 0 1 {name=l20 lab=AVDD}
T {weak pull-up, ratioed against M3} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=M6 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l21 lab=X}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 1220 170 0 1 {name=l23 lab=XH}
C {lab_pin.sym} 1220 200 0 1 {name=l24 lab=AVDD}
T {weak pull-up, ratioed against M4} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=XH}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} 20 370 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=AVDD}
T {opens X pull-up under HOLD} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=X}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=HOLD}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=AVSS}
T {HOLD forces X, so OUT, low} 460 410 0 0 0.2 0.2 {}
T {power-up bias} -100 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 1 {name=l33 lab=X}
C {lab_pin.sym} 0 680 0 1 {name=l34 lab=AVSS}
T {holds X low while AVDD ramps} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 650 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 620 0 1 {name=l35 lab=AVDD}
C {lab_pin.sym} 400 680 0 1 {name=l36 lab=XB}
T {lifts XB with AVDD} 460 660 0 0 0.2 0.2 {}
T {output buffer} -100 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 870 0 1 {name=l39 lab=AVDD}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l41 lab=OUTB}
C {lab_pin.sym} 380 900 0 0 {name=l42 lab=X}
C {lab_pin.sym} 420 930 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 420 900 0 1 {name=l44 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 900 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 780 900 0 0 {name=l46 lab=OUTB}
C {lab_pin.sym} 820 870 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 820 900 0 1 {name=l48 lab=AVDD}
T {drives switch drivers} 860 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1180 900 0 0 {name=l50 lab=OUTB}
C {lab_pin.sym} 1220 930 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 1220 900 0 1 {name=l52 lab=AVSS}
