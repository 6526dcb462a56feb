v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {short_switch.sch    transmission gate to CM with 5 V driver} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -280 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -200 -20 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -200 -150 0 0 {name=p3 lab=EN}
C {iopin.sym} 1200 -220 0 0 {name=p4 lab=A}
C {iopin.sym} 1200 -80 0 0 {name=p5 lab=B}
T {driver} -20 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {long: slow GP rise delays turn-off} 40 -245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M4 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=AVSS}
T {long: slow GN fall delays turn-off} 340 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -100 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -100 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF: opening trails the sink switch} 480 -100 0 0 0.2 0.2 {}
N -200 -280 20 -280 {lab=AVDD}
N 20 -280 320 -280 {lab=AVDD}
N 20 -280 20 -230 {lab=AVDD}
N 320 -280 320 -230 {lab=AVDD}
N -200 -20 20 -20 {lab=AVSS}
N 20 -20 160 -20 {lab=AVSS}
N 160 -20 320 -20 {lab=AVSS}
N 320 -20 460 -20 {lab=AVSS}
N 20 -70 20 -20 {lab=AVSS}
N 160 -70 160 -20 {lab=AVSS}
N 320 -70 320 -20 {lab=AVSS}
N 460 -70 460 -20 {lab=AVSS}
N -200 -150 -20 -150 {lab=EN}
N -20 -200 -20 -150 {lab=EN}
N -20 -150 -20 -100 {lab=EN}
N 20 -170 20 -150 {lab=GP}
N 20 -150 20 -130 {lab=GP}
N 20 -150 160 -150 {lab=GP}
N 160 -150 280 -150 {lab=GP}
N 160 -150 160 -130 {lab=GP}
N 280 -200 280 -150 {lab=GP}
N 280 -150 280 -100 {lab=GP}
C {lab_wire.sym} 100 -150 0 0 {name=l1 lab=GP}
N 320 -170 320 -150 {lab=GN}
N 320 -150 320 -130 {lab=GN}
N 320 -150 460 -150 {lab=GN}
N 460 -150 460 -130 {lab=GN}
C {lab_wire.sym} 400 -150 0 0 {name=l2 lab=GN}
T {switch} 680 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -150 0 0 {name=M6 L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l28 lab=AVDD}
C {lab_pin.sym} 640 -150 0 0 {name=l26 lab=GP}
T {2.5x NMOS width for equal Ron} 620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -150 0 0 {name=M5 L=0.5 W=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l24 lab=AVSS}
C {lab_pin.sym} 940 -150 0 0 {name=l22 lab=GN}
T {mid-rail Ron at ss, 4.5 V, 0 C sets W} 920 -60 0 0 0.2 0.2 {}
N 680 -150 640 -150 {lab=GP}
N 980 -150 940 -150 {lab=GN}
N 720 -180 720 -220 {lab=A}
N 720 -220 1020 -220 {lab=A}
N 1020 -220 1200 -220 {lab=A}
N 1020 -220 1020 -180 {lab=A}
N 720 -120 720 -80 {lab=B}
N 720 -80 1020 -80 {lab=B}
N 1020 -80 1200 -80 {lab=B}
N 1020 -80 1020 -120 {lab=B}
