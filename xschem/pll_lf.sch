v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -460 -30 0 0 0.2 0.2 {}
C {iopin.sym} -420 50 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -420 90 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1A
W=1.41
L=22.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R1 half, 5.5 kohm, wide strip for low spread} 110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1B
W=1.41
L=22.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 120 0 0 {name=l4 lab=vr}
C {lab_pin.sym} 0 180 0 0 {name=l5 lab=vc1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=VSS}
T {R1 half, 5.5 kohm} 110 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l7 lab=vc1}
C {lab_pin.sym} 0 330 0 0 {name=l8 lab=VSS}
T {C1 80 pF, 44 x 1.82 pF, zero at a fifth of the crossover} 110 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 0 480 0 0 {name=l10 lab=VSS}
T {C2 4 pF, 2 x 2.0 pF} 110 445 0 0 0.2 0.2 {}
