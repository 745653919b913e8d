v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -370 0 0 {name=p1 lab=bias_en}
C {iopin.sym} 1520 0 3 0 {name=p2 lab=ibias_cp}
C {iopin.sym} 1720 0 3 0 {name=p3 lab=ibias_vco}
C {opin.sym} 2380 75 0 0 {name=p4 lab=vmid}
C {opin.sym} 2380 225 0 0 {name=p5 lab=vlo}
C {opin.sym} 2380 -120 0 0 {name=p6 lab=vhi}
C {iopin.sym} -200 -500 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -200 500 0 1 {name=p8 lab=VSS}
N -200 -500 3800 -500 {lab=VDDA}
N -200 500 3800 500 {lab=VSS}
T {enable} -80 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M1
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
C {lab_pin.sym} 20 -420 0 1 {name=l1 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M2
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
C {lab_pin.sym} 20 -320 0 1 {name=l2 lab=VSS}
T {minimum inverter} 40 -300 0 0 0.2 0.2 {}
N 20 -500 20 -450 {lab=VDDA}
N 20 -390 20 -350 {lab=enb}
N 20 -290 20 500 {lab=VSS}
N -20 -420 -20 -370 {lab=bias_en}
N -20 -370 -20 -320 {lab=bias_en}
N -120 -370 -20 -370 {lab=bias_en}
N 20 -370 880 -370 {lab=enb}
N 880 -370 1080 -370 {lab=enb}
N 1080 -370 1280 -370 {lab=enb}
N 1280 -370 3280 -370 {lab=enb}
N 3280 -370 3480 -370 {lab=enb}
N 3480 -370 3680 -370 {lab=enb}
T {beta multiplier, pump and oscillator bias} 240 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M5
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
C {lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDDA}
T {lvt for headroom at 1.71 V cold, long L for supply rejection} 200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M6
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
C {lab_pin.sym} 520 -200 0 1 {name=l4 lab=VDDA}
T {matches M5} 540 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M11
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
C {lab_pin.sym} 720 -200 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 680 -200 0 0 {name=l6 lab=bias_en}
T {pb to VDDA when off} 740 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M7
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
C {lab_pin.sym} 920 -200 0 1 {name=l7 lab=VDDA}
T {start-up pull-up, sub-uA} 940 -230 0 0 0.2 0.2 {}
N 320 -500 320 -230 {lab=VDDA}
N 520 -500 520 -230 {lab=VDDA}
N 720 -500 720 -230 {lab=VDDA}
N 920 -500 920 -230 {lab=VDDA}
N 280 -260 480 -260 {lab=pb}
N 280 -260 280 -200 {lab=pb}
N 480 -260 480 -200 {lab=pb}
N 480 -200 480 -140 {lab=pb}
N 480 -140 520 -140 {lab=pb}
N 520 -170 520 70 {lab=pb}
N 720 -170 720 -110 {lab=pb}
N 720 -110 520 -110 {lab=pb}
N 720 -110 720 70 {lab=pb}
N 880 -200 880 -370 {lab=enb}
N 320 -170 320 70 {lab=nb}
N 920 -170 920 70 {lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3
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
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {core diode, L=4 for output match} 200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4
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
C {lab_pin.sym} 520 100 0 1 {name=l9 lab=VSS}
T {4x M3 for the gm ratio} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 250 0 0 {name=R1
W=0.35
L=8.05
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 250 0 0 {name=l10 lab=VSS}
T {sets 10 uA at tt} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M9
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
C {lab_pin.sym} 720 100 0 1 {name=l11 lab=VSS}
T {kick into the core} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8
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
C {lab_pin.sym} 920 100 0 1 {name=l12 lab=VSS}
T {overpowers M7 once nb is up} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M10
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
C {lab_pin.sym} 1120 100 0 1 {name=l13 lab=VSS}
T {start-up off when disabled} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M12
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
C {lab_pin.sym} 1320 100 0 1 {name=l14 lab=VSS}
T {nb to VSS when off} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M13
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
C {lab_pin.sym} 1520 100 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M14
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
C {lab_pin.sym} 1720 100 0 1 {name=l16 lab=VSS}
T {1:1 with M3, L=4 for high rout} 1540 150 0 0 0.2 0.2 {}
N 280 100 280 40 {lab=nb}
N 280 40 320 40 {lab=nb}
N 280 100 280 190 {lab=nb}
N 480 100 480 190 {lab=nb}
N 320 130 320 500 {lab=VSS}
N 520 130 520 220 {lab=rs}
N 520 280 520 500 {lab=VSS}
N 720 130 720 190 {lab=nb}
N 680 100 680 20 {lab=su}
N 680 20 920 20 {lab=su}
N 880 100 880 190 {lab=nb}
N 920 130 920 500 {lab=VSS}
N 1120 70 1120 20 {lab=su}
N 1120 20 920 20 {lab=su}
N 1080 100 1080 -370 {lab=enb}
N 1120 130 1120 500 {lab=VSS}
N 1320 70 1320 40 {lab=nb}
N 1320 40 1380 40 {lab=nb}
N 1380 40 1380 190 {lab=nb}
N 1280 100 1280 -370 {lab=enb}
N 1320 130 1320 500 {lab=VSS}
N 1520 70 1520 0 {lab=ibias_cp}
N 1480 100 1480 190 {lab=nb}
N 1520 130 1520 500 {lab=VSS}
N 1720 70 1720 0 {lab=ibias_vco}
N 1680 100 1680 190 {lab=nb}
N 1720 130 1720 500 {lab=VSS}
N 280 190 480 190 {lab=nb}
N 480 190 720 190 {lab=nb}
N 720 190 880 190 {lab=nb}
N 880 190 1380 190 {lab=nb}
N 1380 190 1480 190 {lab=nb}
N 1480 190 1680 190 {lab=nb}
T {window taps} 1860 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -200 0 1 {name=l17 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -200 0 1 {name=l18 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 -200 0 1 {name=l19 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M18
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -200 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=M19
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -200 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=M20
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 -200 0 1 {name=l22 lab=VDDA}
T {unit mirror, L=2 keeps the taps within 6 mV over 1.71 to 1.89 V} 1880 -300 0 0 0.2 0.2 {}
T {amplifier tail, 2 units} 2540 -180 0 0 0.2 0.2 {}
T {sets pg from M25} 2940 -180 0 0 0.2 0.2 {}
N 1920 -500 1920 -230 {lab=VDDA}
N 2120 -500 2120 -230 {lab=VDDA}
N 2320 -500 2320 -230 {lab=VDDA}
N 2520 -500 2520 -230 {lab=VDDA}
N 2720 -500 2720 -230 {lab=VDDA}
N 2920 -500 2920 -230 {lab=VDDA}
N 1880 -260 2080 -260 {lab=pg}
N 2080 -260 2280 -260 {lab=pg}
N 2280 -260 2480 -260 {lab=pg}
N 2480 -260 2680 -260 {lab=pg}
N 2680 -260 2880 -260 {lab=pg}
N 1880 -260 1880 -200 {lab=pg}
N 2080 -260 2080 -200 {lab=pg}
N 2280 -260 2280 -200 {lab=pg}
N 2480 -260 2480 -200 {lab=pg}
N 2680 -260 2680 -200 {lab=pg}
N 2880 -260 2880 -200 {lab=pg}
N 2880 -200 2880 -140 {lab=pg}
N 2880 -140 2920 -140 {lab=pg}
N 2920 -170 2920 170 {lab=pg}
N 1920 -170 1920 300 {lab=a}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R3
W=0.35
L=217
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1780 300 0 0 {name=l23 lab=VSS}
T {VEB/R3, 3.2 uA} 1640 350 0 0 0.2 0.2 {}
N 1800 270 1800 200 {lab=a}
N 1800 200 1920 200 {lab=a}
N 1800 330 1800 500 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1900 330 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 1880 330 1880 420 {lab=VSS}
N 1880 420 1920 420 {lab=VSS}
N 1920 360 1920 500 {lab=VSS}
N 2120 -170 2120 170 {lab=b}
C {sky130_fd_pr/res_high_po.sym} 2120 200 0 0 {name=R2
W=0.35
L=21.0
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 200 0 0 {name=l24 lab=VSS}
T {VT ln8 / R2, 2.5 uA at tt} 1960 160 0 0 0.2 0.2 {}
N 2120 230 2120 300 {lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 2100 330 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
T {8 units} 2150 380 0 0 0.2 0.2 {}
T {matches R3} 2240 240 0 0 0.2 0.2 {}
T {one unit} 1950 380 0 0 0.2 0.2 {}
N 2080 330 2080 420 {lab=VSS}
N 2080 420 2120 420 {lab=VSS}
N 2120 360 2120 500 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2220 200 0 0 {name=R4
W=0.35
L=217
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 200 0 0 {name=l25 lab=VSS}
N 2220 170 2220 100 {lab=b}
N 2220 100 2120 100 {lab=b}
N 2220 230 2220 500 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 0 0 0 {name=R5
W=0.35
L=70.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 150 0 0 {name=R6
W=0.35
L=70.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 150 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 300 0 0 {name=R7
W=0.35
L=78.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 300 0 0 {name=l28 lab=VSS}
T {1.25, 0.85 and 0.45 V, same material as R2 to R4} 2340 380 0 0 0.2 0.2 {}
N 2320 -170 2320 -30 {lab=vhi}
N 2320 30 2320 120 {lab=vmid}
N 2320 180 2320 270 {lab=vlo}
N 2320 330 2320 500 {lab=VSS}
N 2320 -120 2380 -120 {lab=vhi}
N 2320 75 2380 75 {lab=vmid}
N 2320 225 2380 225 {lab=vlo}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -40 0 0 {name=M21
L=2
W=10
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
C {lab_pin.sym} 2520 -40 0 1 {name=l29 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -40 0 0 {name=M22
L=2
W=10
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
C {lab_pin.sym} 2720 -40 0 1 {name=l30 lab=VDDA}
T {lvt: inputs reach 0.82 V cold} 2540 -90 0 0 0.2 0.2 {}
N 2520 -170 2520 -130 {lab=tail}
N 2520 -130 2520 -70 {lab=tail}
N 2720 -170 2720 -130 {lab=tail}
N 2720 -130 2720 -70 {lab=tail}
N 2520 -130 2720 -130 {lab=tail}
N 2480 -40 1920 -40 {lab=a}
N 2680 -40 2680 40 {lab=b}
N 2680 40 2120 40 {lab=b}
N 2520 -10 2520 170 {lab=d}
N 2720 -10 2720 170 {lab=o1}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M23
L=4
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
C {lab_pin.sym} 2520 200 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M24
L=4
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
C {lab_pin.sym} 2720 200 0 1 {name=l32 lab=VSS}
T {L=4 loads} 2540 240 0 0 0.2 0.2 {}
N 2480 200 2480 140 {lab=d}
N 2480 140 2520 140 {lab=d}
N 2480 200 2480 260 {lab=d}
N 2480 260 2680 260 {lab=d}
N 2680 260 2680 200 {lab=d}
N 2520 230 2520 500 {lab=VSS}
N 2720 230 2720 500 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=M25
L=4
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
C {lab_pin.sym} 2920 200 0 1 {name=l33 lab=VSS}
T {sized as M23, so o1 sits at the loads' balance} 2940 240 0 0 0.2 0.2 {}
N 2880 200 2880 100 {lab=o1}
N 2880 100 2720 100 {lab=o1}
N 3420 100 2880 100 {lab=o1}
N 2920 230 2920 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 350 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {1.15 pF, 50 deg of margin at ff} 2820 400 0 0 0.2 0.2 {}
N 2800 100 2800 320 {lab=o1}
N 2800 380 2800 500 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=M26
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
C {lab_pin.sym} 3120 -200 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 3080 -200 0 0 {name=l35 lab=bias_en}
T {pg to VDDA when off} 3140 -230 0 0 0.2 0.2 {}
N 3120 -500 3120 -230 {lab=VDDA}
N 3120 -170 3120 -100 {lab=pg}
N 3120 -100 2920 -100 {lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=M27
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
C {lab_pin.sym} 3320 200 0 1 {name=l36 lab=VSS}
T {o1 to VSS when off} 3340 240 0 0 0.2 0.2 {}
N 3320 170 3320 100 {lab=o1}
N 3280 200 3280 -370 {lab=enb}
N 3320 230 3320 500 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=M28
L=8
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
C {lab_pin.sym} 3520 -200 0 1 {name=l37 lab=VDDA}
T {weak pull-up} 3540 -230 0 0 0.2 0.2 {}
N 3520 -500 3520 -230 {lab=VDDA}
N 3480 -200 3480 -370 {lab=enb}
N 3520 -170 3520 70 {lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=M29
L=1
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
C {lab_pin.sym} 3520 100 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 3480 100 0 0 {name=l39 lab=vhi}
T {lets go of the start-up at vhi near 0.65 V} 3540 150 0 0 0.2 0.2 {}
N 3520 130 3520 500 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=M30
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
C {lab_pin.sym} 3720 100 0 1 {name=l40 lab=VSS}
T {start-up off when disabled} 3740 60 0 0 0.2 0.2 {}
N 3720 70 3720 20 {lab=s}
N 3720 20 3520 20 {lab=s}
N 3680 100 3680 -370 {lab=enb}
N 3720 130 3720 500 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3440 40 0 1 {name=M31
L=1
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
C {lab_pin.sym} 3420 40 0 0 {name=l41 lab=VSS}
T {lifts o1 until vhi is up} 3300 -20 0 0 0.2 0.2 {}
N 3420 10 3420 -500 {lab=VDDA}
N 3420 70 3420 100 {lab=o1}
N 3460 40 3460 -20 {lab=s}
N 3460 -20 3520 -20 {lab=s}
