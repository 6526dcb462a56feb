v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dvdd_guard.sch    DVDD-good detector in the AVDD domain} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -200 300 0 1 {name=p2 lab=AVSS}
C {iopin.sym} -200 0 0 1 {name=p3 lab=DVDD}
C {opin.sym} 1400 0 0 0 {name=p4 lab=HOLD}
T {kick} 40 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -240 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {couples a DVDD fall onto G} 320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M4 L=4 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {restores G, no static current} 180 -120 0 1 0.2 0.2 {}
T {sense} 440 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 150 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {overpowers M3 once DVDD exceeds about 1 V} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -150 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {kicked on by a DVDD fall} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -150 0 1 {name=M3 L=8 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak keeper of the held state} 680 -200 0 0 0.2 0.2 {}
T {power-up bias} 640 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -150 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {X follows an AVDD ramp, so HOLD starts high} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {output} 1000 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -150 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 150 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -150 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {drives ten shifter gates} 1280 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 150 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -200 -300 220 -300 {lab=AVDD}
N 220 -300 420 -300 {lab=AVDD}
N 420 -300 600 -300 {lab=AVDD}
N 600 -300 760 -300 {lab=AVDD}
N 760 -300 1020 -300 {lab=AVDD}
N 1020 -300 1260 -300 {lab=AVDD}
N -200 300 420 300 {lab=AVSS}
N 420 300 1020 300 {lab=AVSS}
N 1020 300 1100 300 {lab=AVSS}
N 1100 300 1260 300 {lab=AVSS}
N 220 -300 220 -230 {lab=AVDD}
N 420 -300 420 -180 {lab=AVDD}
N 600 -300 600 -180 {lab=AVDD}
N 760 -300 760 -180 {lab=AVDD}
N 1020 -300 1020 -180 {lab=AVDD}
N 1260 -300 1260 -180 {lab=AVDD}
N 420 180 420 300 {lab=AVSS}
N 1020 180 1020 300 {lab=AVSS}
N 1100 230 1100 300 {lab=AVSS}
N 1260 180 1260 300 {lab=AVSS}
N -200 0 0 0 {lab=DVDD}
N 0 0 340 0 {lab=DVDD}
N 340 0 340 150 {lab=DVDD}
N 340 150 380 150 {lab=DVDD}
N 0 -270 0 0 {lab=DVDD}
N 0 -270 300 -270 {lab=DVDD}
N 220 -170 220 -150 {lab=G}
N 220 -150 300 -150 {lab=G}
N 300 -150 380 -150 {lab=G}
N 160 -200 180 -200 {lab=G}
N 160 -200 160 -150 {lab=G}
N 160 -150 220 -150 {lab=G}
N 300 -210 300 -150 {lab=G}
N 420 -120 420 -60 {lab=X}
N 420 -60 420 0 {lab=X}
N 420 0 420 120 {lab=X}
N 600 -120 600 -60 {lab=X}
N 420 -60 600 -60 {lab=X}
N 760 -120 760 -60 {lab=X}
N 600 -60 760 -60 {lab=X}
N 420 0 940 0 {lab=X}
N 940 -150 940 0 {lab=X}
N 940 0 940 150 {lab=X}
N 940 -150 980 -150 {lab=X}
N 940 150 980 150 {lab=X}
N 1020 -120 1020 -90 {lab=XB}
N 1020 -90 1020 0 {lab=XB}
N 1020 0 1020 60 {lab=XB}
N 1020 60 1020 120 {lab=XB}
N 680 -90 1020 -90 {lab=XB}
N 680 -150 680 -90 {lab=XB}
N 640 -150 680 -150 {lab=XB}
N 1020 60 1100 60 {lab=XB}
N 1100 60 1100 170 {lab=XB}
N 1020 0 1180 0 {lab=XB}
N 1180 -150 1180 0 {lab=XB}
N 1180 0 1180 150 {lab=XB}
N 1180 -150 1220 -150 {lab=XB}
N 1180 150 1220 150 {lab=XB}
N 1260 -120 1260 0 {lab=HOLD}
N 1260 0 1260 120 {lab=HOLD}
N 1260 0 1400 0 {lab=HOLD}
C {lab_pin.sym} 220 -200 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 420 -150 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} 600 -150 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 420 150 0 1 {name=l4 lab=AVSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 1020 150 0 1 {name=l6 lab=AVSS}
C {lab_pin.sym} 1260 -150 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 1260 150 0 1 {name=l8 lab=AVSS}
C {lab_wire.sym} 260 -150 0 0 {name=l9 lab=G}
C {lab_wire.sym} 680 0 0 0 {name=l10 lab=X}
C {lab_wire.sym} 850 -90 0 0 {name=l11 lab=XB}
