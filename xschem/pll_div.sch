v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -500 -110 0 0 0.2 0.2 {}
C {ipin.sym} -460 -30 0 0 {name=p1 lab=ck}
C {opin.sym} -460 10 0 0 {name=p2 lab=q0}
C {opin.sym} -460 50 0 0 {name=p3 lab=q1}
C {opin.sym} -460 90 0 0 {name=p4 lab=q2}
C {opin.sym} -460 130 0 0 {name=p5 lab=q3}
C {opin.sym} -460 170 0 0 {name=p6 lab=fb}
C {opin.sym} -460 210 0 0 {name=p7 lab=div_clk}
C {iopin.sym} -460 250 0 0 {name=p8 lab=VDDD}
C {iopin.sym} -460 290 0 0 {name=p9 lab=VSS}
T {first stage} -60 -110 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=x0}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=s1_x1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {series pull-up, sized for 2.5 GHz at ff} 110 -5 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=s1_a}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=s1_x1}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VDDD}
T {clocked pull-up, sized for 2.5 GHz at ff} 110 145 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=s1_a}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {input pull-down, light load on the loop node} 110 295 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 20 480 0 1 {name=l14 lab=s1_b}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=VDDD}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=VDDD}
T {precharge, sized for 2.5 GHz at ff} 110 445 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 600 0 0 {name=l17 lab=s1_a}
C {lab_pin.sym} 20 570 0 1 {name=l18 lab=s1_b}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=s1_y}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VSS}
T {evaluate, sized for 2.5 GHz at ff} 110 595 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 750 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 20 720 0 1 {name=l22 lab=s1_y}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=VSS}
T {clocked foot, sized for 2.5 GHz at ff} 110 745 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 900 0 0 {name=l25 lab=s1_b}
C {lab_pin.sym} 20 930 0 1 {name=l26 lab=x0}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VDDD}
T {output pull-up, sized for 2.5 GHz at ff} 110 895 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 1050 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 20 1020 0 1 {name=l30 lab=x0}
C {lab_pin.sym} 20 1080 0 1 {name=l31 lab=s1_z}
C {lab_pin.sym} 20 1050 0 1 {name=l32 lab=VSS}
T {clocked output, sized for 2.5 GHz at ff} 110 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MS1n5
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
C {lab_pin.sym} 500 0 0 0 {name=l33 lab=s1_b}
C {lab_pin.sym} 540 -30 0 1 {name=l34 lab=s1_z}
C {lab_pin.sym} 540 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l36 lab=VSS}
T {output foot, sized for 2.5 GHz at ff} 630 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 150 0 0 {name=MNQ0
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
C {lab_pin.sym} 500 150 0 0 {name=l37 lab=x0}
C {lab_pin.sym} 540 120 0 1 {name=l38 lab=q0}
C {lab_pin.sym} 540 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 150 0 1 {name=l40 lab=VSS}
T {drives stage 2 and monitor} 630 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPQ0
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
C {lab_pin.sym} 500 300 0 0 {name=l41 lab=x0}
C {lab_pin.sym} 540 330 0 1 {name=l42 lab=q0}
C {lab_pin.sym} 540 270 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 540 300 0 1 {name=l44 lab=VDDD}
T {drives stage 2 and monitor} 630 295 0 0 0.2 0.2 {}
C {capa.sym} 520 450 0 0 {name=Cw1 m=1 value=2f device="wire load"}
C {lab_pin.sym} 520 420 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 520 480 0 0 {name=l46 lab=VSS}
T {ck wire, stage 1 to retimer} 630 445 0 0 0.2 0.2 {}
C {capa.sym} 520 600 0 0 {name=Cw2 m=1 value=3f device="wire load"}
C {lab_pin.sym} 520 570 0 0 {name=l47 lab=q0}
C {lab_pin.sym} 520 630 0 0 {name=l48 lab=VSS}
T {q0 wire to stage 2 and monitor} 630 595 0 0 0.2 0.2 {}
T {ripple stages} 1060 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MS2p1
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
C {lab_pin.sym} 1100 0 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 1140 30 0 1 {name=l50 lab=s2_x1}
C {lab_pin.sym} 1140 -30 0 1 {name=l51 lab=VDDD}
C {lab_pin.sym} 1140 0 0 1 {name=l52 lab=VDDD}
T {series pull-up, ripple delay, half rate} 1230 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 150 0 0 {name=MS2p2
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
C {lab_pin.sym} 1100 150 0 0 {name=l53 lab=q0}
C {lab_pin.sym} 1140 180 0 1 {name=l54 lab=s2_a}
C {lab_pin.sym} 1140 120 0 1 {name=l55 lab=s2_x1}
C {lab_pin.sym} 1140 150 0 1 {name=l56 lab=VDDD}
T {clocked pull-up, ripple delay, half rate} 1230 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=MS2n1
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
C {lab_pin.sym} 1100 300 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 1140 270 0 1 {name=l58 lab=s2_a}
C {lab_pin.sym} 1140 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1140 300 0 1 {name=l60 lab=VSS}
T {input pull-down, light load on the loop node} 1230 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 450 0 0 {name=MS2p3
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
C {lab_pin.sym} 1100 450 0 0 {name=l61 lab=q0}
C {lab_pin.sym} 1140 480 0 1 {name=l62 lab=s2_b}
C {lab_pin.sym} 1140 420 0 1 {name=l63 lab=VDDD}
C {lab_pin.sym} 1140 450 0 1 {name=l64 lab=VDDD}
T {precharge, ripple delay, half rate} 1230 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MS2n2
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
C {lab_pin.sym} 1100 600 0 0 {name=l65 lab=s2_a}
C {lab_pin.sym} 1140 570 0 1 {name=l66 lab=s2_b}
C {lab_pin.sym} 1140 630 0 1 {name=l67 lab=s2_y}
C {lab_pin.sym} 1140 600 0 1 {name=l68 lab=VSS}
T {evaluate, ripple delay, half rate} 1230 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 750 0 0 {name=MS2n3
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
C {lab_pin.sym} 1100 750 0 0 {name=l69 lab=q0}
C {lab_pin.sym} 1140 720 0 1 {name=l70 lab=s2_y}
C {lab_pin.sym} 1140 780 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1140 750 0 1 {name=l72 lab=VSS}
T {clocked foot, ripple delay, half rate} 1230 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 900 0 0 {name=MS2p4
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
C {lab_pin.sym} 1100 900 0 0 {name=l73 lab=s2_b}
C {lab_pin.sym} 1140 930 0 1 {name=l74 lab=x1}
C {lab_pin.sym} 1140 870 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 1140 900 0 1 {name=l76 lab=VDDD}
T {output pull-up, ripple delay, half rate} 1230 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1050 0 0 {name=MS2n4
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
C {lab_pin.sym} 1100 1050 0 0 {name=l77 lab=q0}
C {lab_pin.sym} 1140 1020 0 1 {name=l78 lab=x1}
C {lab_pin.sym} 1140 1080 0 1 {name=l79 lab=s2_z}
C {lab_pin.sym} 1140 1050 0 1 {name=l80 lab=VSS}
T {clocked output, ripple delay, half rate} 1230 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MS2n5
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
C {lab_pin.sym} 1620 0 0 0 {name=l81 lab=s2_b}
C {lab_pin.sym} 1660 -30 0 1 {name=l82 lab=s2_z}
C {lab_pin.sym} 1660 30 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1660 0 0 1 {name=l84 lab=VSS}
T {output foot, ripple delay, half rate} 1750 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 150 0 0 {name=MNQ1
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
C {lab_pin.sym} 1620 150 0 0 {name=l85 lab=x1}
C {lab_pin.sym} 1660 120 0 1 {name=l86 lab=q1}
C {lab_pin.sym} 1660 180 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1660 150 0 1 {name=l88 lab=VSS}
T {drives stage 3 and monitor} 1750 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 300 0 0 {name=MPQ1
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
C {lab_pin.sym} 1620 300 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 1660 330 0 1 {name=l90 lab=q1}
C {lab_pin.sym} 1660 270 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 1660 300 0 1 {name=l92 lab=VDDD}
T {drives stage 3 and monitor} 1750 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 450 0 0 {name=MS3p1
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
C {lab_pin.sym} 1620 450 0 0 {name=l93 lab=x2}
C {lab_pin.sym} 1660 480 0 1 {name=l94 lab=s3_x1}
C {lab_pin.sym} 1660 420 0 1 {name=l95 lab=VDDD}
C {lab_pin.sym} 1660 450 0 1 {name=l96 lab=VDDD}
T {series pull-up, ripple delay, quarter rate} 1750 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=MS3p2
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
C {lab_pin.sym} 1620 600 0 0 {name=l97 lab=q1}
C {lab_pin.sym} 1660 630 0 1 {name=l98 lab=s3_a}
C {lab_pin.sym} 1660 570 0 1 {name=l99 lab=s3_x1}
C {lab_pin.sym} 1660 600 0 1 {name=l100 lab=VDDD}
T {clocked pull-up, ripple delay, quarter rate} 1750 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 750 0 0 {name=MS3n1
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
C {lab_pin.sym} 1620 750 0 0 {name=l101 lab=x2}
C {lab_pin.sym} 1660 720 0 1 {name=l102 lab=s3_a}
C {lab_pin.sym} 1660 780 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1660 750 0 1 {name=l104 lab=VSS}
T {input pull-down, light load on the loop node} 1750 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 900 0 0 {name=MS3p3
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
C {lab_pin.sym} 1620 900 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 1660 930 0 1 {name=l106 lab=s3_b}
C {lab_pin.sym} 1660 870 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 1660 900 0 1 {name=l108 lab=VDDD}
T {precharge, ripple delay, quarter rate} 1750 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1050 0 0 {name=MS3n2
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
C {lab_pin.sym} 1620 1050 0 0 {name=l109 lab=s3_a}
C {lab_pin.sym} 1660 1020 0 1 {name=l110 lab=s3_b}
C {lab_pin.sym} 1660 1080 0 1 {name=l111 lab=s3_y}
C {lab_pin.sym} 1660 1050 0 1 {name=l112 lab=VSS}
T {evaluate, ripple delay, quarter rate} 1750 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MS3n3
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
C {lab_pin.sym} 2140 0 0 0 {name=l113 lab=q1}
C {lab_pin.sym} 2180 -30 0 1 {name=l114 lab=s3_y}
C {lab_pin.sym} 2180 30 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2180 0 0 1 {name=l116 lab=VSS}
T {clocked foot, ripple delay, quarter rate} 2270 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 150 0 0 {name=MS3p4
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
C {lab_pin.sym} 2140 150 0 0 {name=l117 lab=s3_b}
C {lab_pin.sym} 2180 180 0 1 {name=l118 lab=x2}
C {lab_pin.sym} 2180 120 0 1 {name=l119 lab=VDDD}
C {lab_pin.sym} 2180 150 0 1 {name=l120 lab=VDDD}
T {output pull-up, ripple delay, quarter rate} 2270 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=MS3n4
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
C {lab_pin.sym} 2140 300 0 0 {name=l121 lab=q1}
C {lab_pin.sym} 2180 270 0 1 {name=l122 lab=x2}
C {lab_pin.sym} 2180 330 0 1 {name=l123 lab=s3_z}
C {lab_pin.sym} 2180 300 0 1 {name=l124 lab=VSS}
T {clocked output, ripple delay, quarter rate} 2270 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 450 0 0 {name=MS3n5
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
C {lab_pin.sym} 2140 450 0 0 {name=l125 lab=s3_b}
C {lab_pin.sym} 2180 420 0 1 {name=l126 lab=s3_z}
C {lab_pin.sym} 2180 480 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2180 450 0 1 {name=l128 lab=VSS}
T {output foot, ripple delay, quarter rate} 2270 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 600 0 0 {name=MNQ2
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
C {lab_pin.sym} 2140 600 0 0 {name=l129 lab=x2}
C {lab_pin.sym} 2180 570 0 1 {name=l130 lab=q2}
C {lab_pin.sym} 2180 630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2180 600 0 1 {name=l132 lab=VSS}
T {drives stage 4 and monitor} 2270 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 750 0 0 {name=MPQ2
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
C {lab_pin.sym} 2140 750 0 0 {name=l133 lab=x2}
C {lab_pin.sym} 2180 780 0 1 {name=l134 lab=q2}
C {lab_pin.sym} 2180 720 0 1 {name=l135 lab=VDDD}
C {lab_pin.sym} 2180 750 0 1 {name=l136 lab=VDDD}
T {drives stage 4 and monitor} 2270 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 900 0 0 {name=MS4p1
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
C {lab_pin.sym} 2140 900 0 0 {name=l137 lab=x3}
C {lab_pin.sym} 2180 930 0 1 {name=l138 lab=s4_x1}
C {lab_pin.sym} 2180 870 0 1 {name=l139 lab=VDDD}
C {lab_pin.sym} 2180 900 0 1 {name=l140 lab=VDDD}
T {series pull-up, ripple delay, eighth rate} 2270 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1050 0 0 {name=MS4p2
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
C {lab_pin.sym} 2140 1050 0 0 {name=l141 lab=q2}
C {lab_pin.sym} 2180 1080 0 1 {name=l142 lab=s4_a}
C {lab_pin.sym} 2180 1020 0 1 {name=l143 lab=s4_x1}
C {lab_pin.sym} 2180 1050 0 1 {name=l144 lab=VDDD}
T {clocked pull-up, ripple delay, eighth rate} 2270 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 0 0 0 {name=MS4n1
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
C {lab_pin.sym} 2660 0 0 0 {name=l145 lab=x3}
C {lab_pin.sym} 2700 -30 0 1 {name=l146 lab=s4_a}
C {lab_pin.sym} 2700 30 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2700 0 0 1 {name=l148 lab=VSS}
T {input pull-down, light load on the loop node} 2790 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 150 0 0 {name=MS4p3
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
C {lab_pin.sym} 2660 150 0 0 {name=l149 lab=q2}
C {lab_pin.sym} 2700 180 0 1 {name=l150 lab=s4_b}
C {lab_pin.sym} 2700 120 0 1 {name=l151 lab=VDDD}
C {lab_pin.sym} 2700 150 0 1 {name=l152 lab=VDDD}
T {precharge, ripple delay, eighth rate} 2790 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 300 0 0 {name=MS4n2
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
C {lab_pin.sym} 2660 300 0 0 {name=l153 lab=s4_a}
C {lab_pin.sym} 2700 270 0 1 {name=l154 lab=s4_b}
C {lab_pin.sym} 2700 330 0 1 {name=l155 lab=s4_y}
C {lab_pin.sym} 2700 300 0 1 {name=l156 lab=VSS}
T {evaluate, ripple delay, eighth rate} 2790 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 450 0 0 {name=MS4n3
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
C {lab_pin.sym} 2660 450 0 0 {name=l157 lab=q2}
C {lab_pin.sym} 2700 420 0 1 {name=l158 lab=s4_y}
C {lab_pin.sym} 2700 480 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2700 450 0 1 {name=l160 lab=VSS}
T {clocked foot, ripple delay, eighth rate} 2790 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 600 0 0 {name=MS4p4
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
C {lab_pin.sym} 2660 600 0 0 {name=l161 lab=s4_b}
C {lab_pin.sym} 2700 630 0 1 {name=l162 lab=x3}
C {lab_pin.sym} 2700 570 0 1 {name=l163 lab=VDDD}
C {lab_pin.sym} 2700 600 0 1 {name=l164 lab=VDDD}
T {output pull-up, ripple delay, eighth rate} 2790 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 750 0 0 {name=MS4n4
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
C {lab_pin.sym} 2660 750 0 0 {name=l165 lab=q2}
C {lab_pin.sym} 2700 720 0 1 {name=l166 lab=x3}
C {lab_pin.sym} 2700 780 0 1 {name=l167 lab=s4_z}
C {lab_pin.sym} 2700 750 0 1 {name=l168 lab=VSS}
T {clocked output, ripple delay, eighth rate} 2790 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 900 0 0 {name=MS4n5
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
C {lab_pin.sym} 2660 900 0 0 {name=l169 lab=s4_b}
C {lab_pin.sym} 2700 870 0 1 {name=l170 lab=s4_z}
C {lab_pin.sym} 2700 930 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2700 900 0 1 {name=l172 lab=VSS}
T {output foot, ripple delay, eighth rate} 2790 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1050 0 0 {name=MNQ3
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
C {lab_pin.sym} 2660 1050 0 0 {name=l173 lab=x3}
C {lab_pin.sym} 2700 1020 0 1 {name=l174 lab=q3}
C {lab_pin.sym} 2700 1080 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2700 1050 0 1 {name=l176 lab=VSS}
T {drives monitor and q3 port} 2790 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPQ3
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
C {lab_pin.sym} 3180 0 0 0 {name=l177 lab=x3}
C {lab_pin.sym} 3220 30 0 1 {name=l178 lab=q3}
C {lab_pin.sym} 3220 -30 0 1 {name=l179 lab=VDDD}
C {lab_pin.sym} 3220 0 0 1 {name=l180 lab=VDDD}
T {drives monitor and q3 port} 3310 -5 0 0 0.2 0.2 {}
C {capa.sym} 3200 150 0 0 {name=Cw3 m=1 value=2f device="wire load"}
C {lab_pin.sym} 3200 120 0 0 {name=l181 lab=q1}
C {lab_pin.sym} 3200 180 0 0 {name=l182 lab=VSS}
T {q1 wire to monitor} 3310 145 0 0 0.2 0.2 {}
C {capa.sym} 3200 300 0 0 {name=Cw4 m=1 value=2f device="wire load"}
C {lab_pin.sym} 3200 270 0 0 {name=l183 lab=q2}
C {lab_pin.sym} 3200 330 0 0 {name=l184 lab=VSS}
T {q2 wire to monitor} 3310 295 0 0 0.2 0.2 {}
C {capa.sym} 3200 450 0 0 {name=Cw5 m=1 value=2f device="wire load"}
C {lab_pin.sym} 3200 420 0 0 {name=l185 lab=q3}
C {lab_pin.sym} 3200 480 0 0 {name=l186 lab=VSS}
T {q3 wire to monitor} 3310 445 0 0 0.2 0.2 {}
T {feedback retimer} 3740 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=MNCK1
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
C {lab_pin.sym} 3780 0 0 0 {name=l187 lab=ck}
C {lab_pin.sym} 3820 -30 0 1 {name=l188 lab=ck_d1}
C {lab_pin.sym} 3820 30 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 3820 0 0 1 {name=l190 lab=VSS}
T {min, light load on ck} 3910 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 150 0 0 {name=MPCK1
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
C {lab_pin.sym} 3780 150 0 0 {name=l191 lab=ck}
C {lab_pin.sym} 3820 180 0 1 {name=l192 lab=ck_d1}
C {lab_pin.sym} 3820 120 0 1 {name=l193 lab=VDDD}
C {lab_pin.sym} 3820 150 0 1 {name=l194 lab=VDDD}
T {min, light load on ck} 3910 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 300 0 0 {name=MNCK2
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
C {lab_pin.sym} 3780 300 0 0 {name=l195 lab=ck_d1}
C {lab_pin.sym} 3820 270 0 1 {name=l196 lab=ck_d2}
C {lab_pin.sym} 3820 330 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 3820 300 0 1 {name=l198 lab=VSS}
T {delay for retimer setup} 3910 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 450 0 0 {name=MPCK2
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
C {lab_pin.sym} 3780 450 0 0 {name=l199 lab=ck_d1}
C {lab_pin.sym} 3820 480 0 1 {name=l200 lab=ck_d2}
C {lab_pin.sym} 3820 420 0 1 {name=l201 lab=VDDD}
C {lab_pin.sym} 3820 450 0 1 {name=l202 lab=VDDD}
T {delay for retimer setup} 3910 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=MNCK3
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
C {lab_pin.sym} 3780 600 0 0 {name=l203 lab=ck_d2}
C {lab_pin.sym} 3820 570 0 1 {name=l204 lab=ck_d3}
C {lab_pin.sym} 3820 630 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 3820 600 0 1 {name=l206 lab=VSS}
T {delay for retimer setup} 3910 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 750 0 0 {name=MPCK3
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
C {lab_pin.sym} 3780 750 0 0 {name=l207 lab=ck_d2}
C {lab_pin.sym} 3820 780 0 1 {name=l208 lab=ck_d3}
C {lab_pin.sym} 3820 720 0 1 {name=l209 lab=VDDD}
C {lab_pin.sym} 3820 750 0 1 {name=l210 lab=VDDD}
T {delay for retimer setup} 3910 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 900 0 0 {name=MNCK4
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
C {lab_pin.sym} 3780 900 0 0 {name=l211 lab=ck_d3}
C {lab_pin.sym} 3820 870 0 1 {name=l212 lab=ck_d4}
C {lab_pin.sym} 3820 930 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 3820 900 0 1 {name=l214 lab=VSS}
T {delay for retimer setup} 3910 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1050 0 0 {name=MPCK4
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
C {lab_pin.sym} 3780 1050 0 0 {name=l215 lab=ck_d3}
C {lab_pin.sym} 3820 1080 0 1 {name=l216 lab=ck_d4}
C {lab_pin.sym} 3820 1020 0 1 {name=l217 lab=VDDD}
C {lab_pin.sym} 3820 1050 0 1 {name=l218 lab=VDDD}
T {delay for retimer setup} 3910 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 0 0 0 {name=MNCK5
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
C {lab_pin.sym} 4300 0 0 0 {name=l219 lab=ck_d4}
C {lab_pin.sym} 4340 -30 0 1 {name=l220 lab=ckb}
C {lab_pin.sym} 4340 30 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 4340 0 0 1 {name=l222 lab=VSS}
T {clocks second retimer flop} 4430 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 150 0 0 {name=MPCK5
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
C {lab_pin.sym} 4300 150 0 0 {name=l223 lab=ck_d4}
C {lab_pin.sym} 4340 180 0 1 {name=l224 lab=ckb}
C {lab_pin.sym} 4340 120 0 1 {name=l225 lab=VDDD}
C {lab_pin.sym} 4340 150 0 1 {name=l226 lab=VDDD}
T {clocks second retimer flop} 4430 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 300 0 0 {name=MR1p1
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
C {lab_pin.sym} 4300 300 0 0 {name=l227 lab=x3}
C {lab_pin.sym} 4340 330 0 1 {name=l228 lab=r1_x1}
C {lab_pin.sym} 4340 270 0 1 {name=l229 lab=VDDD}
C {lab_pin.sym} 4340 300 0 1 {name=l230 lab=VDDD}
T {series pull-up, short setup after the ripple} 4430 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 450 0 0 {name=MR1p2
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
C {lab_pin.sym} 4300 450 0 0 {name=l231 lab=x0}
C {lab_pin.sym} 4340 480 0 1 {name=l232 lab=r1_a}
C {lab_pin.sym} 4340 420 0 1 {name=l233 lab=r1_x1}
C {lab_pin.sym} 4340 450 0 1 {name=l234 lab=VDDD}
T {clocked pull-up, short setup after the ripple} 4430 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 600 0 0 {name=MR1n1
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
C {lab_pin.sym} 4300 600 0 0 {name=l235 lab=x3}
C {lab_pin.sym} 4340 570 0 1 {name=l236 lab=r1_a}
C {lab_pin.sym} 4340 630 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 4340 600 0 1 {name=l238 lab=VSS}
T {input pull-down, light load on the loop node} 4430 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 750 0 0 {name=MR1p3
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
C {lab_pin.sym} 4300 750 0 0 {name=l239 lab=x0}
C {lab_pin.sym} 4340 780 0 1 {name=l240 lab=r1_b}
C {lab_pin.sym} 4340 720 0 1 {name=l241 lab=VDDD}
C {lab_pin.sym} 4340 750 0 1 {name=l242 lab=VDDD}
T {precharge, short setup after the ripple} 4430 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 900 0 0 {name=MR1n2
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
C {lab_pin.sym} 4300 900 0 0 {name=l243 lab=r1_a}
C {lab_pin.sym} 4340 870 0 1 {name=l244 lab=r1_b}
C {lab_pin.sym} 4340 930 0 1 {name=l245 lab=r1_y}
C {lab_pin.sym} 4340 900 0 1 {name=l246 lab=VSS}
T {evaluate, short setup after the ripple} 4430 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1050 0 0 {name=MR1n3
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
C {lab_pin.sym} 4300 1050 0 0 {name=l247 lab=x0}
C {lab_pin.sym} 4340 1020 0 1 {name=l248 lab=r1_y}
C {lab_pin.sym} 4340 1080 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 4340 1050 0 1 {name=l250 lab=VSS}
T {clocked foot, short setup after the ripple} 4430 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 0 0 0 {name=MR1p4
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
C {lab_pin.sym} 4820 0 0 0 {name=l251 lab=r1_b}
C {lab_pin.sym} 4860 30 0 1 {name=l252 lab=r1}
C {lab_pin.sym} 4860 -30 0 1 {name=l253 lab=VDDD}
C {lab_pin.sym} 4860 0 0 1 {name=l254 lab=VDDD}
T {output pull-up, short setup after the ripple} 4950 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4840 150 0 0 {name=MR1n4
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
C {lab_pin.sym} 4820 150 0 0 {name=l255 lab=x0}
C {lab_pin.sym} 4860 120 0 1 {name=l256 lab=r1}
C {lab_pin.sym} 4860 180 0 1 {name=l257 lab=r1_z}
C {lab_pin.sym} 4860 150 0 1 {name=l258 lab=VSS}
T {clocked output, short setup after the ripple} 4950 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4840 300 0 0 {name=MR1n5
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
C {lab_pin.sym} 4820 300 0 0 {name=l259 lab=r1_b}
C {lab_pin.sym} 4860 270 0 1 {name=l260 lab=r1_z}
C {lab_pin.sym} 4860 330 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 4860 300 0 1 {name=l262 lab=VSS}
T {output foot, short setup after the ripple} 4950 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 450 0 0 {name=MR2p1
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
C {lab_pin.sym} 4820 450 0 0 {name=l263 lab=r1}
C {lab_pin.sym} 4860 480 0 1 {name=l264 lab=r2_s1}
C {lab_pin.sym} 4860 420 0 1 {name=l265 lab=VDDD}
C {lab_pin.sym} 4860 450 0 1 {name=l266 lab=VDDD}
T {series pull-up, setup in half a period} 4950 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 600 0 0 {name=MR2p2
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
C {lab_pin.sym} 4820 600 0 0 {name=l267 lab=ckb}
C {lab_pin.sym} 4860 630 0 1 {name=l268 lab=r2_a}
C {lab_pin.sym} 4860 570 0 1 {name=l269 lab=r2_s1}
C {lab_pin.sym} 4860 600 0 1 {name=l270 lab=VDDD}
T {series pull-up, setup in half a period} 4950 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4840 750 0 0 {name=MR2n1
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
C {lab_pin.sym} 4820 750 0 0 {name=l271 lab=r1}
C {lab_pin.sym} 4860 720 0 1 {name=l272 lab=r2_a}
C {lab_pin.sym} 4860 780 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 4860 750 0 1 {name=l274 lab=VSS}
T {pull-down, setup in half a period} 4950 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 900 0 0 {name=MR2p3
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
C {lab_pin.sym} 4820 900 0 0 {name=l275 lab=r2_a}
C {lab_pin.sym} 4860 930 0 1 {name=l276 lab=r2_s2}
C {lab_pin.sym} 4860 870 0 1 {name=l277 lab=VDDD}
C {lab_pin.sym} 4860 900 0 1 {name=l278 lab=VDDD}
T {series pull-up, setup in half a period} 4950 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 1050 0 0 {name=MR2p4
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
C {lab_pin.sym} 4820 1050 0 0 {name=l279 lab=ckb}
C {lab_pin.sym} 4860 1080 0 1 {name=l280 lab=r2_b}
C {lab_pin.sym} 4860 1020 0 1 {name=l281 lab=r2_s2}
C {lab_pin.sym} 4860 1050 0 1 {name=l282 lab=VDDD}
T {series pull-up, setup in half a period} 4950 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 0 0 0 {name=MR2n2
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
C {lab_pin.sym} 5340 0 0 0 {name=l283 lab=r2_a}
C {lab_pin.sym} 5380 -30 0 1 {name=l284 lab=r2_b}
C {lab_pin.sym} 5380 30 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 5380 0 0 1 {name=l286 lab=VSS}
T {pull-down, setup in half a period} 5470 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5360 150 0 0 {name=MR2p5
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
C {lab_pin.sym} 5340 150 0 0 {name=l287 lab=r2_b}
C {lab_pin.sym} 5380 180 0 1 {name=l288 lab=r2_c}
C {lab_pin.sym} 5380 120 0 1 {name=l289 lab=VDDD}
C {lab_pin.sym} 5380 150 0 1 {name=l290 lab=VDDD}
T {pull-up, setup in half a period} 5470 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 300 0 0 {name=MR2n3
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
C {lab_pin.sym} 5340 300 0 0 {name=l291 lab=ckb}
C {lab_pin.sym} 5380 270 0 1 {name=l292 lab=r2_c}
C {lab_pin.sym} 5380 330 0 1 {name=l293 lab=r2_s3}
C {lab_pin.sym} 5380 300 0 1 {name=l294 lab=VSS}
T {series pull-down, setup in half a period} 5470 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 450 0 0 {name=MR2n4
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
C {lab_pin.sym} 5340 450 0 0 {name=l295 lab=r2_b}
C {lab_pin.sym} 5380 420 0 1 {name=l296 lab=r2_s3}
C {lab_pin.sym} 5380 480 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 5380 450 0 1 {name=l298 lab=VSS}
T {series pull-down, setup in half a period} 5470 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5360 600 0 0 {name=MR2p6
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
C {lab_pin.sym} 5340 600 0 0 {name=l299 lab=r2_c}
C {lab_pin.sym} 5380 630 0 1 {name=l300 lab=r2}
C {lab_pin.sym} 5380 570 0 1 {name=l301 lab=VDDD}
C {lab_pin.sym} 5380 600 0 1 {name=l302 lab=VDDD}
T {pull-up, setup in half a period} 5470 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 750 0 0 {name=MR2n5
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
C {lab_pin.sym} 5340 750 0 0 {name=l303 lab=ckb}
C {lab_pin.sym} 5380 720 0 1 {name=l304 lab=r2}
C {lab_pin.sym} 5380 780 0 1 {name=l305 lab=r2_s4}
C {lab_pin.sym} 5380 750 0 1 {name=l306 lab=VSS}
T {series pull-down, setup in half a period} 5470 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 900 0 0 {name=MR2n6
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
C {lab_pin.sym} 5340 900 0 0 {name=l307 lab=r2_c}
C {lab_pin.sym} 5380 870 0 1 {name=l308 lab=r2_s4}
C {lab_pin.sym} 5380 930 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 5380 900 0 1 {name=l310 lab=VSS}
T {series pull-down, setup in half a period} 5470 895 0 0 0.2 0.2 {}
T {output buffers} 5900 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5960 0 0 0 {name=MNFB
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
C {lab_pin.sym} 5940 0 0 0 {name=l311 lab=r2}
C {lab_pin.sym} 5980 -30 0 1 {name=l312 lab=fb}
C {lab_pin.sym} 5980 30 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 5980 0 0 1 {name=l314 lab=VSS}
T {drives 5 fF detector input} 6070 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5960 150 0 0 {name=MPFB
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
C {lab_pin.sym} 5940 150 0 0 {name=l315 lab=r2}
C {lab_pin.sym} 5980 180 0 1 {name=l316 lab=fb}
C {lab_pin.sym} 5980 120 0 1 {name=l317 lab=VDDD}
C {lab_pin.sym} 5980 150 0 1 {name=l318 lab=VDDD}
T {drives 5 fF detector input} 6070 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5960 300 0 0 {name=MNDC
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
C {lab_pin.sym} 5940 300 0 0 {name=l319 lab=r2}
C {lab_pin.sym} 5980 270 0 1 {name=l320 lab=div_clk}
C {lab_pin.sym} 5980 330 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 5980 300 0 1 {name=l322 lab=VSS}
T {drives 10 fF logic load} 6070 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5960 450 0 0 {name=MPDC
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
C {lab_pin.sym} 5940 450 0 0 {name=l323 lab=r2}
C {lab_pin.sym} 5980 480 0 1 {name=l324 lab=div_clk}
C {lab_pin.sym} 5980 420 0 1 {name=l325 lab=VDDD}
C {lab_pin.sym} 5980 450 0 1 {name=l326 lab=VDDD}
T {drives 10 fF logic load} 6070 445 0 0 0.2 0.2 {}
