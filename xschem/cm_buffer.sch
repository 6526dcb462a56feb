v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_buffer.sch    CM line buffer, two-stage Miller} 0 -420 0 0 0.4 0.4 {}
T {ports} -320 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -280 -180 0 0 {name=p3 lab=EN}
C {ipin.sym} -280 -150 0 0 {name=p4 lab=ICM}
C {ipin.sym} -280 -120 0 0 {name=p5 lab=INN}
C {opin.sym} -280 -90 0 0 {name=p6 lab=OUT}
T {AVDD/2 divider} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=DIVT}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=AVDD}
T {off in sleep} 60 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=DIVT}
C {lab_pin.sym} 0 30 0 1 {name=l6 lab=D0}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=AVSS}
T {10 x 100k: 5 uA at 5 V} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l8 lab=D0}
C {lab_pin.sym} 0 230 0 1 {name=l9 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=AVSS}
T {100k segment of the divider} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R3 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 0 430 0 1 {name=l12 lab=D2}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=AVSS}
T {100k segment of the divider} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R4 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l14 lab=D2}
C {lab_pin.sym} 0 630 0 1 {name=l15 lab=VCAS}
C {lab_pin.sym} -20 600 0 0 {name=l16 lab=AVSS}
T {VCAS at 0.6 AVDD} 20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R5 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 lab=VCAS}
C {lab_pin.sym} 0 830 0 1 {name=l18 lab=INP}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=AVSS}
T {INP at AVDD/2} 20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R6 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l20 lab=INP}
C {lab_pin.sym} 200 30 0 1 {name=l21 lab=D5}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=AVSS}
T {100k segment of the divider} 220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R7 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l23 lab=D5}
C {lab_pin.sym} 200 230 0 1 {name=l24 lab=D6}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=AVSS}
T {100k segment of the divider} 220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R8 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l26 lab=D6}
C {lab_pin.sym} 200 430 0 1 {name=l27 lab=D7}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=AVSS}
T {100k segment of the divider} 220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R9 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l29 lab=D7}
C {lab_pin.sym} 200 630 0 1 {name=l30 lab=D8}
C {lab_pin.sym} 180 600 0 0 {name=l31 lab=AVSS}
T {100k segment of the divider} 220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R10 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l32 lab=D8}
C {lab_pin.sym} 200 830 0 1 {name=l33 lab=AVSS}
C {lab_pin.sym} 180 800 0 0 {name=l34 lab=AVSS}
T {100k segment of the divider} 220 840 0 0 0.2 0.2 {}
T {bias and first stage} 600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l35 lab=ICM}
C {lab_pin.sym} 580 600 0 0 {name=l36 lab=ICM}
C {lab_pin.sym} 620 630 0 1 {name=l37 lab=AVSS}
C {lab_pin.sym} 620 600 0 1 {name=l38 lab=AVSS}
T {ICM diode, 5 uA} 660 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=M3 L=4 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 980 600 0 0 {name=l40 lab=ICM}
C {lab_pin.sym} 1020 630 0 1 {name=l41 lab=AVSS}
C {lab_pin.sym} 1020 600 0 1 {name=l42 lab=AVSS}
T {tail 10 uA} 1060 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M4 L=10 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l43 lab=X4}
C {lab_pin.sym} 980 400 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 1020 430 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 1020 400 0 1 {name=l46 lab=AVSS}
T {strong inversion: low gm1 for gain margin} 1060 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=M5 L=10 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l47 lab=X5}
C {lab_pin.sym} 1380 400 0 0 {name=l48 lab=INN}
C {lab_pin.sym} 1420 430 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 1420 400 0 1 {name=l50 lab=AVSS}
T {same as M4 for offset} 1460 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M6 L=0.5 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l51 lab=G2}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VCAS}
C {lab_pin.sym} 1020 230 0 1 {name=l53 lab=X4}
C {lab_pin.sym} 1020 200 0 1 {name=l54 lab=AVSS}
T {current buffer for Cc, high gm} 1060 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M7 L=0.5 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l55 lab=MIR}
C {lab_pin.sym} 1380 200 0 0 {name=l56 lab=VCAS}
C {lab_pin.sym} 1420 230 0 1 {name=l57 lab=X5}
C {lab_pin.sym} 1420 200 0 1 {name=l58 lab=AVSS}
T {same as M6 for balance} 1460 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M8 L=0.5 W=33 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 980 0 0 0 {name=l60 lab=MIR}
C {lab_pin.sym} 1020 30 0 1 {name=l61 lab=G2}
C {lab_pin.sym} 1020 0 0 1 {name=l62 lab=AVDD}
T {a third of M10} 1060 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M9 L=0.5 W=33 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 1380 0 0 0 {name=l64 lab=MIR}
C {lab_pin.sym} 1420 30 0 1 {name=l65 lab=MIR}
C {lab_pin.sym} 1420 0 0 1 {name=l66 lab=AVDD}
T {mirror diode, same as M8} 1460 -15 0 0 0.2 0.2 {}
T {output stage} 1900 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=M10 L=0.5 W=100 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l67 lab=AVDD}
C {lab_pin.sym} 1880 0 0 0 {name=l68 lab=G2}
C {lab_pin.sym} 1920 30 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 1920 0 0 1 {name=l70 lab=AVDD}
T {three M8: 15 uA, small gate for speed} 1960 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 600 0 0 {name=M11 L=4 W=12 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 1880 600 0 0 {name=l72 lab=ICM}
C {lab_pin.sym} 1920 630 0 1 {name=l73 lab=AVSS}
C {lab_pin.sym} 1920 600 0 1 {name=l74 lab=AVSS}
T {sink 15 uA} 1960 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 2400 330 0 1 {name=l76 lab=X4}
T {1.5 pF Miller via M6 source} 2420 340 0 0 0.2 0.2 {}
T {power-down} 600 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 580 1000 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 620 1030 0 1 {name=l79 lab=ENB}
C {lab_pin.sym} 620 1000 0 1 {name=l80 lab=AVDD}
T {local complement of EN} 660 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M13 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l81 lab=ENB}
C {lab_pin.sym} 580 1200 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 620 1230 0 1 {name=l83 lab=AVSS}
C {lab_pin.sym} 620 1200 0 1 {name=l84 lab=AVSS}
T {inverter, least size in bin} 660 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1000 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 980 1000 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 1020 1030 0 1 {name=l87 lab=G2}
C {lab_pin.sym} 1020 1000 0 1 {name=l88 lab=AVDD}
T {output off in sleep} 1060 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=M15 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l89 lab=ICM}
C {lab_pin.sym} 1380 1000 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 1420 1030 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l92 lab=AVSS}
T {bias gate to AVSS} 1460 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1000 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 1780 1000 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 1820 1030 0 1 {name=l95 lab=PD}
C {lab_pin.sym} 1820 1000 0 1 {name=l96 lab=AVSS}
T {weak pull-down, about 6 uA with M17, so that CM} 1860 985 0 0 0.2 0.2 {}
T {barely moves while the held gate opens} 1860 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l97 lab=PD}
C {lab_pin.sym} 1780 1200 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 1820 1230 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l100 lab=AVSS}
T {in series with M16} 1860 1185 0 0 0.2 0.2 {}
