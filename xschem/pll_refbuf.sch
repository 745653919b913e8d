v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -460 -100 0 0 0.2 0.2 {}
C {ipin.sym} -420 -20 0 0 {name=p1 lab=ref_in}
C {opin.sym} -420 20 0 0 {name=p2 lab=ref_clk}
C {iopin.sym} -420 60 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -420 100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=M1
L=0.15
W=3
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
C {lab_pin.sym} -20 -70 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 20 -40 0 1 {name=l2 lab=ref_mid}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=VDDD}
T {threshold near mid-supply} 110 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=M2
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
C {lab_pin.sym} -20 70 0 0 {name=l5 lab=ref_in}
C {lab_pin.sym} 20 40 0 1 {name=l6 lab=ref_mid}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=VSS}
T {small, one gate load} 110 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -70 0 0 {name=M3
L=0.15
W=6
nf=2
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
C {lab_pin.sym} 380 -70 0 0 {name=l9 lab=ref_mid}
C {lab_pin.sym} 420 -40 0 1 {name=l10 lab=ref_clk}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 420 -70 0 1 {name=l12 lab=VDDD}
T {rise matched to fall into 40 fF} 510 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 70 0 0 {name=M4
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
C {lab_pin.sym} 380 70 0 0 {name=l13 lab=ref_mid}
C {lab_pin.sym} 420 40 0 1 {name=l14 lab=ref_clk}
C {lab_pin.sym} 420 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 70 0 1 {name=l16 lab=VSS}
T {fall about 60 ps into 40 fF} 510 65 0 0 0.2 0.2 {}
