v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_amp.sch    V-to-I error amplifier} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -200 400 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -200 -50 0 0 {name=p3 lab=INP}
C {ipin.sym} 640 -50 0 1 {name=p4 lab=INN}
C {opin.sym} 640 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=VBP}
T {tail} 20 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M1 L=10 W=12 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {six mirror units give 2 uA} 260 -215 0 0 0.2 0.2 {}
T {input pair} -160 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -50 0 0 {name=M2 L=5 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak inversion, bulk raises TAIL} 20 -30 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -50 0 1 {name=M3 L=5 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as M2 for offset} 460 -30 0 0 0.2 0.2 {}
T {load} -160 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 250 0 1 {name=M4 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {low gm/I cuts load offset} 40 235 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 250 0 0 {name=M5 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as M4 for offset} 440 235 0 0 0.2 0.2 {}
T {compensation} 500 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 250 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {1.25 pF: 80 degrees of margin} 580 290 0 0 0.2 0.2 {}
N -200 -300 220 -300 {lab=AVDD}
N 220 -300 260 -300 {lab=AVDD}
N 220 -300 220 -230 {lab=AVDD}
N 220 -200 260 -200 {lab=AVDD}
N 260 -300 260 -200 {lab=AVDD}
N -200 -200 180 -200 {lab=VBP}
N 220 -170 220 -120 {lab=TAIL}
N 80 -120 80 -80 {lab=TAIL}
N 80 -120 220 -120 {lab=TAIL}
N 220 -120 400 -120 {lab=TAIL}
N 400 -120 400 -80 {lab=TAIL}
N -200 -50 40 -50 {lab=INP}
N 440 -50 640 -50 {lab=INN}
N 80 -20 80 160 {lab=MIR}
N 80 160 80 220 {lab=MIR}
N 80 160 200 160 {lab=MIR}
N 200 160 200 250 {lab=MIR}
N 120 250 200 250 {lab=MIR}
N 200 250 360 250 {lab=MIR}
N 400 -20 400 160 {lab=OUT}
N 400 160 400 220 {lab=OUT}
N 400 160 560 160 {lab=OUT}
N 560 160 640 160 {lab=OUT}
N 560 160 560 220 {lab=OUT}
N 80 280 80 400 {lab=AVSS}
N 400 280 400 400 {lab=AVSS}
N 560 280 560 400 {lab=AVSS}
N -200 400 80 400 {lab=AVSS}
N 80 400 400 400 {lab=AVSS}
N 400 400 560 400 {lab=AVSS}
C {lab_pin.sym} 80 -50 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 400 -50 0 0 {name=l2 lab=AVDD}
C {lab_pin.sym} 80 250 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 400 250 0 1 {name=l4 lab=AVSS}
C {lab_wire.sym} 80 70 0 0 {name=l5 lab=MIR}
C {lab_wire.sym} 310 -120 0 0 {name=l6 lab=TAIL}
