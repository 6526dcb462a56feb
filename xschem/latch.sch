v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch.sch    StrongARM latch with SR hold and 1.8 V output} -1200 -640 0 0 0.4 0.4 {}
C {iopin.sym} -1200 -500 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -1200 400 0 1 {name=p2 lab=AVSS}
C {iopin.sym} 5100 -500 0 0 {name=p3 lab=DVDD}
C {ipin.sym} -1200 0 0 0 {name=p4 lab=INP}
C {ipin.sym} -1200 -90 0 0 {name=p5 lab=INN}
C {ipin.sym} -1200 230 0 0 {name=p6 lab=CLK}
C {opin.sym} 5100 -100 0 0 {name=p7 lab=OUT}
N -1200 -500 4480 -500 {lab=AVDD}
N -1200 400 4900 400 {lab=AVSS}
T {strobe buffer} -900 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -820 160 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {small load on STROBE} -790 184 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -820 300 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {minimum size, drives one inverter} -790 324 0 0 0.2 0.2 {}
N -800 130 -800 160 {lab=AVDD}
N -800 330 -800 300 {lab=AVSS}
N -800 130 -800 100 {lab=AVDD}
C {lab_pin.sym} -800 100 0 1 {name=l1 lab=AVDD}
N -800 330 -800 400 {lab=AVSS}
N -800 190 -800 270 {lab=CLKB}
N -840 160 -880 160 {lab=CLK}
N -880 160 -880 300 {lab=CLK}
N -880 300 -840 300 {lab=CLK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -470 160 0 0 {name=M27 L=0.5 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {sharp edge: decide before kick spreads} -440 184 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -470 300 0 0 {name=M28 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives tail and reset gates} -440 324 0 0 0.2 0.2 {}
N -450 130 -450 160 {lab=AVDD}
N -450 330 -450 300 {lab=AVSS}
N -450 130 -450 100 {lab=AVDD}
C {lab_pin.sym} -450 100 0 1 {name=l2 lab=AVDD}
N -450 330 -450 400 {lab=AVSS}
N -450 190 -450 270 {lab=CLKI}
N -490 160 -530 160 {lab=CLKB}
N -530 160 -530 300 {lab=CLKB}
N -530 300 -490 300 {lab=CLKB}
N -1200 230 -880 230 {lab=CLK}
N -800 230 -530 230 {lab=CLKB}
C {lab_wire.sym} -680 230 0 0 {name=l3 lab=CLKB}
T {StrongARM core} 560 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -340 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, reset within 1 us} 210 -316 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -340 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, reset within 1 us} 510 -316 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -340 0 1 {name=M8 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, reset within 1 us} 1890 -316 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2220 -340 0 1 {name=M10 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, reset within 1 us} 2190 -316 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -340 0 1 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {4 um2, low latch offset} 890 -316 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -340 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {4 um2, low latch offset} 1410 -316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -180 0 1 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 um2, low latch offset} 890 -156 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -180 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 um2, low latch offset} 1410 -156 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {8 um2 keeps latch sigma near 3 mV} 910 24 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 0 0 1 {name=M2 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {8 um2 keeps latch sigma near 3 mV} 1390 24 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -90 0 0 {name=MK2 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {half width matches Cgd of M2} 210 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 -90 0 1 {name=MK1 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {half width matches Cgd of M1} 2190 -66 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1130 230 0 0 {name=M0 L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide, fast start at strobe} 1160 254 0 0 0.2 0.2 {}
N 200 -370 200 -340 {lab=AVDD}
N 500 -370 500 -340 {lab=AVDD}
N 1900 -370 1900 -340 {lab=AVDD}
N 2200 -370 2200 -340 {lab=AVDD}
N 900 -370 900 -340 {lab=AVDD}
N 1400 -370 1400 -340 {lab=AVDD}
N 1150 260 1150 230 {lab=AVSS}
C {lab_pin.sym} 1400 -180 0 1 {name=l4 lab=AVSS}
C {lab_pin.sym} 900 0 0 1 {name=l5 lab=AVSS}
C {lab_pin.sym} 200 -90 0 1 {name=l6 lab=AVSS}
C {lab_pin.sym} 900 -180 0 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 1400 0 0 0 {name=l8 lab=AVSS}
C {lab_pin.sym} 2200 -90 0 0 {name=l9 lab=AVSS}
N 200 -370 200 -500 {lab=AVDD}
N 500 -370 500 -500 {lab=AVDD}
N 900 -370 900 -500 {lab=AVDD}
N 1400 -370 1400 -500 {lab=AVDD}
N 1900 -370 1900 -500 {lab=AVDD}
N 2200 -370 2200 -500 {lab=AVDD}
N -450 230 1110 230 {lab=CLKI}
N -200 230 -200 -440 {lab=CLKI}
N -200 -440 2240 -440 {lab=CLKI}
C {lab_pin.sym} -200 40 0 0 {name=l10 lab=CLKI}
N 160 -340 160 -440 {lab=CLKI}
N 460 -340 460 -440 {lab=CLKI}
N 1940 -340 1940 -440 {lab=CLKI}
N 2240 -340 2240 -440 {lab=CLKI}
N 900 -310 900 -210 {lab=OM}
N 1400 -310 1400 -210 {lab=OP}
N 940 -340 980 -340 {lab=OP}
N 980 -340 980 -180 {lab=OP}
N 980 -180 940 -180 {lab=OP}
N 1360 -340 1320 -340 {lab=OM}
N 1320 -340 1320 -180 {lab=OM}
N 1320 -180 1360 -180 {lab=OM}
N 900 -290 1320 -230 {lab=OM}
N 1400 -290 980 -230 {lab=OP}
N 500 -310 500 -270 {lab=OM}
N 500 -270 900 -270 {lab=OM}
N 1900 -310 1900 -270 {lab=OP}
N 1900 -270 1400 -270 {lab=OP}
C {lab_wire.sym} 700 -270 0 0 {name=l11 lab=OM}
C {lab_wire.sym} 1650 -270 0 0 {name=l12 lab=OP}
N 900 -150 900 -30 {lab=P}
N 1400 -150 1400 -30 {lab=Q}
N 200 -310 200 -120 {lab=P}
N 200 -120 900 -120 {lab=P}
N 200 -60 200 -40 {lab=P}
N 200 -40 420 -40 {lab=P}
N 420 -40 420 -120 {lab=P}
N 2200 -310 2200 -120 {lab=Q}
N 2200 -120 1400 -120 {lab=Q}
N 2200 -60 2200 -40 {lab=Q}
N 2200 -40 1980 -40 {lab=Q}
N 1980 -40 1980 -120 {lab=Q}
C {lab_wire.sym} 650 -120 0 0 {name=l13 lab=P}
C {lab_wire.sym} 1700 -120 0 0 {name=l14 lab=Q}
N 900 30 900 70 {lab=TAIL}
N 900 70 1400 70 {lab=TAIL}
N 1400 70 1400 30 {lab=TAIL}
N 1150 70 1150 200 {lab=TAIL}
C {lab_wire.sym} 1050 70 0 0 {name=l15 lab=TAIL}
N 1150 260 1150 400 {lab=AVSS}
N -1200 0 860 0 {lab=INP}
N -1200 -90 160 -90 {lab=INN}
N 0 -90 0 110 {lab=INN}
N 0 110 1480 110 {lab=INN}
N 1480 110 1480 0 {lab=INN}
N 1480 0 1440 0 {lab=INN}
N -100 0 -100 140 {lab=INP}
N -100 140 2280 140 {lab=INP}
N 2280 140 2280 -90 {lab=INP}
N 2280 -90 2240 -90 {lab=INP}
T {buffers} 2500 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -340 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {equal loads on OM and OP} 2610 -316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 100 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {minimum size suffices} 2610 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2930 -340 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {equal loads on OM and OP} 2960 -316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2930 100 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {minimum size suffices} 2960 124 0 0 0.2 0.2 {}
N 2600 -370 2600 -340 {lab=AVDD}
N 2600 130 2600 100 {lab=AVSS}
N 2950 -370 2950 -340 {lab=AVDD}
N 2950 130 2950 100 {lab=AVSS}
N 2600 -370 2600 -500 {lab=AVDD}
N 2600 130 2600 400 {lab=AVSS}
N 2600 -310 2600 70 {lab=XS}
N 2560 -340 2520 -340 {lab=OM}
N 2520 -340 2520 100 {lab=OM}
N 2520 100 2560 100 {lab=OM}
N 2950 -370 2950 -500 {lab=AVDD}
N 2950 130 2950 400 {lab=AVSS}
N 2950 -310 2950 70 {lab=XR}
N 2910 -340 2870 -340 {lab=OP}
N 2870 -340 2870 100 {lab=OP}
N 2870 100 2910 100 {lab=OP}
N 1320 -240 2520 -240 {lab=OM}
N 1900 -270 2870 -270 {lab=OP}
C {lab_wire.sym} 2400 -240 0 0 {name=l16 lab=OM}
C {lab_wire.sym} 2400 -270 0 0 {name=l17 lab=OP}
T {set-reset hold} 3300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 -340 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {double width for series pair} 3310 -316 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3320 -200 0 1 {name=M16 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {double width for series pair} 3360 -226 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 100 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {minimum size suffices} 3310 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3720 100 0 1 {name=M18 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {double: no symmetric metastable start} 3690 124 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -340 0 1 {name=M19 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {double width for series pair} 4470 -316 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4460 -200 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {double width for series pair} 4420 -226 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 100 0 1 {name=M21 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {minimum size suffices} 4470 124 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 100 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {minimum size suffices} 4090 124 0 0 0.2 0.2 {}
N 3300 -370 3300 -340 {lab=AVDD}
N 3300 130 3300 100 {lab=AVSS}
N 3700 130 3700 100 {lab=AVSS}
N 4480 -370 4480 -340 {lab=AVDD}
N 4480 130 4480 100 {lab=AVSS}
N 4080 130 4080 100 {lab=AVSS}
C {lab_pin.sym} 3300 -200 0 0 {name=l18 lab=AVDD}
C {lab_pin.sym} 4480 -200 0 1 {name=l19 lab=AVDD}
N 3300 -370 3300 -500 {lab=AVDD}
N 4480 -370 4480 -500 {lab=AVDD}
N 3300 130 3300 400 {lab=AVSS}
N 3700 130 3700 400 {lab=AVSS}
N 4080 130 4080 400 {lab=AVSS}
N 4480 130 4480 400 {lab=AVSS}
N 3300 -310 3300 -230 {lab=LQA}
N 4480 -310 4480 -230 {lab=LQBA}
C {lab_pin.sym} 3300 -270 0 1 {name=l20 lab=LQA}
C {lab_pin.sym} 4480 -270 0 0 {name=l21 lab=LQBA}
N 3300 -170 3300 70 {lab=LQ}
N 3300 0 3700 0 {lab=LQ}
N 3700 0 3700 70 {lab=LQ}
N 4480 -170 4480 70 {lab=LQB}
N 4480 0 4080 0 {lab=LQB}
N 4080 0 4080 70 {lab=LQB}
C {lab_wire.sym} 3500 0 0 0 {name=l22 lab=LQ}
C {lab_wire.sym} 4280 0 0 0 {name=l23 lab=LQB}
N 3260 -340 3220 -340 {lab=XR}
N 3220 -340 3220 100 {lab=XR}
N 3220 100 3260 100 {lab=XR}
N 2950 -100 3220 -100 {lab=XR}
N 4520 -340 4560 -340 {lab=XS}
N 4560 -340 4560 100 {lab=XS}
N 4560 100 4520 100 {lab=XS}
N 2600 -100 2780 -100 {lab=XS}
N 2780 -100 2780 -440 {lab=XS}
N 2780 -440 4560 -440 {lab=XS}
N 4560 -440 4560 -340 {lab=XS}
C {lab_wire.sym} 3800 -440 0 0 {name=l24 lab=XS}
C {lab_wire.sym} 3100 -100 0 0 {name=l25 lab=XR}
N 3340 -200 3780 -200 {lab=LQB}
N 3780 -200 3780 100 {lab=LQB}
N 3780 100 3740 100 {lab=LQB}
N 4440 -200 4000 -200 {lab=LQ}
N 4000 -200 4000 100 {lab=LQ}
N 4000 100 4040 100 {lab=LQ}
N 3300 -40 4000 -40 {lab=LQ}
N 4480 -80 3780 -80 {lab=LQB}
T {1.8 V output} 4800 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4880 -340 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {thick gate takes 5 V input} 4910 -316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4880 100 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {minimum size, light logic load} 4910 124 0 0 0.2 0.2 {}
N 4900 -370 4900 -340 {lab=DVDD}
N 4900 130 4900 100 {lab=AVSS}
N 4900 -370 4900 -500 {lab=DVDD}
N 4900 -500 5100 -500 {lab=DVDD}
N 4900 130 4900 400 {lab=AVSS}
N 4900 -310 4900 70 {lab=OUT}
N 4860 -340 4820 -340 {lab=LQB}
N 4820 -340 4820 100 {lab=LQB}
N 4820 100 4860 100 {lab=LQB}
N 4480 -120 4820 -120 {lab=LQB}
N 4900 -100 5100 -100 {lab=OUT}
