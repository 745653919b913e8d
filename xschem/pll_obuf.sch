v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -460 -100 0 0 0.2 0.2 {}
C {ipin.sym} -420 -20 0 0 {name=p1 lab=ck}
C {opin.sym} -420 20 0 0 {name=p2 lab=clk_out}
C {iopin.sym} -420 60 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -420 100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=M1
L=0.15
W=1.82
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
C {lab_pin.sym} -20 -70 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 -40 0 1 {name=l2 lab=stage1}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=VDDD}
T {p 2.6x n for equal edges} 110 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=M2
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
C {lab_pin.sym} -20 70 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 40 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=VSS}
T {input load under 5 fF} 110 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -70 0 0 {name=M3
L=0.15
W=5.2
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
C {lab_pin.sym} 460 -70 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 500 -40 0 1 {name=l10 lab=stage2}
C {lab_pin.sym} 500 -100 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 500 -70 0 1 {name=l12 lab=VDDD}
T {taper about 3} 590 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 70 0 0 {name=M4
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
C {lab_pin.sym} 460 70 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 500 40 0 1 {name=l14 lab=stage2}
C {lab_pin.sym} 500 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 500 70 0 1 {name=l16 lab=VSS}
T {taper about 3} 590 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -70 0 0 {name=M5
L=0.15
W=15.6
nf=4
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
C {lab_pin.sym} 940 -70 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 980 -40 0 1 {name=l18 lab=stage3}
C {lab_pin.sym} 980 -100 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 980 -70 0 1 {name=l20 lab=VDDD}
T {taper about 3} 1070 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 70 0 0 {name=M6
L=0.15
W=6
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
C {lab_pin.sym} 940 70 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 980 40 0 1 {name=l22 lab=stage3}
C {lab_pin.sym} 980 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 980 70 0 1 {name=l24 lab=VSS}
T {taper about 3, one finger for ff model bin} 1070 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -70 0 0 {name=M7
L=0.15
W=46.8
nf=8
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
C {lab_pin.sym} 1420 -70 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 1460 -40 0 1 {name=l26 lab=clk_out}
C {lab_pin.sym} 1460 -100 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 1460 -70 0 1 {name=l28 lab=VDDD}
T {rise under 60 ps into 200 fF at ss} 1550 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 70 0 0 {name=M8
L=0.15
W=18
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
C {lab_pin.sym} 1420 70 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 1460 40 0 1 {name=l30 lab=clk_out}
C {lab_pin.sym} 1460 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1460 70 0 1 {name=l32 lab=VSS}
T {fall under 60 ps into 200 fF at ss} 1550 65 0 0 0.2 0.2 {}
