v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch.sch    StrongARM latch with SR hold and 1.8 V output} 0 -420 0 0 0.4 0.4 {}
T {ports} -320 -300 0 0 0.3 0.3 {}
C {iopin.sym} -320 -240 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -320 -210 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -320 -180 0 0 {name=p3 lab=DVDD}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=INN}
C {ipin.sym} -300 -90 0 0 {name=p6 lab=CLK}
C {opin.sym} -300 -60 0 0 {name=p7 lab=OUT}
T {strobe buffer} -300 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 700 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -320 700 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -280 730 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} -280 700 0 1 {name=l4 lab=AVDD}
T {small load on STROBE} -240 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 840 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 810 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} -320 840 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -280 870 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} -280 840 0 1 {name=l8 lab=AVSS}
T {minimum size, drives one inverter} -240 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 700 0 0 {name=M27 L=0.5 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 80 700 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 120 730 0 1 {name=l11 lab=CLKI}
C {lab_pin.sym} 120 700 0 1 {name=l12 lab=AVDD}
T {sharp edge: decide before kick spreads} 160 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 840 0 0 {name=M28 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l13 lab=CLKI}
C {lab_pin.sym} 80 840 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 120 870 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 120 840 0 1 {name=l16 lab=AVSS}
T {drives tail and reset gates} 160 855 0 0 0.2 0.2 {}
T {reset} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=CLKI}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=OM}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=AVDD}
T {small, reset within 1 us} 60 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=CLKI}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=OP}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=AVDD}
T {small, reset within 1 us} 460 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=CLKI}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=P}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=AVDD}
T {small, reset within 1 us} 860 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=CLKI}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 lab=Q}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 lab=AVDD}
T {small, reset within 1 us} 1260 -185 0 0 0.2 0.2 {}
T {regeneration} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=OP}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=OM}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=AVDD}
T {4 um2, low latch offset} 60 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=OM}
C {lab_pin.sym} 420 30 0 1 {name=l39 lab=OP}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=AVDD}
T {4 um2, low latch offset} 460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l41 lab=OM}
C {lab_pin.sym} -20 160 0 0 {name=l42 lab=OP}
C {lab_pin.sym} 20 190 0 1 {name=l43 lab=P}
C {lab_pin.sym} 20 160 0 1 {name=l44 lab=AVSS}
T {4 um2, low latch offset} 60 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l45 lab=OP}
C {lab_pin.sym} 380 160 0 0 {name=l46 lab=OM}
C {lab_pin.sym} 420 190 0 1 {name=l47 lab=Q}
C {lab_pin.sym} 420 160 0 1 {name=l48 lab=AVSS}
T {4 um2, low latch offset} 460 175 0 0 0.2 0.2 {}
T {input pair and kickback neutralisation} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l49 lab=P}
C {lab_pin.sym} -20 340 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 20 340 0 1 {name=l52 lab=AVSS}
T {8 um2 keeps latch sigma near 3 mV} 60 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 340 0 0 {name=M2 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 380 340 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 420 370 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 420 340 0 1 {name=l56 lab=AVSS}
T {8 um2 keeps latch sigma near 3 mV} 460 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 340 0 0 {name=MK1 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l57 lab=Q}
C {lab_pin.sym} 780 340 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 820 370 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 820 340 0 1 {name=l60 lab=AVSS}
T {half width matches Cgd of M1} 860 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 340 0 0 {name=MK2 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l61 lab=P}
C {lab_pin.sym} 1180 340 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 1220 370 0 1 {name=l63 lab=P}
C {lab_pin.sym} 1220 340 0 1 {name=l64 lab=AVSS}
T {half width matches Cgd of M2} 1260 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=M0 L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 lab=TAIL}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=CLKI}
C {lab_pin.sym} 20 530 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=AVSS}
T {wide, fast start at strobe} 60 515 0 0 0.2 0.2 {}
T {buffers} 1000 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 980 -200 0 0 {name=l70 lab=OM}
C {lab_pin.sym} 1020 -170 0 1 {name=l71 lab=XS}
C {lab_pin.sym} 1020 -200 0 1 {name=l72 lab=AVDD}
T {equal loads on OM and OP} 1060 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -60 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l73 lab=XS}
C {lab_pin.sym} 980 -60 0 0 {name=l74 lab=OM}
C {lab_pin.sym} 1020 -30 0 1 {name=l75 lab=AVSS}
C {lab_pin.sym} 1020 -60 0 1 {name=l76 lab=AVSS}
T {minimum size suffices} 1060 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l78 lab=OP}
C {lab_pin.sym} 1420 -170 0 1 {name=l79 lab=XR}
C {lab_pin.sym} 1420 -200 0 1 {name=l80 lab=AVDD}
T {equal loads on OM and OP} 1460 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -60 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l81 lab=XR}
C {lab_pin.sym} 1380 -60 0 0 {name=l82 lab=OP}
C {lab_pin.sym} 1420 -30 0 1 {name=l83 lab=AVSS}
C {lab_pin.sym} 1420 -60 0 1 {name=l84 lab=AVSS}
T {minimum size suffices} 1460 -45 0 0 0.2 0.2 {}
T {set-reset hold} 1800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l86 lab=XR}
C {lab_pin.sym} 1820 -170 0 1 {name=l87 lab=LQA}
C {lab_pin.sym} 1820 -200 0 1 {name=l88 lab=AVDD}
T {double width for series pair} 1860 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -60 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 1 {name=l89 lab=LQA}
C {lab_pin.sym} 1780 -60 0 0 {name=l90 lab=LQB}
C {lab_pin.sym} 1820 -30 0 1 {name=l91 lab=LQ}
C {lab_pin.sym} 1820 -60 0 1 {name=l92 lab=AVDD}
T {double width for series pair} 1860 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l93 lab=LQ}
C {lab_pin.sym} 1780 100 0 0 {name=l94 lab=XR}
C {lab_pin.sym} 1820 130 0 1 {name=l95 lab=AVSS}
C {lab_pin.sym} 1820 100 0 1 {name=l96 lab=AVSS}
T {minimum size suffices} 1860 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 240 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l97 lab=LQ}
C {lab_pin.sym} 1780 240 0 0 {name=l98 lab=LQB}
C {lab_pin.sym} 1820 270 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 1820 240 0 1 {name=l100 lab=AVSS}
T {double: no symmetric metastable start} 1860 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -200 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l101 lab=AVDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l102 lab=XS}
C {lab_pin.sym} 2220 -170 0 1 {name=l103 lab=LQBA}
C {lab_pin.sym} 2220 -200 0 1 {name=l104 lab=AVDD}
T {double width for series pair} 2260 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -60 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -90 0 1 {name=l105 lab=LQBA}
C {lab_pin.sym} 2180 -60 0 0 {name=l106 lab=LQ}
C {lab_pin.sym} 2220 -30 0 1 {name=l107 lab=LQB}
C {lab_pin.sym} 2220 -60 0 1 {name=l108 lab=AVDD}
T {double width for series pair} 2260 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 100 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l109 lab=LQB}
C {lab_pin.sym} 2180 100 0 0 {name=l110 lab=XS}
C {lab_pin.sym} 2220 130 0 1 {name=l111 lab=AVSS}
C {lab_pin.sym} 2220 100 0 1 {name=l112 lab=AVSS}
T {minimum size suffices} 2260 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 240 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l113 lab=LQB}
C {lab_pin.sym} 2180 240 0 0 {name=l114 lab=LQ}
C {lab_pin.sym} 2220 270 0 1 {name=l115 lab=AVSS}
C {lab_pin.sym} 2220 240 0 1 {name=l116 lab=AVSS}
T {minimum size suffices} 2260 255 0 0 0.2 0.2 {}
T {1.8 V output} 2600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -200 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l117 lab=DVDD}
C {lab_pin.sym} 2580 -200 0 0 {name=l118 lab=LQB}
C {lab_pin.sym} 2620 -170 0 1 {name=l119 lab=OUT}
C {lab_pin.sym} 2620 -200 0 1 {name=l120 lab=DVDD}
T {thick gate takes 5 V input} 2660 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -60 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -90 0 1 {name=l121 lab=OUT}
C {lab_pin.sym} 2580 -60 0 0 {name=l122 lab=LQB}
C {lab_pin.sym} 2620 -30 0 1 {name=l123 lab=AVSS}
C {lab_pin.sym} 2620 -60 0 1 {name=l124 lab=AVSS}
T {minimum size, light logic load} 2660 -45 0 0 0.2 0.2 {}
