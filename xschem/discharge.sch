v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {discharge.sch    cascoded 1:10 sink, bottom switches, one-shot} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=IDIS}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=IOS}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=VS}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=SK1}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=SK2}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=E1}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=E2}
T {low-voltage cascode mirror, 1:10} -100 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 0 {name=R1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=IDIS}
C {lab_pin.sym} 0 -20 0 1 {name=l2 lab=NB}
C {lab_pin.sym} -20 -50 0 0 {name=l3 lab=AVSS}
T {30 uA x 8.3 kOhm sets 0.25 V across the mirror} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -50 0 0 {name=M1 L=1 W=40 nf=4 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l4 lab=NB}
C {lab_pin.sym} 380 -50 0 0 {name=l5 lab=IDIS}
C {lab_pin.sym} 420 -20 0 1 {name=l6 lab=NC}
C {lab_pin.sym} 420 -50 0 1 {name=l7 lab=AVSS}
T {input cascode} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -50 0 0 {name=M2 L=2 W=40 nf=4 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l8 lab=NC}
C {lab_pin.sym} 780 -50 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 820 -20 0 1 {name=l10 lab=AVSS}
C {lab_pin.sym} 820 -50 0 1 {name=l11 lab=AVSS}
T {15 uA a device, 0.18 V overdrive} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -50 0 0 {name=M3 L=1 W=40 nf=4 mult=20 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l12 lab=ND}
C {lab_pin.sym} 1180 -50 0 0 {name=l13 lab=IDIS}
C {lab_pin.sym} 1220 -20 0 1 {name=l14 lab=NE}
C {lab_pin.sym} 1220 -50 0 1 {name=l15 lab=AVSS}
T {output cascode, 20 like M1} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=M4 L=2 W=40 nf=4 mult=20 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=NE}
C {lab_pin.sym} -20 150 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 20 180 0 1 {name=l18 lab=AVSS}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=AVSS}
T {20 copies: 300 uA} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 150 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l20 lab=IDIS}
C {lab_pin.sym} 380 150 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 420 180 0 1 {name=l22 lab=AVSS}
C {lab_pin.sym} 420 150 0 1 {name=l23 lab=AVSS}
T {holds the mirror off in sleep} 460 160 0 0 0.2 0.2 {}
T {bottom switches} -100 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M6 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l24 lab=E1}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=G1}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=ND}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=AVSS}
T {300 uA at a few tens of mV} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M7 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l28 lab=E2}
C {lab_pin.sym} 380 400 0 0 {name=l29 lab=G2}
C {lab_pin.sym} 420 430 0 1 {name=l30 lab=ND}
C {lab_pin.sym} 420 400 0 1 {name=l31 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l32 lab=ND}
C {lab_pin.sym} 780 400 0 0 {name=l33 lab=ANYB}
C {lab_pin.sym} 820 430 0 1 {name=l34 lab=AVSS}
C {lab_pin.sym} 820 400 0 1 {name=l35 lab=AVSS}
T {no floating sink node between pulses} 860 410 0 0 0.2 0.2 {}
T {one-shot timer current, trimmed with the sink} -100 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 650 0 0 {name=M9 L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l36 lab=TD}
C {lab_pin.sym} -20 650 0 0 {name=l37 lab=IDIS}
C {lab_pin.sym} 20 680 0 1 {name=l38 lab=TS}
C {lab_pin.sym} 20 650 0 1 {name=l39 lab=AVSS}
T {cascode, as M1} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 650 0 0 {name=M10 L=2 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l40 lab=TS}
C {lab_pin.sym} 380 650 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 420 680 0 1 {name=l42 lab=AVSS}
C {lab_pin.sym} 420 650 0 1 {name=l43 lab=AVSS}
T {one finger of a mirror unit: 3.75 uA} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 650 0 0 {name=M11 L=4 W=30 nf=15 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 680 0 1 {name=l44 lab=TD}
C {lab_pin.sym} 780 650 0 0 {name=l45 lab=TD}
C {lab_pin.sym} 820 620 0 1 {name=l46 lab=AVDD}
C {lab_pin.sym} 820 650 0 1 {name=l47 lab=AVDD}
T {15 fingers like M12's two} 860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 650 0 0 {name=M12 L=4 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 680 0 1 {name=l48 lab=TMR}
C {lab_pin.sym} 1180 650 0 0 {name=l49 lab=TD}
C {lab_pin.sym} 1220 620 0 1 {name=l50 lab=AVDD}
C {lab_pin.sym} 1220 650 0 1 {name=l51 lab=AVDD}
T {2/15 of 3.75 uA charges the timer} 1260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=C1 model=cap_mim_m3_1 W=53.5 L=53.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 1 {name=l52 lab=TMR}
C {lab_pin.sym} 0 880 0 1 {name=l53 lab=AVSS}
T {5.7 pF: 13 us to 1.2 V at 0.5 uA} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 850 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l54 lab=TMR}
C {lab_pin.sym} 380 850 0 0 {name=l55 lab=ANYB}
C {lab_pin.sym} 420 880 0 1 {name=l56 lab=AVSS}
C {lab_pin.sym} 420 850 0 1 {name=l57 lab=AVSS}
T {resets the timer between pulses} 460 860 0 0 0.2 0.2 {}
T {one-shot comparator against VS} -100 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=M14 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l58 lab=IOS}
C {lab_pin.sym} -20 1100 0 0 {name=l59 lab=IOS}
C {lab_pin.sym} 20 1130 0 1 {name=l60 lab=AVSS}
C {lab_pin.sym} 20 1100 0 1 {name=l61 lab=AVSS}
T {1 uA tail reference} 60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1100 0 0 {name=M15 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l62 lab=CT}
C {lab_pin.sym} 380 1100 0 0 {name=l63 lab=IOS}
C {lab_pin.sym} 420 1130 0 1 {name=l64 lab=AVSS}
C {lab_pin.sym} 420 1100 0 1 {name=l65 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1100 0 0 {name=M16 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l66 lab=CO}
C {lab_pin.sym} 780 1100 0 0 {name=l67 lab=TMR}
C {lab_pin.sym} 820 1130 0 1 {name=l68 lab=CT}
C {lab_pin.sym} 820 1100 0 1 {name=l69 lab=AVSS}
T {trips at VS, not at a supply-dependent inverter point} 860 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1100 0 0 {name=M17 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l70 lab=CR}
C {lab_pin.sym} 1180 1100 0 0 {name=l71 lab=VS}
C {lab_pin.sym} 1220 1130 0 1 {name=l72 lab=CT}
C {lab_pin.sym} 1220 1100 0 1 {name=l73 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=M18 L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l74 lab=CO}
C {lab_pin.sym} -20 1300 0 0 {name=l75 lab=CR}
C {lab_pin.sym} 20 1270 0 1 {name=l76 lab=AVDD}
C {lab_pin.sym} 20 1300 0 1 {name=l77 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1300 0 0 {name=M19 L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l78 lab=CR}
C {lab_pin.sym} 380 1300 0 0 {name=l79 lab=CR}
C {lab_pin.sym} 420 1270 0 1 {name=l80 lab=AVDD}
C {lab_pin.sym} 420 1300 0 1 {name=l81 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1300 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l82 lab=CO}
C {lab_pin.sym} 780 1300 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 820 1270 0 1 {name=l84 lab=AVDD}
C {lab_pin.sym} 820 1300 0 1 {name=l85 lab=AVDD}
T {defines CO in sleep} 860 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1300 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l86 lab=EXP}
C {lab_pin.sym} 1180 1300 0 0 {name=l87 lab=CO}
C {lab_pin.sym} 1220 1270 0 1 {name=l88 lab=AVDD}
C {lab_pin.sym} 1220 1300 0 1 {name=l89 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l90 lab=EXP}
C {lab_pin.sym} -20 1500 0 0 {name=l91 lab=CO}
C {lab_pin.sym} 20 1530 0 1 {name=l92 lab=AVSS}
C {lab_pin.sym} 20 1500 0 1 {name=l93 lab=AVSS}
T {command NOR} -100 1670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1750 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l94 lab=ANS}
C {lab_pin.sym} -20 1750 0 0 {name=l95 lab=SK1}
C {lab_pin.sym} 20 1720 0 1 {name=l96 lab=AVDD}
C {lab_pin.sym} 20 1750 0 1 {name=l97 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1750 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1780 0 1 {name=l98 lab=ANYB}
C {lab_pin.sym} 380 1750 0 0 {name=l99 lab=SK2}
C {lab_pin.sym} 420 1720 0 1 {name=l100 lab=ANS}
C {lab_pin.sym} 420 1750 0 1 {name=l101 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1750 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l102 lab=ANYB}
C {lab_pin.sym} 780 1750 0 0 {name=l103 lab=SK1}
C {lab_pin.sym} 820 1780 0 1 {name=l104 lab=AVSS}
C {lab_pin.sym} 820 1750 0 1 {name=l105 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1750 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l106 lab=ANYB}
C {lab_pin.sym} 1180 1750 0 0 {name=l107 lab=SK2}
C {lab_pin.sym} 1220 1780 0 1 {name=l108 lab=AVSS}
C {lab_pin.sym} 1220 1750 0 1 {name=l109 lab=AVSS}
T {delayed close, switch 1} -100 2120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l110 lab=A1}
C {lab_pin.sym} -20 2200 0 0 {name=l111 lab=SK1}
C {lab_pin.sym} 20 2170 0 1 {name=l112 lab=AVDD}
C {lab_pin.sym} 20 2200 0 1 {name=l113 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2200 0 0 {name=M28 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l114 lab=A1}
C {lab_pin.sym} 380 2200 0 0 {name=l115 lab=SK1}
C {lab_pin.sym} 420 2230 0 1 {name=l116 lab=AVSS}
C {lab_pin.sym} 420 2200 0 1 {name=l117 lab=AVSS}
T {slow fall: the sink closes after its gate} 460 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2200 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l118 lab=A1}
C {lab_pin.sym} 800 2230 0 1 {name=l119 lab=AVSS}
T {0.4 pF: about 100 ns} 860 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2200 0 0 {name=M29 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l120 lab=N1S}
C {lab_pin.sym} 1180 2200 0 0 {name=l121 lab=A1}
C {lab_pin.sym} 1220 2170 0 1 {name=l122 lab=AVDD}
C {lab_pin.sym} 1220 2200 0 1 {name=l123 lab=AVDD}
T {NOR of delayed command and expiry} 1260 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2400 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l124 lab=G1}
C {lab_pin.sym} -20 2400 0 0 {name=l125 lab=EXP}
C {lab_pin.sym} 20 2370 0 1 {name=l126 lab=N1S}
C {lab_pin.sym} 20 2400 0 1 {name=l127 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l128 lab=G1}
C {lab_pin.sym} 380 2400 0 0 {name=l129 lab=A1}
C {lab_pin.sym} 420 2430 0 1 {name=l130 lab=AVSS}
C {lab_pin.sym} 420 2400 0 1 {name=l131 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l132 lab=G1}
C {lab_pin.sym} 780 2400 0 0 {name=l133 lab=EXP}
C {lab_pin.sym} 820 2430 0 1 {name=l134 lab=AVSS}
C {lab_pin.sym} 820 2400 0 1 {name=l135 lab=AVSS}
T {delayed close, switch 2} -100 2570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2650 0 0 {name=M33 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2680 0 1 {name=l136 lab=A2}
C {lab_pin.sym} -20 2650 0 0 {name=l137 lab=SK2}
C {lab_pin.sym} 20 2620 0 1 {name=l138 lab=AVDD}
C {lab_pin.sym} 20 2650 0 1 {name=l139 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2650 0 0 {name=M34 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2620 0 1 {name=l140 lab=A2}
C {lab_pin.sym} 380 2650 0 0 {name=l141 lab=SK2}
C {lab_pin.sym} 420 2680 0 1 {name=l142 lab=AVSS}
C {lab_pin.sym} 420 2650 0 1 {name=l143 lab=AVSS}
T {slow fall: the sink closes after its gate} 460 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2650 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2620 0 1 {name=l144 lab=A2}
C {lab_pin.sym} 800 2680 0 1 {name=l145 lab=AVSS}
T {0.4 pF: about 100 ns} 860 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2650 0 0 {name=M35 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2680 0 1 {name=l146 lab=N2S}
C {lab_pin.sym} 1180 2650 0 0 {name=l147 lab=A2}
C {lab_pin.sym} 1220 2620 0 1 {name=l148 lab=AVDD}
C {lab_pin.sym} 1220 2650 0 1 {name=l149 lab=AVDD}
T {NOR of delayed command and expiry} 1260 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2850 0 0 {name=M36 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2880 0 1 {name=l150 lab=G2}
C {lab_pin.sym} -20 2850 0 0 {name=l151 lab=EXP}
C {lab_pin.sym} 20 2820 0 1 {name=l152 lab=N2S}
C {lab_pin.sym} 20 2850 0 1 {name=l153 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2850 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2820 0 1 {name=l154 lab=G2}
C {lab_pin.sym} 380 2850 0 0 {name=l155 lab=A2}
C {lab_pin.sym} 420 2880 0 1 {name=l156 lab=AVSS}
C {lab_pin.sym} 420 2850 0 1 {name=l157 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2850 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2820 0 1 {name=l158 lab=G2}
C {lab_pin.sym} 780 2850 0 0 {name=l159 lab=EXP}
C {lab_pin.sym} 820 2880 0 1 {name=l160 lab=AVSS}
C {lab_pin.sym} 820 2850 0 1 {name=l161 lab=AVSS}
T {enable} -100 3020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3100 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3130 0 1 {name=l162 lab=ENB}
C {lab_pin.sym} -20 3100 0 0 {name=l163 lab=EN}
C {lab_pin.sym} 20 3070 0 1 {name=l164 lab=AVDD}
C {lab_pin.sym} 20 3100 0 1 {name=l165 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3100 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=l166 lab=ENB}
C {lab_pin.sym} 380 3100 0 0 {name=l167 lab=EN}
C {lab_pin.sym} 420 3130 0 1 {name=l168 lab=AVSS}
C {lab_pin.sym} 420 3100 0 1 {name=l169 lab=AVSS}
