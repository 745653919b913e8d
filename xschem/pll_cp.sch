v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -690 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -630 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -600 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -570 0 0 {name=p5 lab=icp0}
C {ipin.sym} -400 -540 0 0 {name=p6 lab=icp1}
C {ipin.sym} -400 -510 0 0 {name=p7 lab=cp_en}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=preset}
C {ipin.sym} -400 -450 0 0 {name=p9 lab=vmid}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -390 0 0 {name=p11 lab=vctrl}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -400 -330 0 0 {name=p13 lab=VSS}
T {control logic} -120 -110 0 0 0.3 0.3 {}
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
T {control inverter} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2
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
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=preset}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=presetb}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {control inverter} 50 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M3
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
C {lab_pin.sym} -20 440 0 0 {name=l9 lab=cp_en}
C {lab_pin.sym} 20 470 0 1 {name=l10 lab=en_b}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VDDA}
T {nand, minimum size} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M4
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
C {lab_pin.sym} -20 660 0 0 {name=l13 lab=presetb}
C {lab_pin.sym} 20 690 0 1 {name=l14 lab=en_b}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VDDA}
T {nand, minimum size} 50 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M5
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
C {lab_pin.sym} -20 880 0 0 {name=l17 lab=cp_en}
C {lab_pin.sym} 20 850 0 1 {name=l18 lab=en_b}
C {lab_pin.sym} 20 910 0 1 {name=l19 lab=xen}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VSS}
T {nand, minimum size} 50 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M6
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
C {lab_pin.sym} -20 1100 0 0 {name=l21 lab=presetb}
C {lab_pin.sym} 20 1070 0 1 {name=l22 lab=xen}
C {lab_pin.sym} 20 1130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l24 lab=VSS}
T {nand, minimum size} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M7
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
C {lab_pin.sym} -20 1320 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 20 1350 0 1 {name=l26 lab=en}
C {lab_pin.sym} 20 1290 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 1320 0 1 {name=l28 lab=VDDA}
T {control inverter} 50 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M8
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
C {lab_pin.sym} -20 1540 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 20 1510 0 1 {name=l30 lab=en}
C {lab_pin.sym} 20 1570 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l32 lab=VSS}
T {control inverter} 50 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M9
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
C {lab_pin.sym} -20 1760 0 0 {name=l33 lab=en}
C {lab_pin.sym} 20 1790 0 1 {name=l34 lab=en0_b}
C {lab_pin.sym} 20 1730 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 1760 0 1 {name=l36 lab=VDDA}
T {nand, minimum size} 50 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M10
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
C {lab_pin.sym} -20 1980 0 0 {name=l37 lab=icp0}
C {lab_pin.sym} 20 2010 0 1 {name=l38 lab=en0_b}
C {lab_pin.sym} 20 1950 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 20 1980 0 1 {name=l40 lab=VDDA}
T {nand, minimum size} 50 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M11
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
C {lab_pin.sym} 300 0 0 0 {name=l41 lab=en}
C {lab_pin.sym} 340 -30 0 1 {name=l42 lab=en0_b}
C {lab_pin.sym} 340 30 0 1 {name=l43 lab=xen0}
C {lab_pin.sym} 340 0 0 1 {name=l44 lab=VSS}
T {nand, minimum size} 370 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M12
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
C {lab_pin.sym} 300 220 0 0 {name=l45 lab=icp0}
C {lab_pin.sym} 340 190 0 1 {name=l46 lab=xen0}
C {lab_pin.sym} 340 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 220 0 1 {name=l48 lab=VSS}
T {nand, minimum size} 370 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M13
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
C {lab_pin.sym} 300 440 0 0 {name=l49 lab=en0_b}
C {lab_pin.sym} 340 470 0 1 {name=l50 lab=en0}
C {lab_pin.sym} 340 410 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 340 440 0 1 {name=l52 lab=VDDA}
T {control inverter} 370 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M14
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
C {lab_pin.sym} 300 660 0 0 {name=l53 lab=en0_b}
C {lab_pin.sym} 340 630 0 1 {name=l54 lab=en0}
C {lab_pin.sym} 340 690 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 660 0 1 {name=l56 lab=VSS}
T {control inverter} 370 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=M15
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
C {lab_pin.sym} 300 880 0 0 {name=l57 lab=en}
C {lab_pin.sym} 340 910 0 1 {name=l58 lab=en1_b}
C {lab_pin.sym} 340 850 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 340 880 0 1 {name=l60 lab=VDDA}
T {nand, minimum size} 370 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=M16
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
C {lab_pin.sym} 300 1100 0 0 {name=l61 lab=icp1}
C {lab_pin.sym} 340 1130 0 1 {name=l62 lab=en1_b}
C {lab_pin.sym} 340 1070 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 340 1100 0 1 {name=l64 lab=VDDA}
T {nand, minimum size} 370 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=M17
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
C {lab_pin.sym} 300 1320 0 0 {name=l65 lab=en}
C {lab_pin.sym} 340 1290 0 1 {name=l66 lab=en1_b}
C {lab_pin.sym} 340 1350 0 1 {name=l67 lab=xen1}
C {lab_pin.sym} 340 1320 0 1 {name=l68 lab=VSS}
T {nand, minimum size} 370 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1540 0 0 {name=M18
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
C {lab_pin.sym} 300 1540 0 0 {name=l69 lab=icp1}
C {lab_pin.sym} 340 1510 0 1 {name=l70 lab=xen1}
C {lab_pin.sym} 340 1570 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 340 1540 0 1 {name=l72 lab=VSS}
T {nand, minimum size} 370 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1760 0 0 {name=M19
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
C {lab_pin.sym} 300 1760 0 0 {name=l73 lab=en1_b}
C {lab_pin.sym} 340 1790 0 1 {name=l74 lab=en1}
C {lab_pin.sym} 340 1730 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 340 1760 0 1 {name=l76 lab=VDDA}
T {control inverter} 370 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1980 0 0 {name=M20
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
C {lab_pin.sym} 300 1980 0 0 {name=l77 lab=en1_b}
C {lab_pin.sym} 340 1950 0 1 {name=l78 lab=en1}
C {lab_pin.sym} 340 2010 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 340 1980 0 1 {name=l80 lab=VSS}
T {control inverter} 370 1920 0 0 0.2 0.2 {}
T {reference from ibias} 520 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M21
L=1
W=24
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
C {lab_pin.sym} 620 0 0 0 {name=l81 lab=pgate}
C {lab_pin.sym} 660 30 0 1 {name=l82 lab=pref}
C {lab_pin.sym} 660 -30 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 660 0 0 1 {name=l84 lab=VDDA}
T {3 units, same density as the sources} 690 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 220 0 0 {name=M22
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
C {lab_pin.sym} 620 220 0 0 {name=l85 lab=ibias}
C {lab_pin.sym} 660 250 0 1 {name=l86 lab=pgate}
C {lab_pin.sym} 660 190 0 1 {name=l87 lab=pref}
C {lab_pin.sym} 660 220 0 1 {name=l88 lab=VDDA}
T {3 units, matches the cascodes} 690 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 440 0 0 {name=R1
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 410 0 0 {name=l89 lab=pgate}
C {lab_pin.sym} 640 470 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 620 440 0 0 {name=l91 lab=VSS}
T {150 mV keeps the source device saturated} 670 380 0 0 0.2 0.2 {}
T {NMOS reference} 520 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 660 0 0 {name=M23
L=1
W=24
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
C {lab_pin.sym} 620 660 0 0 {name=l92 lab=pgate}
C {lab_pin.sym} 660 690 0 1 {name=l93 lab=pnr}
C {lab_pin.sym} 660 630 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 660 660 0 1 {name=l95 lab=VDDA}
T {3 units, nf matched to the reference} 690 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 880 0 0 {name=M24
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
C {lab_pin.sym} 620 880 0 0 {name=l96 lab=ibias}
C {lab_pin.sym} 660 910 0 1 {name=l97 lab=ncas}
C {lab_pin.sym} 660 850 0 1 {name=l98 lab=pnr}
C {lab_pin.sym} 660 880 0 1 {name=l99 lab=VDDA}
T {3 units} 690 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1100 0 0 {name=R2
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1070 0 0 {name=l100 lab=ncas}
C {lab_pin.sym} 640 1130 0 0 {name=l101 lab=ngate}
C {lab_pin.sym} 620 1100 0 0 {name=l102 lab=VSS}
T {250 mV keeps the source device saturated} 670 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1320 0 0 {name=M25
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
C {lab_pin.sym} 620 1320 0 0 {name=l103 lab=ncas}
C {lab_pin.sym} 660 1290 0 1 {name=l104 lab=ngate}
C {lab_pin.sym} 660 1350 0 1 {name=l105 lab=nnr}
C {lab_pin.sym} 660 1320 0 1 {name=l106 lab=VSS}
T {3 units} 690 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=M26
L=1
W=18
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
C {lab_pin.sym} 620 1540 0 0 {name=l107 lab=ngate}
C {lab_pin.sym} 660 1510 0 1 {name=l108 lab=nnr}
C {lab_pin.sym} 660 1570 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 660 1540 0 1 {name=l110 lab=VSS}
T {3 units} 690 1480 0 0 0.2 0.2 {}
T {UP and DN branches} 840 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M27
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
C {lab_pin.sym} 940 0 0 0 {name=l111 lab=en_b}
C {lab_pin.sym} 980 30 0 1 {name=l112 lab=pcgb}
C {lab_pin.sym} 980 -30 0 1 {name=l113 lab=ibias}
C {lab_pin.sym} 980 0 0 1 {name=l114 lab=VDDA}
T {cascode gate pass, standard Vt for low leakage} 1010 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M28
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
C {lab_pin.sym} 940 220 0 0 {name=l115 lab=en}
C {lab_pin.sym} 980 250 0 1 {name=l116 lab=pcgb}
C {lab_pin.sym} 980 190 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 980 220 0 1 {name=l118 lab=VDDA}
T {cascode gate off, minimum size} 1010 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=M29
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
C {lab_pin.sym} 940 440 0 0 {name=l119 lab=en}
C {lab_pin.sym} 980 410 0 1 {name=l120 lab=ncgb}
C {lab_pin.sym} 980 470 0 1 {name=l121 lab=ncas}
C {lab_pin.sym} 980 440 0 1 {name=l122 lab=VSS}
T {cascode gate pass} 1010 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=M30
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
C {lab_pin.sym} 940 660 0 0 {name=l123 lab=en_b}
C {lab_pin.sym} 980 630 0 1 {name=l124 lab=ncgb}
C {lab_pin.sym} 980 690 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 980 660 0 1 {name=l126 lab=VSS}
T {cascode gate off, minimum size} 1010 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 880 0 0 {name=M31
L=1
W=48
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
C {lab_pin.sym} 940 880 0 0 {name=l127 lab=pgate}
C {lab_pin.sym} 980 910 0 1 {name=l128 lab=psb}
C {lab_pin.sym} 980 850 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 980 880 0 1 {name=l130 lab=VDDA}
T {6 units} 1010 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1100 0 0 {name=M32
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
C {lab_pin.sym} 940 1100 0 0 {name=l131 lab=pcgb}
C {lab_pin.sym} 980 1130 0 1 {name=l132 lab=pu}
C {lab_pin.sym} 980 1070 0 1 {name=l133 lab=psb}
C {lab_pin.sym} 980 1100 0 1 {name=l134 lab=VDDA}
T {6 units} 1010 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1320 0 0 {name=M33
L=1
W=36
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
C {lab_pin.sym} 940 1320 0 0 {name=l135 lab=ngate}
C {lab_pin.sym} 980 1290 0 1 {name=l136 lab=nsb}
C {lab_pin.sym} 980 1350 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 980 1320 0 1 {name=l138 lab=VSS}
T {6 units} 1010 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1540 0 0 {name=M34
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
C {lab_pin.sym} 940 1540 0 0 {name=l139 lab=ncgb}
C {lab_pin.sym} 980 1510 0 1 {name=l140 lab=nd}
C {lab_pin.sym} 980 1570 0 1 {name=l141 lab=nsb}
C {lab_pin.sym} 980 1540 0 1 {name=l142 lab=VSS}
T {6 units} 1010 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1760 0 0 {name=M35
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
C {lab_pin.sym} 940 1760 0 0 {name=l143 lab=en0_b}
C {lab_pin.sym} 980 1790 0 1 {name=l144 lab=pcg0}
C {lab_pin.sym} 980 1730 0 1 {name=l145 lab=ibias}
C {lab_pin.sym} 980 1760 0 1 {name=l146 lab=VDDA}
T {cascode gate pass, standard Vt for low leakage} 1010 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1980 0 0 {name=M36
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
C {lab_pin.sym} 940 1980 0 0 {name=l147 lab=en0}
C {lab_pin.sym} 980 2010 0 1 {name=l148 lab=pcg0}
C {lab_pin.sym} 980 1950 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 980 1980 0 1 {name=l150 lab=VDDA}
T {cascode gate off, minimum size} 1010 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M37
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
C {lab_pin.sym} 1260 0 0 0 {name=l151 lab=en0}
C {lab_pin.sym} 1300 -30 0 1 {name=l152 lab=ncg0}
C {lab_pin.sym} 1300 30 0 1 {name=l153 lab=ncas}
C {lab_pin.sym} 1300 0 0 1 {name=l154 lab=VSS}
T {cascode gate pass} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=M38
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
C {lab_pin.sym} 1260 220 0 0 {name=l155 lab=en0_b}
C {lab_pin.sym} 1300 190 0 1 {name=l156 lab=ncg0}
C {lab_pin.sym} 1300 250 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1300 220 0 1 {name=l158 lab=VSS}
T {cascode gate off, minimum size} 1330 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=M39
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
C {lab_pin.sym} 1260 440 0 0 {name=l159 lab=en0_b}
C {lab_pin.sym} 1300 470 0 1 {name=l160 lab=psg0}
C {lab_pin.sym} 1300 410 0 1 {name=l161 lab=pgate}
C {lab_pin.sym} 1300 440 0 1 {name=l162 lab=VDDA}
T {source gate pass, standard Vt for low leakage} 1330 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 660 0 0 {name=M40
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
C {lab_pin.sym} 1260 660 0 0 {name=l163 lab=en0}
C {lab_pin.sym} 1300 690 0 1 {name=l164 lab=psg0}
C {lab_pin.sym} 1300 630 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 1300 660 0 1 {name=l166 lab=VDDA}
T {source gate off, minimum size} 1330 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=M41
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
C {lab_pin.sym} 1260 880 0 0 {name=l167 lab=en0}
C {lab_pin.sym} 1300 850 0 1 {name=l168 lab=nsg0}
C {lab_pin.sym} 1300 910 0 1 {name=l169 lab=ngate}
C {lab_pin.sym} 1300 880 0 1 {name=l170 lab=VSS}
T {source gate pass} 1330 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=M42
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
C {lab_pin.sym} 1260 1100 0 0 {name=l171 lab=en0_b}
C {lab_pin.sym} 1300 1070 0 1 {name=l172 lab=nsg0}
C {lab_pin.sym} 1300 1130 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1300 1100 0 1 {name=l174 lab=VSS}
T {source gate off, minimum size} 1330 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1320 0 0 {name=M43
L=1
W=16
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
C {lab_pin.sym} 1260 1320 0 0 {name=l175 lab=psg0}
C {lab_pin.sym} 1300 1350 0 1 {name=l176 lab=ps0}
C {lab_pin.sym} 1300 1290 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 1300 1320 0 1 {name=l178 lab=VDDA}
T {2 units} 1330 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1540 0 0 {name=M44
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
C {lab_pin.sym} 1260 1540 0 0 {name=l179 lab=pcg0}
C {lab_pin.sym} 1300 1570 0 1 {name=l180 lab=pu}
C {lab_pin.sym} 1300 1510 0 1 {name=l181 lab=ps0}
C {lab_pin.sym} 1300 1540 0 1 {name=l182 lab=VDDA}
T {2 units} 1330 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1760 0 0 {name=M45
L=1
W=12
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
C {lab_pin.sym} 1260 1760 0 0 {name=l183 lab=nsg0}
C {lab_pin.sym} 1300 1730 0 1 {name=l184 lab=ns0}
C {lab_pin.sym} 1300 1790 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1300 1760 0 1 {name=l186 lab=VSS}
T {2 units} 1330 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1980 0 0 {name=M46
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
C {lab_pin.sym} 1260 1980 0 0 {name=l187 lab=ncg0}
C {lab_pin.sym} 1300 1950 0 1 {name=l188 lab=nd}
C {lab_pin.sym} 1300 2010 0 1 {name=l189 lab=ns0}
C {lab_pin.sym} 1300 1980 0 1 {name=l190 lab=VSS}
T {2 units} 1330 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M47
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
C {lab_pin.sym} 1580 0 0 0 {name=l191 lab=en1_b}
C {lab_pin.sym} 1620 30 0 1 {name=l192 lab=pcg1}
C {lab_pin.sym} 1620 -30 0 1 {name=l193 lab=ibias}
C {lab_pin.sym} 1620 0 0 1 {name=l194 lab=VDDA}
T {cascode gate pass, standard Vt for low leakage} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=M48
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
C {lab_pin.sym} 1580 220 0 0 {name=l195 lab=en1}
C {lab_pin.sym} 1620 250 0 1 {name=l196 lab=pcg1}
C {lab_pin.sym} 1620 190 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 1620 220 0 1 {name=l198 lab=VDDA}
T {cascode gate off, minimum size} 1650 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=M49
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
C {lab_pin.sym} 1580 440 0 0 {name=l199 lab=en1}
C {lab_pin.sym} 1620 410 0 1 {name=l200 lab=ncg1}
C {lab_pin.sym} 1620 470 0 1 {name=l201 lab=ncas}
C {lab_pin.sym} 1620 440 0 1 {name=l202 lab=VSS}
T {cascode gate pass} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M50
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
C {lab_pin.sym} 1580 660 0 0 {name=l203 lab=en1_b}
C {lab_pin.sym} 1620 630 0 1 {name=l204 lab=ncg1}
C {lab_pin.sym} 1620 690 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1620 660 0 1 {name=l206 lab=VSS}
T {cascode gate off, minimum size} 1650 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=M51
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
C {lab_pin.sym} 1580 880 0 0 {name=l207 lab=en1_b}
C {lab_pin.sym} 1620 910 0 1 {name=l208 lab=psg1}
C {lab_pin.sym} 1620 850 0 1 {name=l209 lab=pgate}
C {lab_pin.sym} 1620 880 0 1 {name=l210 lab=VDDA}
T {source gate pass, standard Vt for low leakage} 1650 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=M52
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
C {lab_pin.sym} 1580 1100 0 0 {name=l211 lab=en1}
C {lab_pin.sym} 1620 1130 0 1 {name=l212 lab=psg1}
C {lab_pin.sym} 1620 1070 0 1 {name=l213 lab=VDDA}
C {lab_pin.sym} 1620 1100 0 1 {name=l214 lab=VDDA}
T {source gate off, minimum size} 1650 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1320 0 0 {name=M53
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
C {lab_pin.sym} 1580 1320 0 0 {name=l215 lab=en1}
C {lab_pin.sym} 1620 1290 0 1 {name=l216 lab=nsg1}
C {lab_pin.sym} 1620 1350 0 1 {name=l217 lab=ngate}
C {lab_pin.sym} 1620 1320 0 1 {name=l218 lab=VSS}
T {source gate pass} 1650 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1540 0 0 {name=M54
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
C {lab_pin.sym} 1580 1540 0 0 {name=l219 lab=en1_b}
C {lab_pin.sym} 1620 1510 0 1 {name=l220 lab=nsg1}
C {lab_pin.sym} 1620 1570 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1620 1540 0 1 {name=l222 lab=VSS}
T {source gate off, minimum size} 1650 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1760 0 0 {name=M55
L=1
W=32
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
C {lab_pin.sym} 1580 1760 0 0 {name=l223 lab=psg1}
C {lab_pin.sym} 1620 1790 0 1 {name=l224 lab=ps1}
C {lab_pin.sym} 1620 1730 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 1620 1760 0 1 {name=l226 lab=VDDA}
T {4 units} 1650 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1980 0 0 {name=M56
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
C {lab_pin.sym} 1580 1980 0 0 {name=l227 lab=pcg1}
C {lab_pin.sym} 1620 2010 0 1 {name=l228 lab=pu}
C {lab_pin.sym} 1620 1950 0 1 {name=l229 lab=ps1}
C {lab_pin.sym} 1620 1980 0 1 {name=l230 lab=VDDA}
T {4 units} 1650 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M57
L=1
W=24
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
C {lab_pin.sym} 1900 0 0 0 {name=l231 lab=nsg1}
C {lab_pin.sym} 1940 -30 0 1 {name=l232 lab=ns1}
C {lab_pin.sym} 1940 30 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1940 0 0 1 {name=l234 lab=VSS}
T {4 units} 1970 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 220 0 0 {name=M58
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
C {lab_pin.sym} 1900 220 0 0 {name=l235 lab=ncg1}
C {lab_pin.sym} 1940 190 0 1 {name=l236 lab=nd}
C {lab_pin.sym} 1940 250 0 1 {name=l237 lab=ns1}
C {lab_pin.sym} 1940 220 0 1 {name=l238 lab=VSS}
T {4 units} 1970 160 0 0 0.2 0.2 {}
T {steering switches} 1800 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 440 0 0 {name=M59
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
C {lab_pin.sym} 1900 440 0 0 {name=l239 lab=upb}
C {lab_pin.sym} 1940 470 0 1 {name=l240 lab=vctrl}
C {lab_pin.sym} 1940 410 0 1 {name=l241 lab=pu}
C {lab_pin.sym} 1940 440 0 1 {name=l242 lab=VDDA}
T {40 uA with 30 mV drop} 1970 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 660 0 0 {name=M60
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
C {lab_pin.sym} 1900 660 0 0 {name=l243 lab=up}
C {lab_pin.sym} 1940 690 0 1 {name=l244 lab=dump}
C {lab_pin.sym} 1940 630 0 1 {name=l245 lab=pu}
C {lab_pin.sym} 1940 660 0 1 {name=l246 lab=VDDA}
T {matches the vctrl side} 1970 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 880 0 0 {name=M61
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1900 880 0 0 {name=l247 lab=dn}
C {lab_pin.sym} 1940 850 0 1 {name=l248 lab=vctrl}
C {lab_pin.sym} 1940 910 0 1 {name=l249 lab=nd}
C {lab_pin.sym} 1940 880 0 1 {name=l250 lab=VSS}
T {40 uA at vctrl 1.25 V} 1970 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1100 0 0 {name=M62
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1900 1100 0 0 {name=l251 lab=dnb}
C {lab_pin.sym} 1940 1070 0 1 {name=l252 lab=dump}
C {lab_pin.sym} 1940 1130 0 1 {name=l253 lab=nd}
C {lab_pin.sym} 1940 1100 0 1 {name=l254 lab=VSS}
T {matches the vctrl side} 1970 1040 0 0 0.2 0.2 {}
T {amplifier input select} 1800 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1320 0 0 {name=M63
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
C {lab_pin.sym} 1900 1320 0 0 {name=l255 lab=presetb}
C {lab_pin.sym} 1940 1290 0 1 {name=l256 lab=inp}
C {lab_pin.sym} 1940 1350 0 1 {name=l257 lab=vctrl}
C {lab_pin.sym} 1940 1320 0 1 {name=l258 lab=VSS}
T {input select} 1970 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1540 0 0 {name=M64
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
C {lab_pin.sym} 1900 1540 0 0 {name=l259 lab=preset}
C {lab_pin.sym} 1940 1570 0 1 {name=l260 lab=inp}
C {lab_pin.sym} 1940 1510 0 1 {name=l261 lab=vctrl}
C {lab_pin.sym} 1940 1540 0 1 {name=l262 lab=VDDA}
T {input select} 1970 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1760 0 0 {name=M65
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
C {lab_pin.sym} 1900 1760 0 0 {name=l263 lab=preset}
C {lab_pin.sym} 1940 1730 0 1 {name=l264 lab=inp}
C {lab_pin.sym} 1940 1790 0 1 {name=l265 lab=vmid}
C {lab_pin.sym} 1940 1760 0 1 {name=l266 lab=VSS}
T {input select} 1970 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1980 0 0 {name=M66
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
C {lab_pin.sym} 1900 1980 0 0 {name=l267 lab=presetb}
C {lab_pin.sym} 1940 2010 0 1 {name=l268 lab=inp}
C {lab_pin.sym} 1940 1950 0 1 {name=l269 lab=vmid}
C {lab_pin.sym} 1940 1980 0 1 {name=l270 lab=VDDA}
T {input select} 1970 1920 0 0 0.2 0.2 {}
T {replica amplifier, NMOS half} 2120 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M67
L=1
W=18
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
C {lab_pin.sym} 2220 0 0 0 {name=l271 lab=ngate}
C {lab_pin.sym} 2260 -30 0 1 {name=l272 lab=ntail}
C {lab_pin.sym} 2260 30 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 2260 0 0 1 {name=l274 lab=VSS}
T {10 uA tail} 2290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 220 0 0 {name=M68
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 220 0 0 {name=l275 lab=inp}
C {lab_pin.sym} 2260 190 0 1 {name=l276 lab=xn}
C {lab_pin.sym} 2260 250 0 1 {name=l277 lab=ntail}
C {lab_pin.sym} 2260 220 0 1 {name=l278 lab=VSS}
T {weak inversion for gm} 2290 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 440 0 0 {name=M69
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 440 0 0 {name=l279 lab=dump}
C {lab_pin.sym} 2260 410 0 1 {name=l280 lab=dump}
C {lab_pin.sym} 2260 470 0 1 {name=l281 lab=ntail}
C {lab_pin.sym} 2260 440 0 1 {name=l282 lab=VSS}
T {weak inversion for gm} 2290 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 660 0 0 {name=M70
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
C {lab_pin.sym} 2220 660 0 0 {name=l283 lab=xn}
C {lab_pin.sym} 2260 690 0 1 {name=l284 lab=xn}
C {lab_pin.sym} 2260 630 0 1 {name=l285 lab=VDDA}
C {lab_pin.sym} 2260 660 0 1 {name=l286 lab=VDDA}
T {long L for gain} 2290 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 880 0 0 {name=M71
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
C {lab_pin.sym} 2220 880 0 0 {name=l287 lab=xn}
C {lab_pin.sym} 2260 910 0 1 {name=l288 lab=dump}
C {lab_pin.sym} 2260 850 0 1 {name=l289 lab=VDDA}
C {lab_pin.sym} 2260 880 0 1 {name=l290 lab=VDDA}
T {long L for gain} 2290 820 0 0 0.2 0.2 {}
T {replica amplifier, PMOS half} 2120 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1100 0 0 {name=M72
L=1
W=24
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
C {lab_pin.sym} 2220 1100 0 0 {name=l291 lab=pgate}
C {lab_pin.sym} 2260 1130 0 1 {name=l292 lab=ptail}
C {lab_pin.sym} 2260 1070 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 2260 1100 0 1 {name=l294 lab=VDDA}
T {10 uA tail} 2290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1320 0 0 {name=M73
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
C {lab_pin.sym} 2220 1320 0 0 {name=l295 lab=inp}
C {lab_pin.sym} 2260 1350 0 1 {name=l296 lab=xp}
C {lab_pin.sym} 2260 1290 0 1 {name=l297 lab=ptail}
C {lab_pin.sym} 2260 1320 0 1 {name=l298 lab=VDDA}
T {weak inversion for gm} 2290 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1540 0 0 {name=M74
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
C {lab_pin.sym} 2220 1540 0 0 {name=l299 lab=dump}
C {lab_pin.sym} 2260 1570 0 1 {name=l300 lab=dump}
C {lab_pin.sym} 2260 1510 0 1 {name=l301 lab=ptail}
C {lab_pin.sym} 2260 1540 0 1 {name=l302 lab=VDDA}
T {weak inversion for gm} 2290 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1760 0 0 {name=M75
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
C {lab_pin.sym} 2220 1760 0 0 {name=l303 lab=xp}
C {lab_pin.sym} 2260 1730 0 1 {name=l304 lab=xp}
C {lab_pin.sym} 2260 1790 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 2260 1760 0 1 {name=l306 lab=VSS}
T {long L for gain} 2290 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1980 0 0 {name=M76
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
C {lab_pin.sym} 2220 1980 0 0 {name=l307 lab=xp}
C {lab_pin.sym} 2260 1950 0 1 {name=l308 lab=dump}
C {lab_pin.sym} 2260 2010 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 2260 1980 0 1 {name=l310 lab=VSS}
T {long L for gain} 2290 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l311 lab=dump}
C {lab_pin.sym} 2560 30 0 0 {name=l312 lab=VSS}
T {1 pF, sets the amplifier bandwidth} 2590 -60 0 0 0.2 0.2 {}
T {preset drive} 2440 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 220 0 0 {name=M77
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
C {lab_pin.sym} 2540 220 0 0 {name=l313 lab=preset}
C {lab_pin.sym} 2580 190 0 1 {name=l314 lab=vctrl}
C {lab_pin.sym} 2580 250 0 1 {name=l315 lab=dump}
C {lab_pin.sym} 2580 220 0 1 {name=l316 lab=VSS}
T {low on-resistance for 84 pF} 2610 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 440 0 0 {name=M78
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
C {lab_pin.sym} 2540 440 0 0 {name=l317 lab=presetb}
C {lab_pin.sym} 2580 470 0 1 {name=l318 lab=vctrl}
C {lab_pin.sym} 2580 410 0 1 {name=l319 lab=dump}
C {lab_pin.sym} 2580 440 0 1 {name=l320 lab=VDDA}
T {low on-resistance for 84 pF} 2610 380 0 0 0.2 0.2 {}
