v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch    threshold resistor string above CM} -340 -560 0 0 0.4 0.4 {}
T {5 kOhm unit, 29 um2, 0.2 % string match} 110 -415 0 0 0.2 0.2 {}
T {5 kOhm unit} 110 -315 0 0 0.2 0.2 {}
T {5 kOhm unit} 110 -215 0 0 0.2 0.2 {}
T {5 kOhm unit} 110 -115 0 0 0.2 0.2 {}
T {end dummies, unit size} -300 -320 0 0 0.2 0.2 {}
C {iopin.sym} -340 20 0 1 {name=p1 lab=AVSS}
C {iopin.sym} -340 -460 0 1 {name=p2 lab=VT}
C {iopin.sym} 240 -40 0 0 {name=p3 lab=CM}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R2 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R3 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R4 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -160 -250 0 0 {name=R0 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -260 -250 0 0 {name=R5 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
N -340 -460 0 -460 {lab=VT}
N 0 -460 0 -430 {lab=VT}
N 0 -370 0 -330 {lab=N1}
C {lab_wire.sym} 0 -350 0 0 {name=l1 lab=N1}
N 0 -270 0 -230 {lab=N2}
C {lab_wire.sym} 0 -250 0 0 {name=l2 lab=N2}
N 0 -170 0 -130 {lab=N3}
C {lab_wire.sym} 0 -150 0 0 {name=l3 lab=N3}
N 0 -70 0 -40 {lab=CM}
N 0 -40 240 -40 {lab=CM}
N -20 -400 -60 -400 {lab=AVSS}
N -20 -300 -60 -300 {lab=AVSS}
N -20 -200 -60 -200 {lab=AVSS}
N -20 -100 -60 -100 {lab=AVSS}
N -60 -400 -60 20 {lab=AVSS}
N -340 20 -60 20 {lab=AVSS}
N -160 -280 -120 -280 {lab=AVSS}
N -120 -280 -120 20 {lab=AVSS}
N -160 -220 -160 20 {lab=AVSS}
N -180 -250 -200 -250 {lab=AVSS}
N -200 -250 -200 20 {lab=AVSS}
N -260 -280 -230 -280 {lab=AVSS}
N -230 -280 -230 20 {lab=AVSS}
N -260 -220 -260 20 {lab=AVSS}
N -280 -250 -300 -250 {lab=AVSS}
N -300 -250 -300 20 {lab=AVSS}
