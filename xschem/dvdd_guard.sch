v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dvdd_guard.sch    DVDD-good detector in the AVDD domain} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=DVDD}
C {opin.sym} -300 -310 0 0 {name=p4 lab=HOLD}
T {sense} -100 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=DVDD}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=AVSS}
T {overpowers M3 once DVDD exceeds about 1 V} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -50 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -20 0 1 {name=l5 lab=X}
C {lab_pin.sym} 380 -50 0 0 {name=l6 lab=G}
C {lab_pin.sym} 420 -80 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 420 -50 0 1 {name=l8 lab=AVDD}
T {kicked on by a DVDD fall} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -50 0 0 {name=M3 L=8 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -20 0 1 {name=l9 lab=X}
C {lab_pin.sym} 780 -50 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 820 -80 0 1 {name=l11 lab=AVDD}
C {lab_pin.sym} 820 -50 0 1 {name=l12 lab=AVDD}
T {weak keeper of the held state} 860 -40 0 0 0.2 0.2 {}
T {kick} -100 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=DVDD}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=G}
T {couples a DVDD fall onto G} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=M4 L=4 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=G}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=G}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 420 200 0 1 {name=l18 lab=AVDD}
T {restores G, no static current} 460 210 0 0 0.2 0.2 {}
T {power-up bias} -100 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 0 480 0 1 {name=l20 lab=X}
T {X follows an AVDD ramp, so HOLD starts high} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 450 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 420 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 400 480 0 1 {name=l22 lab=AVSS}
T {output} -100 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=XB}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=X}
C {lab_pin.sym} 20 670 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 20 700 0 1 {name=l26 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 700 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l27 lab=XB}
C {lab_pin.sym} 380 700 0 0 {name=l28 lab=X}
C {lab_pin.sym} 420 730 0 1 {name=l29 lab=AVSS}
C {lab_pin.sym} 420 700 0 1 {name=l30 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 700 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l31 lab=HOLD}
C {lab_pin.sym} 780 700 0 0 {name=l32 lab=XB}
C {lab_pin.sym} 820 670 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 820 700 0 1 {name=l34 lab=AVDD}
T {drives ten shifter gates} 860 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 700 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l35 lab=HOLD}
C {lab_pin.sym} 1180 700 0 0 {name=l36 lab=XB}
C {lab_pin.sym} 1220 730 0 1 {name=l37 lab=AVSS}
C {lab_pin.sym} 1220 700 0 1 {name=l38 lab=AVSS}
