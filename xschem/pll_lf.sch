v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1A
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R1 half, 5 kohm, wide strip for low spread} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R1B
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 190 0 0 {name=l4 lab=vr}
C {lab_pin.sym} 0 250 0 0 {name=l5 lab=vc1}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=VSS}
T {R1 half, 5 kohm} 30 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l7 lab=vc1}
C {lab_pin.sym} 0 470 0 0 {name=l8 lab=VSS}
T {C1 80 pF, 44 x 1.82 pF} 30 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 0 690 0 0 {name=l10 lab=VSS}
T {C2 4 pF, 2 x 2.0 pF} 30 600 0 0 0.2 0.2 {}
