v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_core.sch    V-to-I core, mirror outputs and trim} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -200 960 0 1 {name=p2 lab=AVSS}
C {ipin.sym} 440 700 0 0 {name=p3 lab=EN}
C {ipin.sym} 4180 750 0 0 {name=p17 lab=CMP_EN}
C {ipin.sym} -200 330 0 0 {name=p4 lab=VG}
C {opin.sym} -200 375 0 1 {name=p5 lab=VS}
C {opin.sym} -200 90 0 1 {name=p6 lab=VBP}
C {opin.sym} 420 120 0 0 {name=p7 lab=ILAD}
C {opin.sym} 820 120 0 0 {name=p8 lab=ITAIL1}
C {opin.sym} 1220 120 0 0 {name=p9 lab=ITAIL2}
C {opin.sym} 1620 120 0 0 {name=p10 lab=ICM}
C {opin.sym} 4100 340 0 0 {name=p11 lab=IDIS}
C {opin.sym} 2020 120 0 0 {name=p12 lab=IOS}
C {ipin.sym} 2720 250 0 0 {name=p13 lab=TRIM0}
C {ipin.sym} 3120 250 0 0 {name=p14 lab=TRIM1}
C {ipin.sym} 3520 250 0 0 {name=p15 lab=TRIM2}
C {ipin.sym} 3920 250 0 0 {name=p16 lab=TRIM3}
T {reference branch} -180 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=10 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {30 units carry I0} 70 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M2 L=0.7 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, short L avoids Isub bins} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 150 0 0 {name=R1 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {cascode bias: I0 x 40k = 0.4 V} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 240 0 0 {name=R2 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {second 20k of cascode bias} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 330 0 0 {name=M3 L=1 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide: low VG keeps amp headroom} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 420 0 0 {name=R3 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {R0: 20k segment, as the ladder} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 510 0 0 {name=R4 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {R0: 20k segment, as the ladder} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 600 0 0 {name=R5 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {R0: 20k segment, as the ladder} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 690 0 0 {name=R6 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {R0: 20k segment, as the ladder} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 780 0 0 {name=R7 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {R0: 20k segment, as the ladder} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 870 0 0 {name=R8 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
T {R0: 20k segment, as the ladder} 60 860 0 0 0.2 0.2 {}
T {mirror outputs} 380 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M4 L=10 W=12 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {six units, 2 uA} 470 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M6 L=10 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {30 units, 10 uA} 870 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M8 L=10 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {30 units, 10 uA} 1270 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=M10 L=10 W=30 nf=15 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {15 units, 5 uA} 1670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -200 0 0 {name=M12 L=13.33 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {three units; W under 7 um changes bin} 2070 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -200 0 0 {name=M14 L=10 W=150 nf=75 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {IDIS base: 75 units, 25 uA} 2470 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -200 0 0 {name=M16 L=20 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {trim LSB: two units, 2.2 %} 2870 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -200 0 0 {name=M18 L=10 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {trim: four units} 3270 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -200 0 0 {name=M20 L=10 W=16 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {trim: eight units} 3670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 -200 0 0 {name=M22 L=10 W=32 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {trim: 16 units} 4070 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M5 L=0.7 W=12 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M7 L=0.7 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M9 L=0.7 W=60 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M11 L=0.7 W=30 nf=15 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M13 L=0.7 W=6 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M15 L=0.7 W=150 nf=75 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=M17 L=0.7 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=M19 L=0.7 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 3240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=M21 L=0.7 W=16 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 3640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=M23 L=0.7 W=32 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, density of M2} 4040 40 0 0 0.2 0.2 {}
T {trim switches} 2700 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 250 0 0 {name=M24 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 V overdrive, drop of mV} 2860 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 250 0 0 {name=M25 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 V overdrive, drop of mV} 3260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 250 0 0 {name=M26 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 V overdrive, drop of mV} 3660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 250 0 0 {name=M27 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 V overdrive, drop of mV} 4060 270 0 0 0.2 0.2 {}
T {power-down} 520 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {local complement of EN} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M29 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {inverter, least size in bin} 640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 600 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {VBP to AVDD in sleep} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=M31 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {VG to AVSS in sleep} 1060 850 0 0 0.2 0.2 {}
T {start-up} 1520 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {enabled only while awake} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 700 0 0 {name=M33 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak: VS detector wins} 1660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 880 0 0 {name=M34 L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {VS above 0.9 V ends the kick} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 880 0 0 {name=M38 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {sleep clears KICK} 2340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 880 0 0 {name=M35 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {long: injection limited to uA} 2640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 880 0 0 {name=M37 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds RUN low while kicking} 2940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 880 0 0 {name=M39 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {sleep clears RUN} 3240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 600 0 0 {name=M36 L=10 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {one unit flags a running mirror} 2960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 800 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {KICK starts high on power-up} 1960 800 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 780 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {RUN starts low on power-up} 3240 730 0 0 0.2 0.2 {}
T {tail shunts} 560 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 250 0 1 {name=M42 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {narrow: 20 mV at full tail} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=M43 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {identical to M42, drawn mirrored} 1240 360 0 0 0.2 0.2 {}
T {comparator enable} 4180 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 600 0 0 {name=M44 L=10 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {two mirror units ramp the shunt gates} 4230 560 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 600 0 0 {name=M45 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {holds the shunts on in sleep} 4560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 700 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {least size: ramp only while CMP_EN is low} 4380 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 800 0 0 {name=M41 L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak: shunt gates fall in tens of ns} 4380 810 0 0 0.2 0.2 {}
N -200 -300 20 -300 {lab=AVDD}
N 20 -300 60 -300 {lab=AVDD}
N 60 -300 300 -300 {lab=AVDD}
N 300 -300 420 -300 {lab=AVDD}
N 420 -300 460 -300 {lab=AVDD}
N 460 -300 820 -300 {lab=AVDD}
N 820 -300 860 -300 {lab=AVDD}
N 860 -300 1220 -300 {lab=AVDD}
N 1220 -300 1260 -300 {lab=AVDD}
N 1260 -300 1620 -300 {lab=AVDD}
N 1620 -300 1660 -300 {lab=AVDD}
N 1660 -300 2020 -300 {lab=AVDD}
N 2020 -300 2060 -300 {lab=AVDD}
N 2060 -300 2420 -300 {lab=AVDD}
N 2420 -300 2460 -300 {lab=AVDD}
N 2460 -300 2820 -300 {lab=AVDD}
N 2820 -300 2860 -300 {lab=AVDD}
N 2860 -300 3220 -300 {lab=AVDD}
N 3220 -300 3260 -300 {lab=AVDD}
N 3260 -300 3620 -300 {lab=AVDD}
N 3620 -300 3660 -300 {lab=AVDD}
N 3660 -300 4020 -300 {lab=AVDD}
N 4020 -300 4060 -300 {lab=AVDD}
N -200 960 -40 960 {lab=AVSS}
N -40 960 20 960 {lab=AVSS}
N 20 960 620 960 {lab=AVSS}
N 620 960 1020 960 {lab=AVSS}
N 1020 960 2020 960 {lab=AVSS}
N 2020 960 2320 960 {lab=AVSS}
N 2320 960 2620 960 {lab=AVSS}
N 2620 960 2920 960 {lab=AVSS}
N 2920 960 3060 960 {lab=AVSS}
N 3060 960 3220 960 {lab=AVSS}
N -80 -120 -40 -120 {lab=VBP}
N -40 -120 360 -120 {lab=VBP}
N 360 -120 760 -120 {lab=VBP}
N 760 -120 1160 -120 {lab=VBP}
N 1160 -120 1560 -120 {lab=VBP}
N 1560 -120 1960 -120 {lab=VBP}
N 1960 -120 2360 -120 {lab=VBP}
N 2360 -120 2760 -120 {lab=VBP}
N 2760 -120 3160 -120 {lab=VBP}
N 3160 -120 3560 -120 {lab=VBP}
N 3560 -120 3960 -120 {lab=VBP}
N -40 -60 100 -60 {lab=VBPC}
N 100 -60 360 -60 {lab=VBPC}
N 360 -60 760 -60 {lab=VBPC}
N 760 -60 1160 -60 {lab=VBPC}
N 1160 -60 1560 -60 {lab=VBPC}
N 1560 -60 1960 -60 {lab=VBPC}
N 1960 -60 2360 -60 {lab=VBPC}
N 2360 -60 2760 -60 {lab=VBPC}
N 2760 -60 3160 -60 {lab=VBPC}
N 3160 -60 3560 -60 {lab=VBPC}
N 3560 -60 3960 -60 {lab=VBPC}
N 20 -300 20 -230 {lab=AVDD}
N 20 -200 60 -200 {lab=AVDD}
N 60 -300 60 -200 {lab=AVDD}
N -40 -200 -20 -200 {lab=VBP}
N -40 -200 -40 -120 {lab=VBP}
N -40 0 -20 0 {lab=VBPC}
N -40 -60 -40 0 {lab=VBPC}
N 20 -170 20 -30 {lab=NR}
N 420 -300 420 -230 {lab=AVDD}
N 420 -200 460 -200 {lab=AVDD}
N 460 -300 460 -200 {lab=AVDD}
N 360 -200 380 -200 {lab=VBP}
N 360 -200 360 -120 {lab=VBP}
N 360 0 380 0 {lab=VBPC}
N 360 -60 360 0 {lab=VBPC}
N 420 -170 420 -30 {lab=CILAD}
N 420 30 420 120 {lab=ILAD}
N 820 -300 820 -230 {lab=AVDD}
N 820 -200 860 -200 {lab=AVDD}
N 860 -300 860 -200 {lab=AVDD}
N 760 -200 780 -200 {lab=VBP}
N 760 -200 760 -120 {lab=VBP}
N 760 0 780 0 {lab=VBPC}
N 760 -60 760 0 {lab=VBPC}
N 820 -170 820 -30 {lab=CITAIL1}
N 820 30 820 120 {lab=ITAIL1}
N 1220 -300 1220 -230 {lab=AVDD}
N 1220 -200 1260 -200 {lab=AVDD}
N 1260 -300 1260 -200 {lab=AVDD}
N 1160 -200 1180 -200 {lab=VBP}
N 1160 -200 1160 -120 {lab=VBP}
N 1160 0 1180 0 {lab=VBPC}
N 1160 -60 1160 0 {lab=VBPC}
N 1220 -170 1220 -30 {lab=CITAIL2}
N 1220 30 1220 120 {lab=ITAIL2}
N 1620 -300 1620 -230 {lab=AVDD}
N 1620 -200 1660 -200 {lab=AVDD}
N 1660 -300 1660 -200 {lab=AVDD}
N 1560 -200 1580 -200 {lab=VBP}
N 1560 -200 1560 -120 {lab=VBP}
N 1560 0 1580 0 {lab=VBPC}
N 1560 -60 1560 0 {lab=VBPC}
N 1620 -170 1620 -30 {lab=CICM}
N 1620 30 1620 120 {lab=ICM}
N 2020 -300 2020 -230 {lab=AVDD}
N 2020 -200 2060 -200 {lab=AVDD}
N 2060 -300 2060 -200 {lab=AVDD}
N 1960 -200 1980 -200 {lab=VBP}
N 1960 -200 1960 -120 {lab=VBP}
N 1960 0 1980 0 {lab=VBPC}
N 1960 -60 1960 0 {lab=VBPC}
N 2020 -170 2020 -30 {lab=CIOS}
N 2020 30 2020 120 {lab=IOS}
N 2420 -300 2420 -230 {lab=AVDD}
N 2420 -200 2460 -200 {lab=AVDD}
N 2460 -300 2460 -200 {lab=AVDD}
N 2360 -200 2380 -200 {lab=VBP}
N 2360 -200 2360 -120 {lab=VBP}
N 2360 0 2380 0 {lab=VBPC}
N 2360 -60 2360 0 {lab=VBPC}
N 2420 -170 2420 -30 {lab=CIDIS}
N 2820 -300 2820 -230 {lab=AVDD}
N 2820 -200 2860 -200 {lab=AVDD}
N 2860 -300 2860 -200 {lab=AVDD}
N 2760 -200 2780 -200 {lab=VBP}
N 2760 -200 2760 -120 {lab=VBP}
N 2760 0 2780 0 {lab=VBPC}
N 2760 -60 2760 0 {lab=VBPC}
N 2820 -170 2820 -30 {lab=CT0}
N 3220 -300 3220 -230 {lab=AVDD}
N 3220 -200 3260 -200 {lab=AVDD}
N 3260 -300 3260 -200 {lab=AVDD}
N 3160 -200 3180 -200 {lab=VBP}
N 3160 -200 3160 -120 {lab=VBP}
N 3160 0 3180 0 {lab=VBPC}
N 3160 -60 3160 0 {lab=VBPC}
N 3220 -170 3220 -30 {lab=CT1}
N 3620 -300 3620 -230 {lab=AVDD}
N 3620 -200 3660 -200 {lab=AVDD}
N 3660 -300 3660 -200 {lab=AVDD}
N 3560 -200 3580 -200 {lab=VBP}
N 3560 -200 3560 -120 {lab=VBP}
N 3560 0 3580 0 {lab=VBPC}
N 3560 -60 3560 0 {lab=VBPC}
N 3620 -170 3620 -30 {lab=CT2}
N 4020 -300 4020 -230 {lab=AVDD}
N 4020 -200 4060 -200 {lab=AVDD}
N 4060 -300 4060 -200 {lab=AVDD}
N 3960 -200 3980 -200 {lab=VBP}
N 3960 -200 3960 -120 {lab=VBP}
N 3960 0 3980 0 {lab=VBPC}
N 3960 -60 3960 0 {lab=VBPC}
N 4020 -170 4020 -30 {lab=CT3}
N 20 30 20 90 {lab=VBP}
N 20 90 20 120 {lab=VBP}
N -80 90 20 90 {lab=VBP}
N -80 -120 -80 90 {lab=VBP}
N -200 90 -80 90 {lab=VBP}
N 20 180 20 210 {lab=NC}
N 20 270 20 285 {lab=VBPC}
N 20 285 20 300 {lab=VBPC}
N 20 285 100 285 {lab=VBPC}
N 100 -60 100 285 {lab=VBPC}
N -200 330 -20 330 {lab=VG}
N 20 360 20 375 {lab=VS}
N 20 375 20 390 {lab=VS}
N -200 375 20 375 {lab=VS}
N 20 450 20 480 {lab=N00}
N 20 540 20 570 {lab=N01}
N 20 630 20 660 {lab=N02}
N 20 720 20 750 {lab=N03}
N 20 810 20 840 {lab=N04}
N 20 900 20 960 {lab=AVSS}
N -40 150 -40 240 {lab=AVSS}
N -40 240 -40 420 {lab=AVSS}
N -40 420 -40 510 {lab=AVSS}
N -40 510 -40 600 {lab=AVSS}
N -40 600 -40 690 {lab=AVSS}
N -40 690 -40 780 {lab=AVSS}
N -40 780 -40 870 {lab=AVSS}
N -40 870 -40 960 {lab=AVSS}
N -40 150 0 150 {lab=AVSS}
N -40 240 0 240 {lab=AVSS}
N -40 420 0 420 {lab=AVSS}
N -40 510 0 510 {lab=AVSS}
N -40 600 0 600 {lab=AVSS}
N -40 690 0 690 {lab=AVSS}
N -40 780 0 780 {lab=AVSS}
N -40 870 0 870 {lab=AVSS}
N 2420 30 2420 340 {lab=IDIS}
N 2420 340 2820 340 {lab=IDIS}
N 2820 340 3220 340 {lab=IDIS}
N 3220 340 3620 340 {lab=IDIS}
N 3620 340 4020 340 {lab=IDIS}
N 4020 340 4100 340 {lab=IDIS}
N 2820 30 2820 220 {lab=T0}
N 2820 280 2820 340 {lab=IDIS}
N 2720 250 2780 250 {lab=TRIM0}
N 3220 30 3220 220 {lab=T1}
N 3220 280 3220 340 {lab=IDIS}
N 3120 250 3180 250 {lab=TRIM1}
N 3620 30 3620 220 {lab=T2}
N 3620 280 3620 340 {lab=IDIS}
N 3520 250 3580 250 {lab=TRIM2}
N 4020 30 4020 220 {lab=T3}
N 4020 280 4020 340 {lab=IDIS}
N 3920 250 3980 250 {lab=TRIM3}
N 300 -300 300 520 {lab=AVDD}
N 300 520 620 520 {lab=AVDD}
N 620 520 1020 520 {lab=AVDD}
N 1020 520 1620 520 {lab=AVDD}
N 1620 520 2920 520 {lab=AVDD}
N 620 520 620 570 {lab=AVDD}
N 1020 520 1020 570 {lab=AVDD}
N 1620 520 1620 570 {lab=AVDD}
N 2920 520 2920 570 {lab=AVDD}
N 440 700 540 700 {lab=EN}
N 540 600 540 660 {lab=EN}
N 540 660 540 700 {lab=EN}
N 540 700 540 800 {lab=EN}
N 540 600 580 600 {lab=EN}
N 540 800 580 800 {lab=EN}
N 540 660 940 660 {lab=EN}
N 940 600 940 660 {lab=EN}
N 940 600 980 600 {lab=EN}
N 620 630 620 700 {lab=ENB}
N 620 700 620 770 {lab=ENB}
N 620 700 920 700 {lab=ENB}
N 920 700 920 800 {lab=ENB}
N 920 800 980 800 {lab=ENB}
N 620 830 620 960 {lab=AVSS}
N 1020 830 1020 960 {lab=AVSS}
N 1620 630 1620 670 {lab=SU}
N 1620 730 1620 760 {lab=KICK}
N 1620 760 2020 760 {lab=KICK}
N 2020 760 2150 760 {lab=KICK}
N 2150 760 2320 760 {lab=KICK}
N 2320 760 2560 760 {lab=KICK}
N 2560 760 2860 760 {lab=KICK}
N 2860 760 2860 880 {lab=KICK}
N 2860 880 2880 880 {lab=KICK}
N 2020 760 2020 850 {lab=KICK}
N 2150 760 2150 770 {lab=KICK}
N 2320 760 2320 850 {lab=KICK}
N 2560 760 2560 880 {lab=KICK}
N 2560 880 2580 880 {lab=KICK}
N 2920 630 2920 700 {lab=RUN}
N 2920 700 2920 850 {lab=RUN}
N 2920 700 3060 700 {lab=RUN}
N 3060 700 3220 700 {lab=RUN}
N 3220 700 3220 850 {lab=RUN}
N 3060 700 3060 750 {lab=RUN}
N 3060 810 3060 960 {lab=AVSS}
N 2020 910 2020 960 {lab=AVSS}
N 2320 910 2320 960 {lab=AVSS}
N 2620 910 2620 960 {lab=AVSS}
N 2920 910 2920 960 {lab=AVSS}
N 3220 910 3220 960 {lab=AVSS}
N 820 120 820 220 {lab=ITAIL1}
N 820 280 820 320 {lab=AVSS}
N 1220 120 1220 220 {lab=ITAIL2}
N 1220 280 1220 320 {lab=AVSS}
N 860 250 1180 250 {lab=CMPB}
N 4320 520 4520 520 {lab=AVDD}
N 4320 520 4320 570 {lab=AVDD}
N 4520 520 4520 570 {lab=AVDD}
N 4320 630 4320 650 {lab=RAMP}
N 4320 650 4320 670 {lab=RAMP}
N 4320 650 4520 650 {lab=RAMP}
N 4520 630 4520 650 {lab=RAMP}
N 4180 750 4240 750 {lab=CMP_EN}
N 4240 700 4240 750 {lab=CMP_EN}
N 4240 750 4240 800 {lab=CMP_EN}
N 4240 700 4280 700 {lab=CMP_EN}
N 4240 800 4280 800 {lab=CMP_EN}
N 4320 730 4320 750 {lab=CMPB}
N 4320 750 4320 770 {lab=CMPB}
N 4320 750 4420 750 {lab=CMPB}
N 4320 830 4320 880 {lab=AVSS}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 420 0 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} 820 0 0 1 {name=l3 lab=AVDD}
C {lab_pin.sym} 1220 0 0 1 {name=l4 lab=AVDD}
C {lab_pin.sym} 1620 0 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 2020 0 0 1 {name=l6 lab=AVDD}
C {lab_pin.sym} 2420 0 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 2820 0 0 1 {name=l8 lab=AVDD}
C {lab_pin.sym} 3220 0 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 3620 0 0 1 {name=l10 lab=AVDD}
C {lab_pin.sym} 4020 0 0 1 {name=l11 lab=AVDD}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=AVSS}
C {lab_pin.sym} 2820 250 0 1 {name=l13 lab=AVSS}
C {lab_pin.sym} 3220 250 0 1 {name=l14 lab=AVSS}
C {lab_pin.sym} 3620 250 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 4020 250 0 1 {name=l16 lab=AVSS}
C {lab_pin.sym} 620 600 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 620 800 0 1 {name=l18 lab=AVSS}
C {lab_pin.sym} 1020 600 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 1020 800 0 1 {name=l20 lab=AVSS}
C {lab_pin.sym} 1020 630 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 1020 770 0 1 {name=l22 lab=VG}
C {lab_pin.sym} 2020 880 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 2320 880 0 1 {name=l24 lab=AVSS}
C {lab_pin.sym} 2620 880 0 1 {name=l25 lab=AVSS}
C {lab_pin.sym} 2920 880 0 1 {name=l26 lab=AVSS}
C {lab_pin.sym} 3220 880 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 1580 600 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 1620 600 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1580 700 0 0 {name=l30 lab=RUN}
C {lab_pin.sym} 1620 700 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 1980 880 0 0 {name=l32 lab=VS}
C {lab_pin.sym} 2280 880 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 2620 850 0 1 {name=l34 lab=VBPC}
C {lab_pin.sym} 3180 880 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 2880 600 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 2920 600 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 2150 830 0 1 {name=l38 lab=AVDD}
C {lab_wire.sym} 1620 -100 0 0 {name=l39 lab=CICM}
C {lab_wire.sym} 2420 -100 0 0 {name=l40 lab=CIDIS}
C {lab_wire.sym} 420 -100 0 0 {name=l41 lab=CILAD}
C {lab_wire.sym} 2020 -100 0 0 {name=l42 lab=CIOS}
C {lab_wire.sym} 820 -100 0 0 {name=l43 lab=CITAIL1}
C {lab_wire.sym} 1220 -100 0 0 {name=l44 lab=CITAIL2}
C {lab_wire.sym} 2820 -100 0 0 {name=l45 lab=CT0}
C {lab_wire.sym} 3220 -100 0 0 {name=l46 lab=CT1}
C {lab_wire.sym} 3620 -100 0 0 {name=l47 lab=CT2}
C {lab_wire.sym} 4020 -100 0 0 {name=l48 lab=CT3}
C {lab_wire.sym} 770 700 0 0 {name=l49 lab=ENB}
C {lab_wire.sym} 1820 760 0 0 {name=l50 lab=KICK}
C {lab_wire.sym} 20 460 0 0 {name=l51 lab=N00}
C {lab_wire.sym} 20 560 0 0 {name=l52 lab=N01}
C {lab_wire.sym} 20 640 0 0 {name=l53 lab=N02}
C {lab_wire.sym} 20 740 0 0 {name=l54 lab=N03}
C {lab_wire.sym} 20 820 0 0 {name=l55 lab=N04}
C {lab_wire.sym} 20 200 0 0 {name=l56 lab=NC}
C {lab_wire.sym} 20 -100 0 0 {name=l57 lab=NR}
C {lab_wire.sym} 3140 700 0 0 {name=l58 lab=RUN}
C {lab_wire.sym} 1620 650 0 0 {name=l59 lab=SU}
C {lab_wire.sym} 2820 120 0 0 {name=l60 lab=T0}
C {lab_wire.sym} 3220 120 0 0 {name=l61 lab=T1}
C {lab_wire.sym} 3620 120 0 0 {name=l62 lab=T2}
C {lab_wire.sym} 4020 120 0 0 {name=l63 lab=T3}
C {lab_wire.sym} 560 -60 0 0 {name=l64 lab=VBPC}
C {lab_pin.sym} 820 250 0 0 {name=l65 lab=AVSS}
C {lab_pin.sym} 820 320 0 0 {name=l66 lab=AVSS}
C {lab_pin.sym} 1220 250 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 1220 320 0 1 {name=l68 lab=AVSS}
C {lab_wire.sym} 1020 250 0 0 {name=l69 lab=CMPB}
C {lab_pin.sym} 4320 520 0 0 {name=l70 lab=AVDD}
C {lab_pin.sym} 4280 600 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 4320 600 0 1 {name=l72 lab=AVDD}
C {lab_pin.sym} 4480 600 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 4520 600 0 1 {name=l74 lab=AVDD}
C {lab_wire.sym} 4420 650 0 0 {name=l75 lab=RAMP}
C {lab_pin.sym} 4320 700 0 1 {name=l76 lab=AVDD}
C {lab_pin.sym} 4320 800 0 1 {name=l77 lab=AVSS}
C {lab_pin.sym} 4420 750 0 1 {name=l78 lab=CMPB}
C {lab_pin.sym} 4320 880 0 1 {name=l79 lab=AVSS}
