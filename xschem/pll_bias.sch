v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -500 -110 0 0 0.2 0.2 {}
C {ipin.sym} -460 -30 0 0 {name=p1 lab=bias_en}
C {iopin.sym} -460 10 0 0 {name=p2 lab=ibias_cp}
C {iopin.sym} -460 50 0 0 {name=p3 lab=ibias_vco}
C {opin.sym} -460 90 0 0 {name=p4 lab=vmid}
C {opin.sym} -460 130 0 0 {name=p5 lab=vlo}
C {opin.sym} -460 170 0 0 {name=p6 lab=vhi}
C {iopin.sym} -460 210 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -460 250 0 0 {name=p8 lab=VSS}
T {enable inverter} -60 -110 0 0 0.3 0.3 {}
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
T {enable inverter, minimum size} 110 -5 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=bias_en}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {enable inverter, minimum size} 110 145 0 0 0.2 0.2 {}
T {beta multiplier core} 540 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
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
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {core diode, L=4 for output match} 710 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M4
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
C {lab_pin.sym} 580 150 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 620 120 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 620 180 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 620 150 0 1 {name=l16 lab=VSS}
T {4x M3 for the gm ratio} 710 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M5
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
C {lab_pin.sym} 580 300 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 620 330 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 620 270 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=VDDA}
T {long L for supply rejection} 710 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=M6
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
C {lab_pin.sym} 580 450 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 620 480 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 620 420 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 620 450 0 1 {name=l24 lab=VDDA}
T {matches M5} 710 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R1
W=0.35
L=8.05
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 600 630 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l27 lab=VSS}
T {sets 10 uA at tt} 710 595 0 0 0.2 0.2 {}
T {start-up} 1140 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7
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
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=su}
C {lab_pin.sym} 1220 -30 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 1220 0 0 1 {name=l31 lab=VDDA}
T {weak pull-up, sub-uA} 1310 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M8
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
C {lab_pin.sym} 1180 150 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 1220 120 0 1 {name=l33 lab=su}
C {lab_pin.sym} 1220 180 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l35 lab=VSS}
T {overpowers M7 once nb is up} 1310 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M9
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
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=su}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 1220 330 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 1220 300 0 1 {name=l39 lab=VSS}
T {kick current into the core} 1310 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M10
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
C {lab_pin.sym} 1180 450 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1220 420 0 1 {name=l41 lab=su}
C {lab_pin.sym} 1220 480 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l43 lab=VSS}
T {holds start-up off when disabled} 1310 445 0 0 0.2 0.2 {}
T {disable clamps} 1740 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11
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
C {lab_pin.sym} 1780 0 0 0 {name=l44 lab=bias_en}
C {lab_pin.sym} 1820 30 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 1820 -30 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l47 lab=VDDA}
T {pb to VDDA when off} 1910 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M12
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
C {lab_pin.sym} 1780 150 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1820 120 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 1820 180 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l51 lab=VSS}
T {nb to VSS when off} 1910 145 0 0 0.2 0.2 {}
T {sink outputs} 2340 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M13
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
C {lab_pin.sym} 2380 0 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 2420 -30 0 1 {name=l53 lab=ibias_cp}
C {lab_pin.sym} 2420 30 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l55 lab=VSS}
T {1:1 with M3, L=4 for high rout} 2510 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=M14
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
C {lab_pin.sym} 2380 150 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 2420 120 0 1 {name=l57 lab=ibias_vco}
C {lab_pin.sym} 2420 180 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2420 150 0 1 {name=l59 lab=VSS}
T {1:1 with M3, L=4 for high rout} 2510 145 0 0 0.2 0.2 {}
T {preset divider} 2940 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M15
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
C {lab_pin.sym} 2980 0 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 3020 30 0 1 {name=l61 lab=dtop}
C {lab_pin.sym} 3020 -30 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 3020 0 0 1 {name=l63 lab=VDDA}
T {divider switch, 0.2 % of the string} 3110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 150 0 0 {name=R2
W=0.35
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 120 0 0 {name=l64 lab=dtop}
C {lab_pin.sym} 3000 180 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 2980 150 0 0 {name=l66 lab=VSS}
T {short unit, lifts vlo to 0.45 V at 1.71 V} 3110 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 300 0 0 {name=R3
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 270 0 0 {name=l67 lab=d1}
C {lab_pin.sym} 3000 330 0 0 {name=l68 lab=d2}
C {lab_pin.sym} 2980 300 0 0 {name=l69 lab=VSS}
T {unit} 3110 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 450 0 0 {name=R4
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 420 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 3000 480 0 0 {name=l71 lab=d3}
C {lab_pin.sym} 2980 450 0 0 {name=l72 lab=VSS}
T {unit} 3110 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 600 0 0 {name=R5
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 570 0 0 {name=l73 lab=d3}
C {lab_pin.sym} 3000 630 0 0 {name=l74 lab=d4}
C {lab_pin.sym} 2980 600 0 0 {name=l75 lab=VSS}
T {unit} 3110 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 750 0 0 {name=R6
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 720 0 0 {name=l76 lab=d4}
C {lab_pin.sym} 3000 780 0 0 {name=l77 lab=vhi}
C {lab_pin.sym} 2980 750 0 0 {name=l78 lab=VSS}
T {unit} 3110 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 900 0 0 {name=R7
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 870 0 0 {name=l79 lab=vhi}
C {lab_pin.sym} 3000 930 0 0 {name=l80 lab=d6}
C {lab_pin.sym} 2980 900 0 0 {name=l81 lab=VSS}
T {unit, vhi tap above it: 1.26 V at 1.71 V, so the recount reaches the window's top at low supply} 3110 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1050 0 0 {name=R8
W=0.35
L=15.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 1020 0 0 {name=l82 lab=d6}
C {lab_pin.sym} 3000 1080 0 0 {name=l83 lab=d6b}
C {lab_pin.sym} 2980 1050 0 0 {name=l84 lab=VSS}
T {half unit} 3110 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 0 0 0 {name=R9
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l85 lab=d7}
C {lab_pin.sym} 3520 30 0 0 {name=l86 lab=d8}
C {lab_pin.sym} 3500 0 0 0 {name=l87 lab=VSS}
T {unit} 3630 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 150 0 0 {name=R10
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 120 0 0 {name=l88 lab=d8}
C {lab_pin.sym} 3520 180 0 0 {name=l89 lab=d9}
C {lab_pin.sym} 3500 150 0 0 {name=l90 lab=VSS}
T {unit} 3630 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 300 0 0 {name=R11
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 270 0 0 {name=l91 lab=d9}
C {lab_pin.sym} 3520 330 0 0 {name=l92 lab=vmid}
C {lab_pin.sym} 3500 300 0 0 {name=l93 lab=VSS}
T {unit} 3630 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 450 0 0 {name=R12
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 420 0 0 {name=l94 lab=vmid}
C {lab_pin.sym} 3520 480 0 0 {name=l95 lab=d11}
C {lab_pin.sym} 3500 450 0 0 {name=l96 lab=VSS}
T {unit} 3630 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 600 0 0 {name=R13
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 570 0 0 {name=l97 lab=d11}
C {lab_pin.sym} 3520 630 0 0 {name=l98 lab=d12}
C {lab_pin.sym} 3500 600 0 0 {name=l99 lab=VSS}
T {unit} 3630 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 750 0 0 {name=R14
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 720 0 0 {name=l100 lab=d12}
C {lab_pin.sym} 3520 780 0 0 {name=l101 lab=d13}
C {lab_pin.sym} 3500 750 0 0 {name=l102 lab=VSS}
T {unit} 3630 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 900 0 0 {name=R15
W=0.35
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 870 0 0 {name=l103 lab=d13}
C {lab_pin.sym} 3520 930 0 0 {name=l104 lab=vlo}
C {lab_pin.sym} 3500 900 0 0 {name=l105 lab=VSS}
T {short unit, lifts vlo 4 mV to clear the preset amplifier's offset} 3630 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3520 1050 0 0 {name=R16
W=0.35
L=32.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3520 1020 0 0 {name=l106 lab=vlo}
C {lab_pin.sym} 3520 1080 0 0 {name=l107 lab=d15}
C {lab_pin.sym} 3500 1050 0 0 {name=l108 lab=VSS}
T {long unit, takes what R15 gives up} 3630 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4040 0 0 0 {name=R17
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4040 -30 0 0 {name=l109 lab=d15}
C {lab_pin.sym} 4040 30 0 0 {name=l110 lab=d16}
C {lab_pin.sym} 4020 0 0 0 {name=l111 lab=VSS}
T {unit} 4150 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4040 150 0 0 {name=R18
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4040 120 0 0 {name=l112 lab=d16}
C {lab_pin.sym} 4040 180 0 0 {name=l113 lab=d17}
C {lab_pin.sym} 4020 150 0 0 {name=l114 lab=VSS}
T {unit} 4150 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4040 300 0 0 {name=R19
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4040 270 0 0 {name=l115 lab=d17}
C {lab_pin.sym} 4040 330 0 0 {name=l116 lab=d18}
C {lab_pin.sym} 4020 300 0 0 {name=l117 lab=VSS}
T {unit} 4150 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4040 450 0 0 {name=R20
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4040 420 0 0 {name=l118 lab=d18}
C {lab_pin.sym} 4040 480 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 4020 450 0 0 {name=l120 lab=VSS}
T {unit} 4150 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4040 600 0 0 {name=R21
W=0.35
L=15.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4040 570 0 0 {name=l121 lab=d6b}
C {lab_pin.sym} 4040 630 0 0 {name=l122 lab=d7}
C {lab_pin.sym} 4020 600 0 0 {name=l123 lab=VSS}
T {half unit} 4150 595 0 0 0.2 0.2 {}
