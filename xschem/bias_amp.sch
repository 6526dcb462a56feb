v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_amp.sch    V-to-I error amplifier} 0 -420 0 0 0.4 0.4 {}
T {ports} -320 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -280 -180 0 0 {name=p3 lab=INP}
C {ipin.sym} -280 -150 0 0 {name=p4 lab=INN}
C {opin.sym} -280 -120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -280 -90 0 0 {name=p6 lab=VBP}
T {tail} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=10 W=12 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=AVDD}
T {six mirror units give 2 uA} 60 -215 0 0 0.2 0.2 {}
T {input pair} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=M2 L=5 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=MIR}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=AVDD}
T {weak inversion, bulk raises TAIL} 60 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=M3 L=5 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=AVDD}
T {same as M2 for offset} 460 85 0 0 0.2 0.2 {}
T {load} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M4 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=MIR}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=MIR}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=AVSS}
T {low gm/I cuts load offset} 60 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M5 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=MIR}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 420 400 0 1 {name=l20 lab=AVSS}
T {same as M4 for offset} 460 385 0 0 0.2 0.2 {}
T {compensation} 800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 800 430 0 1 {name=l22 lab=AVSS}
T {1.25 pF: 80 degrees of margin} 820 440 0 0 0.2 0.2 {}
