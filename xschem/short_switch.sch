v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {short_switch.sch    transmission gate to CM with 5 V driver} 0 -420 0 0 0.4 0.4 {}
T {ports} -300 -300 0 0 0.3 0.3 {}
C {iopin.sym} -280 -240 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -280 -210 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -260 -180 0 0 {name=p3 lab=EN}
C {iopin.sym} -280 -150 0 0 {name=p4 lab=A}
C {iopin.sym} -280 -120 0 0 {name=p5 lab=B}
T {driver} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=AVDD}
T {long: slow GP rise delays turn-off} 60 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=GP}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=GN}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -50 0 0 {name=M4 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l13 lab=GN}
C {lab_pin.sym} 380 -50 0 0 {name=l14 lab=GP}
C {lab_pin.sym} 420 -20 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 420 -50 0 1 {name=l16 lab=AVSS}
T {long: slow GN fall delays turn-off} 460 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l17 lab=GN}
C {lab_pin.sym} 800 -170 0 1 {name=l18 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l19 lab=GP}
C {lab_pin.sym} 1000 -170 0 1 {name=l20 lab=AVSS}
T {0.2 pF: opening trails the sink switch} 820 -140 0 0 0.2 0.2 {}
T {switch} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 L=0.5 W=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=GN}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=B}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=AVSS}
T {mid-rail Ron at ss, 4.5 V, 0 C sets W} 60 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=M6 L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=A}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=B}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=AVDD}
T {2.5x NMOS width for equal Ron} 460 215 0 0 0.2 0.2 {}
