v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports in interface order} -480 -1000 0 0 0.2 0.2 {}
C {ipin.sym} -440 -920 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -440 -880 0 0 {name=p2 lab=band0}
C {ipin.sym} -440 -840 0 0 {name=p3 lab=band1}
C {ipin.sym} -440 -800 0 0 {name=p4 lab=band2}
C {ipin.sym} -440 -760 0 0 {name=p5 lab=band3}
C {ipin.sym} -440 -720 0 0 {name=p6 lab=vco_en}
C {iopin.sym} -440 -680 0 0 {name=p7 lab=ibias}
C {opin.sym} -440 -640 0 0 {name=p8 lab=ck}
C {iopin.sym} -440 -600 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -440 -560 0 0 {name=p10 lab=VSS}
T {enable} -40 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -930 0 0 {name=MEP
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
C {lab_pin.sym} -20 -930 0 0 {name=l1 lab=vco_en}
C {lab_pin.sym} 20 -900 0 1 {name=l2 lab=en_b}
C {lab_pin.sym} 20 -960 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -930 0 1 {name=l4 lab=VDDA}
T {minimum, static control} 110 -935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -850 0 0 {name=MEN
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
C {lab_pin.sym} -20 -850 0 0 {name=l5 lab=vco_en}
C {lab_pin.sym} 20 -880 0 1 {name=l6 lab=en_b}
C {lab_pin.sym} 20 -820 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -850 0 1 {name=l8 lab=VSS}
T {minimum, static control} 110 -855 0 0 0.2 0.2 {}
T {minimum ring current} 460 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -900 0 0 {name=MPB
L=1
W=4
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
C {lab_pin.sym} 480 -900 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 520 -870 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 520 -930 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 520 -900 0 1 {name=l12 lab=VDDA}
T {diode for the 10 uA sink, long L to match} 610 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -780 0 0 {name=MPM
L=1
W=24
nf=12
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
C {lab_pin.sym} 480 -780 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 520 -750 0 1 {name=l14 lab=pm}
C {lab_pin.sym} 520 -810 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 520 -780 0 1 {name=l16 lab=VDDA}
T {x6 copy of the ibias diode} 610 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -660 0 0 {name=MPMS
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
C {lab_pin.sym} 480 -660 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 520 -630 0 1 {name=l18 lab=nmin}
C {lab_pin.sym} 520 -690 0 1 {name=l19 lab=pm}
C {lab_pin.sym} 520 -660 0 1 {name=l20 lab=VDDA}
T {enable switch, wide for low drop} 610 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -900 0 0 {name=MNMD
L=2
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
C {lab_pin.sym} 980 -900 0 0 {name=l21 lab=nmin}
C {lab_pin.sym} 1020 -930 0 1 {name=l22 lab=nmin}
C {lab_pin.sym} 1020 -870 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -900 0 1 {name=l24 lab=VSS}
T {diode, long L to match} 1110 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -780 0 0 {name=MNM
L=2
W=3.2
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
C {lab_pin.sym} 980 -780 0 0 {name=l25 lab=nmin}
C {lab_pin.sym} 1020 -810 0 1 {name=l26 lab=pbias}
C {lab_pin.sym} 1020 -750 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 -780 0 1 {name=l28 lab=VSS}
T {x1.6, sets the floor with vctrl at ground, and so each band span} 1110 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=MNMO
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
C {lab_pin.sym} 980 -660 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 1020 -690 0 1 {name=l30 lab=nmin}
C {lab_pin.sym} 1020 -630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 -660 0 1 {name=l32 lab=VSS}
T {off clamp, minimum} 1110 -665 0 0 0.2 0.2 {}
T {control current} 1460 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=MPD
L=0.35
W=11
nf=5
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
C {lab_pin.sym} 1480 -900 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1520 -870 0 1 {name=l34 lab=pbias}
C {lab_pin.sym} 1520 -930 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1520 -900 0 1 {name=l36 lab=VDDA}
T {reference diode for the starving PMOS} 1610 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -780 0 0 {name=MPDO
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
C {lab_pin.sym} 1480 -780 0 0 {name=l37 lab=vco_en}
C {lab_pin.sym} 1520 -750 0 1 {name=l38 lab=pbias}
C {lab_pin.sym} 1520 -810 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1520 -780 0 1 {name=l40 lab=VDDA}
T {off pull-up, minimum} 1610 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -660 0 0 {name=MNVS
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
C {lab_pin.sym} 1480 -660 0 0 {name=l41 lab=vco_en}
C {lab_pin.sym} 1520 -690 0 1 {name=l42 lab=vd}
C {lab_pin.sym} 1520 -630 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 1520 -660 0 1 {name=l44 lab=VSS}
T {enable switch, wide for low drop} 1610 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -540 0 0 {name=MNV
L=0.5
W=60
nf=12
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
C {lab_pin.sym} 1480 -540 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 1520 -570 0 1 {name=l46 lab=vd}
C {lab_pin.sym} 1520 -510 0 1 {name=l47 lab=vs}
C {lab_pin.sym} 1520 -540 0 1 {name=l48 lab=VSS}
T {wide so it conducts from 0.45 V} 1610 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -420 0 0 {name=RV
W=1
L=19
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 -450 0 0 {name=l49 lab=vs}
C {lab_pin.sym} 1520 -390 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1500 -420 0 0 {name=l51 lab=VSS}
T {degeneration, sets the control gain} 1630 -425 0 0 0.2 0.2 {}
T {NMOS starving bias} 2260 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -900 0 0 {name=MPN
L=0.35
W=11
nf=5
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
C {lab_pin.sym} 2280 -900 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 2320 -870 0 1 {name=l53 lab=nbias}
C {lab_pin.sym} 2320 -930 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 2320 -900 0 1 {name=l55 lab=VDDA}
T {same density as MPD} 2410 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -780 0 0 {name=MND
L=0.3
W=8.8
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
C {lab_pin.sym} 2280 -780 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 2320 -810 0 1 {name=l57 lab=nbias}
C {lab_pin.sym} 2320 -750 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2320 -780 0 1 {name=l59 lab=VSS}
T {reference diode for the starving NMOS} 2410 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -660 0 0 {name=MNDO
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
C {lab_pin.sym} 2280 -660 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 2320 -690 0 1 {name=l61 lab=nbias}
C {lab_pin.sym} 2320 -630 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2320 -660 0 1 {name=l63 lab=VSS}
T {off clamp, minimum} 2410 -665 0 0 0.2 0.2 {}
T {stage 1} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPS1
L=0.35
W=70
nf=35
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
C {lab_pin.sym} -20 0 0 0 {name=l64 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l65 lab=p1}
C {lab_pin.sym} 20 -30 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l67 lab=VDDA}
T {x6.4 of MPD, L 0.35 for flicker} 110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPI1
L=0.15
W=32
nf=16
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
C {lab_pin.sym} -20 120 0 0 {name=l68 lab=r3}
C {lab_pin.sym} 20 150 0 1 {name=l69 lab=r1}
C {lab_pin.sym} 20 90 0 1 {name=l70 lab=p1}
C {lab_pin.sym} 20 120 0 1 {name=l71 lab=VDDA}
T {min L, needed for 1.15 GHz at ss} 110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNI1
L=0.15
W=10
nf=5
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
C {lab_pin.sym} -20 240 0 0 {name=l72 lab=r3}
C {lab_pin.sym} 20 210 0 1 {name=l73 lab=r1}
C {lab_pin.sym} 20 270 0 1 {name=l74 lab=n1}
C {lab_pin.sym} 20 240 0 1 {name=l75 lab=VSS}
T {min L, needed for 1.15 GHz at ss} 110 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNS1
L=0.3
W=56
nf=28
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
C {lab_pin.sym} -20 360 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 20 330 0 1 {name=l77 lab=n1}
C {lab_pin.sym} 20 390 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l79 lab=VSS}
T {x6.4 of MND, 2x min L for flicker} 110 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 560 0 0 {name=C10 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l82 lab=r1}
C {lab_pin.sym} 0 590 0 0 {name=l83 lab=b10}
T {1 unit} 110 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 710 0 0 {name=MB10
L=0.15
W=1.3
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
C {lab_pin.sym} -20 710 0 0 {name=l84 lab=band0}
C {lab_pin.sym} 20 680 0 1 {name=l85 lab=b10}
C {lab_pin.sym} 20 740 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l87 lab=VSS}
T {1 unit, Ron*C kept constant} 110 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 560 0 0 {name=C11 model=cap_mim_m3_1 W=3.2 L=6.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 530 0 0 {name=l88 lab=r1}
C {lab_pin.sym} 460 590 0 0 {name=l89 lab=b11}
T {2 units} 570 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 710 0 0 {name=MB11
L=0.15
W=2.6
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
C {lab_pin.sym} 440 710 0 0 {name=l90 lab=band1}
C {lab_pin.sym} 480 680 0 1 {name=l91 lab=b11}
C {lab_pin.sym} 480 740 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 480 710 0 1 {name=l93 lab=VSS}
T {2 units, Ron*C kept constant} 570 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 560 0 0 {name=C12 model=cap_mim_m3_1 W=3.2 L=12.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l94 lab=r1}
C {lab_pin.sym} 920 590 0 0 {name=l95 lab=b12}
T {4 units} 1030 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 710 0 0 {name=MB12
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 710 0 0 {name=l96 lab=band2}
C {lab_pin.sym} 940 680 0 1 {name=l97 lab=b12}
C {lab_pin.sym} 940 740 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 940 710 0 1 {name=l99 lab=VSS}
T {one finger, the 4-finger bin misbehaves at ss} 1030 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 560 0 0 {name=C13 model=cap_mim_m3_1 W=3.2 L=25.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 530 0 0 {name=l100 lab=r1}
C {lab_pin.sym} 1380 590 0 0 {name=l101 lab=b13}
T {8 units} 1490 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 710 0 0 {name=MB13
L=0.15
W=10.4
nf=8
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
C {lab_pin.sym} 1360 710 0 0 {name=l102 lab=band3}
C {lab_pin.sym} 1400 680 0 1 {name=l103 lab=b13}
C {lab_pin.sym} 1400 740 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1400 710 0 1 {name=l105 lab=VSS}
T {8 units, Ron*C kept constant} 1490 705 0 0 0.2 0.2 {}
T {stage 2} 1960 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPS2
L=0.35
W=70
nf=35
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
C {lab_pin.sym} 1980 0 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 2020 30 0 1 {name=l107 lab=p2}
C {lab_pin.sym} 2020 -30 0 1 {name=l108 lab=VDDA}
C {lab_pin.sym} 2020 0 0 1 {name=l109 lab=VDDA}
T {x6.4 of MPD, L 0.35 for flicker} 2110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 120 0 0 {name=MPI2
L=0.15
W=32
nf=16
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
C {lab_pin.sym} 1980 120 0 0 {name=l110 lab=r1}
C {lab_pin.sym} 2020 150 0 1 {name=l111 lab=r2}
C {lab_pin.sym} 2020 90 0 1 {name=l112 lab=p2}
C {lab_pin.sym} 2020 120 0 1 {name=l113 lab=VDDA}
T {min L, needed for 1.15 GHz at ss} 2110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=MNI2
L=0.15
W=10
nf=5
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
C {lab_pin.sym} 1980 240 0 0 {name=l114 lab=r1}
C {lab_pin.sym} 2020 210 0 1 {name=l115 lab=r2}
C {lab_pin.sym} 2020 270 0 1 {name=l116 lab=n2}
C {lab_pin.sym} 2020 240 0 1 {name=l117 lab=VSS}
T {min L, needed for 1.15 GHz at ss} 2110 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MNS2
L=0.3
W=56
nf=28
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
C {lab_pin.sym} 1980 360 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 2020 330 0 1 {name=l119 lab=n2}
C {lab_pin.sym} 2020 390 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2020 360 0 1 {name=l121 lab=VSS}
T {x6.4 of MND, 2x min L for flicker} 2110 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 560 0 0 {name=C20 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 530 0 0 {name=l124 lab=r2}
C {lab_pin.sym} 2000 590 0 0 {name=l125 lab=b20}
T {1 unit} 2110 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 710 0 0 {name=MB20
L=0.15
W=1.3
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
C {lab_pin.sym} 1980 710 0 0 {name=l126 lab=band0}
C {lab_pin.sym} 2020 680 0 1 {name=l127 lab=b20}
C {lab_pin.sym} 2020 740 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 2020 710 0 1 {name=l129 lab=VSS}
T {1 unit, Ron*C kept constant} 2110 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 560 0 0 {name=C21 model=cap_mim_m3_1 W=3.2 L=6.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2460 530 0 0 {name=l130 lab=r2}
C {lab_pin.sym} 2460 590 0 0 {name=l131 lab=b21}
T {2 units} 2570 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 710 0 0 {name=MB21
L=0.15
W=2.6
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
C {lab_pin.sym} 2440 710 0 0 {name=l132 lab=band1}
C {lab_pin.sym} 2480 680 0 1 {name=l133 lab=b21}
C {lab_pin.sym} 2480 740 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2480 710 0 1 {name=l135 lab=VSS}
T {2 units, Ron*C kept constant} 2570 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 560 0 0 {name=C22 model=cap_mim_m3_1 W=3.2 L=12.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2920 530 0 0 {name=l136 lab=r2}
C {lab_pin.sym} 2920 590 0 0 {name=l137 lab=b22}
T {4 units} 3030 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 710 0 0 {name=MB22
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2900 710 0 0 {name=l138 lab=band2}
C {lab_pin.sym} 2940 680 0 1 {name=l139 lab=b22}
C {lab_pin.sym} 2940 740 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 2940 710 0 1 {name=l141 lab=VSS}
T {one finger, the 4-finger bin misbehaves at ss} 3030 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 560 0 0 {name=C23 model=cap_mim_m3_1 W=3.2 L=25.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3380 530 0 0 {name=l142 lab=r2}
C {lab_pin.sym} 3380 590 0 0 {name=l143 lab=b23}
T {8 units} 3490 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 710 0 0 {name=MB23
L=0.15
W=10.4
nf=8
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
C {lab_pin.sym} 3360 710 0 0 {name=l144 lab=band3}
C {lab_pin.sym} 3400 680 0 1 {name=l145 lab=b23}
C {lab_pin.sym} 3400 740 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 3400 710 0 1 {name=l147 lab=VSS}
T {8 units, Ron*C kept constant} 3490 705 0 0 0.2 0.2 {}
T {stage 3} 3960 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MPS3
L=0.35
W=70
nf=35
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
C {lab_pin.sym} 3980 0 0 0 {name=l148 lab=pbias}
C {lab_pin.sym} 4020 30 0 1 {name=l149 lab=p3}
C {lab_pin.sym} 4020 -30 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 4020 0 0 1 {name=l151 lab=VDDA}
T {x6.4 of MPD, L 0.35 for flicker} 4110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 120 0 0 {name=MPI3
L=0.15
W=32
nf=16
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
C {lab_pin.sym} 3980 120 0 0 {name=l152 lab=r2}
C {lab_pin.sym} 4020 150 0 1 {name=l153 lab=r3}
C {lab_pin.sym} 4020 90 0 1 {name=l154 lab=p3}
C {lab_pin.sym} 4020 120 0 1 {name=l155 lab=VDDA}
T {min L, needed for 1.15 GHz at ss} 4110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 240 0 0 {name=MNI3
L=0.15
W=10
nf=5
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
C {lab_pin.sym} 3980 240 0 0 {name=l156 lab=r2}
C {lab_pin.sym} 4020 210 0 1 {name=l157 lab=r3}
C {lab_pin.sym} 4020 270 0 1 {name=l158 lab=n3}
C {lab_pin.sym} 4020 240 0 1 {name=l159 lab=VSS}
T {min L, needed for 1.15 GHz at ss} 4110 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 360 0 0 {name=MNS3
L=0.3
W=56
nf=28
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
C {lab_pin.sym} 3980 360 0 0 {name=l160 lab=nbias}
C {lab_pin.sym} 4020 330 0 1 {name=l161 lab=n3}
C {lab_pin.sym} 4020 390 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 4020 360 0 1 {name=l163 lab=VSS}
T {x6.4 of MND, 2x min L for flicker} 4110 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 560 0 0 {name=C30 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 530 0 0 {name=l166 lab=r3}
C {lab_pin.sym} 4000 590 0 0 {name=l167 lab=b30}
T {1 unit} 4110 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 710 0 0 {name=MB30
L=0.15
W=1.3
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
C {lab_pin.sym} 3980 710 0 0 {name=l168 lab=band0}
C {lab_pin.sym} 4020 680 0 1 {name=l169 lab=b30}
C {lab_pin.sym} 4020 740 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 4020 710 0 1 {name=l171 lab=VSS}
T {1 unit, Ron*C kept constant} 4110 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4460 560 0 0 {name=C31 model=cap_mim_m3_1 W=3.2 L=6.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4460 530 0 0 {name=l172 lab=r3}
C {lab_pin.sym} 4460 590 0 0 {name=l173 lab=b31}
T {2 units} 4570 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4460 710 0 0 {name=MB31
L=0.15
W=2.6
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
C {lab_pin.sym} 4440 710 0 0 {name=l174 lab=band1}
C {lab_pin.sym} 4480 680 0 1 {name=l175 lab=b31}
C {lab_pin.sym} 4480 740 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 4480 710 0 1 {name=l177 lab=VSS}
T {2 units, Ron*C kept constant} 4570 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4920 560 0 0 {name=C32 model=cap_mim_m3_1 W=3.2 L=12.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 4920 530 0 0 {name=l178 lab=r3}
C {lab_pin.sym} 4920 590 0 0 {name=l179 lab=b32}
T {4 units} 5030 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4920 710 0 0 {name=MB32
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4900 710 0 0 {name=l180 lab=band2}
C {lab_pin.sym} 4940 680 0 1 {name=l181 lab=b32}
C {lab_pin.sym} 4940 740 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 4940 710 0 1 {name=l183 lab=VSS}
T {one finger, the 4-finger bin misbehaves at ss} 5030 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5380 560 0 0 {name=C33 model=cap_mim_m3_1 W=3.2 L=25.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 5380 530 0 0 {name=l184 lab=r3}
C {lab_pin.sym} 5380 590 0 0 {name=l185 lab=b33}
T {8 units} 5490 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5380 710 0 0 {name=MB33
L=0.15
W=10.4
nf=8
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
C {lab_pin.sym} 5360 710 0 0 {name=l186 lab=band3}
C {lab_pin.sym} 5400 680 0 1 {name=l187 lab=b33}
C {lab_pin.sym} 5400 740 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 5400 710 0 1 {name=l189 lab=VSS}
T {8 units, Ron*C kept constant} 5490 705 0 0 0.2 0.2 {}
T {restorer, gated by vco_en} -40 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MRA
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
C {lab_pin.sym} -20 1000 0 0 {name=l190 lab=r3}
C {lab_pin.sym} 20 1030 0 1 {name=l191 lab=x1}
C {lab_pin.sym} 20 970 0 1 {name=l192 lab=VDDA}
C {lab_pin.sym} 20 1000 0 1 {name=l193 lab=VDDA}
T {small tap on r3} 110 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MRB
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
C {lab_pin.sym} -20 1120 0 0 {name=l194 lab=vco_en}
C {lab_pin.sym} 20 1150 0 1 {name=l195 lab=x1}
C {lab_pin.sym} 20 1090 0 1 {name=l196 lab=VDDA}
C {lab_pin.sym} 20 1120 0 1 {name=l197 lab=VDDA}
T {holds ck high when off} 110 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MRC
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
C {lab_pin.sym} -20 1240 0 0 {name=l198 lab=r3}
C {lab_pin.sym} 20 1210 0 1 {name=l199 lab=x1}
C {lab_pin.sym} 20 1270 0 1 {name=l200 lab=xm}
C {lab_pin.sym} 20 1240 0 1 {name=l201 lab=VSS}
T {small tap on r3} 110 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MRD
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
C {lab_pin.sym} -20 1360 0 0 {name=l202 lab=vco_en}
C {lab_pin.sym} 20 1330 0 1 {name=l203 lab=xm}
C {lab_pin.sym} 20 1390 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 20 1360 0 1 {name=l205 lab=VSS}
T {stacked with MRC} 110 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MRE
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
C {lab_pin.sym} 680 1000 0 0 {name=l206 lab=x1}
C {lab_pin.sym} 720 1030 0 1 {name=l207 lab=x2}
C {lab_pin.sym} 720 970 0 1 {name=l208 lab=VDDA}
C {lab_pin.sym} 720 1000 0 1 {name=l209 lab=VDDA}
T {taper x3} 810 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=MRF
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
C {lab_pin.sym} 680 1120 0 0 {name=l210 lab=x1}
C {lab_pin.sym} 720 1090 0 1 {name=l211 lab=x2}
C {lab_pin.sym} 720 1150 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 720 1120 0 1 {name=l213 lab=VSS}
T {taper x3} 810 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MRG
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
C {lab_pin.sym} 1380 1000 0 0 {name=l214 lab=x2}
C {lab_pin.sym} 1420 1030 0 1 {name=l215 lab=ck}
C {lab_pin.sym} 1420 970 0 1 {name=l216 lab=VDDA}
C {lab_pin.sym} 1420 1000 0 1 {name=l217 lab=VDDA}
T {drives 25 fF in 40 to 50 ps} 1510 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MRH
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 1120 0 0 {name=l218 lab=x2}
C {lab_pin.sym} 1420 1090 0 1 {name=l219 lab=ck}
C {lab_pin.sym} 1420 1150 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 1420 1120 0 1 {name=l221 lab=VSS}
T {drives 25 fF in 40 to 50 ps} 1510 1115 0 0 0.2 0.2 {}
T {stage 1 plate holds} -40 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1700 0 0 {name=RH10
W=0.35
L=54.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l222 lab=b10}
C {lab_pin.sym} 0 1730 0 0 {name=l223 lab=h10}
C {lab_pin.sym} -20 1700 0 0 {name=l224 lab=VSS}
T {400 kOhm, 13x 1/(2 pi f C) at 240 MHz, RC 10 ns, 0.9 fF on the plate} 110 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1850 0 0 {name=MH10
L=0.35
W=0.42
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
C {lab_pin.sym} -20 1850 0 0 {name=l225 lab=band0}
C {lab_pin.sym} 20 1880 0 1 {name=l226 lab=h10}
C {lab_pin.sym} 20 1820 0 1 {name=l227 lab=vhold}
C {lab_pin.sym} 20 1850 0 1 {name=l228 lab=VDDA}
T {minimum, lvt to conduct at mid-supply, opens while its bit is on} 110 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 460 1700 0 0 {name=RH11
W=0.35
L=19.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 1670 0 0 {name=l229 lab=b11}
C {lab_pin.sym} 460 1730 0 0 {name=l230 lab=h11}
C {lab_pin.sym} 440 1700 0 0 {name=l231 lab=VSS}
T {140 kOhm for 2 units, 10x 1/(2 pi f C) at 255 MHz, RC 7 ns} 570 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1850 0 0 {name=MH11
L=0.35
W=0.84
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
C {lab_pin.sym} 440 1850 0 0 {name=l232 lab=band1}
C {lab_pin.sym} 480 1880 0 1 {name=l233 lab=h11}
C {lab_pin.sym} 480 1820 0 1 {name=l234 lab=vhold}
C {lab_pin.sym} 480 1850 0 1 {name=l235 lab=VDDA}
T {2x, a tenth of its resistor} 570 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 920 1700 0 0 {name=RH12
W=0.35
L=7.9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 1670 0 0 {name=l236 lab=b12}
C {lab_pin.sym} 920 1730 0 0 {name=l237 lab=h12}
C {lab_pin.sym} 900 1700 0 0 {name=l238 lab=VSS}
T {58 kOhm for 4 units, 10x 1/(2 pi f C) at 290 MHz, RC 6 ns} 1030 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1850 0 0 {name=MH12
L=0.35
W=1.68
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
C {lab_pin.sym} 900 1850 0 0 {name=l239 lab=band2}
C {lab_pin.sym} 940 1880 0 1 {name=l240 lab=h12}
C {lab_pin.sym} 940 1820 0 1 {name=l241 lab=vhold}
C {lab_pin.sym} 940 1850 0 1 {name=l242 lab=VDDA}
T {4x, a tenth of its resistor} 1030 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 1700 0 0 {name=RH13
W=0.35
L=3.15
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 1670 0 0 {name=l243 lab=b13}
C {lab_pin.sym} 1380 1730 0 0 {name=l244 lab=h13}
C {lab_pin.sym} 1360 1700 0 0 {name=l245 lab=VSS}
T {23 kOhm for 8 units, 10x 1/(2 pi f C) at 410 MHz, RC 5 ns} 1490 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1850 0 0 {name=MH13
L=0.35
W=3.36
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
C {lab_pin.sym} 1360 1850 0 0 {name=l246 lab=band3}
C {lab_pin.sym} 1400 1880 0 1 {name=l247 lab=h13}
C {lab_pin.sym} 1400 1820 0 1 {name=l248 lab=vhold}
C {lab_pin.sym} 1400 1850 0 1 {name=l249 lab=VDDA}
T {8x, a tenth of its resistor} 1490 1845 0 0 0.2 0.2 {}
T {stage 2 plate holds} 1960 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 1700 0 0 {name=RH20
W=0.35
L=54.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 1670 0 0 {name=l250 lab=b20}
C {lab_pin.sym} 2000 1730 0 0 {name=l251 lab=h20}
C {lab_pin.sym} 1980 1700 0 0 {name=l252 lab=VSS}
T {400 kOhm, 13x 1/(2 pi f C) at 240 MHz, RC 10 ns, 0.9 fF on the plate} 2110 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1850 0 0 {name=MH20
L=0.35
W=0.42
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
C {lab_pin.sym} 1980 1850 0 0 {name=l253 lab=band0}
C {lab_pin.sym} 2020 1880 0 1 {name=l254 lab=h20}
C {lab_pin.sym} 2020 1820 0 1 {name=l255 lab=vhold}
C {lab_pin.sym} 2020 1850 0 1 {name=l256 lab=VDDA}
T {minimum, lvt to conduct at mid-supply, opens while its bit is on} 2110 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2460 1700 0 0 {name=RH21
W=0.35
L=19.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2460 1670 0 0 {name=l257 lab=b21}
C {lab_pin.sym} 2460 1730 0 0 {name=l258 lab=h21}
C {lab_pin.sym} 2440 1700 0 0 {name=l259 lab=VSS}
T {140 kOhm for 2 units, 10x 1/(2 pi f C) at 255 MHz, RC 7 ns} 2570 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 1850 0 0 {name=MH21
L=0.35
W=0.84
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
C {lab_pin.sym} 2440 1850 0 0 {name=l260 lab=band1}
C {lab_pin.sym} 2480 1880 0 1 {name=l261 lab=h21}
C {lab_pin.sym} 2480 1820 0 1 {name=l262 lab=vhold}
C {lab_pin.sym} 2480 1850 0 1 {name=l263 lab=VDDA}
T {2x, a tenth of its resistor} 2570 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2920 1700 0 0 {name=RH22
W=0.35
L=7.9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2920 1670 0 0 {name=l264 lab=b22}
C {lab_pin.sym} 2920 1730 0 0 {name=l265 lab=h22}
C {lab_pin.sym} 2900 1700 0 0 {name=l266 lab=VSS}
T {58 kOhm for 4 units, 10x 1/(2 pi f C) at 290 MHz, RC 6 ns} 3030 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 1850 0 0 {name=MH22
L=0.35
W=1.68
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
C {lab_pin.sym} 2900 1850 0 0 {name=l267 lab=band2}
C {lab_pin.sym} 2940 1880 0 1 {name=l268 lab=h22}
C {lab_pin.sym} 2940 1820 0 1 {name=l269 lab=vhold}
C {lab_pin.sym} 2940 1850 0 1 {name=l270 lab=VDDA}
T {4x, a tenth of its resistor} 3030 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3380 1700 0 0 {name=RH23
W=0.35
L=3.15
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3380 1670 0 0 {name=l271 lab=b23}
C {lab_pin.sym} 3380 1730 0 0 {name=l272 lab=h23}
C {lab_pin.sym} 3360 1700 0 0 {name=l273 lab=VSS}
T {23 kOhm for 8 units, 10x 1/(2 pi f C) at 410 MHz, RC 5 ns} 3490 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 1850 0 0 {name=MH23
L=0.35
W=3.36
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
C {lab_pin.sym} 3360 1850 0 0 {name=l274 lab=band3}
C {lab_pin.sym} 3400 1880 0 1 {name=l275 lab=h23}
C {lab_pin.sym} 3400 1820 0 1 {name=l276 lab=vhold}
C {lab_pin.sym} 3400 1850 0 1 {name=l277 lab=VDDA}
T {8x, a tenth of its resistor} 3490 1845 0 0 0.2 0.2 {}
T {stage 3 plate holds} 3960 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4000 1700 0 0 {name=RH30
W=0.35
L=54.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4000 1670 0 0 {name=l278 lab=b30}
C {lab_pin.sym} 4000 1730 0 0 {name=l279 lab=h30}
C {lab_pin.sym} 3980 1700 0 0 {name=l280 lab=VSS}
T {400 kOhm, 13x 1/(2 pi f C) at 240 MHz, RC 10 ns, 0.9 fF on the plate} 4110 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1850 0 0 {name=MH30
L=0.35
W=0.42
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
C {lab_pin.sym} 3980 1850 0 0 {name=l281 lab=band0}
C {lab_pin.sym} 4020 1880 0 1 {name=l282 lab=h30}
C {lab_pin.sym} 4020 1820 0 1 {name=l283 lab=vhold}
C {lab_pin.sym} 4020 1850 0 1 {name=l284 lab=VDDA}
T {minimum, lvt to conduct at mid-supply, opens while its bit is on} 4110 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4460 1700 0 0 {name=RH31
W=0.35
L=19.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4460 1670 0 0 {name=l285 lab=b31}
C {lab_pin.sym} 4460 1730 0 0 {name=l286 lab=h31}
C {lab_pin.sym} 4440 1700 0 0 {name=l287 lab=VSS}
T {140 kOhm for 2 units, 10x 1/(2 pi f C) at 255 MHz, RC 7 ns} 4570 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4460 1850 0 0 {name=MH31
L=0.35
W=0.84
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
C {lab_pin.sym} 4440 1850 0 0 {name=l288 lab=band1}
C {lab_pin.sym} 4480 1880 0 1 {name=l289 lab=h31}
C {lab_pin.sym} 4480 1820 0 1 {name=l290 lab=vhold}
C {lab_pin.sym} 4480 1850 0 1 {name=l291 lab=VDDA}
T {2x, a tenth of its resistor} 4570 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4920 1700 0 0 {name=RH32
W=0.35
L=7.9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4920 1670 0 0 {name=l292 lab=b32}
C {lab_pin.sym} 4920 1730 0 0 {name=l293 lab=h32}
C {lab_pin.sym} 4900 1700 0 0 {name=l294 lab=VSS}
T {58 kOhm for 4 units, 10x 1/(2 pi f C) at 290 MHz, RC 6 ns} 5030 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 1850 0 0 {name=MH32
L=0.35
W=1.68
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
C {lab_pin.sym} 4900 1850 0 0 {name=l295 lab=band2}
C {lab_pin.sym} 4940 1880 0 1 {name=l296 lab=h32}
C {lab_pin.sym} 4940 1820 0 1 {name=l297 lab=vhold}
C {lab_pin.sym} 4940 1850 0 1 {name=l298 lab=VDDA}
T {4x, a tenth of its resistor} 5030 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 5380 1700 0 0 {name=RH33
W=0.35
L=3.15
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5380 1670 0 0 {name=l299 lab=b33}
C {lab_pin.sym} 5380 1730 0 0 {name=l300 lab=h33}
C {lab_pin.sym} 5360 1700 0 0 {name=l301 lab=VSS}
T {23 kOhm for 8 units, 10x 1/(2 pi f C) at 410 MHz, RC 5 ns} 5490 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5380 1850 0 0 {name=MH33
L=0.35
W=3.36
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
C {lab_pin.sym} 5360 1850 0 0 {name=l302 lab=band3}
C {lab_pin.sym} 5400 1880 0 1 {name=l303 lab=h33}
C {lab_pin.sym} 5400 1820 0 1 {name=l304 lab=vhold}
C {lab_pin.sym} 5400 1850 0 1 {name=l305 lab=VDDA}
T {8x, a tenth of its resistor} 5490 1845 0 0 0.2 0.2 {}
T {plate hold level, off with vco_en} -40 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MHE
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
C {lab_pin.sym} -20 2100 0 0 {name=l306 lab=en_b}
C {lab_pin.sym} 20 2130 0 1 {name=l307 lab=ht}
C {lab_pin.sym} 20 2070 0 1 {name=l308 lab=VDDA}
C {lab_pin.sym} 20 2100 0 1 {name=l309 lab=VDDA}
T {minimum, no current while the ring is off} 110 2095 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2250 0 0 {name=RHT
W=0.35
L=2.88
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2220 0 0 {name=l310 lab=ht}
C {lab_pin.sym} 0 2280 0 0 {name=l311 lab=hg}
C {lab_pin.sym} -20 2250 0 0 {name=l312 lab=VSS}
T {21 kOhm, with MHR's drop puts hr at mid-supply} 110 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MHR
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
C {lab_pin.sym} -20 2400 0 0 {name=l313 lab=hg}
C {lab_pin.sym} 20 2370 0 1 {name=l314 lab=hg}
C {lab_pin.sym} 20 2430 0 1 {name=l315 lab=hr}
C {lab_pin.sym} 20 2400 0 1 {name=l316 lab=VSS}
T {replica of MHF at 1/8 of its current} 110 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2550 0 0 {name=RHB
W=0.35
L=30.54
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2520 0 0 {name=l317 lab=hr}
C {lab_pin.sym} 0 2580 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} -20 2550 0 0 {name=l319 lab=VSS}
T {225 kOhm, 4 uA in the replica} 110 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=MHF
L=0.5
W=32
nf=8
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
C {lab_pin.sym} 680 2400 0 0 {name=l320 lab=hg}
C {lab_pin.sym} 720 2370 0 1 {name=l321 lab=VDDA}
C {lab_pin.sym} 720 2430 0 1 {name=l322 lab=vhold}
C {lab_pin.sym} 720 2400 0 1 {name=l323 lab=VSS}
T {follower, charges the plates of bits that turn off} 810 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 700 2550 0 0 {name=RHF
W=0.35
L=3.84
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 2520 0 0 {name=l324 lab=vhold}
C {lab_pin.sym} 700 2580 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 680 2550 0 0 {name=l326 lab=VSS}
T {1/8 of RHB, 30 uA keeps vhold within 1 mV 50 ns after a band change} 810 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=MHC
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
C {lab_pin.sym} 1380 2400 0 0 {name=l327 lab=en_b}
C {lab_pin.sym} 1420 2370 0 1 {name=l328 lab=hg}
C {lab_pin.sym} 1420 2430 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 1420 2400 0 1 {name=l330 lab=VSS}
T {minimum, holds the follower off while the ring is off} 1510 2395 0 0 0.2 0.2 {}
