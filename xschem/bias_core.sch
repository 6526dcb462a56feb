v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_core.sch    V-to-I core, mirror outputs and trim} 0 -420 0 0 0.4 0.4 {}
T {ports} -320 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -280 -180 0 0 {name=p3 lab=EN}
C {ipin.sym} -280 -150 0 0 {name=p4 lab=VG}
C {opin.sym} -280 -120 0 0 {name=p5 lab=VS}
C {opin.sym} -280 -90 0 0 {name=p6 lab=VBP}
C {opin.sym} -280 -60 0 0 {name=p7 lab=ILAD}
C {opin.sym} -280 -30 0 0 {name=p8 lab=ITAIL1}
C {opin.sym} -280 0 0 0 {name=p9 lab=ITAIL2}
C {opin.sym} -280 30 0 0 {name=p10 lab=ICM}
C {opin.sym} -280 60 0 0 {name=p11 lab=IDIS}
C {opin.sym} -280 90 0 0 {name=p12 lab=IOS}
C {ipin.sym} -280 120 0 0 {name=p13 lab=TRIM0}
C {ipin.sym} -280 150 0 0 {name=p14 lab=TRIM1}
C {ipin.sym} -280 180 0 0 {name=p15 lab=TRIM2}
C {ipin.sym} -280 210 0 0 {name=p16 lab=TRIM3}
T {reference branch} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=10 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=NR}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=AVDD}
T {30 units carry I0} 60 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M2 L=0.7 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=NR}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=AVDD}
T {cascode, short L avoids Isub bins} 60 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=NC}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=AVSS}
T {cascode bias: I0 x 40k = 0.4 V} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R2 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l12 lab=NC}
C {lab_pin.sym} 0 430 0 1 {name=l13 lab=VBPC}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=AVSS}
T {second 20k of cascode bias} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M3 L=1 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=VBPC}
C {lab_pin.sym} -20 600 0 0 {name=l16 lab=VG}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 20 600 0 1 {name=l18 lab=AVSS}
T {wide: low VG keeps amp headroom} 60 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R3 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l19 lab=VS}
C {lab_pin.sym} 0 830 0 1 {name=l20 lab=N00}
C {lab_pin.sym} -20 800 0 0 {name=l21 lab=AVSS}
T {R0: 20k segment, as the ladder} 20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R4 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l22 lab=N00}
C {lab_pin.sym} 0 1030 0 1 {name=l23 lab=N01}
C {lab_pin.sym} -20 1000 0 0 {name=l24 lab=AVSS}
T {R0: 20k segment, as the ladder} 20 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R5 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l25 lab=N01}
C {lab_pin.sym} 0 1230 0 1 {name=l26 lab=N02}
C {lab_pin.sym} -20 1200 0 0 {name=l27 lab=AVSS}
T {R0: 20k segment, as the ladder} 20 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R6 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l28 lab=N02}
C {lab_pin.sym} 0 1430 0 1 {name=l29 lab=N03}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=AVSS}
T {R0: 20k segment, as the ladder} 20 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R7 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l31 lab=N03}
C {lab_pin.sym} 0 1630 0 1 {name=l32 lab=N04}
C {lab_pin.sym} -20 1600 0 0 {name=l33 lab=AVSS}
T {R0: 20k segment, as the ladder} 20 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R8 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 1 {name=l34 lab=N04}
C {lab_pin.sym} 0 1830 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} -20 1800 0 0 {name=l36 lab=AVSS}
T {R0: 20k segment, as the ladder} 20 1840 0 0 0.2 0.2 {}
T {mirror outputs} 600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M4 L=10 W=12 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 620 -170 0 1 {name=l39 lab=CILAD}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=AVDD}
T {six units, 2 uA} 660 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M5 L=0.7 W=12 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=CILAD}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=ILAD}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=AVDD}
T {cascode, density of M2} 660 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M6 L=10 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=CITAIL1}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=AVDD}
T {30 units, 10 uA} 1060 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M7 L=0.7 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=CITAIL1}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=ITAIL1}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=AVDD}
T {cascode, density of M2} 1060 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=M8 L=10 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1420 -170 0 1 {name=l55 lab=CITAIL2}
C {lab_pin.sym} 1420 -200 0 1 {name=l56 lab=AVDD}
T {30 units, 10 uA} 1460 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M9 L=0.7 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=CITAIL2}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=VBPC}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=ITAIL2}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=AVDD}
T {cascode, density of M2} 1460 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M10 L=10 W=30 nf=15 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1820 -170 0 1 {name=l63 lab=CICM}
C {lab_pin.sym} 1820 -200 0 1 {name=l64 lab=AVDD}
T {15 units, 5 uA} 1860 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M11 L=0.7 W=30 nf=15 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l65 lab=CICM}
C {lab_pin.sym} 1780 0 0 0 {name=l66 lab=VBPC}
C {lab_pin.sym} 1820 30 0 1 {name=l67 lab=ICM}
C {lab_pin.sym} 1820 0 0 1 {name=l68 lab=AVDD}
T {cascode, density of M2} 1860 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -200 0 0 {name=M12 L=13.33 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2220 -170 0 1 {name=l71 lab=CIOS}
C {lab_pin.sym} 2220 -200 0 1 {name=l72 lab=AVDD}
T {three units; W under 7 um changes bin} 2260 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=M13 L=0.7 W=6 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l73 lab=CIOS}
C {lab_pin.sym} 2180 0 0 0 {name=l74 lab=VBPC}
C {lab_pin.sym} 2220 30 0 1 {name=l75 lab=IOS}
C {lab_pin.sym} 2220 0 0 1 {name=l76 lab=AVDD}
T {cascode, density of M2} 2260 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -200 0 0 {name=M14 L=10 W=150 nf=75 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 2580 -200 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 2620 -170 0 1 {name=l79 lab=CIDIS}
C {lab_pin.sym} 2620 -200 0 1 {name=l80 lab=AVDD}
T {IDIS base: 75 units, 25 uA} 2660 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=M15 L=0.7 W=150 nf=75 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l81 lab=CIDIS}
C {lab_pin.sym} 2580 0 0 0 {name=l82 lab=VBPC}
C {lab_pin.sym} 2620 30 0 1 {name=l83 lab=IDIS}
C {lab_pin.sym} 2620 0 0 1 {name=l84 lab=AVDD}
T {cascode, density of M2} 2660 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -200 0 0 {name=M16 L=20 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 3020 -170 0 1 {name=l87 lab=CT0}
C {lab_pin.sym} 3020 -200 0 1 {name=l88 lab=AVDD}
T {trim LSB: two units, 2.2 %} 3060 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=M17 L=0.7 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l89 lab=CT0}
C {lab_pin.sym} 2980 0 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 3020 30 0 1 {name=l91 lab=T0}
C {lab_pin.sym} 3020 0 0 1 {name=l92 lab=AVDD}
T {cascode, density of M2} 3060 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -200 0 0 {name=M18 L=10 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l93 lab=AVDD}
C {lab_pin.sym} 3380 -200 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 3420 -170 0 1 {name=l95 lab=CT1}
C {lab_pin.sym} 3420 -200 0 1 {name=l96 lab=AVDD}
T {trim: four units} 3460 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=M19 L=0.7 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l97 lab=CT1}
C {lab_pin.sym} 3380 0 0 0 {name=l98 lab=VBPC}
C {lab_pin.sym} 3420 30 0 1 {name=l99 lab=T1}
C {lab_pin.sym} 3420 0 0 1 {name=l100 lab=AVDD}
T {cascode, density of M2} 3460 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -200 0 0 {name=M20 L=10 W=16 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l101 lab=AVDD}
C {lab_pin.sym} 3780 -200 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 3820 -170 0 1 {name=l103 lab=CT2}
C {lab_pin.sym} 3820 -200 0 1 {name=l104 lab=AVDD}
T {trim: eight units} 3860 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 0 0 0 {name=M21 L=0.7 W=16 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l105 lab=CT2}
C {lab_pin.sym} 3780 0 0 0 {name=l106 lab=VBPC}
C {lab_pin.sym} 3820 30 0 1 {name=l107 lab=T2}
C {lab_pin.sym} 3820 0 0 1 {name=l108 lab=AVDD}
T {cascode, density of M2} 3860 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -200 0 0 {name=M22 L=10 W=32 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 1 {name=l109 lab=AVDD}
C {lab_pin.sym} 4180 -200 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} 4220 -170 0 1 {name=l111 lab=CT3}
C {lab_pin.sym} 4220 -200 0 1 {name=l112 lab=AVDD}
T {trim: 16 units} 4260 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 0 0 0 {name=M23 L=0.7 W=32 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l113 lab=CT3}
C {lab_pin.sym} 4180 0 0 0 {name=l114 lab=VBPC}
C {lab_pin.sym} 4220 30 0 1 {name=l115 lab=T3}
C {lab_pin.sym} 4220 0 0 1 {name=l116 lab=AVDD}
T {cascode, density of M2} 4260 -15 0 0 0.2 0.2 {}
T {trim switches} 3000 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 300 0 0 {name=M24 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l117 lab=T0}
C {lab_pin.sym} 2980 300 0 0 {name=l118 lab=TRIM0}
C {lab_pin.sym} 3020 330 0 1 {name=l119 lab=IDIS}
C {lab_pin.sym} 3020 300 0 1 {name=l120 lab=AVSS}
T {4 V overdrive, drop of mV} 3060 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 300 0 0 {name=M25 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l121 lab=T1}
C {lab_pin.sym} 3380 300 0 0 {name=l122 lab=TRIM1}
C {lab_pin.sym} 3420 330 0 1 {name=l123 lab=IDIS}
C {lab_pin.sym} 3420 300 0 1 {name=l124 lab=AVSS}
T {4 V overdrive, drop of mV} 3460 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 300 0 0 {name=M26 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 270 0 1 {name=l125 lab=T2}
C {lab_pin.sym} 3780 300 0 0 {name=l126 lab=TRIM2}
C {lab_pin.sym} 3820 330 0 1 {name=l127 lab=IDIS}
C {lab_pin.sym} 3820 300 0 1 {name=l128 lab=AVSS}
T {4 V overdrive, drop of mV} 3860 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 300 0 0 {name=M27 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l129 lab=T3}
C {lab_pin.sym} 4180 300 0 0 {name=l130 lab=TRIM3}
C {lab_pin.sym} 4220 330 0 1 {name=l131 lab=IDIS}
C {lab_pin.sym} 4220 300 0 1 {name=l132 lab=AVSS}
T {4 V overdrive, drop of mV} 4260 285 0 0 0.2 0.2 {}
T {power-down} 600 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l133 lab=AVDD}
C {lab_pin.sym} 580 600 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 620 630 0 1 {name=l135 lab=ENB}
C {lab_pin.sym} 620 600 0 1 {name=l136 lab=AVDD}
T {local complement of EN} 660 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M29 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l137 lab=ENB}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=EN}
C {lab_pin.sym} 620 830 0 1 {name=l139 lab=AVSS}
C {lab_pin.sym} 620 800 0 1 {name=l140 lab=AVSS}
T {inverter, least size in bin} 660 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 600 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l141 lab=AVDD}
C {lab_pin.sym} 980 600 0 0 {name=l142 lab=EN}
C {lab_pin.sym} 1020 630 0 1 {name=l143 lab=VBP}
C {lab_pin.sym} 1020 600 0 1 {name=l144 lab=AVDD}
T {VBP to AVDD in sleep} 1060 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=M31 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l145 lab=VG}
C {lab_pin.sym} 980 800 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 1020 830 0 1 {name=l147 lab=AVSS}
C {lab_pin.sym} 1020 800 0 1 {name=l148 lab=AVSS}
T {VG to AVSS in sleep} 1060 785 0 0 0.2 0.2 {}
T {start-up} 1600 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l149 lab=AVDD}
C {lab_pin.sym} 1580 600 0 0 {name=l150 lab=ENB}
C {lab_pin.sym} 1620 630 0 1 {name=l151 lab=SU}
C {lab_pin.sym} 1620 600 0 1 {name=l152 lab=AVDD}
T {enabled only while awake} 1660 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=M33 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l153 lab=SU}
C {lab_pin.sym} 1580 800 0 0 {name=l154 lab=RUN}
C {lab_pin.sym} 1620 830 0 1 {name=l155 lab=KICK}
C {lab_pin.sym} 1620 800 0 1 {name=l156 lab=AVDD}
T {weak: VS detector wins} 1660 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=M34 L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l157 lab=KICK}
C {lab_pin.sym} 1980 800 0 0 {name=l158 lab=VS}
C {lab_pin.sym} 2020 830 0 1 {name=l159 lab=AVSS}
C {lab_pin.sym} 2020 800 0 1 {name=l160 lab=AVSS}
T {VS above 0.9 V ends the kick} 2060 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=M35 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l161 lab=VBPC}
C {lab_pin.sym} 1980 600 0 0 {name=l162 lab=KICK}
C {lab_pin.sym} 2020 630 0 1 {name=l163 lab=AVSS}
C {lab_pin.sym} 2020 600 0 1 {name=l164 lab=AVSS}
T {long: injection limited to uA} 2060 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=M36 L=10 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l165 lab=AVDD}
C {lab_pin.sym} 2380 600 0 0 {name=l166 lab=VBP}
C {lab_pin.sym} 2420 630 0 1 {name=l167 lab=RUN}
C {lab_pin.sym} 2420 600 0 1 {name=l168 lab=AVDD}
T {one unit flags a running mirror} 2460 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 800 0 0 {name=M37 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l169 lab=RUN}
C {lab_pin.sym} 2380 800 0 0 {name=l170 lab=KICK}
C {lab_pin.sym} 2420 830 0 1 {name=l171 lab=AVSS}
C {lab_pin.sym} 2420 800 0 1 {name=l172 lab=AVSS}
T {holds RUN low while kicking} 2460 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 600 0 0 {name=M38 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l173 lab=KICK}
C {lab_pin.sym} 2780 600 0 0 {name=l174 lab=ENB}
C {lab_pin.sym} 2820 630 0 1 {name=l175 lab=AVSS}
C {lab_pin.sym} 2820 600 0 1 {name=l176 lab=AVSS}
T {sleep clears KICK} 2860 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 800 0 0 {name=M39 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l177 lab=RUN}
C {lab_pin.sym} 2780 800 0 0 {name=l178 lab=ENB}
C {lab_pin.sym} 2820 830 0 1 {name=l179 lab=AVSS}
C {lab_pin.sym} 2820 800 0 1 {name=l180 lab=AVSS}
T {sleep clears RUN} 2860 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 1 {name=l181 lab=KICK}
C {lab_pin.sym} 3200 630 0 1 {name=l182 lab=AVDD}
T {KICK starts high on power-up} 3220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 800 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 1 {name=l183 lab=RUN}
C {lab_pin.sym} 3200 830 0 1 {name=l184 lab=AVSS}
T {RUN starts low on power-up} 3220 840 0 0 0.2 0.2 {}
