v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -560 -250 0 0 0.2 0.2 {}
C {ipin.sym} -520 -170 0 0 {name=p1 lab=ref}
C {ipin.sym} -520 -130 0 0 {name=p2 lab=fb}
C {opin.sym} -520 -90 0 0 {name=p3 lab=up}
C {opin.sym} -520 -50 0 0 {name=p4 lab=upb}
C {opin.sym} -520 -10 0 0 {name=p5 lab=dn}
C {opin.sym} -520 30 0 0 {name=p6 lab=dnb}
C {iopin.sym} -520 70 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -520 110 0 0 {name=p8 lab=VSS}
T {up channel} -120 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=M1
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
C {lab_pin.sym} -20 -70 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 -40 0 1 {name=l2 lab=up_inv}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=VDDD}
T {2x n for mid threshold} 110 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=M2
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
C {lab_pin.sym} -20 70 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 20 40 0 1 {name=l6 lab=up_inv}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=VSS}
T {small input load} 110 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -70 0 0 {name=M3
L=0.15
W=1.4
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
C {lab_pin.sym} 400 -70 0 0 {name=l9 lab=up_inv}
C {lab_pin.sym} 440 -40 0 1 {name=l10 lab=up_clk}
C {lab_pin.sym} 440 -100 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 440 -70 0 1 {name=l12 lab=VDDD}
T {balanced edges} 530 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 70 0 0 {name=M4
L=0.15
W=0.7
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
C {lab_pin.sym} 400 70 0 0 {name=l13 lab=up_inv}
C {lab_pin.sym} 440 40 0 1 {name=l14 lab=up_clk}
C {lab_pin.sym} 440 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 70 0 1 {name=l16 lab=VSS}
T {drives two flop gates} 530 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -150 0 0 {name=M5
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
C {lab_pin.sym} 820 -150 0 0 {name=l17 lab=reset}
C {lab_pin.sym} 860 -120 0 1 {name=l18 lab=up_stack_p}
C {lab_pin.sym} 860 -180 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 860 -150 0 1 {name=l20 lab=VDDD}
T {precharge only, not timed} 950 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -60 0 0 {name=M6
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
C {lab_pin.sym} 820 -60 0 0 {name=l21 lab=up_clk}
C {lab_pin.sym} 860 -30 0 1 {name=l22 lab=up_pre}
C {lab_pin.sym} 860 -90 0 1 {name=l23 lab=up_stack_p}
C {lab_pin.sym} 860 -60 0 1 {name=l24 lab=VDDD}
T {same as series partner} 950 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=M7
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
C {lab_pin.sym} 820 60 0 0 {name=l25 lab=reset}
C {lab_pin.sym} 860 30 0 1 {name=l26 lab=up_pre}
C {lab_pin.sym} 860 90 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 60 0 1 {name=l28 lab=VSS}
T {narrow, centers the overlap} 950 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -120 0 0 {name=M8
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
C {lab_pin.sym} 1240 -120 0 0 {name=l29 lab=up_pre}
C {lab_pin.sym} 1280 -90 0 1 {name=l30 lab=up_low}
C {lab_pin.sym} 1280 -150 0 1 {name=l31 lab=VDDD}
C {lab_pin.sym} 1280 -120 0 1 {name=l32 lab=VDDD}
T {release edge inside overlap} 1370 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M9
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
C {lab_pin.sym} 1240 0 0 0 {name=l33 lab=up_clk}
C {lab_pin.sym} 1280 -30 0 1 {name=l34 lab=up_low}
C {lab_pin.sym} 1280 30 0 1 {name=l35 lab=up_stack_n}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=VSS}
T {series pair sets clock to out} 1370 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 120 0 0 {name=M10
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
C {lab_pin.sym} 1240 120 0 0 {name=l37 lab=up_pre}
C {lab_pin.sym} 1280 90 0 1 {name=l38 lab=up_stack_n}
C {lab_pin.sym} 1280 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 120 0 1 {name=l40 lab=VSS}
T {same as series partner} 1370 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -120 0 0 {name=M11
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
C {lab_pin.sym} 1660 -120 0 0 {name=l41 lab=VDDD}
C {lab_pin.sym} 1700 -150 0 1 {name=l42 lab=up_pass}
C {lab_pin.sym} 1700 -90 0 1 {name=l43 lab=up_low}
C {lab_pin.sym} 1700 -120 0 1 {name=l44 lab=VSS}
T {pass gate matches one inverter} 1790 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -220 0 0 {name=M12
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
C {lab_pin.sym} 1660 -220 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1700 -190 0 1 {name=l46 lab=up_pass}
C {lab_pin.sym} 1700 -250 0 1 {name=l47 lab=up_low}
C {lab_pin.sym} 1700 -220 0 1 {name=l48 lab=VDDD}
T {pass gate, balances n} 1790 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -220 0 0 {name=M13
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
C {lab_pin.sym} 2080 -220 0 0 {name=l49 lab=up_pass}
C {lab_pin.sym} 2120 -190 0 1 {name=l50 lab=up}
C {lab_pin.sym} 2120 -250 0 1 {name=l51 lab=VDDD}
C {lab_pin.sym} 2120 -220 0 1 {name=l52 lab=VDDD}
T {matched rise and fall} 2210 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=M14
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
C {lab_pin.sym} 2080 -80 0 0 {name=l53 lab=up_pass}
C {lab_pin.sym} 2120 -110 0 1 {name=l54 lab=up}
C {lab_pin.sym} 2120 -50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2120 -80 0 1 {name=l56 lab=VSS}
T {drives 10 fF switch gate} 2210 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 130 0 0 {name=M15
L=0.15
W=2.6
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
C {lab_pin.sym} 1660 130 0 0 {name=l57 lab=up_low}
C {lab_pin.sym} 1700 160 0 1 {name=l58 lab=up_mid}
C {lab_pin.sym} 1700 100 0 1 {name=l59 lab=VDDD}
C {lab_pin.sym} 1700 130 0 1 {name=l60 lab=VDDD}
T {p wide, balances pass gate} 1790 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 270 0 0 {name=M16
L=0.15
W=0.8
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
C {lab_pin.sym} 1660 270 0 0 {name=l61 lab=up_low}
C {lab_pin.sym} 1700 240 0 1 {name=l62 lab=up_mid}
C {lab_pin.sym} 1700 300 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 270 0 1 {name=l64 lab=VSS}
T {n narrow, balances pass gate} 1790 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 130 0 0 {name=M17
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
C {lab_pin.sym} 2080 130 0 0 {name=l65 lab=up_mid}
C {lab_pin.sym} 2120 160 0 1 {name=l66 lab=upb}
C {lab_pin.sym} 2120 100 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 2120 130 0 1 {name=l68 lab=VDDD}
T {same as true output} 2210 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 270 0 0 {name=M18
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
C {lab_pin.sym} 2080 270 0 0 {name=l69 lab=up_mid}
C {lab_pin.sym} 2120 240 0 1 {name=l70 lab=upb}
C {lab_pin.sym} 2120 300 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 270 0 1 {name=l72 lab=VSS}
T {same as true output} 2210 265 0 0 0.2 0.2 {}
T {dn channel} -120 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 630 0 0 {name=M19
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
C {lab_pin.sym} -20 630 0 0 {name=l73 lab=fb}
C {lab_pin.sym} 20 660 0 1 {name=l74 lab=dn_inv}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 20 630 0 1 {name=l76 lab=VDDD}
T {2x n for mid threshold} 110 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 770 0 0 {name=M20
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
C {lab_pin.sym} -20 770 0 0 {name=l77 lab=fb}
C {lab_pin.sym} 20 740 0 1 {name=l78 lab=dn_inv}
C {lab_pin.sym} 20 800 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 770 0 1 {name=l80 lab=VSS}
T {small input load} 110 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 630 0 0 {name=M21
L=0.15
W=1.4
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
C {lab_pin.sym} 400 630 0 0 {name=l81 lab=dn_inv}
C {lab_pin.sym} 440 660 0 1 {name=l82 lab=dn_clk}
C {lab_pin.sym} 440 600 0 1 {name=l83 lab=VDDD}
C {lab_pin.sym} 440 630 0 1 {name=l84 lab=VDDD}
T {balanced edges} 530 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 770 0 0 {name=M22
L=0.15
W=0.7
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
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=dn_inv}
C {lab_pin.sym} 440 740 0 1 {name=l86 lab=dn_clk}
C {lab_pin.sym} 440 800 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 440 770 0 1 {name=l88 lab=VSS}
T {drives two flop gates} 530 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 550 0 0 {name=M23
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
C {lab_pin.sym} 820 550 0 0 {name=l89 lab=reset}
C {lab_pin.sym} 860 580 0 1 {name=l90 lab=dn_stack_p}
C {lab_pin.sym} 860 520 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 860 550 0 1 {name=l92 lab=VDDD}
T {precharge only, not timed} 950 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=M24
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
C {lab_pin.sym} 820 640 0 0 {name=l93 lab=dn_clk}
C {lab_pin.sym} 860 670 0 1 {name=l94 lab=dn_pre}
C {lab_pin.sym} 860 610 0 1 {name=l95 lab=dn_stack_p}
C {lab_pin.sym} 860 640 0 1 {name=l96 lab=VDDD}
T {same as series partner} 950 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 760 0 0 {name=M25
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
C {lab_pin.sym} 820 760 0 0 {name=l97 lab=reset}
C {lab_pin.sym} 860 730 0 1 {name=l98 lab=dn_pre}
C {lab_pin.sym} 860 790 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 860 760 0 1 {name=l100 lab=VSS}
T {narrow, centers the overlap} 950 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 580 0 0 {name=M26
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
C {lab_pin.sym} 1240 580 0 0 {name=l101 lab=dn_pre}
C {lab_pin.sym} 1280 610 0 1 {name=l102 lab=dn_low}
C {lab_pin.sym} 1280 550 0 1 {name=l103 lab=VDDD}
C {lab_pin.sym} 1280 580 0 1 {name=l104 lab=VDDD}
T {release edge inside overlap} 1370 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=M27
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
C {lab_pin.sym} 1240 700 0 0 {name=l105 lab=dn_clk}
C {lab_pin.sym} 1280 670 0 1 {name=l106 lab=dn_low}
C {lab_pin.sym} 1280 730 0 1 {name=l107 lab=dn_stack_n}
C {lab_pin.sym} 1280 700 0 1 {name=l108 lab=VSS}
T {series pair sets clock to out} 1370 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 820 0 0 {name=M28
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
C {lab_pin.sym} 1240 820 0 0 {name=l109 lab=dn_pre}
C {lab_pin.sym} 1280 790 0 1 {name=l110 lab=dn_stack_n}
C {lab_pin.sym} 1280 850 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 820 0 1 {name=l112 lab=VSS}
T {same as series partner} 1370 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 580 0 0 {name=M29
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
C {lab_pin.sym} 1660 580 0 0 {name=l113 lab=VDDD}
C {lab_pin.sym} 1700 550 0 1 {name=l114 lab=dn_pass}
C {lab_pin.sym} 1700 610 0 1 {name=l115 lab=dn_low}
C {lab_pin.sym} 1700 580 0 1 {name=l116 lab=VSS}
T {pass gate matches one inverter} 1790 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=M30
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
C {lab_pin.sym} 1660 480 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1700 510 0 1 {name=l118 lab=dn_pass}
C {lab_pin.sym} 1700 450 0 1 {name=l119 lab=dn_low}
C {lab_pin.sym} 1700 480 0 1 {name=l120 lab=VDDD}
T {pass gate, balances n} 1790 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=M31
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
C {lab_pin.sym} 2080 480 0 0 {name=l121 lab=dn_pass}
C {lab_pin.sym} 2120 510 0 1 {name=l122 lab=dn}
C {lab_pin.sym} 2120 450 0 1 {name=l123 lab=VDDD}
C {lab_pin.sym} 2120 480 0 1 {name=l124 lab=VDDD}
T {matched rise and fall} 2210 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 620 0 0 {name=M32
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
C {lab_pin.sym} 2080 620 0 0 {name=l125 lab=dn_pass}
C {lab_pin.sym} 2120 590 0 1 {name=l126 lab=dn}
C {lab_pin.sym} 2120 650 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 620 0 1 {name=l128 lab=VSS}
T {drives 10 fF switch gate} 2210 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 830 0 0 {name=M33
L=0.15
W=2.6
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
C {lab_pin.sym} 1660 830 0 0 {name=l129 lab=dn_low}
C {lab_pin.sym} 1700 860 0 1 {name=l130 lab=dn_mid}
C {lab_pin.sym} 1700 800 0 1 {name=l131 lab=VDDD}
C {lab_pin.sym} 1700 830 0 1 {name=l132 lab=VDDD}
T {p wide, balances pass gate} 1790 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 970 0 0 {name=M34
L=0.15
W=0.8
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
C {lab_pin.sym} 1660 970 0 0 {name=l133 lab=dn_low}
C {lab_pin.sym} 1700 940 0 1 {name=l134 lab=dn_mid}
C {lab_pin.sym} 1700 1000 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1700 970 0 1 {name=l136 lab=VSS}
T {n narrow, balances pass gate} 1790 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 830 0 0 {name=M35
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
C {lab_pin.sym} 2080 830 0 0 {name=l137 lab=dn_mid}
C {lab_pin.sym} 2120 860 0 1 {name=l138 lab=dnb}
C {lab_pin.sym} 2120 800 0 1 {name=l139 lab=VDDD}
C {lab_pin.sym} 2120 830 0 1 {name=l140 lab=VDDD}
T {same as true output} 2210 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 970 0 0 {name=M36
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
C {lab_pin.sym} 2080 970 0 0 {name=l141 lab=dn_mid}
C {lab_pin.sym} 2120 940 0 1 {name=l142 lab=dnb}
C {lab_pin.sym} 2120 1000 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 970 0 1 {name=l144 lab=VSS}
T {same as true output} 2210 965 0 0 0.2 0.2 {}
T {reset path} -120 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1420 0 0 {name=M37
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
C {lab_pin.sym} -20 1420 0 0 {name=l145 lab=up_mid}
C {lab_pin.sym} 20 1450 0 1 {name=l146 lab=reset_n}
C {lab_pin.sym} 20 1390 0 1 {name=l147 lab=VDDD}
C {lab_pin.sym} 20 1420 0 1 {name=l148 lab=VDDD}
T {equal load on both sides} 110 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1420 0 0 {name=M38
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
C {lab_pin.sym} 400 1420 0 0 {name=l149 lab=dn_mid}
C {lab_pin.sym} 440 1450 0 1 {name=l150 lab=reset_n}
C {lab_pin.sym} 440 1390 0 1 {name=l151 lab=VDDD}
C {lab_pin.sym} 440 1420 0 1 {name=l152 lab=VDDD}
T {equal load on both sides} 530 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M39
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
C {lab_pin.sym} -20 1540 0 0 {name=l153 lab=up_mid}
C {lab_pin.sym} 20 1510 0 1 {name=l154 lab=reset_n}
C {lab_pin.sym} 20 1570 0 1 {name=l155 lab=nand_left}
C {lab_pin.sym} 20 1540 0 1 {name=l156 lab=VSS}
T {series pair, mirrored right} 110 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1630 0 0 {name=M40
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
C {lab_pin.sym} -20 1630 0 0 {name=l157 lab=dn_mid}
C {lab_pin.sym} 20 1600 0 1 {name=l158 lab=nand_left}
C {lab_pin.sym} 20 1660 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 1630 0 1 {name=l160 lab=VSS}
T {series pair, mirrored right} 110 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1540 0 0 {name=M41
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
C {lab_pin.sym} 400 1540 0 0 {name=l161 lab=dn_mid}
C {lab_pin.sym} 440 1510 0 1 {name=l162 lab=reset_n}
C {lab_pin.sym} 440 1570 0 1 {name=l163 lab=nand_right}
C {lab_pin.sym} 440 1540 0 1 {name=l164 lab=VSS}
T {mirror of left stack} 530 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1630 0 0 {name=M42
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
C {lab_pin.sym} 400 1630 0 0 {name=l165 lab=up_mid}
C {lab_pin.sym} 440 1600 0 1 {name=l166 lab=nand_right}
C {lab_pin.sym} 440 1660 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 440 1630 0 1 {name=l168 lab=VSS}
T {mirror of left stack} 530 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1430 0 0 {name=M43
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
C {lab_pin.sym} 820 1430 0 0 {name=l169 lab=reset_n}
C {lab_pin.sym} 860 1460 0 1 {name=l170 lab=reset}
C {lab_pin.sym} 860 1400 0 1 {name=l171 lab=VDDD}
C {lab_pin.sym} 860 1430 0 1 {name=l172 lab=VDDD}
T {small, centers the overlap} 950 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1570 0 0 {name=M44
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
C {lab_pin.sym} 820 1570 0 0 {name=l173 lab=reset_n}
C {lab_pin.sym} 860 1540 0 1 {name=l174 lab=reset}
C {lab_pin.sym} 860 1600 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 860 1570 0 1 {name=l176 lab=VSS}
T {small, centers the overlap} 950 1565 0 0 0.2 0.2 {}
