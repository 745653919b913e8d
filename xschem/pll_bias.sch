v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=bias_en}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=ibias_cp}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=ibias_vco}
C {opin.sym} -400 -390 0 0 {name=p4 lab=vmid}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=VSS}
T {enable inverter} -120 -110 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=bias_en}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {enable inverter, minimum size} 50 -60 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=bias_en}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {enable inverter, minimum size} 50 160 0 0 0.2 0.2 {}
T {beta multiplier core} -120 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M3
L=4
W=8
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
C {lab_pin.sym} -20 440 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 410 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {core diode, L=4 for output match} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M4
L=4
W=32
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
C {lab_pin.sym} -20 660 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 20 690 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VSS}
T {4x M3 for the gm ratio} 50 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=M5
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
C {lab_pin.sym} -20 880 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 20 910 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 20 850 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VDDA}
T {long L for supply rejection} 50 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M6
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
C {lab_pin.sym} -20 1100 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 20 1130 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 20 1070 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 20 1100 0 1 {name=l24 lab=VDDA}
T {matches M5} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=R1
W=0.35
L=8.05
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1290 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 0 1350 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=l27 lab=VSS}
T {sets 10 uA at tt} 30 1260 0 0 0.2 0.2 {}
T {start-up} -120 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M7
L=4
W=0.42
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
C {lab_pin.sym} -20 1540 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 20 1570 0 1 {name=l29 lab=su}
C {lab_pin.sym} 20 1510 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 20 1540 0 1 {name=l31 lab=VDDA}
T {weak pull-up, sub-uA} 50 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M8
L=0.5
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
C {lab_pin.sym} -20 1760 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 20 1730 0 1 {name=l33 lab=su}
C {lab_pin.sym} 20 1790 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l35 lab=VSS}
T {overpowers M7 once nb is up} 50 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M9
L=0.5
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
C {lab_pin.sym} -20 1980 0 0 {name=l36 lab=su}
C {lab_pin.sym} 20 1950 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 20 2010 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 20 1980 0 1 {name=l39 lab=VSS}
T {kick current into the core} 50 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M10
L=0.15
W=0.42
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
C {lab_pin.sym} 300 0 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 340 -30 0 1 {name=l41 lab=su}
C {lab_pin.sym} 340 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l43 lab=VSS}
T {holds start-up off when disabled} 370 -60 0 0 0.2 0.2 {}
T {disable clamps} 200 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=M11
L=0.15
W=0.42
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
C {lab_pin.sym} 300 220 0 0 {name=l44 lab=bias_en}
C {lab_pin.sym} 340 250 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 340 190 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 340 220 0 1 {name=l47 lab=VDDA}
T {pb to VDDA when off} 370 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M12
L=0.15
W=0.42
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
C {lab_pin.sym} 300 440 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 340 410 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 340 470 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 340 440 0 1 {name=l51 lab=VSS}
T {nb to VSS when off} 370 380 0 0 0.2 0.2 {}
T {sink outputs} 200 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M13
L=4
W=8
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
C {lab_pin.sym} 300 660 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 340 630 0 1 {name=l53 lab=ibias_cp}
C {lab_pin.sym} 340 690 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 340 660 0 1 {name=l55 lab=VSS}
T {1:1 with M3, L=4 for high rout} 370 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M14
L=4
W=8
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
C {lab_pin.sym} 300 880 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 340 850 0 1 {name=l57 lab=ibias_vco}
C {lab_pin.sym} 340 910 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 340 880 0 1 {name=l59 lab=VSS}
T {1:1 with M3, L=4 for high rout} 370 820 0 0 0.2 0.2 {}
T {vmid divider} 200 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=M15
L=0.15
W=4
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
C {lab_pin.sym} 300 1100 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 340 1130 0 1 {name=l61 lab=dtop}
C {lab_pin.sym} 340 1070 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 340 1100 0 1 {name=l63 lab=VDDA}
T {divider switch, 0.2 % of the string} 370 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1320 0 0 {name=R2
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1290 0 0 {name=l64 lab=dtop}
C {lab_pin.sym} 320 1350 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 300 1320 0 0 {name=l66 lab=VSS}
T {unit 31.6 kohm, 3 uA string} 350 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1540 0 0 {name=R3
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1510 0 0 {name=l67 lab=d1}
C {lab_pin.sym} 320 1570 0 0 {name=l68 lab=d2}
C {lab_pin.sym} 300 1540 0 0 {name=l69 lab=VSS}
T {unit} 350 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1760 0 0 {name=R4
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1730 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 320 1790 0 0 {name=l71 lab=d3}
C {lab_pin.sym} 300 1760 0 0 {name=l72 lab=VSS}
T {unit} 350 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1980 0 0 {name=R5
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1950 0 0 {name=l73 lab=d3}
C {lab_pin.sym} 320 2010 0 0 {name=l74 lab=d4}
C {lab_pin.sym} 300 1980 0 0 {name=l75 lab=VSS}
T {unit} 350 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R6
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l76 lab=d4}
C {lab_pin.sym} 640 30 0 0 {name=l77 lab=d5}
C {lab_pin.sym} 620 0 0 0 {name=l78 lab=VSS}
T {unit} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 220 0 0 {name=R7
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 190 0 0 {name=l79 lab=d5}
C {lab_pin.sym} 640 250 0 0 {name=l80 lab=d6}
C {lab_pin.sym} 620 220 0 0 {name=l81 lab=VSS}
T {unit} 670 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 440 0 0 {name=R8
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 410 0 0 {name=l82 lab=d6}
C {lab_pin.sym} 640 470 0 0 {name=l83 lab=d7}
C {lab_pin.sym} 620 440 0 0 {name=l84 lab=VSS}
T {unit} 670 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 660 0 0 {name=R9
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 630 0 0 {name=l85 lab=d7}
C {lab_pin.sym} 640 690 0 0 {name=l86 lab=d8}
C {lab_pin.sym} 620 660 0 0 {name=l87 lab=VSS}
T {unit} 670 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 880 0 0 {name=R10
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 850 0 0 {name=l88 lab=d8}
C {lab_pin.sym} 640 910 0 0 {name=l89 lab=d9}
C {lab_pin.sym} 620 880 0 0 {name=l90 lab=VSS}
T {unit} 670 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1100 0 0 {name=R11
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1070 0 0 {name=l91 lab=d9}
C {lab_pin.sym} 640 1130 0 0 {name=l92 lab=vmid}
C {lab_pin.sym} 620 1100 0 0 {name=l93 lab=VSS}
T {unit} 670 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1320 0 0 {name=R12
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1290 0 0 {name=l94 lab=vmid}
C {lab_pin.sym} 640 1350 0 0 {name=l95 lab=d11}
C {lab_pin.sym} 620 1320 0 0 {name=l96 lab=VSS}
T {unit} 670 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1540 0 0 {name=R13
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1510 0 0 {name=l97 lab=d11}
C {lab_pin.sym} 640 1570 0 0 {name=l98 lab=d12}
C {lab_pin.sym} 620 1540 0 0 {name=l99 lab=VSS}
T {unit} 670 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1760 0 0 {name=R14
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1730 0 0 {name=l100 lab=d12}
C {lab_pin.sym} 640 1790 0 0 {name=l101 lab=d13}
C {lab_pin.sym} 620 1760 0 0 {name=l102 lab=VSS}
T {unit} 670 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1980 0 0 {name=R15
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1950 0 0 {name=l103 lab=d13}
C {lab_pin.sym} 640 2010 0 0 {name=l104 lab=d14}
C {lab_pin.sym} 620 1980 0 0 {name=l105 lab=VSS}
T {unit} 670 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R16
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l106 lab=d14}
C {lab_pin.sym} 960 30 0 0 {name=l107 lab=d15}
C {lab_pin.sym} 940 0 0 0 {name=l108 lab=VSS}
T {unit} 990 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 220 0 0 {name=R17
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 190 0 0 {name=l109 lab=d15}
C {lab_pin.sym} 960 250 0 0 {name=l110 lab=d16}
C {lab_pin.sym} 940 220 0 0 {name=l111 lab=VSS}
T {unit} 990 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 440 0 0 {name=R18
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 410 0 0 {name=l112 lab=d16}
C {lab_pin.sym} 960 470 0 0 {name=l113 lab=d17}
C {lab_pin.sym} 940 440 0 0 {name=l114 lab=VSS}
T {unit} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 660 0 0 {name=R19
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 630 0 0 {name=l115 lab=d17}
C {lab_pin.sym} 960 690 0 0 {name=l116 lab=d18}
C {lab_pin.sym} 940 660 0 0 {name=l117 lab=VSS}
T {unit} 990 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 880 0 0 {name=R20
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 850 0 0 {name=l118 lab=d18}
C {lab_pin.sym} 960 910 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 940 880 0 0 {name=l120 lab=VSS}
T {unit} 990 820 0 0 0.2 0.2 {}
