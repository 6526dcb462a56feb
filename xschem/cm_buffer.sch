v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_buffer.sch    CM line buffer, two-stage Miller} -300 -520 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -300 1900 0 1 {name=p2 lab=AVSS}
C {ipin.sym} 300 -75 0 0 {name=p3 lab=EN}
C {ipin.sym} 300 540 0 0 {name=p4 lab=ICM}
C {ipin.sym} 1200 400 0 0 {name=p5 lab=INN}
C {opin.sym} 2600 240 0 0 {name=p6 lab=OUT}
N -300 -300 20 -300 {lab=AVDD}
N 20 -300 420 -300 {lab=AVDD}
N 420 -300 670 -300 {lab=AVDD}
N 670 -300 1020 -300 {lab=AVDD}
N 1020 -300 1420 -300 {lab=AVDD}
N 1420 -300 1920 -300 {lab=AVDD}
N 460 700 520 700 {lab=AVSS}
N 520 700 770 700 {lab=AVSS}
N 770 700 1020 700 {lab=AVSS}
N 1020 700 1920 700 {lab=AVSS}
N 1920 700 2220 700 {lab=AVSS}
C {lab_pin.sym} 460 700 0 0 {name=l1 lab=AVSS}
T {AVDD/2 divider} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {off in sleep} 60 -245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=ENB}
N 20 -300 20 -230 {lab=AVDD}
N 20 -170 20 -30 {lab=DIVT}
C {lab_wire.sym} 20 -100 0 0 {name=l4 lab=DIVT}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=R1 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {10 x 100k: 5 uA at 5 V} 40 10 0 0 0.2 0.2 {}
N 0 0 -40 0 {lab=AVSS}
N 20 30 20 170 {lab=D0}
C {lab_wire.sym} 20 100 0 0 {name=l5 lab=D0}
C {sky130_fd_pr/res_high_po.sym} 20 200 0 0 {name=R2 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {100k segment of the divider} 40 210 0 0 0.2 0.2 {}
N 0 200 -40 200 {lab=AVSS}
N 20 230 20 370 {lab=D1}
C {lab_wire.sym} 20 300 0 0 {name=l6 lab=D1}
C {sky130_fd_pr/res_high_po.sym} 20 400 0 0 {name=R3 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {100k segment of the divider} 40 410 0 0 0.2 0.2 {}
N 0 400 -40 400 {lab=AVSS}
N 20 430 20 570 {lab=D2}
C {lab_wire.sym} 20 500 0 0 {name=l7 lab=D2}
C {sky130_fd_pr/res_high_po.sym} 20 600 0 0 {name=R4 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {VCAS at 0.6 AVDD} 40 610 0 0 0.2 0.2 {}
N 0 600 -40 600 {lab=AVSS}
N 20 630 20 770 {lab=VCAS}
C {lab_wire.sym} 20 700 0 0 {name=l8 lab=VCAS}
C {sky130_fd_pr/res_high_po.sym} 20 800 0 0 {name=R5 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {INP at AVDD/2} 40 810 0 0 0.2 0.2 {}
N 0 800 -40 800 {lab=AVSS}
N 20 830 20 970 {lab=INP}
C {lab_wire.sym} 20 900 0 0 {name=l9 lab=INP}
C {sky130_fd_pr/res_high_po.sym} 20 1000 0 0 {name=R6 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {100k segment of the divider} 40 1010 0 0 0.2 0.2 {}
N 0 1000 -40 1000 {lab=AVSS}
N 20 1030 20 1170 {lab=D5}
C {lab_wire.sym} 20 1100 0 0 {name=l10 lab=D5}
C {sky130_fd_pr/res_high_po.sym} 20 1200 0 0 {name=R7 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {100k segment of the divider} 40 1210 0 0 0.2 0.2 {}
N 0 1200 -40 1200 {lab=AVSS}
N 20 1230 20 1370 {lab=D6}
C {lab_wire.sym} 20 1300 0 0 {name=l11 lab=D6}
C {sky130_fd_pr/res_high_po.sym} 20 1400 0 0 {name=R8 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {100k segment of the divider} 40 1410 0 0 0.2 0.2 {}
N 0 1400 -40 1400 {lab=AVSS}
N 20 1430 20 1570 {lab=D7}
C {lab_wire.sym} 20 1500 0 0 {name=l12 lab=D7}
C {sky130_fd_pr/res_high_po.sym} 20 1600 0 0 {name=R9 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {100k segment of the divider} 40 1610 0 0 0.2 0.2 {}
N 0 1600 -40 1600 {lab=AVSS}
N 20 1630 20 1770 {lab=D8}
C {lab_wire.sym} 20 1700 0 0 {name=l13 lab=D8}
C {sky130_fd_pr/res_high_po.sym} 20 1800 0 0 {name=R10 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
T {100k segment of the divider} 40 1810 0 0 0.2 0.2 {}
N 0 1800 -40 1800 {lab=AVSS}
N -40 0 -40 200 {lab=AVSS}
N -40 200 -40 400 {lab=AVSS}
N -40 400 -40 600 {lab=AVSS}
N -40 600 -40 800 {lab=AVSS}
N -40 800 -40 1000 {lab=AVSS}
N -40 1000 -40 1200 {lab=AVSS}
N -40 1200 -40 1400 {lab=AVSS}
N -40 1400 -40 1600 {lab=AVSS}
N -40 1600 -40 1800 {lab=AVSS}
N -40 1800 -40 1900 {lab=AVSS}
N -300 1900 -40 1900 {lab=AVSS}
N -40 1900 20 1900 {lab=AVSS}
N 20 1830 20 1900 {lab=AVSS}
T {power-down} 360 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -150 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {local complement of EN} 460 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -150 0 1 {name=l14 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M13 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {inverter, least size in bin} 460 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=AVSS}
N 420 -300 420 -180 {lab=AVDD}
N 420 30 420 60 {lab=AVSS}
C {lab_pin.sym} 420 60 0 1 {name=l16 lab=AVSS}
N 380 -150 380 -75 {lab=EN}
N 380 -75 380 0 {lab=EN}
N 300 -75 380 -75 {lab=EN}
N 420 -120 420 -75 {lab=ENB}
N 420 -75 420 -30 {lab=ENB}
N 420 -75 500 -75 {lab=ENB}
C {lab_pin.sym} 500 -75 0 1 {name=l17 lab=ENB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 -150 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {output off in sleep} 710 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -150 0 1 {name=l18 lab=AVDD}
C {lab_pin.sym} 630 -150 0 0 {name=l19 lab=EN}
N 670 -300 670 -180 {lab=AVDD}
N 670 -120 670 -90 {lab=G2}
C {lab_pin.sym} 670 -90 0 1 {name=l20 lab=G2}
T {bias} 460 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 600 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {ICM diode, 5 uA} 540 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 600 0 1 {name=l21 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 600 0 0 {name=M15 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {bias gate to AVSS} 790 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 600 0 1 {name=l22 lab=AVSS}
C {lab_pin.sym} 730 600 0 0 {name=l23 lab=ENB}
N 480 600 480 540 {lab=ICM}
N 480 540 520 540 {lab=ICM}
N 520 540 520 570 {lab=ICM}
N 300 540 480 540 {lab=ICM}
N 520 540 770 540 {lab=ICM}
N 770 540 770 570 {lab=ICM}
N 520 630 520 700 {lab=AVSS}
N 770 630 770 700 {lab=AVSS}
T {first stage} 960 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M8 L=0.5 W=33 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {a third of M10} 1060 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M9 L=0.5 W=33 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror diode, same as M8} 1460 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M6 L=0.5 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {current buffer for Cc, high gm} 1060 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M7 L=0.5 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as M6 for balance} 1460 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M4 L=10 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {strong inversion: low gm1 for gain margin} 1060 415 0 0 0.2 0.2 {}
T {two fingers, drawn ABBA with M5} 1060 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=M5 L=10 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as M4 for offset} 1460 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=M3 L=4 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {tail 10 uA} 1060 615 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=AVDD}
C {lab_pin.sym} 1420 0 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1020 200 0 1 {name=l26 lab=AVSS}
C {lab_pin.sym} 1420 200 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 1020 400 0 1 {name=l28 lab=AVSS}
C {lab_pin.sym} 1420 400 0 1 {name=l29 lab=AVSS}
C {lab_pin.sym} 1020 600 0 1 {name=l30 lab=AVSS}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=MIR}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=VCAS}
C {lab_pin.sym} 1380 200 0 0 {name=l33 lab=VCAS}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 980 600 0 0 {name=l35 lab=ICM}
N 1020 -300 1020 -30 {lab=AVDD}
N 1420 -300 1420 -30 {lab=AVDD}
N 1020 30 1020 170 {lab=G2}
C {lab_wire.sym} 1020 100 0 0 {name=l36 lab=G2}
N 1020 230 1020 370 {lab=X4}
C {lab_wire.sym} 1020 300 0 0 {name=l37 lab=X4}
N 1020 430 1020 500 {lab=TAIL}
N 1020 500 1020 570 {lab=TAIL}
N 1020 500 1420 500 {lab=TAIL}
N 1420 500 1420 430 {lab=TAIL}
C {lab_wire.sym} 1200 500 0 0 {name=l38 lab=TAIL}
N 1420 30 1420 100 {lab=MIR}
N 1420 100 1420 170 {lab=MIR}
N 1380 0 1380 100 {lab=MIR}
N 1380 100 1420 100 {lab=MIR}
C {lab_wire.sym} 1420 140 0 0 {name=l39 lab=MIR}
N 1420 230 1420 370 {lab=X5}
C {lab_wire.sym} 1420 300 0 0 {name=l40 lab=X5}
N 1200 400 1380 400 {lab=INN}
N 1020 630 1020 700 {lab=AVSS}
T {output stage} 1860 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=M10 L=0.5 W=100 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {three M8: 15 uA, small gate for speed} 1960 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 0 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1880 0 0 0 {name=l42 lab=G2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 600 0 0 {name=M11 L=4 W=12 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {sink 15 uA} 1960 615 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 600 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 1880 600 0 0 {name=l44 lab=ICM}
N 1920 -300 1920 -30 {lab=AVDD}
N 1920 30 1920 240 {lab=OUT}
N 1920 240 1920 570 {lab=OUT}
N 1920 240 2220 240 {lab=OUT}
N 2220 240 2400 240 {lab=OUT}
N 2400 240 2600 240 {lab=OUT}
N 2400 240 2400 270 {lab=OUT}
N 1920 630 1920 700 {lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=25 MF=1 spiceprefix=X}
T {1.5 pF Miller via M6 source} 2420 290 0 0 0.2 0.2 {}
N 2400 330 2400 360 {lab=X4}
C {lab_pin.sym} 2400 360 0 1 {name=l45 lab=X4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 500 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak pull-down, about 6 uA with M17, so that CM} 2260 455 0 0 0.2 0.2 {}
T {barely moves while the held gate opens} 2260 475 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 500 0 1 {name=l46 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 640 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {in series with M16} 2260 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 640 0 1 {name=l47 lab=AVSS}
N 2220 470 2220 240 {lab=OUT}
N 2220 530 2220 610 {lab=PD}
C {lab_wire.sym} 2220 570 0 0 {name=l48 lab=PD}
N 2220 670 2220 700 {lab=AVSS}
N 2180 500 2180 570 {lab=ENB}
N 2180 570 2180 640 {lab=ENB}
N 2180 570 2140 570 {lab=ENB}
C {lab_pin.sym} 2140 570 0 0 {name=l49 lab=ENB}
