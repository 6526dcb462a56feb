v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {discharge.sch    cascoded 1:10 sink, bottom switches, one-shot} -700 -900 0 0 0.4 0.4 {}
C {iopin.sym} -700 -800 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -700 -770 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -700 -740 0 0 {name=p3 lab=EN}
C {ipin.sym} -700 -710 0 0 {name=p4 lab=IDIS}
C {ipin.sym} -700 -680 0 0 {name=p5 lab=IOS}
C {ipin.sym} -700 -650 0 0 {name=p6 lab=VS}
C {ipin.sym} -700 -620 0 0 {name=p7 lab=SK1}
C {ipin.sym} -700 -590 0 0 {name=p8 lab=SK2}
C {iopin.sym} -700 -560 0 0 {name=p9 lab=E1}
C {iopin.sym} -700 -530 0 0 {name=p10 lab=E2}
T {low-voltage cascode mirror, 1:10, and bottom switches} -300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -290 0 0 {name=R1 W=1.41 L=35.25 model=res_high_po spiceprefix=X mult=1}
T {30 uA x 8.3 kOhm sets 0.25 V across the mirror; the kit's 1.41 um width, same squares as 1 x 25} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 20 -190 0 1 {name=M1 L=1 W=40 nf=4 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
T {input cascode} -20 -180 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 20 -130 0 1 {name=M2 L=2 W=40 nf=4 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
T {15 uA a device, 0.18 V overdrive} -20 -120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -190 0 0 {name=M3 L=1 W=40 nf=4 mult=20 model=nfet_g5v0d10v5 spiceprefix=X}
T {output cascode, 20 like M1} 220 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -130 0 0 {name=M4 L=2 W=40 nf=4 mult=20 model=nfet_g5v0d10v5 spiceprefix=X}
T {20 copies: 300 uA} 220 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -130 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds the mirror off in sleep} -160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -300 0 0 {name=M6 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {300 uA at a few tens of mV} 220 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -300 0 0 {name=M7 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -220 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {no floating sink node between pulses} 480 -210 0 0 0.2 0.2 {}
N 0 -320 0 -340 {lab=IDIS}
N 0 -340 120 -340 {lab=IDIS}
N 120 -340 120 -190 {lab=IDIS}
N 40 -190 120 -190 {lab=IDIS}
N 120 -190 160 -190 {lab=IDIS}
N -180 -160 -180 -340 {lab=IDIS}
N -180 -340 0 -340 {lab=IDIS}
C {lab_pin.sym} -180 -340 0 0 {name=l1 lab=IDIS}
C {lab_pin.sym} -20 -290 0 0 {name=l2 lab=AVSS}
N 0 -260 0 -240 {lab=NB}
N 0 -240 0 -220 {lab=NB}
N 0 -240 80 -240 {lab=NB}
N 80 -240 80 -130 {lab=NB}
N 40 -130 80 -130 {lab=NB}
N 80 -130 160 -130 {lab=NB}
C {lab_pin.sym} 80 -240 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 0 -190 0 0 {name=l4 lab=AVSS}
N 0 -130 0 -100 {lab=AVSS}
C {lab_pin.sym} 200 -190 0 1 {name=l5 lab=AVSS}
N 200 -130 200 -100 {lab=AVSS}
N 0 -100 0 -80 {lab=AVSS}
N 200 -100 200 -80 {lab=AVSS}
N 0 -80 100 -80 {lab=AVSS}
N 100 -80 200 -80 {lab=AVSS}
C {lab_pin.sym} 100 -80 0 1 {name=l6 lab=AVSS}
C {lab_pin.sym} -220 -130 0 0 {name=l7 lab=ENB}
N -180 -130 -180 -100 {lab=AVSS}
C {lab_pin.sym} -180 -100 0 1 {name=l8 lab=AVSS}
C {lab_pin.sym} 0 -160 0 0 {name=l9 lab=NC}
C {lab_pin.sym} 200 -160 0 1 {name=l10 lab=NE}
N 200 -220 200 -250 {lab=ND}
N 200 -250 200 -270 {lab=ND}
N 200 -250 360 -250 {lab=ND}
N 360 -250 360 -270 {lab=ND}
N 360 -250 460 -250 {lab=ND}
C {lab_pin.sym} 460 -250 0 1 {name=l11 lab=ND}
C {lab_pin.sym} 160 -300 0 0 {name=l12 lab=G1}
C {lab_pin.sym} 320 -300 0 0 {name=l13 lab=G2}
C {lab_pin.sym} 200 -300 0 1 {name=l14 lab=AVSS}
C {lab_pin.sym} 360 -300 0 1 {name=l15 lab=AVSS}
N 200 -330 200 -360 {lab=E1}
C {lab_pin.sym} 200 -360 0 1 {name=l16 lab=E1}
N 360 -330 360 -360 {lab=E2}
C {lab_pin.sym} 360 -360 0 1 {name=l17 lab=E2}
C {lab_pin.sym} 420 -220 0 0 {name=l18 lab=ANYB}
N 460 -220 460 -190 {lab=AVSS}
C {lab_pin.sym} 460 -190 0 1 {name=l19 lab=AVSS}
T {one-shot timer current, trimmed with the sink} 760 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=M10 L=2 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {one finger of a mirror unit: 3.75 uA} 940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -190 0 0 {name=M9 L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode, as M1} 940 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -290 0 0 {name=M41 L=1 W=30 nf=15 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -380 0 0 {name=M11 L=4 W=30 nf=15 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {15 fingers like M12's two} 940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -380 0 0 {name=M12 L=4 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/15 of 3.75 uA charges the timer} 1140 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -290 0 0 {name=M42 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascodes hold M12 at M11's drain voltage, so the one-shot no longer shortens with AVDD} 1140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -200 0 0 {name=C1 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
T {4.7 pF sized on the extraction, which adds about 10 % on TMR (Magic counts metal 4 over the plate)} 1290 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -200 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {resets the timer between pulses} 1420 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -100 0 0 {name=l20 lab=NB}
N 920 -100 920 -70 {lab=AVSS}
C {lab_pin.sym} 920 -70 0 1 {name=l21 lab=AVSS}
N 920 -160 920 -130 {lab=TS}
C {lab_pin.sym} 920 -130 0 1 {name=l22 lab=TS}
C {lab_pin.sym} 880 -190 0 0 {name=l23 lab=IDIS}
C {lab_pin.sym} 920 -190 0 1 {name=l24 lab=AVSS}
N 920 -260 920 -240 {lab=TC}
N 920 -240 920 -220 {lab=TC}
N 880 -290 860 -290 {lab=TC}
N 860 -290 860 -240 {lab=TC}
N 860 -240 920 -240 {lab=TC}
N 920 -240 1060 -240 {lab=TC}
N 1060 -240 1060 -290 {lab=TC}
N 1060 -290 1080 -290 {lab=TC}
C {lab_pin.sym} 860 -240 0 0 {name=l25 lab=TC}
C {lab_pin.sym} 920 -290 0 1 {name=l26 lab=AVDD}
N 920 -350 920 -335 {lab=TD}
N 920 -335 920 -320 {lab=TD}
N 880 -380 860 -380 {lab=TD}
N 860 -380 860 -335 {lab=TD}
N 860 -335 920 -335 {lab=TD}
N 920 -335 1060 -335 {lab=TD}
N 1060 -335 1060 -380 {lab=TD}
N 1060 -380 1080 -380 {lab=TD}
C {lab_pin.sym} 860 -380 0 0 {name=l27 lab=TD}
N 920 -380 920 -410 {lab=AVDD}
N 1120 -380 1120 -410 {lab=AVDD}
N 920 -410 920 -430 {lab=AVDD}
N 920 -430 1020 -430 {lab=AVDD}
N 1020 -430 1120 -430 {lab=AVDD}
N 1120 -430 1120 -410 {lab=AVDD}
C {lab_pin.sym} 1020 -430 0 1 {name=l28 lab=AVDD}
N 1120 -350 1120 -320 {lab=TM}
C {lab_pin.sym} 1120 -320 0 1 {name=l29 lab=TM}
C {lab_pin.sym} 1120 -290 0 1 {name=l30 lab=AVDD}
N 1120 -260 1120 -230 {lab=TMR}
N 1120 -230 1250 -230 {lab=TMR}
C {lab_pin.sym} 1300 -230 0 1 {name=l31 lab=TMR}
N 1250 -230 1300 -230 {lab=TMR}
N 1300 -230 1400 -230 {lab=TMR}
C {lab_pin.sym} 1250 -170 0 1 {name=l32 lab=AVSS}
C {lab_pin.sym} 1360 -200 0 0 {name=l33 lab=ANYB}
N 1400 -200 1400 -170 {lab=AVSS}
C {lab_pin.sym} 1400 -170 0 1 {name=l34 lab=AVSS}
T {one-shot comparator against VS} 1640 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -100 0 0 {name=M14 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {1 uA tail reference} 1740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -100 0 0 {name=M15 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -220 0 0 {name=M16 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {trips at VS, not at a supply-dependent inverter point} 1940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -220 0 1 {name=M17 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -320 0 0 {name=M18 L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -320 0 1 {name=M19 L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -320 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {defines CO in sleep} 1740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -320 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -220 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1720 -130 1720 -150 {lab=IOS}
N 1680 -100 1660 -100 {lab=IOS}
N 1660 -100 1660 -150 {lab=IOS}
N 1660 -150 1720 -150 {lab=IOS}
N 1720 -150 1860 -150 {lab=IOS}
N 1860 -150 1860 -100 {lab=IOS}
N 1860 -100 1880 -100 {lab=IOS}
N 1640 -150 1660 -150 {lab=IOS}
C {lab_pin.sym} 1640 -150 0 0 {name=l35 lab=IOS}
N 1720 -100 1720 -70 {lab=AVSS}
N 1920 -100 1920 -70 {lab=AVSS}
C {lab_pin.sym} 1720 -70 0 1 {name=l36 lab=AVSS}
C {lab_pin.sym} 1920 -70 0 1 {name=l37 lab=AVSS}
N 1920 -190 1920 -160 {lab=CT}
N 1920 -160 1920 -130 {lab=CT}
N 1920 -160 2080 -160 {lab=CT}
N 2080 -160 2080 -190 {lab=CT}
C {lab_pin.sym} 2080 -160 0 1 {name=l38 lab=CT}
C {lab_pin.sym} 1880 -220 0 0 {name=l39 lab=TMR}
C {lab_pin.sym} 1920 -220 0 1 {name=l40 lab=AVSS}
C {lab_pin.sym} 2120 -220 0 1 {name=l41 lab=VS}
C {lab_pin.sym} 2080 -220 0 0 {name=l42 lab=AVSS}
N 1920 -290 1920 -270 {lab=CO}
N 1920 -270 1920 -250 {lab=CO}
N 2080 -290 2080 -270 {lab=CR}
N 2080 -270 2080 -250 {lab=CR}
N 2120 -320 2140 -320 {lab=CR}
N 2140 -320 2140 -270 {lab=CR}
N 2140 -270 2080 -270 {lab=CR}
N 1880 -320 1860 -320 {lab=CR}
N 1860 -320 1860 -380 {lab=CR}
N 1860 -380 2140 -380 {lab=CR}
N 2140 -380 2140 -320 {lab=CR}
C {lab_pin.sym} 2140 -380 0 1 {name=l43 lab=CR}
N 1920 -320 1920 -350 {lab=AVDD}
N 2080 -320 2080 -350 {lab=AVDD}
N 1920 -350 2000 -350 {lab=AVDD}
N 2000 -350 2080 -350 {lab=AVDD}
C {lab_pin.sym} 2000 -350 0 1 {name=l44 lab=AVDD}
C {lab_pin.sym} 1680 -320 0 0 {name=l45 lab=EN}
N 1720 -320 1720 -350 {lab=AVDD}
C {lab_pin.sym} 1720 -350 0 1 {name=l46 lab=AVDD}
N 1720 -290 1720 -270 {lab=CO}
N 1720 -270 1920 -270 {lab=CO}
N 2280 -320 2260 -320 {lab=CO}
N 2260 -320 2260 -270 {lab=CO}
N 2260 -270 2260 -220 {lab=CO}
N 2260 -220 2280 -220 {lab=CO}
N 2240 -270 2260 -270 {lab=CO}
C {lab_pin.sym} 2240 -270 0 0 {name=l47 lab=CO}
C {lab_pin.sym} 1720 -270 0 0 {name=l48 lab=CO}
N 2320 -290 2320 -270 {lab=EXP}
N 2320 -270 2320 -250 {lab=EXP}
N 2320 -270 2380 -270 {lab=EXP}
C {lab_pin.sym} 2380 -270 0 1 {name=l49 lab=EXP}
N 2320 -320 2320 -350 {lab=AVDD}
N 2320 -220 2320 -190 {lab=AVSS}
C {lab_pin.sym} 2320 -350 0 1 {name=l50 lab=AVDD}
C {lab_pin.sym} 2320 -190 0 1 {name=l51 lab=AVSS}
T {command NOR and enable} 2640 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -380 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -290 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -190 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -190 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -290 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -190 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2720 -350 2720 -320 {lab=ANS}
C {lab_pin.sym} 2720 -320 0 1 {name=l52 lab=ANS}
N 2720 -380 2720 -410 {lab=AVDD}
C {lab_pin.sym} 2720 -410 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 2720 -290 0 1 {name=l54 lab=AVDD}
N 2720 -260 2720 -240 {lab=ANYB}
N 2720 -240 2720 -220 {lab=ANYB}
N 2720 -240 2920 -240 {lab=ANYB}
N 2920 -240 2920 -220 {lab=ANYB}
N 2920 -240 2980 -240 {lab=ANYB}
C {lab_pin.sym} 2980 -240 0 1 {name=l55 lab=ANYB}
C {lab_pin.sym} 2680 -380 0 0 {name=l56 lab=SK1}
C {lab_pin.sym} 2680 -190 0 0 {name=l57 lab=SK1}
C {lab_pin.sym} 2680 -290 0 0 {name=l58 lab=SK2}
C {lab_pin.sym} 2880 -190 0 0 {name=l59 lab=SK2}
N 2720 -190 2720 -160 {lab=AVSS}
N 2920 -190 2920 -160 {lab=AVSS}
C {lab_pin.sym} 2720 -160 0 1 {name=l60 lab=AVSS}
C {lab_pin.sym} 2920 -160 0 1 {name=l61 lab=AVSS}
N 3220 -290 3220 -320 {lab=AVDD}
N 3220 -190 3220 -160 {lab=AVSS}
C {lab_pin.sym} 3220 -320 0 1 {name=l62 lab=AVDD}
C {lab_pin.sym} 3220 -160 0 1 {name=l63 lab=AVSS}
N 3220 -260 3220 -240 {lab=ENB}
N 3220 -240 3220 -220 {lab=ENB}
N 3220 -240 3280 -240 {lab=ENB}
C {lab_pin.sym} 3280 -240 0 1 {name=l64 lab=ENB}
N 3180 -290 3160 -290 {lab=EN}
N 3160 -290 3160 -240 {lab=EN}
N 3160 -240 3160 -190 {lab=EN}
N 3160 -190 3180 -190 {lab=EN}
N 3140 -240 3160 -240 {lab=EN}
C {lab_pin.sym} 3140 -240 0 0 {name=l65 lab=EN}
T {delayed close, switch 1} -100 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 250 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 350 0 0 {name=M28 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {slow fall: the sink closes after its gate} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 350 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {0.4 pF: about 100 ns} 260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=M29 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {NOR of delayed command and expiry} 440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 290 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 120 250 120 220 {lab=AVDD}
N 120 350 120 380 {lab=AVSS}
C {lab_pin.sym} 120 220 0 1 {name=l66 lab=AVDD}
C {lab_pin.sym} 120 380 0 1 {name=l67 lab=AVSS}
N 120 280 120 300 {lab=A1}
N 120 300 120 320 {lab=A1}
N 80 250 60 250 {lab=SK1}
N 60 250 60 300 {lab=SK1}
N 60 300 60 350 {lab=SK1}
N 60 350 80 350 {lab=SK1}
N 40 300 60 300 {lab=SK1}
C {lab_pin.sym} 40 300 0 0 {name=l68 lab=SK1}
N 120 300 220 300 {lab=A1}
N 220 300 220 320 {lab=A1}
N 220 300 340 300 {lab=A1}
C {lab_pin.sym} 220 300 0 1 {name=l69 lab=A1}
C {lab_pin.sym} 220 380 0 1 {name=l70 lab=AVSS}
N 420 200 420 170 {lab=AVDD}
C {lab_pin.sym} 420 170 0 1 {name=l71 lab=AVDD}
N 420 230 420 260 {lab=N1S}
C {lab_pin.sym} 420 260 0 1 {name=l72 lab=N1S}
C {lab_pin.sym} 420 290 0 1 {name=l73 lab=AVDD}
N 420 320 420 345 {lab=G1}
N 420 345 420 370 {lab=G1}
N 420 345 620 345 {lab=G1}
N 620 345 620 370 {lab=G1}
N 620 345 680 345 {lab=G1}
C {lab_pin.sym} 680 345 0 1 {name=l74 lab=G1}
N 380 200 340 200 {lab=A1}
N 340 200 340 300 {lab=A1}
N 340 300 340 400 {lab=A1}
N 340 400 380 400 {lab=A1}
C {lab_pin.sym} 380 290 0 0 {name=l75 lab=EXP}
C {lab_pin.sym} 580 400 0 0 {name=l76 lab=EXP}
N 420 400 420 430 {lab=AVSS}
N 620 400 620 430 {lab=AVSS}
C {lab_pin.sym} 420 430 0 1 {name=l77 lab=AVSS}
C {lab_pin.sym} 620 430 0 1 {name=l78 lab=AVSS}
T {delayed close, switch 2} 900 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 250 0 0 {name=M33 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 350 0 0 {name=M34 L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {slow fall: the sink closes after its gate} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 350 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {0.4 pF: about 100 ns} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 200 0 0 {name=M35 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {NOR of delayed command and expiry} 1440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 290 0 0 {name=M36 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1120 250 1120 220 {lab=AVDD}
N 1120 350 1120 380 {lab=AVSS}
C {lab_pin.sym} 1120 220 0 1 {name=l79 lab=AVDD}
C {lab_pin.sym} 1120 380 0 1 {name=l80 lab=AVSS}
N 1120 280 1120 300 {lab=A2}
N 1120 300 1120 320 {lab=A2}
N 1080 250 1060 250 {lab=SK2}
N 1060 250 1060 300 {lab=SK2}
N 1060 300 1060 350 {lab=SK2}
N 1060 350 1080 350 {lab=SK2}
N 1040 300 1060 300 {lab=SK2}
C {lab_pin.sym} 1040 300 0 0 {name=l81 lab=SK2}
N 1120 300 1220 300 {lab=A2}
N 1220 300 1220 320 {lab=A2}
N 1220 300 1340 300 {lab=A2}
C {lab_pin.sym} 1220 300 0 1 {name=l82 lab=A2}
C {lab_pin.sym} 1220 380 0 1 {name=l83 lab=AVSS}
N 1420 200 1420 170 {lab=AVDD}
C {lab_pin.sym} 1420 170 0 1 {name=l84 lab=AVDD}
N 1420 230 1420 260 {lab=N2S}
C {lab_pin.sym} 1420 260 0 1 {name=l85 lab=N2S}
C {lab_pin.sym} 1420 290 0 1 {name=l86 lab=AVDD}
N 1420 320 1420 345 {lab=G2}
N 1420 345 1420 370 {lab=G2}
N 1420 345 1620 345 {lab=G2}
N 1620 345 1620 370 {lab=G2}
N 1620 345 1680 345 {lab=G2}
C {lab_pin.sym} 1680 345 0 1 {name=l87 lab=G2}
N 1380 200 1340 200 {lab=A2}
N 1340 200 1340 300 {lab=A2}
N 1340 300 1340 400 {lab=A2}
N 1340 400 1380 400 {lab=A2}
C {lab_pin.sym} 1380 290 0 0 {name=l88 lab=EXP}
C {lab_pin.sym} 1580 400 0 0 {name=l89 lab=EXP}
N 1420 400 1420 430 {lab=AVSS}
N 1620 400 1620 430 {lab=AVSS}
C {lab_pin.sym} 1420 430 0 1 {name=l90 lab=AVSS}
C {lab_pin.sym} 1620 430 0 1 {name=l91 lab=AVSS}
