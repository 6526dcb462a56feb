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
C {ipin.sym} -300 -250 0 0 {name=p6 lab=SK1}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=SK2}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=E1}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=E2}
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
T {one-shot timer} -100 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 650 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l36 lab=M9S}
C {lab_pin.sym} -20 650 0 0 {name=l37 lab=SK1}
C {lab_pin.sym} 20 620 0 1 {name=l38 lab=AVDD}
C {lab_pin.sym} 20 650 0 1 {name=l39 lab=AVDD}
T {NOR of the two commands} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 650 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 680 0 1 {name=l40 lab=ANYB}
C {lab_pin.sym} 380 650 0 0 {name=l41 lab=SK2}
C {lab_pin.sym} 420 620 0 1 {name=l42 lab=M9S}
C {lab_pin.sym} 420 650 0 1 {name=l43 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 650 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l44 lab=ANYB}
C {lab_pin.sym} 780 650 0 0 {name=l45 lab=SK1}
C {lab_pin.sym} 820 680 0 1 {name=l46 lab=AVSS}
C {lab_pin.sym} 820 650 0 1 {name=l47 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 650 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l48 lab=ANYB}
C {lab_pin.sym} 1180 650 0 0 {name=l49 lab=SK2}
C {lab_pin.sym} 1220 680 0 1 {name=l50 lab=AVSS}
C {lab_pin.sym} 1220 650 0 1 {name=l51 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 850 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l52 lab=IOS}
C {lab_pin.sym} -20 850 0 0 {name=l53 lab=ANYB}
C {lab_pin.sym} 20 880 0 1 {name=l54 lab=AVSS}
C {lab_pin.sym} 20 850 0 1 {name=l55 lab=AVSS}
T {resets the timer between pulses} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 850 0 0 {name=C1 model=cap_mim_m3_1 W=59 L=59 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 820 0 1 {name=l56 lab=IOS}
C {lab_pin.sym} 400 880 0 1 {name=l57 lab=AVSS}
T {13.5 us at 1 uA to mid-rail} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 850 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 880 0 1 {name=l58 lab=TB}
C {lab_pin.sym} 780 850 0 0 {name=l59 lab=IOS}
C {lab_pin.sym} 820 820 0 1 {name=l60 lab=AVDD}
C {lab_pin.sym} 820 850 0 1 {name=l61 lab=AVDD}
T {trips near mid-rail, which tracks I0 over corners} 860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 850 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 820 0 1 {name=l62 lab=TB}
C {lab_pin.sym} 1180 850 0 0 {name=l63 lab=IOS}
C {lab_pin.sym} 1220 880 0 1 {name=l64 lab=AVSS}
C {lab_pin.sym} 1220 850 0 1 {name=l65 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1050 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l66 lab=EXP}
C {lab_pin.sym} -20 1050 0 0 {name=l67 lab=TB}
C {lab_pin.sym} 20 1020 0 1 {name=l68 lab=AVDD}
C {lab_pin.sym} 20 1050 0 1 {name=l69 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1050 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l70 lab=EXP}
C {lab_pin.sym} 380 1050 0 0 {name=l71 lab=TB}
C {lab_pin.sym} 420 1080 0 1 {name=l72 lab=AVSS}
C {lab_pin.sym} 420 1050 0 1 {name=l73 lab=AVSS}
T {delayed close, switch 1} -100 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l74 lab=A1}
C {lab_pin.sym} -20 1300 0 0 {name=l75 lab=SK1}
C {lab_pin.sym} 20 1270 0 1 {name=l76 lab=AVDD}
C {lab_pin.sym} 20 1300 0 1 {name=l77 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1300 0 0 {name=M19 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l78 lab=A1}
C {lab_pin.sym} 380 1300 0 0 {name=l79 lab=SK1}
C {lab_pin.sym} 420 1330 0 1 {name=l80 lab=AVSS}
C {lab_pin.sym} 420 1300 0 1 {name=l81 lab=AVSS}
T {slow fall: the sink closes after its gate} 460 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l82 lab=A1}
C {lab_pin.sym} 800 1330 0 1 {name=l83 lab=AVSS}
T {0.4 pF: about 100 ns} 860 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1300 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l84 lab=N1S}
C {lab_pin.sym} 1180 1300 0 0 {name=l85 lab=A1}
C {lab_pin.sym} 1220 1270 0 1 {name=l86 lab=AVDD}
C {lab_pin.sym} 1220 1300 0 1 {name=l87 lab=AVDD}
T {NOR of delayed command and expiry} 1260 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l88 lab=G1}
C {lab_pin.sym} -20 1500 0 0 {name=l89 lab=EXP}
C {lab_pin.sym} 20 1470 0 1 {name=l90 lab=N1S}
C {lab_pin.sym} 20 1500 0 1 {name=l91 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1500 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l92 lab=G1}
C {lab_pin.sym} 380 1500 0 0 {name=l93 lab=A1}
C {lab_pin.sym} 420 1530 0 1 {name=l94 lab=AVSS}
C {lab_pin.sym} 420 1500 0 1 {name=l95 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1500 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l96 lab=G1}
C {lab_pin.sym} 780 1500 0 0 {name=l97 lab=EXP}
C {lab_pin.sym} 820 1530 0 1 {name=l98 lab=AVSS}
C {lab_pin.sym} 820 1500 0 1 {name=l99 lab=AVSS}
T {delayed close, switch 2} -100 1670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1750 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l100 lab=A2}
C {lab_pin.sym} -20 1750 0 0 {name=l101 lab=SK2}
C {lab_pin.sym} 20 1720 0 1 {name=l102 lab=AVDD}
C {lab_pin.sym} 20 1750 0 1 {name=l103 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1750 0 0 {name=M25 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l104 lab=A2}
C {lab_pin.sym} 380 1750 0 0 {name=l105 lab=SK2}
C {lab_pin.sym} 420 1780 0 1 {name=l106 lab=AVSS}
C {lab_pin.sym} 420 1750 0 1 {name=l107 lab=AVSS}
T {slow fall: the sink closes after its gate} 460 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1750 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1720 0 1 {name=l108 lab=A2}
C {lab_pin.sym} 800 1780 0 1 {name=l109 lab=AVSS}
T {0.4 pF: about 100 ns} 860 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1750 0 0 {name=M26 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 1 {name=l110 lab=N2S}
C {lab_pin.sym} 1180 1750 0 0 {name=l111 lab=A2}
C {lab_pin.sym} 1220 1720 0 1 {name=l112 lab=AVDD}
C {lab_pin.sym} 1220 1750 0 1 {name=l113 lab=AVDD}
T {NOR of delayed command and expiry} 1260 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1950 0 0 {name=M27 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1980 0 1 {name=l114 lab=G2}
C {lab_pin.sym} -20 1950 0 0 {name=l115 lab=EXP}
C {lab_pin.sym} 20 1920 0 1 {name=l116 lab=N2S}
C {lab_pin.sym} 20 1950 0 1 {name=l117 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1950 0 0 {name=M28 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1920 0 1 {name=l118 lab=G2}
C {lab_pin.sym} 380 1950 0 0 {name=l119 lab=A2}
C {lab_pin.sym} 420 1980 0 1 {name=l120 lab=AVSS}
C {lab_pin.sym} 420 1950 0 1 {name=l121 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1950 0 0 {name=M29 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1920 0 1 {name=l122 lab=G2}
C {lab_pin.sym} 780 1950 0 0 {name=l123 lab=EXP}
C {lab_pin.sym} 820 1980 0 1 {name=l124 lab=AVSS}
C {lab_pin.sym} 820 1950 0 1 {name=l125 lab=AVSS}
T {enable} -100 2120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l126 lab=ENB}
C {lab_pin.sym} -20 2200 0 0 {name=l127 lab=EN}
C {lab_pin.sym} 20 2170 0 1 {name=l128 lab=AVDD}
C {lab_pin.sym} 20 2200 0 1 {name=l129 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2200 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l130 lab=ENB}
C {lab_pin.sym} 380 2200 0 0 {name=l131 lab=EN}
C {lab_pin.sym} 420 2230 0 1 {name=l132 lab=AVSS}
C {lab_pin.sym} 420 2200 0 1 {name=l133 lab=AVSS}
