v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch    threshold resistor string above CM} 0 -420 0 0 0.4 0.4 {}
T {ports} -280 -300 0 0 0.3 0.3 {}
C {iopin.sym} -280 -240 0 0 {name=p1 lab=AVSS}
C {iopin.sym} -280 -210 0 0 {name=p2 lab=VT}
C {iopin.sym} -280 -180 0 0 {name=p3 lab=CM}
T {string} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R0 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=AVSS}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=AVSS}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=AVSS}
T {end dummy, segment size} 60 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R1 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l4 lab=VT}
C {lab_pin.sym} 300 -170 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=AVSS}
T {29 um2 each, 0.2 % string match} 360 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R2 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 600 -170 0 1 {name=l8 lab=N2}
C {lab_pin.sym} 580 -200 0 0 {name=l9 lab=AVSS}
T {5 kOhm segment} 660 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=R3 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l10 lab=N2}
C {lab_pin.sym} 900 -170 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 880 -200 0 0 {name=l12 lab=AVSS}
T {5 kOhm segment} 960 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=R4 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l13 lab=N3}
C {lab_pin.sym} 1200 -170 0 1 {name=l14 lab=CM}
C {lab_pin.sym} 1180 -200 0 0 {name=l15 lab=AVSS}
T {5 kOhm segment} 1260 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=R5 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l16 lab=AVSS}
C {lab_pin.sym} 1500 -170 0 1 {name=l17 lab=AVSS}
C {lab_pin.sym} 1480 -200 0 0 {name=l18 lab=AVSS}
T {end dummy, segment size} 1560 -185 0 0 0.2 0.2 {}
