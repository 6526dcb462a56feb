v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch    differential difference preamplifier} 0 -420 0 0 0.4 0.4 {}
T {ports} -320 -300 0 0 0.3 0.3 {}
C {iopin.sym} -320 -240 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -320 -210 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=REFP}
C {ipin.sym} -300 -90 0 0 {name=p6 lab=REFN}
C {opin.sym} -300 -60 0 0 {name=p7 lab=OUTP}
C {opin.sym} -300 -30 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -320 0 0 0 {name=p9 lab=ITAIL}
T {loads} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M5 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VC}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=MIDP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=AVDD}
T {40 um stack keeps gm low} 60 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M6 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=MIDP}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=VC}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=AVDD}
T {Vsg near 2.1 V at 5 uA} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M7 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=VC}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=MIDN}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=AVDD}
T {40 um stack keeps gm low} 460 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -60 0 0 {name=M8 L=20 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l13 lab=MIDN}
C {lab_pin.sym} 380 -60 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 420 -60 0 1 {name=l16 lab=AVDD}
T {Vsg near 2.1 V at 5 uA} 460 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -130 0 0 {name=R1 W=0.35 L=2000 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 -160 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 800 -100 0 1 {name=l18 lab=VC}
C {lab_pin.sym} 780 -130 0 0 {name=l19 lab=AVSS}
T {2 MOhm sets gain near 70} 860 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -130 0 0 {name=R2 W=0.35 L=2000 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1100 -160 0 1 {name=l20 lab=OUTN}
C {lab_pin.sym} 1100 -100 0 1 {name=l21 lab=VC}
C {lab_pin.sym} 1080 -130 0 0 {name=l22 lab=AVSS}
T {2 MOhm sets gain near 70} 1160 -115 0 0 0.2 0.2 {}
T {input and reference pairs} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=M1 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} -20 160 0 0 {name=l24 lab=INP}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=TAILI}
C {lab_pin.sym} 20 160 0 1 {name=l26 lab=AVSS}
T {600 um2 for 0.34 mV sigma} 60 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=M2 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 380 160 0 0 {name=l28 lab=INN}
C {lab_pin.sym} 420 190 0 1 {name=l29 lab=TAILI}
C {lab_pin.sym} 420 160 0 1 {name=l30 lab=AVSS}
T {600 um2 for 0.34 mV sigma} 460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 160 0 0 {name=M3 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 780 160 0 0 {name=l32 lab=REFP}
C {lab_pin.sym} 820 190 0 1 {name=l33 lab=TAILR}
C {lab_pin.sym} 820 160 0 1 {name=l34 lab=AVSS}
T {same as input pair, equal gm} 860 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 160 0 0 {name=M4 L=6 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 1180 160 0 0 {name=l36 lab=REFN}
C {lab_pin.sym} 1220 190 0 1 {name=l37 lab=TAILR}
C {lab_pin.sym} 1220 160 0 1 {name=l38 lab=AVSS}
T {same as input pair, equal gm} 1260 175 0 0 0.2 0.2 {}
T {tail mirror, common centroid} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MX1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=AVSS}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=AVSS}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=AVSS}
T {row-end dummy, held off} 60 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MD1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l43 lab=ITAIL}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=ITAIL}
C {lab_pin.sym} 420 430 0 1 {name=l45 lab=AVSS}
C {lab_pin.sym} 420 400 0 1 {name=l46 lab=AVSS}
T {unit 2.5 uA, 80 um2} 460 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MA1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l47 lab=TAILI}
C {lab_pin.sym} 780 400 0 0 {name=l48 lab=ITAIL}
C {lab_pin.sym} 820 430 0 1 {name=l49 lab=AVSS}
C {lab_pin.sym} 820 400 0 1 {name=l50 lab=AVSS}
T {input tail unit} 860 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MB1 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l51 lab=TAILR}
C {lab_pin.sym} 1180 400 0 0 {name=l52 lab=ITAIL}
C {lab_pin.sym} 1220 430 0 1 {name=l53 lab=AVSS}
C {lab_pin.sym} 1220 400 0 1 {name=l54 lab=AVSS}
T {reference tail unit} 1260 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MD2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l55 lab=ITAIL}
C {lab_pin.sym} 1580 400 0 0 {name=l56 lab=ITAIL}
C {lab_pin.sym} 1620 430 0 1 {name=l57 lab=AVSS}
C {lab_pin.sym} 1620 400 0 1 {name=l58 lab=AVSS}
T {unit 2.5 uA, 80 um2} 1660 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 560 0 0 {name=MD3 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=ITAIL}
C {lab_pin.sym} -20 560 0 0 {name=l60 lab=ITAIL}
C {lab_pin.sym} 20 590 0 1 {name=l61 lab=AVSS}
C {lab_pin.sym} 20 560 0 1 {name=l62 lab=AVSS}
T {unit 2.5 uA, 80 um2} 60 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 560 0 0 {name=MB2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l63 lab=TAILR}
C {lab_pin.sym} 380 560 0 0 {name=l64 lab=ITAIL}
C {lab_pin.sym} 420 590 0 1 {name=l65 lab=AVSS}
C {lab_pin.sym} 420 560 0 1 {name=l66 lab=AVSS}
T {reference tail unit} 460 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 560 0 0 {name=MA2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l67 lab=TAILI}
C {lab_pin.sym} 780 560 0 0 {name=l68 lab=ITAIL}
C {lab_pin.sym} 820 590 0 1 {name=l69 lab=AVSS}
C {lab_pin.sym} 820 560 0 1 {name=l70 lab=AVSS}
T {input tail unit} 860 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 560 0 0 {name=MD4 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l71 lab=ITAIL}
C {lab_pin.sym} 1180 560 0 0 {name=l72 lab=ITAIL}
C {lab_pin.sym} 1220 590 0 1 {name=l73 lab=AVSS}
C {lab_pin.sym} 1220 560 0 1 {name=l74 lab=AVSS}
T {unit 2.5 uA, 80 um2} 1260 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 560 0 0 {name=MX2 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l75 lab=AVSS}
C {lab_pin.sym} 1580 560 0 0 {name=l76 lab=AVSS}
C {lab_pin.sym} 1620 590 0 1 {name=l77 lab=AVSS}
C {lab_pin.sym} 1620 560 0 1 {name=l78 lab=AVSS}
T {row-end dummy, held off} 1660 575 0 0 0.2 0.2 {}
