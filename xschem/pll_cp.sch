v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -500 -110 0 0 0.2 0.2 {}
C {ipin.sym} -460 -30 0 0 {name=p1 lab=up}
C {ipin.sym} -460 10 0 0 {name=p2 lab=upb}
C {ipin.sym} -460 50 0 0 {name=p3 lab=dn}
C {ipin.sym} -460 90 0 0 {name=p4 lab=dnb}
C {ipin.sym} -460 130 0 0 {name=p5 lab=icp0}
C {ipin.sym} -460 170 0 0 {name=p6 lab=icp1}
C {ipin.sym} -460 210 0 0 {name=p7 lab=cp_en}
C {ipin.sym} -460 250 0 0 {name=p8 lab=preset}
C {ipin.sym} -460 290 0 0 {name=p9 lab=preset_lo}
C {ipin.sym} -460 330 0 0 {name=p10 lab=preset_hi}
C {ipin.sym} -460 370 0 0 {name=p11 lab=vmid}
C {ipin.sym} -460 410 0 0 {name=p12 lab=vlo}
C {ipin.sym} -460 450 0 0 {name=p13 lab=vhi}
C {iopin.sym} -460 490 0 0 {name=p14 lab=ibias}
C {iopin.sym} -460 530 0 0 {name=p15 lab=vctrl}
C {iopin.sym} -460 570 0 0 {name=p16 lab=VDDA}
C {iopin.sym} -460 610 0 0 {name=p17 lab=VSS}
T {control logic} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=preset}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=presetb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {control inverter} 110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=preset}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=presetb}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {control inverter} 110 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=cp_en}
C {lab_pin.sym} 20 330 0 1 {name=l10 lab=en_b}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDDA}
T {nand, minimum size} 110 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=presetb}
C {lab_pin.sym} 20 480 0 1 {name=l14 lab=en_b}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=VDDA}
T {nand, minimum size} 110 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l17 lab=cp_en}
C {lab_pin.sym} 20 570 0 1 {name=l18 lab=en_b}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=xen}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VSS}
T {nand, minimum size} 110 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M6
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 750 0 0 {name=l21 lab=presetb}
C {lab_pin.sym} 20 720 0 1 {name=l22 lab=xen}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=VSS}
T {nand, minimum size} 110 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M7
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 900 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 20 930 0 1 {name=l26 lab=en}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VDDA}
T {control inverter} 110 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M8
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1050 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 20 1020 0 1 {name=l30 lab=en}
C {lab_pin.sym} 20 1080 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1050 0 1 {name=l32 lab=VSS}
T {control inverter} 110 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l33 lab=en}
C {lab_pin.sym} 540 30 0 1 {name=l34 lab=en0_b}
C {lab_pin.sym} 540 -30 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 540 0 0 1 {name=l36 lab=VDDA}
T {nand, minimum size} 630 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 150 0 0 {name=M10
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 150 0 0 {name=l37 lab=icp0}
C {lab_pin.sym} 540 180 0 1 {name=l38 lab=en0_b}
C {lab_pin.sym} 540 120 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 540 150 0 1 {name=l40 lab=VDDA}
T {nand, minimum size} 630 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M11
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 300 0 0 {name=l41 lab=en}
C {lab_pin.sym} 540 270 0 1 {name=l42 lab=en0_b}
C {lab_pin.sym} 540 330 0 1 {name=l43 lab=xen0}
C {lab_pin.sym} 540 300 0 1 {name=l44 lab=VSS}
T {nand, minimum size} 630 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 450 0 0 {name=M12
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 450 0 0 {name=l45 lab=icp0}
C {lab_pin.sym} 540 420 0 1 {name=l46 lab=xen0}
C {lab_pin.sym} 540 480 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 540 450 0 1 {name=l48 lab=VSS}
T {nand, minimum size} 630 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M13
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 600 0 0 {name=l49 lab=en0_b}
C {lab_pin.sym} 540 630 0 1 {name=l50 lab=en0}
C {lab_pin.sym} 540 570 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 540 600 0 1 {name=l52 lab=VDDA}
T {control inverter} 630 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 750 0 0 {name=M14
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 750 0 0 {name=l53 lab=en0_b}
C {lab_pin.sym} 540 720 0 1 {name=l54 lab=en0}
C {lab_pin.sym} 540 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 540 750 0 1 {name=l56 lab=VSS}
T {control inverter} 630 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=M15
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 900 0 0 {name=l57 lab=en}
C {lab_pin.sym} 540 930 0 1 {name=l58 lab=en1_b}
C {lab_pin.sym} 540 870 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 540 900 0 1 {name=l60 lab=VDDA}
T {nand, minimum size} 630 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1050 0 0 {name=M16
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 1050 0 0 {name=l61 lab=icp1}
C {lab_pin.sym} 540 1080 0 1 {name=l62 lab=en1_b}
C {lab_pin.sym} 540 1020 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 540 1050 0 1 {name=l64 lab=VDDA}
T {nand, minimum size} 630 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M17
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 0 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1060 -30 0 1 {name=l66 lab=en1_b}
C {lab_pin.sym} 1060 30 0 1 {name=l67 lab=xen1}
C {lab_pin.sym} 1060 0 0 1 {name=l68 lab=VSS}
T {nand, minimum size} 1150 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 150 0 0 {name=M18
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 150 0 0 {name=l69 lab=icp1}
C {lab_pin.sym} 1060 120 0 1 {name=l70 lab=xen1}
C {lab_pin.sym} 1060 180 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1060 150 0 1 {name=l72 lab=VSS}
T {nand, minimum size} 1150 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M19
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 300 0 0 {name=l73 lab=en1_b}
C {lab_pin.sym} 1060 330 0 1 {name=l74 lab=en1}
C {lab_pin.sym} 1060 270 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 1060 300 0 1 {name=l76 lab=VDDA}
T {control inverter} 1150 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 450 0 0 {name=M20
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 450 0 0 {name=l77 lab=en1_b}
C {lab_pin.sym} 1060 420 0 1 {name=l78 lab=en1}
C {lab_pin.sym} 1060 480 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1060 450 0 1 {name=l80 lab=VSS}
T {control inverter} 1150 445 0 0 0.2 0.2 {}
T {reference from ibias} 1580 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 0 0 0 {name=M21
L=2
W=48
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 0 0 0 {name=l81 lab=pgate}
C {lab_pin.sym} 1660 30 0 1 {name=l82 lab=pref}
C {lab_pin.sym} 1660 -30 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1660 0 0 1 {name=l84 lab=VDDA}
T {3 units, L = 2 um for UP and DN matching, lvt for 0.45 V less Vsg at ss cold} 1750 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 150 0 0 {name=M22
L=0.5
W=30
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 150 0 0 {name=l85 lab=ibias}
C {lab_pin.sym} 1660 180 0 1 {name=l86 lab=pgate}
C {lab_pin.sym} 1660 120 0 1 {name=l87 lab=pref}
C {lab_pin.sym} 1660 150 0 1 {name=l88 lab=VDDA}
T {3 units, lvt like the cascodes it matches} 1750 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 300 0 0 {name=R1
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 270 0 0 {name=l89 lab=pgate}
C {lab_pin.sym} 1640 330 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1620 300 0 0 {name=l91 lab=VSS}
T {150 mV keeps the source device saturated} 1750 295 0 0 0.2 0.2 {}
T {NMOS reference} 2180 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=M23
L=2
W=48
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 0 0 0 {name=l92 lab=pgate}
C {lab_pin.sym} 2260 30 0 1 {name=l93 lab=pnr}
C {lab_pin.sym} 2260 -30 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 2260 0 0 1 {name=l95 lab=VDDA}
T {3 units, nf and lvt matched to the reference} 2350 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 150 0 0 {name=M24
L=0.5
W=30
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 150 0 0 {name=l96 lab=ibias}
C {lab_pin.sym} 2260 180 0 1 {name=l97 lab=ncas}
C {lab_pin.sym} 2260 120 0 1 {name=l98 lab=pnr}
C {lab_pin.sym} 2260 150 0 1 {name=l99 lab=VDDA}
T {3 units, lvt like the reference cascode} 2350 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 300 0 0 {name=R2
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 270 0 0 {name=l100 lab=ncas}
C {lab_pin.sym} 2240 330 0 0 {name=l101 lab=ngate}
C {lab_pin.sym} 2220 300 0 0 {name=l102 lab=VSS}
T {250 mV keeps the source device saturated} 2350 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 450 0 0 {name=M25
L=0.5
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 450 0 0 {name=l103 lab=ncas}
C {lab_pin.sym} 2260 420 0 1 {name=l104 lab=ngate}
C {lab_pin.sym} 2260 480 0 1 {name=l105 lab=nnr}
C {lab_pin.sym} 2260 450 0 1 {name=l106 lab=VSS}
T {3 units} 2350 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 600 0 0 {name=M26
L=2
W=36
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 600 0 0 {name=l107 lab=ngate}
C {lab_pin.sym} 2260 570 0 1 {name=l108 lab=nnr}
C {lab_pin.sym} 2260 630 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2260 600 0 1 {name=l110 lab=VSS}
T {3 units, L = 2 um like the PMOS reference} 2350 595 0 0 0.2 0.2 {}
T {UP and DN branches} 2780 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 0 0 {name=M27
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 0 0 0 {name=l111 lab=en_b}
C {lab_pin.sym} 2860 30 0 1 {name=l112 lab=pcgb}
C {lab_pin.sym} 2860 -30 0 1 {name=l113 lab=ibias}
C {lab_pin.sym} 2860 0 0 1 {name=l114 lab=VDDA}
T {cascode gate pass, standard Vt for low leakage} 2950 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 150 0 0 {name=M28
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 150 0 0 {name=l115 lab=en}
C {lab_pin.sym} 2860 180 0 1 {name=l116 lab=pcgb}
C {lab_pin.sym} 2860 120 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 2860 150 0 1 {name=l118 lab=VDDA}
T {cascode gate off, minimum size} 2950 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 300 0 0 {name=M29
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 300 0 0 {name=l119 lab=en}
C {lab_pin.sym} 2860 270 0 1 {name=l120 lab=ncgb}
C {lab_pin.sym} 2860 330 0 1 {name=l121 lab=ncas}
C {lab_pin.sym} 2860 300 0 1 {name=l122 lab=VSS}
T {cascode gate pass} 2950 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 450 0 0 {name=M30
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 450 0 0 {name=l123 lab=en_b}
C {lab_pin.sym} 2860 420 0 1 {name=l124 lab=ncgb}
C {lab_pin.sym} 2860 480 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2860 450 0 1 {name=l126 lab=VSS}
T {cascode gate off, minimum size} 2950 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 600 0 0 {name=M31
L=2
W=96
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 600 0 0 {name=l127 lab=pgate}
C {lab_pin.sym} 2860 630 0 1 {name=l128 lab=psb}
C {lab_pin.sym} 2860 570 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 2860 600 0 1 {name=l130 lab=VDDA}
T {6 units, lvt like the reference} 2950 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 750 0 0 {name=M32
L=0.5
W=60
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 750 0 0 {name=l131 lab=pcgb}
C {lab_pin.sym} 2860 780 0 1 {name=l132 lab=pu}
C {lab_pin.sym} 2860 720 0 1 {name=l133 lab=psb}
C {lab_pin.sym} 2860 750 0 1 {name=l134 lab=VDDA}
T {6 units, lvt like the reference cascode} 2950 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 900 0 0 {name=M33
L=2
W=72
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 900 0 0 {name=l135 lab=ngate}
C {lab_pin.sym} 2860 870 0 1 {name=l136 lab=nsb}
C {lab_pin.sym} 2860 930 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2860 900 0 1 {name=l138 lab=VSS}
T {6 units} 2950 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1050 0 0 {name=M34
L=0.5
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 1050 0 0 {name=l139 lab=ncgb}
C {lab_pin.sym} 2860 1020 0 1 {name=l140 lab=nd}
C {lab_pin.sym} 2860 1080 0 1 {name=l141 lab=nsb}
C {lab_pin.sym} 2860 1050 0 1 {name=l142 lab=VSS}
T {6 units} 2950 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=M35
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 0 0 0 {name=l143 lab=en0_b}
C {lab_pin.sym} 3380 30 0 1 {name=l144 lab=pcg0}
C {lab_pin.sym} 3380 -30 0 1 {name=l145 lab=ibias}
C {lab_pin.sym} 3380 0 0 1 {name=l146 lab=VDDA}
T {cascode gate pass, standard Vt for low leakage} 3470 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 150 0 0 {name=M36
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 150 0 0 {name=l147 lab=en0}
C {lab_pin.sym} 3380 180 0 1 {name=l148 lab=pcg0}
C {lab_pin.sym} 3380 120 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 3380 150 0 1 {name=l150 lab=VDDA}
T {cascode gate off, minimum size} 3470 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 300 0 0 {name=M37
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 300 0 0 {name=l151 lab=en0}
C {lab_pin.sym} 3380 270 0 1 {name=l152 lab=ncg0}
C {lab_pin.sym} 3380 330 0 1 {name=l153 lab=ncas}
C {lab_pin.sym} 3380 300 0 1 {name=l154 lab=VSS}
T {cascode gate pass} 3470 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 450 0 0 {name=M38
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 450 0 0 {name=l155 lab=en0_b}
C {lab_pin.sym} 3380 420 0 1 {name=l156 lab=ncg0}
C {lab_pin.sym} 3380 480 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 3380 450 0 1 {name=l158 lab=VSS}
T {cascode gate off, minimum size} 3470 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 600 0 0 {name=M39
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 600 0 0 {name=l159 lab=en0_b}
C {lab_pin.sym} 3380 630 0 1 {name=l160 lab=psg0}
C {lab_pin.sym} 3380 570 0 1 {name=l161 lab=pgate}
C {lab_pin.sym} 3380 600 0 1 {name=l162 lab=VDDA}
T {source gate pass, standard Vt for low leakage} 3470 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 750 0 0 {name=M40
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 750 0 0 {name=l163 lab=en0}
C {lab_pin.sym} 3380 780 0 1 {name=l164 lab=psg0}
C {lab_pin.sym} 3380 720 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 3380 750 0 1 {name=l166 lab=VDDA}
T {source gate off, minimum size} 3470 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 900 0 0 {name=M41
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 900 0 0 {name=l167 lab=en0}
C {lab_pin.sym} 3380 870 0 1 {name=l168 lab=nsg0}
C {lab_pin.sym} 3380 930 0 1 {name=l169 lab=ngate}
C {lab_pin.sym} 3380 900 0 1 {name=l170 lab=VSS}
T {source gate pass} 3470 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1050 0 0 {name=M42
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 1050 0 0 {name=l171 lab=en0_b}
C {lab_pin.sym} 3380 1020 0 1 {name=l172 lab=nsg0}
C {lab_pin.sym} 3380 1080 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 3380 1050 0 1 {name=l174 lab=VSS}
T {source gate off, minimum size} 3470 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 0 0 0 {name=M43
L=2
W=32
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3860 0 0 0 {name=l175 lab=psg0}
C {lab_pin.sym} 3900 30 0 1 {name=l176 lab=ps0}
C {lab_pin.sym} 3900 -30 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 3900 0 0 1 {name=l178 lab=VDDA}
T {2 units, lvt like the reference} 3990 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 150 0 0 {name=M44
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3860 150 0 0 {name=l179 lab=pcg0}
C {lab_pin.sym} 3900 180 0 1 {name=l180 lab=pu}
C {lab_pin.sym} 3900 120 0 1 {name=l181 lab=ps0}
C {lab_pin.sym} 3900 150 0 1 {name=l182 lab=VDDA}
T {2 units, lvt like the reference cascode} 3990 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 300 0 0 {name=M45
L=2
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3860 300 0 0 {name=l183 lab=nsg0}
C {lab_pin.sym} 3900 270 0 1 {name=l184 lab=ns0}
C {lab_pin.sym} 3900 330 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 3900 300 0 1 {name=l186 lab=VSS}
T {2 units} 3990 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 450 0 0 {name=M46
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3860 450 0 0 {name=l187 lab=ncg0}
C {lab_pin.sym} 3900 420 0 1 {name=l188 lab=nd}
C {lab_pin.sym} 3900 480 0 1 {name=l189 lab=ns0}
C {lab_pin.sym} 3900 450 0 1 {name=l190 lab=VSS}
T {2 units} 3990 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 600 0 0 {name=M47
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3860 600 0 0 {name=l191 lab=en1_b}
C {lab_pin.sym} 3900 630 0 1 {name=l192 lab=pcg1}
C {lab_pin.sym} 3900 570 0 1 {name=l193 lab=ibias}
C {lab_pin.sym} 3900 600 0 1 {name=l194 lab=VDDA}
T {cascode gate pass, standard Vt for low leakage} 3990 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 750 0 0 {name=M48
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3860 750 0 0 {name=l195 lab=en1}
C {lab_pin.sym} 3900 780 0 1 {name=l196 lab=pcg1}
C {lab_pin.sym} 3900 720 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 3900 750 0 1 {name=l198 lab=VDDA}
T {cascode gate off, minimum size} 3990 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 900 0 0 {name=M49
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3860 900 0 0 {name=l199 lab=en1}
C {lab_pin.sym} 3900 870 0 1 {name=l200 lab=ncg1}
C {lab_pin.sym} 3900 930 0 1 {name=l201 lab=ncas}
C {lab_pin.sym} 3900 900 0 1 {name=l202 lab=VSS}
T {cascode gate pass} 3990 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1050 0 0 {name=M50
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3860 1050 0 0 {name=l203 lab=en1_b}
C {lab_pin.sym} 3900 1020 0 1 {name=l204 lab=ncg1}
C {lab_pin.sym} 3900 1080 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 3900 1050 0 1 {name=l206 lab=VSS}
T {cascode gate off, minimum size} 3990 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=M51
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4380 0 0 0 {name=l207 lab=en1_b}
C {lab_pin.sym} 4420 30 0 1 {name=l208 lab=psg1}
C {lab_pin.sym} 4420 -30 0 1 {name=l209 lab=pgate}
C {lab_pin.sym} 4420 0 0 1 {name=l210 lab=VDDA}
T {source gate pass, standard Vt for low leakage} 4510 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 150 0 0 {name=M52
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4380 150 0 0 {name=l211 lab=en1}
C {lab_pin.sym} 4420 180 0 1 {name=l212 lab=psg1}
C {lab_pin.sym} 4420 120 0 1 {name=l213 lab=VDDA}
C {lab_pin.sym} 4420 150 0 1 {name=l214 lab=VDDA}
T {source gate off, minimum size} 4510 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=M53
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4380 300 0 0 {name=l215 lab=en1}
C {lab_pin.sym} 4420 270 0 1 {name=l216 lab=nsg1}
C {lab_pin.sym} 4420 330 0 1 {name=l217 lab=ngate}
C {lab_pin.sym} 4420 300 0 1 {name=l218 lab=VSS}
T {source gate pass} 4510 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 450 0 0 {name=M54
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4380 450 0 0 {name=l219 lab=en1_b}
C {lab_pin.sym} 4420 420 0 1 {name=l220 lab=nsg1}
C {lab_pin.sym} 4420 480 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 4420 450 0 1 {name=l222 lab=VSS}
T {source gate off, minimum size} 4510 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 600 0 0 {name=M55
L=2
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4380 600 0 0 {name=l223 lab=psg1}
C {lab_pin.sym} 4420 630 0 1 {name=l224 lab=ps1}
C {lab_pin.sym} 4420 570 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 4420 600 0 1 {name=l226 lab=VDDA}
T {4 units, lvt like the reference} 4510 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 750 0 0 {name=M56
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4380 750 0 0 {name=l227 lab=pcg1}
C {lab_pin.sym} 4420 780 0 1 {name=l228 lab=pu}
C {lab_pin.sym} 4420 720 0 1 {name=l229 lab=ps1}
C {lab_pin.sym} 4420 750 0 1 {name=l230 lab=VDDA}
T {4 units, lvt like the reference cascode} 4510 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 900 0 0 {name=M57
L=2
W=48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4380 900 0 0 {name=l231 lab=nsg1}
C {lab_pin.sym} 4420 870 0 1 {name=l232 lab=ns1}
C {lab_pin.sym} 4420 930 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 4420 900 0 1 {name=l234 lab=VSS}
T {4 units} 4510 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1050 0 0 {name=M58
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4380 1050 0 0 {name=l235 lab=ncg1}
C {lab_pin.sym} 4420 1020 0 1 {name=l236 lab=nd}
C {lab_pin.sym} 4420 1080 0 1 {name=l237 lab=ns1}
C {lab_pin.sym} 4420 1050 0 1 {name=l238 lab=VSS}
T {4 units} 4510 1045 0 0 0.2 0.2 {}
T {steering switches} 4940 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 0 0 0 {name=M59
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4980 0 0 0 {name=l239 lab=upb}
C {lab_pin.sym} 5020 30 0 1 {name=l240 lab=vctrl}
C {lab_pin.sym} 5020 -30 0 1 {name=l241 lab=pu}
C {lab_pin.sym} 5020 0 0 1 {name=l242 lab=VDDA}
T {40 uA with 30 mV drop, lvt because standard Vt drops 110 mV at ss cold} 5110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 150 0 0 {name=M60
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4980 150 0 0 {name=l243 lab=up}
C {lab_pin.sym} 5020 180 0 1 {name=l244 lab=dump}
C {lab_pin.sym} 5020 120 0 1 {name=l245 lab=pu}
C {lab_pin.sym} 5020 150 0 1 {name=l246 lab=VDDA}
T {matches the vctrl side} 5110 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 300 0 0 {name=M61
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4980 300 0 0 {name=l247 lab=dn}
C {lab_pin.sym} 5020 270 0 1 {name=l248 lab=vctrl}
C {lab_pin.sym} 5020 330 0 1 {name=l249 lab=nd}
C {lab_pin.sym} 5020 300 0 1 {name=l250 lab=VSS}
T {small gate for fast dn edges, nd stays near 0.7 V at vctrl 1.25 V} 5110 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 450 0 0 {name=M62
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4980 450 0 0 {name=l251 lab=dnb}
C {lab_pin.sym} 5020 420 0 1 {name=l252 lab=dump}
C {lab_pin.sym} 5020 480 0 1 {name=l253 lab=nd}
C {lab_pin.sym} 5020 450 0 1 {name=l254 lab=VSS}
T {matches the vctrl side} 5110 445 0 0 0.2 0.2 {}
T {amplifier input select} 5540 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=M63
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5580 0 0 0 {name=l255 lab=presetb}
C {lab_pin.sym} 5620 -30 0 1 {name=l256 lab=inp}
C {lab_pin.sym} 5620 30 0 1 {name=l257 lab=vctrl}
C {lab_pin.sym} 5620 0 0 1 {name=l258 lab=VSS}
T {input select} 5710 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 150 0 0 {name=M64
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5580 150 0 0 {name=l259 lab=preset}
C {lab_pin.sym} 5620 180 0 1 {name=l260 lab=inp}
C {lab_pin.sym} 5620 120 0 1 {name=l261 lab=vctrl}
C {lab_pin.sym} 5620 150 0 1 {name=l262 lab=VDDA}
T {input select} 5710 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 300 0 0 {name=M65
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5580 300 0 0 {name=l263 lab=preset}
C {lab_pin.sym} 5620 270 0 1 {name=l264 lab=inp}
C {lab_pin.sym} 5620 330 0 1 {name=l265 lab=vmid}
C {lab_pin.sym} 5620 300 0 1 {name=l266 lab=VSS}
T {input select} 5710 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 450 0 0 {name=M66
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5580 450 0 0 {name=l267 lab=presetb}
C {lab_pin.sym} 5620 480 0 1 {name=l268 lab=inp}
C {lab_pin.sym} 5620 420 0 1 {name=l269 lab=vmid}
C {lab_pin.sym} 5620 450 0 1 {name=l270 lab=VDDA}
T {input select} 5710 445 0 0 0.2 0.2 {}
T {replica amplifier, NMOS half} 6140 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 0 0 0 {name=M67
L=2
W=36
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6180 0 0 0 {name=l271 lab=ngate}
C {lab_pin.sym} 6220 -30 0 1 {name=l272 lab=ntail}
C {lab_pin.sym} 6220 30 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 6220 0 0 1 {name=l274 lab=VSS}
T {10 uA tail} 6310 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 150 0 0 {name=M68
L=2
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6180 150 0 0 {name=l275 lab=inp}
C {lab_pin.sym} 6220 120 0 1 {name=l276 lab=xn}
C {lab_pin.sym} 6220 180 0 1 {name=l277 lab=ntail}
C {lab_pin.sym} 6220 150 0 1 {name=l278 lab=VSS}
T {weak inversion for gm} 6310 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 300 0 0 {name=M69
L=2
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6180 300 0 0 {name=l279 lab=dump}
C {lab_pin.sym} 6220 270 0 1 {name=l280 lab=dump}
C {lab_pin.sym} 6220 330 0 1 {name=l281 lab=ntail}
C {lab_pin.sym} 6220 300 0 1 {name=l282 lab=VSS}
T {weak inversion for gm} 6310 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 450 0 0 {name=M70
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6180 450 0 0 {name=l283 lab=xn}
C {lab_pin.sym} 6220 480 0 1 {name=l284 lab=xn}
C {lab_pin.sym} 6220 420 0 1 {name=l285 lab=VDDA}
C {lab_pin.sym} 6220 450 0 1 {name=l286 lab=VDDA}
T {long L for gain, lvt keeps xn high for the NMOS pair at 1.25 V} 6310 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 600 0 0 {name=M71
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6180 600 0 0 {name=l287 lab=xn}
C {lab_pin.sym} 6220 630 0 1 {name=l288 lab=dump}
C {lab_pin.sym} 6220 570 0 1 {name=l289 lab=VDDA}
C {lab_pin.sym} 6220 600 0 1 {name=l290 lab=VDDA}
T {long L for gain, lvt like its diode} 6310 595 0 0 0.2 0.2 {}
T {replica amplifier, PMOS half} 6740 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 0 0 0 {name=M72
L=2
W=48
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6780 0 0 0 {name=l291 lab=pgate}
C {lab_pin.sym} 6820 30 0 1 {name=l292 lab=ptail}
C {lab_pin.sym} 6820 -30 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 6820 0 0 1 {name=l294 lab=VDDA}
T {10 uA tail, lvt to mirror pgate} 6910 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 150 0 0 {name=M73
L=2
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6780 150 0 0 {name=l295 lab=inp}
C {lab_pin.sym} 6820 180 0 1 {name=l296 lab=xp}
C {lab_pin.sym} 6820 120 0 1 {name=l297 lab=ptail}
C {lab_pin.sym} 6820 150 0 1 {name=l298 lab=VDDA}
T {weak inversion for gm, lvt so the pair works up to 1 V at ss cold} 6910 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 300 0 0 {name=M74
L=2
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6780 300 0 0 {name=l299 lab=dump}
C {lab_pin.sym} 6820 330 0 1 {name=l300 lab=dump}
C {lab_pin.sym} 6820 270 0 1 {name=l301 lab=ptail}
C {lab_pin.sym} 6820 300 0 1 {name=l302 lab=VDDA}
T {weak inversion for gm, matches its pair} 6910 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 450 0 0 {name=M75
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6780 450 0 0 {name=l303 lab=xp}
C {lab_pin.sym} 6820 420 0 1 {name=l304 lab=xp}
C {lab_pin.sym} 6820 480 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 6820 450 0 1 {name=l306 lab=VSS}
T {long L for gain} 6910 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 600 0 0 {name=M76
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6780 600 0 0 {name=l307 lab=xp}
C {lab_pin.sym} 6820 570 0 1 {name=l308 lab=dump}
C {lab_pin.sym} 6820 630 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 6820 600 0 1 {name=l310 lab=VSS}
T {long L for gain} 6910 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6800 750 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 6800 720 0 0 {name=l311 lab=dump}
C {lab_pin.sym} 6800 780 0 0 {name=l312 lab=VSS}
T {1 pF, sets the amplifier bandwidth} 6910 745 0 0 0.2 0.2 {}
T {preset drive} 7340 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 0 0 0 {name=M77
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7380 0 0 0 {name=l313 lab=preset}
C {lab_pin.sym} 7420 -30 0 1 {name=l314 lab=vctrl}
C {lab_pin.sym} 7420 30 0 1 {name=l315 lab=dump}
C {lab_pin.sym} 7420 0 0 1 {name=l316 lab=VSS}
T {low on-resistance for 84 pF} 7510 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 150 0 0 {name=M78
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7380 150 0 0 {name=l317 lab=presetb}
C {lab_pin.sym} 7420 180 0 1 {name=l318 lab=vctrl}
C {lab_pin.sym} 7420 120 0 1 {name=l319 lab=dump}
C {lab_pin.sym} 7420 150 0 1 {name=l320 lab=VDDA}
T {low on-resistance for 84 pF} 7510 145 0 0 0.2 0.2 {}
