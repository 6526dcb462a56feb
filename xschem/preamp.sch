v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch    differential difference preamplifier} -760 -720 0 0 0.4 0.4 {}
C {iopin.sym} -760 -580 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -760 520 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -760 0 0 0 {name=p3 lab=INP}
C {ipin.sym} -760 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -760 130 0 0 {name=p5 lab=REFP}
C {ipin.sym} -760 170 0 0 {name=p6 lab=REFN}
C {opin.sym} 1400 -150 0 0 {name=p7 lab=OUTP}
C {opin.sym} 1400 -200 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -760 340 0 1 {name=p9 lab=ITAIL}
T {cascoded loads} -300 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -60 -500 0 1 {name=M5 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {40 um stack keeps gm low} -90 -476 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -60 -400 0 1 {name=M6 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {Vsg near 2.1 V at 5 uA} -90 -376 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -500 0 0 {name=M7 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {40 um stack keeps gm low} 1130 -476 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=M8 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {Vsg near 2.1 V at 5 uA} 1130 -376 0 0 0.2 0.2 {}
N -80 -530 -80 -500 {lab=AVDD}
N 1120 -530 1120 -500 {lab=AVDD}
C {lab_pin.sym} -80 -400 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 1120 -400 0 1 {name=l2 lab=AVDD}
N -760 -580 1120 -580 {lab=AVDD}
N -80 -530 -80 -580 {lab=AVDD}
N 1120 -530 1120 -580 {lab=AVDD}
N -80 -470 -80 -430 {lab=MIDP}
C {lab_pin.sym} -80 -450 0 0 {name=l3 lab=MIDP}
N 1120 -470 1120 -430 {lab=MIDN}
C {lab_pin.sym} 1120 -450 0 1 {name=l4 lab=MIDN}
N -80 -370 -80 -150 {lab=OUTP}
N 1120 -370 1120 -200 {lab=OUTN}
N -40 -500 0 -500 {lab=VC}
N 0 -500 0 -400 {lab=VC}
N 0 -400 -40 -400 {lab=VC}
N 1080 -500 1040 -500 {lab=VC}
N 1040 -500 1040 -400 {lab=VC}
N 1040 -400 1080 -400 {lab=VC}
N 0 -450 1040 -450 {lab=VC}
T {common-mode resistors} 300 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 220 -290 0 0 {name=R1 W=0.35 L=2000 mult=1 model=res_high_po spiceprefix=X}
T {2 MOhm sets gain near 70} 235 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -290 0 0 {name=R2 W=0.35 L=2000 mult=1 model=res_high_po spiceprefix=X}
T {2 MOhm sets gain near 70} 835 -262 0 0 0.2 0.2 {}
N -80 -340 220 -340 {lab=OUTP}
N 220 -340 220 -320 {lab=OUTP}
N 1120 -340 820 -340 {lab=OUTN}
N 820 -340 820 -320 {lab=OUTN}
N 220 -260 220 -230 {lab=VC}
N 820 -260 820 -230 {lab=VC}
N 220 -230 820 -230 {lab=VC}
N 520 -230 520 -450 {lab=VC}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=VC}
C {lab_pin.sym} 200 -290 0 0 {name=l6 lab=AVSS}
C {lab_pin.sym} 800 -290 0 0 {name=l7 lab=AVSS}
T {input array A} 60 90 0 0 0.3 0.3 {}
T {reference array B} 740 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {600 um2 for 0.34 mV sigma} 30 24 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {600 um2 for 0.34 mV sigma} 330 24 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M3 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as input pair, equal gm} 730 24 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M4 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as input pair, equal gm} 1030 24 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=AVSS}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=AVSS}
C {lab_pin.sym} 720 0 0 1 {name=l10 lab=AVSS}
C {lab_pin.sym} 1020 0 0 1 {name=l11 lab=AVSS}
N -760 0 -20 0 {lab=INP}
N -760 -80 240 -80 {lab=INN}
N 240 -80 240 0 {lab=INN}
N 240 0 280 0 {lab=INN}
N -760 130 640 130 {lab=REFP}
N 640 130 640 0 {lab=REFP}
N 640 0 680 0 {lab=REFP}
N -760 170 940 170 {lab=REFN}
N 940 170 940 0 {lab=REFN}
N 940 0 980 0 {lab=REFN}
N 20 -30 20 -200 {lab=OUTN}
N 320 -30 320 -150 {lab=OUTP}
N 720 -30 720 -150 {lab=OUTP}
N 1020 -30 1020 -200 {lab=OUTN}
N 20 -200 1400 -200 {lab=OUTN}
N -80 -150 1400 -150 {lab=OUTP}
N 320 30 320 70 {lab=TAILI}
N 20 70 320 70 {lab=TAILI}
N 720 30 720 70 {lab=TAILR}
N 720 70 1020 70 {lab=TAILR}
T {tail mirror, common centroid} -620 265 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -560 420 0 0 {name=MX1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {row-end dummy, held off} -530 444 0 0 0.2 0.2 {}
N -540 450 -540 520 {lab=AVSS}
N -540 390 -540 450 {lab=AVSS}
N -580 420 -580 450 {lab=AVSS}
N -580 450 -540 450 {lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 420 0 0 {name=MD1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit 2.5 uA, 80 um2} -290 444 0 0 0.2 0.2 {}
N -300 450 -300 520 {lab=AVSS}
N -300 420 -300 450 {lab=AVSS}
N -340 420 -340 340 {lab=ITAIL}
N -300 390 -300 340 {lab=ITAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 420 0 0 {name=MA1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {input tail unit} -50 444 0 0 0.2 0.2 {}
N -60 450 -60 520 {lab=AVSS}
N -60 420 -60 450 {lab=AVSS}
N -100 420 -100 340 {lab=ITAIL}
N -60 390 -60 250 {lab=TAILI}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 420 0 0 {name=MB1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {reference tail unit} 190 444 0 0 0.2 0.2 {}
N 180 450 180 520 {lab=AVSS}
N 180 420 180 450 {lab=AVSS}
N 140 420 140 340 {lab=ITAIL}
N 180 390 180 290 {lab=TAILR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 420 0 0 {name=MD2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit 2.5 uA, 80 um2} 430 444 0 0 0.2 0.2 {}
N 420 450 420 520 {lab=AVSS}
N 420 420 420 450 {lab=AVSS}
N 380 420 380 340 {lab=ITAIL}
N 420 390 420 340 {lab=ITAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 420 0 0 {name=MD3 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit 2.5 uA, 80 um2} 670 444 0 0 0.2 0.2 {}
N 660 450 660 520 {lab=AVSS}
N 660 420 660 450 {lab=AVSS}
N 620 420 620 340 {lab=ITAIL}
N 660 390 660 340 {lab=ITAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 420 0 0 {name=MB2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {reference tail unit} 910 444 0 0 0.2 0.2 {}
N 900 450 900 520 {lab=AVSS}
N 900 420 900 450 {lab=AVSS}
N 860 420 860 340 {lab=ITAIL}
N 900 390 900 290 {lab=TAILR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 420 0 0 {name=MA2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {input tail unit} 1150 444 0 0 0.2 0.2 {}
N 1140 450 1140 520 {lab=AVSS}
N 1140 420 1140 450 {lab=AVSS}
N 1100 420 1100 340 {lab=ITAIL}
N 1140 390 1140 250 {lab=TAILI}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 420 0 0 {name=MD4 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit 2.5 uA, 80 um2} 1390 444 0 0 0.2 0.2 {}
N 1380 450 1380 520 {lab=AVSS}
N 1380 420 1380 450 {lab=AVSS}
N 1340 420 1340 340 {lab=ITAIL}
N 1380 390 1380 340 {lab=ITAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 420 0 0 {name=MX2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {row-end dummy, held off} 1630 444 0 0 0.2 0.2 {}
N 1620 450 1620 520 {lab=AVSS}
N 1620 390 1620 450 {lab=AVSS}
N 1580 420 1580 450 {lab=AVSS}
N 1580 450 1620 450 {lab=AVSS}
N -760 340 1380 340 {lab=ITAIL}
N -60 250 1140 250 {lab=TAILI}
N 180 290 1020 290 {lab=TAILR}
N 20 30 20 250 {lab=TAILI}
N 1020 30 1020 290 {lab=TAILR}
C {lab_wire.sym} 170 70 0 0 {name=l12 lab=TAILI}
C {lab_wire.sym} 870 70 0 0 {name=l13 lab=TAILR}
N -760 520 1620 520 {lab=AVSS}
