v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS1p1
L=0.15
W=1.0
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=s1_x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=x0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {series pull-up, sized for 2.5 GHz at ff} -20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MS1p2
L=0.15
W=1.0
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
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=s1_a}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=s1_x1}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VDDD}
T {clocked pull-up, sized for 2.5 GHz at ff} -20 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS1n1
L=0.15
W=0.65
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
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=s1_a}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=x0}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {input pull-down, light load on the loop node} -20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MS1p3
L=0.15
W=1.2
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
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=s1_b}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=VDDD}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=VDDD}
T {precharge, sized for 2.5 GHz at ff} -20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS1n2
L=0.15
W=1.0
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
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=s1_b}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=s1_a}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=s1_y}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VSS}
T {evaluate, sized for 2.5 GHz at ff} -20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MS1n3
L=0.15
W=1.0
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
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=s1_y}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=VSS}
T {clocked foot, sized for 2.5 GHz at ff} -20 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MS1p4
L=0.15
W=1.5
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
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=x0}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=s1_b}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VDDD}
T {output pull-up, sized for 2.5 GHz at ff} -20 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MS1n4
L=0.15
W=1.0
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
C {lab_pin.sym} 20 1020 0 1 {name=l29 lab=x0}
C {lab_pin.sym} -20 1050 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 20 1080 0 1 {name=l31 lab=s1_z}
C {lab_pin.sym} 20 1050 0 1 {name=l32 lab=VSS}
T {clocked output, sized for 2.5 GHz at ff} -20 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MS1n5
L=0.15
W=1.0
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
C {lab_pin.sym} 360 -30 0 1 {name=l33 lab=s1_z}
C {lab_pin.sym} 320 0 0 0 {name=l34 lab=s1_b}
C {lab_pin.sym} 360 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l36 lab=VSS}
T {output foot, sized for 2.5 GHz at ff} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 150 0 0 {name=MNQ0
L=0.15
W=1.5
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
C {lab_pin.sym} 360 120 0 1 {name=l37 lab=q0}
C {lab_pin.sym} 320 150 0 0 {name=l38 lab=x0}
C {lab_pin.sym} 360 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 360 150 0 1 {name=l40 lab=VSS}
T {drives stage 2 and monitor} 320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 300 0 0 {name=MPQ0
L=0.15
W=3.0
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
C {lab_pin.sym} 360 330 0 1 {name=l41 lab=q0}
C {lab_pin.sym} 320 300 0 0 {name=l42 lab=x0}
C {lab_pin.sym} 360 270 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 360 300 0 1 {name=l44 lab=VDDD}
T {drives stage 2 and monitor} 320 340 0 0 0.2 0.2 {}
C {capa.sym} 340 450 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 420 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 340 480 0 0 {name=l46 lab=VSS}
T {ck wire, stage 1 to retimer} 360 460 0 0 0.2 0.2 {}
C {capa.sym} 340 600 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 570 0 0 {name=l47 lab=q0}
C {lab_pin.sym} 340 630 0 0 {name=l48 lab=VSS}
T {q0 wire to stage 2 and monitor} 360 610 0 0 0.2 0.2 {}
T {ripple stages} 700 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 0 {name=MS2p1
L=0.15
W=1.0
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
C {lab_pin.sym} 760 30 0 1 {name=l49 lab=s2_x1}
C {lab_pin.sym} 720 0 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 760 -30 0 1 {name=l51 lab=VDDD}
C {lab_pin.sym} 760 0 0 1 {name=l52 lab=VDDD}
T {series pull-up, ripple delay, half rate} 720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 150 0 0 {name=MS2p2
L=0.15
W=1.0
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
C {lab_pin.sym} 760 180 0 1 {name=l53 lab=s2_a}
C {lab_pin.sym} 720 150 0 0 {name=l54 lab=q0}
C {lab_pin.sym} 760 120 0 1 {name=l55 lab=s2_x1}
C {lab_pin.sym} 760 150 0 1 {name=l56 lab=VDDD}
T {clocked pull-up, ripple delay, half rate} 720 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=MS2n1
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
C {lab_pin.sym} 760 270 0 1 {name=l57 lab=s2_a}
C {lab_pin.sym} 720 300 0 0 {name=l58 lab=x1}
C {lab_pin.sym} 760 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 760 300 0 1 {name=l60 lab=VSS}
T {input pull-down, light load on the loop node} 720 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 450 0 0 {name=MS2p3
L=0.15
W=1.0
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
C {lab_pin.sym} 760 480 0 1 {name=l61 lab=s2_b}
C {lab_pin.sym} 720 450 0 0 {name=l62 lab=q0}
C {lab_pin.sym} 760 420 0 1 {name=l63 lab=VDDD}
C {lab_pin.sym} 760 450 0 1 {name=l64 lab=VDDD}
T {precharge, ripple delay, half rate} 720 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 600 0 0 {name=MS2n2
L=0.15
W=1.2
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
C {lab_pin.sym} 760 570 0 1 {name=l65 lab=s2_b}
C {lab_pin.sym} 720 600 0 0 {name=l66 lab=s2_a}
C {lab_pin.sym} 760 630 0 1 {name=l67 lab=s2_y}
C {lab_pin.sym} 760 600 0 1 {name=l68 lab=VSS}
T {evaluate, ripple delay, half rate} 720 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 750 0 0 {name=MS2n3
L=0.15
W=1.2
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
C {lab_pin.sym} 760 720 0 1 {name=l69 lab=s2_y}
C {lab_pin.sym} 720 750 0 0 {name=l70 lab=q0}
C {lab_pin.sym} 760 780 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 760 750 0 1 {name=l72 lab=VSS}
T {clocked foot, ripple delay, half rate} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 900 0 0 {name=MS2p4
L=0.15
W=1.5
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
C {lab_pin.sym} 760 930 0 1 {name=l73 lab=x1}
C {lab_pin.sym} 720 900 0 0 {name=l74 lab=s2_b}
C {lab_pin.sym} 760 870 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 760 900 0 1 {name=l76 lab=VDDD}
T {output pull-up, ripple delay, half rate} 720 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1050 0 0 {name=MS2n4
L=0.15
W=1.0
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
C {lab_pin.sym} 760 1020 0 1 {name=l77 lab=x1}
C {lab_pin.sym} 720 1050 0 0 {name=l78 lab=q0}
C {lab_pin.sym} 760 1080 0 1 {name=l79 lab=s2_z}
C {lab_pin.sym} 760 1050 0 1 {name=l80 lab=VSS}
T {clocked output, ripple delay, half rate} 720 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MS2n5
L=0.15
W=1.0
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
C {lab_pin.sym} 1100 -30 0 1 {name=l81 lab=s2_z}
C {lab_pin.sym} 1060 0 0 0 {name=l82 lab=s2_b}
C {lab_pin.sym} 1100 30 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l84 lab=VSS}
T {output foot, ripple delay, half rate} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 150 0 0 {name=MNQ1
L=0.15
W=1.0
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
C {lab_pin.sym} 1100 120 0 1 {name=l85 lab=q1}
C {lab_pin.sym} 1060 150 0 0 {name=l86 lab=x1}
C {lab_pin.sym} 1100 180 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1100 150 0 1 {name=l88 lab=VSS}
T {drives stage 3 and monitor} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 300 0 0 {name=MPQ1
L=0.15
W=2.5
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
C {lab_pin.sym} 1100 330 0 1 {name=l89 lab=q1}
C {lab_pin.sym} 1060 300 0 0 {name=l90 lab=x1}
C {lab_pin.sym} 1100 270 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 1100 300 0 1 {name=l92 lab=VDDD}
T {drives stage 3 and monitor} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 450 0 0 {name=MS3p1
L=0.15
W=0.84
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
C {lab_pin.sym} 1100 480 0 1 {name=l93 lab=s3_x1}
C {lab_pin.sym} 1060 450 0 0 {name=l94 lab=x2}
C {lab_pin.sym} 1100 420 0 1 {name=l95 lab=VDDD}
C {lab_pin.sym} 1100 450 0 1 {name=l96 lab=VDDD}
T {series pull-up, ripple delay, quarter rate} 1060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=MS3p2
L=0.15
W=0.84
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
C {lab_pin.sym} 1100 630 0 1 {name=l97 lab=s3_a}
C {lab_pin.sym} 1060 600 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 1100 570 0 1 {name=l99 lab=s3_x1}
C {lab_pin.sym} 1100 600 0 1 {name=l100 lab=VDDD}
T {clocked pull-up, ripple delay, quarter rate} 1060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 750 0 0 {name=MS3n1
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
C {lab_pin.sym} 1100 720 0 1 {name=l101 lab=s3_a}
C {lab_pin.sym} 1060 750 0 0 {name=l102 lab=x2}
C {lab_pin.sym} 1100 780 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1100 750 0 1 {name=l104 lab=VSS}
T {input pull-down, light load on the loop node} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 900 0 0 {name=MS3p3
L=0.15
W=0.84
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
C {lab_pin.sym} 1100 930 0 1 {name=l105 lab=s3_b}
C {lab_pin.sym} 1060 900 0 0 {name=l106 lab=q1}
C {lab_pin.sym} 1100 870 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 1100 900 0 1 {name=l108 lab=VDDD}
T {precharge, ripple delay, quarter rate} 1060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1050 0 0 {name=MS3n2
L=0.15
W=1.0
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
C {lab_pin.sym} 1100 1020 0 1 {name=l109 lab=s3_b}
C {lab_pin.sym} 1060 1050 0 0 {name=l110 lab=s3_a}
C {lab_pin.sym} 1100 1080 0 1 {name=l111 lab=s3_y}
C {lab_pin.sym} 1100 1050 0 1 {name=l112 lab=VSS}
T {evaluate, ripple delay, quarter rate} 1060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=MS3n3
L=0.15
W=1.0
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
C {lab_pin.sym} 1440 -30 0 1 {name=l113 lab=s3_y}
C {lab_pin.sym} 1400 0 0 0 {name=l114 lab=q1}
C {lab_pin.sym} 1440 30 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1440 0 0 1 {name=l116 lab=VSS}
T {clocked foot, ripple delay, quarter rate} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 150 0 0 {name=MS3p4
L=0.15
W=1.2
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
C {lab_pin.sym} 1440 180 0 1 {name=l117 lab=x2}
C {lab_pin.sym} 1400 150 0 0 {name=l118 lab=s3_b}
C {lab_pin.sym} 1440 120 0 1 {name=l119 lab=VDDD}
C {lab_pin.sym} 1440 150 0 1 {name=l120 lab=VDDD}
T {output pull-up, ripple delay, quarter rate} 1400 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 300 0 0 {name=MS3n4
L=0.15
W=0.84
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
C {lab_pin.sym} 1440 270 0 1 {name=l121 lab=x2}
C {lab_pin.sym} 1400 300 0 0 {name=l122 lab=q1}
C {lab_pin.sym} 1440 330 0 1 {name=l123 lab=s3_z}
C {lab_pin.sym} 1440 300 0 1 {name=l124 lab=VSS}
T {clocked output, ripple delay, quarter rate} 1400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 450 0 0 {name=MS3n5
L=0.15
W=0.84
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
C {lab_pin.sym} 1440 420 0 1 {name=l125 lab=s3_z}
C {lab_pin.sym} 1400 450 0 0 {name=l126 lab=s3_b}
C {lab_pin.sym} 1440 480 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1440 450 0 1 {name=l128 lab=VSS}
T {output foot, ripple delay, quarter rate} 1400 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 600 0 0 {name=MNQ2
L=0.15
W=0.84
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
C {lab_pin.sym} 1440 570 0 1 {name=l129 lab=q2}
C {lab_pin.sym} 1400 600 0 0 {name=l130 lab=x2}
C {lab_pin.sym} 1440 630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1440 600 0 1 {name=l132 lab=VSS}
T {drives stage 4 and monitor} 1400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 750 0 0 {name=MPQ2
L=0.15
W=2.0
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
C {lab_pin.sym} 1440 780 0 1 {name=l133 lab=q2}
C {lab_pin.sym} 1400 750 0 0 {name=l134 lab=x2}
C {lab_pin.sym} 1440 720 0 1 {name=l135 lab=VDDD}
C {lab_pin.sym} 1440 750 0 1 {name=l136 lab=VDDD}
T {drives stage 4 and monitor} 1400 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 900 0 0 {name=MS4p1
L=0.15
W=0.84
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
C {lab_pin.sym} 1440 930 0 1 {name=l137 lab=s4_x1}
C {lab_pin.sym} 1400 900 0 0 {name=l138 lab=x3}
C {lab_pin.sym} 1440 870 0 1 {name=l139 lab=VDDD}
C {lab_pin.sym} 1440 900 0 1 {name=l140 lab=VDDD}
T {series pull-up, ripple delay, eighth rate} 1400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1050 0 0 {name=MS4p2
L=0.15
W=0.84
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
C {lab_pin.sym} 1440 1080 0 1 {name=l141 lab=s4_a}
C {lab_pin.sym} 1400 1050 0 0 {name=l142 lab=q2}
C {lab_pin.sym} 1440 1020 0 1 {name=l143 lab=s4_x1}
C {lab_pin.sym} 1440 1050 0 1 {name=l144 lab=VDDD}
T {clocked pull-up, ripple delay, eighth rate} 1400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MS4n1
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
C {lab_pin.sym} 1780 -30 0 1 {name=l145 lab=s4_a}
C {lab_pin.sym} 1740 0 0 0 {name=l146 lab=x3}
C {lab_pin.sym} 1780 30 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l148 lab=VSS}
T {input pull-down, light load on the loop node} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 150 0 0 {name=MS4p3
L=0.15
W=0.84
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
C {lab_pin.sym} 1780 180 0 1 {name=l149 lab=s4_b}
C {lab_pin.sym} 1740 150 0 0 {name=l150 lab=q2}
C {lab_pin.sym} 1780 120 0 1 {name=l151 lab=VDDD}
C {lab_pin.sym} 1780 150 0 1 {name=l152 lab=VDDD}
T {precharge, ripple delay, eighth rate} 1740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=MS4n2
L=0.15
W=1.0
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
C {lab_pin.sym} 1780 270 0 1 {name=l153 lab=s4_b}
C {lab_pin.sym} 1740 300 0 0 {name=l154 lab=s4_a}
C {lab_pin.sym} 1780 330 0 1 {name=l155 lab=s4_y}
C {lab_pin.sym} 1780 300 0 1 {name=l156 lab=VSS}
T {evaluate, ripple delay, eighth rate} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 450 0 0 {name=MS4n3
L=0.15
W=1.0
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
C {lab_pin.sym} 1780 420 0 1 {name=l157 lab=s4_y}
C {lab_pin.sym} 1740 450 0 0 {name=l158 lab=q2}
C {lab_pin.sym} 1780 480 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1780 450 0 1 {name=l160 lab=VSS}
T {clocked foot, ripple delay, eighth rate} 1740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=MS4p4
L=0.15
W=1.2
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
C {lab_pin.sym} 1780 630 0 1 {name=l161 lab=x3}
C {lab_pin.sym} 1740 600 0 0 {name=l162 lab=s4_b}
C {lab_pin.sym} 1780 570 0 1 {name=l163 lab=VDDD}
C {lab_pin.sym} 1780 600 0 1 {name=l164 lab=VDDD}
T {output pull-up, ripple delay, eighth rate} 1740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 750 0 0 {name=MS4n4
L=0.15
W=0.84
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
C {lab_pin.sym} 1780 720 0 1 {name=l165 lab=x3}
C {lab_pin.sym} 1740 750 0 0 {name=l166 lab=q2}
C {lab_pin.sym} 1780 780 0 1 {name=l167 lab=s4_z}
C {lab_pin.sym} 1780 750 0 1 {name=l168 lab=VSS}
T {clocked output, ripple delay, eighth rate} 1740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 900 0 0 {name=MS4n5
L=0.15
W=0.84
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
C {lab_pin.sym} 1780 870 0 1 {name=l169 lab=s4_z}
C {lab_pin.sym} 1740 900 0 0 {name=l170 lab=s4_b}
C {lab_pin.sym} 1780 930 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1780 900 0 1 {name=l172 lab=VSS}
T {output foot, ripple delay, eighth rate} 1740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1050 0 0 {name=MNQ3
L=0.15
W=0.84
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
C {lab_pin.sym} 1780 1020 0 1 {name=l173 lab=q3}
C {lab_pin.sym} 1740 1050 0 0 {name=l174 lab=x3}
C {lab_pin.sym} 1780 1080 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1780 1050 0 1 {name=l176 lab=VSS}
T {drives monitor and q3 port} 1740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPQ3
L=0.15
W=2.0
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
C {lab_pin.sym} 2120 30 0 1 {name=l177 lab=q3}
C {lab_pin.sym} 2080 0 0 0 {name=l178 lab=x3}
C {lab_pin.sym} 2120 -30 0 1 {name=l179 lab=VDDD}
C {lab_pin.sym} 2120 0 0 1 {name=l180 lab=VDDD}
T {drives monitor and q3 port} 2080 40 0 0 0.2 0.2 {}
C {capa.sym} 2100 150 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 120 0 0 {name=l181 lab=q1}
C {lab_pin.sym} 2100 180 0 0 {name=l182 lab=VSS}
T {q1 wire to monitor} 2120 160 0 0 0.2 0.2 {}
C {capa.sym} 2100 300 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 270 0 0 {name=l183 lab=q2}
C {lab_pin.sym} 2100 330 0 0 {name=l184 lab=VSS}
T {q2 wire to monitor} 2120 310 0 0 0.2 0.2 {}
C {capa.sym} 2100 450 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 420 0 0 {name=l185 lab=q3}
C {lab_pin.sym} 2100 480 0 0 {name=l186 lab=VSS}
T {q3 wire to monitor} 2120 460 0 0 0.2 0.2 {}
T {feedback retimer} 2460 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNCK1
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
C {lab_pin.sym} 2520 -30 0 1 {name=l187 lab=ck_d1}
C {lab_pin.sym} 2480 0 0 0 {name=l188 lab=ck}
C {lab_pin.sym} 2520 30 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l190 lab=VSS}
T {min, light load on ck} 2480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 150 0 0 {name=MPCK1
L=0.15
W=0.84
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
C {lab_pin.sym} 2520 180 0 1 {name=l191 lab=ck_d1}
C {lab_pin.sym} 2480 150 0 0 {name=l192 lab=ck}
C {lab_pin.sym} 2520 120 0 1 {name=l193 lab=VDDD}
C {lab_pin.sym} 2520 150 0 1 {name=l194 lab=VDDD}
T {min, light load on ck} 2480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MNCK2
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
C {lab_pin.sym} 2520 270 0 1 {name=l195 lab=ck_d2}
C {lab_pin.sym} 2480 300 0 0 {name=l196 lab=ck_d1}
C {lab_pin.sym} 2520 330 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 2520 300 0 1 {name=l198 lab=VSS}
T {delay for retimer setup} 2480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 450 0 0 {name=MPCK2
L=0.15
W=0.84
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
C {lab_pin.sym} 2520 480 0 1 {name=l199 lab=ck_d2}
C {lab_pin.sym} 2480 450 0 0 {name=l200 lab=ck_d1}
C {lab_pin.sym} 2520 420 0 1 {name=l201 lab=VDDD}
C {lab_pin.sym} 2520 450 0 1 {name=l202 lab=VDDD}
T {delay for retimer setup} 2480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MNCK3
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
C {lab_pin.sym} 2520 570 0 1 {name=l203 lab=ck_d3}
C {lab_pin.sym} 2480 600 0 0 {name=l204 lab=ck_d2}
C {lab_pin.sym} 2520 630 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2520 600 0 1 {name=l206 lab=VSS}
T {delay for retimer setup} 2480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 750 0 0 {name=MPCK3
L=0.15
W=0.84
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
C {lab_pin.sym} 2520 780 0 1 {name=l207 lab=ck_d3}
C {lab_pin.sym} 2480 750 0 0 {name=l208 lab=ck_d2}
C {lab_pin.sym} 2520 720 0 1 {name=l209 lab=VDDD}
C {lab_pin.sym} 2520 750 0 1 {name=l210 lab=VDDD}
T {delay for retimer setup} 2480 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=MNCK4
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
C {lab_pin.sym} 2520 870 0 1 {name=l211 lab=ck_d4}
C {lab_pin.sym} 2480 900 0 0 {name=l212 lab=ck_d3}
C {lab_pin.sym} 2520 930 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 2520 900 0 1 {name=l214 lab=VSS}
T {delay for retimer setup} 2480 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1050 0 0 {name=MPCK4
L=0.15
W=0.84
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
C {lab_pin.sym} 2520 1080 0 1 {name=l215 lab=ck_d4}
C {lab_pin.sym} 2480 1050 0 0 {name=l216 lab=ck_d3}
C {lab_pin.sym} 2520 1020 0 1 {name=l217 lab=VDDD}
C {lab_pin.sym} 2520 1050 0 1 {name=l218 lab=VDDD}
T {delay for retimer setup} 2480 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 0 0 0 {name=MNCK5
L=0.15
W=0.6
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
C {lab_pin.sym} 2860 -30 0 1 {name=l219 lab=ckb}
C {lab_pin.sym} 2820 0 0 0 {name=l220 lab=ck_d4}
C {lab_pin.sym} 2860 30 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2860 0 0 1 {name=l222 lab=VSS}
T {clocks second retimer flop} 2820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 150 0 0 {name=MPCK5
L=0.15
W=1.2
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
C {lab_pin.sym} 2860 180 0 1 {name=l223 lab=ckb}
C {lab_pin.sym} 2820 150 0 0 {name=l224 lab=ck_d4}
C {lab_pin.sym} 2860 120 0 1 {name=l225 lab=VDDD}
C {lab_pin.sym} 2860 150 0 1 {name=l226 lab=VDDD}
T {clocks second retimer flop} 2820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 300 0 0 {name=MR1p1
L=0.15
W=0.84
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
C {lab_pin.sym} 2860 330 0 1 {name=l227 lab=r1_x1}
C {lab_pin.sym} 2820 300 0 0 {name=l228 lab=x3}
C {lab_pin.sym} 2860 270 0 1 {name=l229 lab=VDDD}
C {lab_pin.sym} 2860 300 0 1 {name=l230 lab=VDDD}
T {series pull-up, short setup after the ripple} 2820 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 450 0 0 {name=MR1p2
L=0.15
W=0.84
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
C {lab_pin.sym} 2860 480 0 1 {name=l231 lab=r1_a}
C {lab_pin.sym} 2820 450 0 0 {name=l232 lab=x0}
C {lab_pin.sym} 2860 420 0 1 {name=l233 lab=r1_x1}
C {lab_pin.sym} 2860 450 0 1 {name=l234 lab=VDDD}
T {clocked pull-up, short setup after the ripple} 2820 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 600 0 0 {name=MR1n1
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
C {lab_pin.sym} 2860 570 0 1 {name=l235 lab=r1_a}
C {lab_pin.sym} 2820 600 0 0 {name=l236 lab=x3}
C {lab_pin.sym} 2860 630 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2860 600 0 1 {name=l238 lab=VSS}
T {input pull-down, light load on the loop node} 2820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 750 0 0 {name=MR1p3
L=0.15
W=0.84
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
C {lab_pin.sym} 2860 780 0 1 {name=l239 lab=r1_b}
C {lab_pin.sym} 2820 750 0 0 {name=l240 lab=x0}
C {lab_pin.sym} 2860 720 0 1 {name=l241 lab=VDDD}
C {lab_pin.sym} 2860 750 0 1 {name=l242 lab=VDDD}
T {precharge, short setup after the ripple} 2820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 900 0 0 {name=MR1n2
L=0.15
W=0.84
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
C {lab_pin.sym} 2860 870 0 1 {name=l243 lab=r1_b}
C {lab_pin.sym} 2820 900 0 0 {name=l244 lab=r1_a}
C {lab_pin.sym} 2860 930 0 1 {name=l245 lab=r1_y}
C {lab_pin.sym} 2860 900 0 1 {name=l246 lab=VSS}
T {evaluate, short setup after the ripple} 2820 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1050 0 0 {name=MR1n3
L=0.15
W=0.84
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
C {lab_pin.sym} 2860 1020 0 1 {name=l247 lab=r1_y}
C {lab_pin.sym} 2820 1050 0 0 {name=l248 lab=x0}
C {lab_pin.sym} 2860 1080 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 2860 1050 0 1 {name=l250 lab=VSS}
T {clocked foot, short setup after the ripple} 2820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 0 0 0 {name=MR1p4
L=0.15
W=1.0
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
C {lab_pin.sym} 3200 30 0 1 {name=l251 lab=r1}
C {lab_pin.sym} 3160 0 0 0 {name=l252 lab=r1_b}
C {lab_pin.sym} 3200 -30 0 1 {name=l253 lab=VDDD}
C {lab_pin.sym} 3200 0 0 1 {name=l254 lab=VDDD}
T {output pull-up, short setup after the ripple} 3160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 150 0 0 {name=MR1n4
L=0.15
W=0.6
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
C {lab_pin.sym} 3200 120 0 1 {name=l255 lab=r1}
C {lab_pin.sym} 3160 150 0 0 {name=l256 lab=x0}
C {lab_pin.sym} 3200 180 0 1 {name=l257 lab=r1_z}
C {lab_pin.sym} 3200 150 0 1 {name=l258 lab=VSS}
T {clocked output, short setup after the ripple} 3160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 300 0 0 {name=MR1n5
L=0.15
W=0.6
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
C {lab_pin.sym} 3200 270 0 1 {name=l259 lab=r1_z}
C {lab_pin.sym} 3160 300 0 0 {name=l260 lab=r1_b}
C {lab_pin.sym} 3200 330 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 3200 300 0 1 {name=l262 lab=VSS}
T {output foot, short setup after the ripple} 3160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 450 0 0 {name=MR2p1
L=0.15
W=1.5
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
C {lab_pin.sym} 3200 480 0 1 {name=l263 lab=r2_s1}
C {lab_pin.sym} 3160 450 0 0 {name=l264 lab=r1}
C {lab_pin.sym} 3200 420 0 1 {name=l265 lab=VDDD}
C {lab_pin.sym} 3200 450 0 1 {name=l266 lab=VDDD}
T {series pull-up, setup in half a period} 3160 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 600 0 0 {name=MR2p2
L=0.15
W=1.5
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
C {lab_pin.sym} 3200 630 0 1 {name=l267 lab=r2_a}
C {lab_pin.sym} 3160 600 0 0 {name=l268 lab=ckb}
C {lab_pin.sym} 3200 570 0 1 {name=l269 lab=r2_s1}
C {lab_pin.sym} 3200 600 0 1 {name=l270 lab=VDDD}
T {series pull-up, setup in half a period} 3160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 750 0 0 {name=MR2n1
L=0.15
W=0.84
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
C {lab_pin.sym} 3200 720 0 1 {name=l271 lab=r2_a}
C {lab_pin.sym} 3160 750 0 0 {name=l272 lab=r1}
C {lab_pin.sym} 3200 780 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 3200 750 0 1 {name=l274 lab=VSS}
T {pull-down, setup in half a period} 3160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 900 0 0 {name=MR2p3
L=0.15
W=1.5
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
C {lab_pin.sym} 3200 930 0 1 {name=l275 lab=r2_s2}
C {lab_pin.sym} 3160 900 0 0 {name=l276 lab=r2_a}
C {lab_pin.sym} 3200 870 0 1 {name=l277 lab=VDDD}
C {lab_pin.sym} 3200 900 0 1 {name=l278 lab=VDDD}
T {series pull-up, setup in half a period} 3160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 1050 0 0 {name=MR2p4
L=0.15
W=1.5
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
C {lab_pin.sym} 3200 1080 0 1 {name=l279 lab=r2_b}
C {lab_pin.sym} 3160 1050 0 0 {name=l280 lab=ckb}
C {lab_pin.sym} 3200 1020 0 1 {name=l281 lab=r2_s2}
C {lab_pin.sym} 3200 1050 0 1 {name=l282 lab=VDDD}
T {series pull-up, setup in half a period} 3160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 0 0 0 {name=MR2n2
L=0.15
W=0.84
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
C {lab_pin.sym} 3540 -30 0 1 {name=l283 lab=r2_b}
C {lab_pin.sym} 3500 0 0 0 {name=l284 lab=r2_a}
C {lab_pin.sym} 3540 30 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 3540 0 0 1 {name=l286 lab=VSS}
T {pull-down, setup in half a period} 3500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 150 0 0 {name=MR2p5
L=0.15
W=1.5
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
C {lab_pin.sym} 3540 180 0 1 {name=l287 lab=r2_c}
C {lab_pin.sym} 3500 150 0 0 {name=l288 lab=r2_b}
C {lab_pin.sym} 3540 120 0 1 {name=l289 lab=VDDD}
C {lab_pin.sym} 3540 150 0 1 {name=l290 lab=VDDD}
T {pull-up, setup in half a period} 3500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 300 0 0 {name=MR2n3
L=0.15
W=0.84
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
C {lab_pin.sym} 3540 270 0 1 {name=l291 lab=r2_c}
C {lab_pin.sym} 3500 300 0 0 {name=l292 lab=ckb}
C {lab_pin.sym} 3540 330 0 1 {name=l293 lab=r2_s3}
C {lab_pin.sym} 3540 300 0 1 {name=l294 lab=VSS}
T {series pull-down, setup in half a period} 3500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 450 0 0 {name=MR2n4
L=0.15
W=0.84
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
C {lab_pin.sym} 3540 420 0 1 {name=l295 lab=r2_s3}
C {lab_pin.sym} 3500 450 0 0 {name=l296 lab=r2_b}
C {lab_pin.sym} 3540 480 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 3540 450 0 1 {name=l298 lab=VSS}
T {series pull-down, setup in half a period} 3500 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 600 0 0 {name=MR2p6
L=0.15
W=1.5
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
C {lab_pin.sym} 3540 630 0 1 {name=l299 lab=r2}
C {lab_pin.sym} 3500 600 0 0 {name=l300 lab=r2_c}
C {lab_pin.sym} 3540 570 0 1 {name=l301 lab=VDDD}
C {lab_pin.sym} 3540 600 0 1 {name=l302 lab=VDDD}
T {pull-up, setup in half a period} 3500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 750 0 0 {name=MR2n5
L=0.15
W=0.84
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
C {lab_pin.sym} 3540 720 0 1 {name=l303 lab=r2}
C {lab_pin.sym} 3500 750 0 0 {name=l304 lab=ckb}
C {lab_pin.sym} 3540 780 0 1 {name=l305 lab=r2_s4}
C {lab_pin.sym} 3540 750 0 1 {name=l306 lab=VSS}
T {series pull-down, setup in half a period} 3500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 900 0 0 {name=MR2n6
L=0.15
W=0.84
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
C {lab_pin.sym} 3540 870 0 1 {name=l307 lab=r2_s4}
C {lab_pin.sym} 3500 900 0 0 {name=l308 lab=r2_c}
C {lab_pin.sym} 3540 930 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 3540 900 0 1 {name=l310 lab=VSS}
T {series pull-down, setup in half a period} 3500 940 0 0 0.2 0.2 {}
T {output buffers} 3880 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 0 0 0 {name=MNFB
L=0.15
W=0.84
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
C {lab_pin.sym} 3940 -30 0 1 {name=l311 lab=fb}
C {lab_pin.sym} 3900 0 0 0 {name=l312 lab=r2}
C {lab_pin.sym} 3940 30 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 3940 0 0 1 {name=l314 lab=VSS}
T {drives 5 fF detector input} 3900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 150 0 0 {name=MPFB
L=0.15
W=1.68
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
C {lab_pin.sym} 3940 180 0 1 {name=l315 lab=fb}
C {lab_pin.sym} 3900 150 0 0 {name=l316 lab=r2}
C {lab_pin.sym} 3940 120 0 1 {name=l317 lab=VDDD}
C {lab_pin.sym} 3940 150 0 1 {name=l318 lab=VDDD}
T {drives 5 fF detector input} 3900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 300 0 0 {name=MNDC
L=0.15
W=1.0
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
C {lab_pin.sym} 3940 270 0 1 {name=l319 lab=div_clk}
C {lab_pin.sym} 3900 300 0 0 {name=l320 lab=r2}
C {lab_pin.sym} 3940 330 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 3940 300 0 1 {name=l322 lab=VSS}
T {drives 10 fF logic load} 3900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 450 0 0 {name=MPDC
L=0.15
W=2.0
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
C {lab_pin.sym} 3940 480 0 1 {name=l323 lab=div_clk}
C {lab_pin.sym} 3900 450 0 0 {name=l324 lab=r2}
C {lab_pin.sym} 3940 420 0 1 {name=l325 lab=VDDD}
C {lab_pin.sym} 3940 450 0 1 {name=l326 lab=VDDD}
T {drives 10 fF logic load} 3900 490 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {opin.sym} -400 30 0 0 {name=p2 lab=q0}
C {opin.sym} -400 60 0 0 {name=p3 lab=q1}
C {opin.sym} -400 90 0 0 {name=p4 lab=q2}
C {opin.sym} -400 120 0 0 {name=p5 lab=q3}
C {opin.sym} -400 150 0 0 {name=p6 lab=fb}
C {opin.sym} -400 180 0 0 {name=p7 lab=div_clk}
C {iopin.sym} -400 210 0 0 {name=p8 lab=VDDD}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VSS}
