v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band bus} -480 -960 0 0 0.2 0.2 {}
T {enable} -400 -190 0 0 0.3 0.3 {}
T {minimum, static control} -230 -105 0 0 0.2 0.2 {}
T {minimum, static control} -230 15 0 0 0.2 0.2 {}
T {floor current, filtered} -40 -680 0 0 0.3 0.3 {}
T {diode for the 10 uA sink,
long L to match} 60 -580 0 0 0.2 0.2 {}
T {x6 copy of the ibias diode} 260 -580 0 0 0.2 0.2 {}
T {L 8 um, low gm per current,
noise behind the filter} 310 -105 0 0 0.2 0.2 {}
T {7.4 Mohm, with MCF and
MNM gate near 3 kHz} 440 -390 0 0 0.2 0.2 {}
T {bypass, closed while cp_en is low,
small for little charge on nmf} 860 -240 0 0 0.2 0.2 {}
T {cp_en inverter, minimum} 1030 -540 0 0 0.2 0.2 {}
T {filter capacitor,
16 fingers 5 x 4 um} 1240 -40 0 0 0.2 0.2 {}
T {L 8 um, low gm per current,
noise behind the filter} 1440 -40 0 0 0.2 0.2 {}
T {floor switch,
wide for low drop} 1510 -255 0 0 0.2 0.2 {}
T {control current, starving bias} 1360 -680 0 0 0.3 0.3 {}
T {diodes L 1.2 um for flicker,
1:2 to the starving devices} 1440 -580 0 0 0.2 0.2 {}
T {off pull-up, minimum} 1810 -505 0 0 0.2 0.2 {}
T {enable switch,
wide for low drop} 1810 -255 0 0 0.2 0.2 {}
T {V-to-I, about 3 times
the first cut current} 1810 -105 0 0 0.2 0.2 {}
T {V-to-I, about 3 times
the first cut current} 1810 45 0 0 0.2 0.2 {}
T {twice MPD, the nbias branch
carries twice the current} 2040 -580 0 0 0.2 0.2 {}
T {diodes L 1.2 um for flicker,
1:2 to the starving devices} 2040 -30 0 0 0.2 0.2 {}
T {off clamp, minimum} 2240 -30 0 0 0.2 0.2 {}
T {stage 1} 2660 -490 0 0 0.3 0.3 {}
T {starving devices L 0.6 um} 2810 -335 0 0 0.2 0.2 {}
T {min L, needed for
1.15 GHz at ss} 2810 -240 0 0 0.2 0.2 {}
T {min L, needed for
1.15 GHz at ss} 2810 -140 0 0 0.2 0.2 {}
T {starving devices L 0.6 um} 2810 -35 0 0 0.2 0.2 {}
T {1 unit} 3150 -130 0 0 0.2 0.2 {}
T {1 unit, Ron*C
kept constant} 3155 -35 0 0 0.2 0.2 {}
T {400 kOhm, 13x
1/(2 pi f C) at 240 MHz,
RC 10 ns, 0.9 fF
on the plate} 3435 -45 0 0 0.2 0.2 {}
T {minimum, lvt to conduct at mid-supply,
opens while its bit is on} 3435 80 0 0 0.2 0.2 {}
T {2 units} 3750 -130 0 0 0.2 0.2 {}
T {2 units, Ron*C
kept constant} 3755 -35 0 0 0.2 0.2 {}
T {140 kOhm for 2 units,
10x 1/(2 pi f C)
at 255 MHz, RC 7 ns} 4035 -45 0 0 0.2 0.2 {}
T {2x, a tenth of its resistor} 4035 80 0 0 0.2 0.2 {}
T {4 units} 4350 -130 0 0 0.2 0.2 {}
T {one finger, the
4-finger bin
misbehaves at ss} 4355 -35 0 0 0.2 0.2 {}
T {58 kOhm for 4 units,
10x 1/(2 pi f C)
at 290 MHz, RC 6 ns} 4635 -45 0 0 0.2 0.2 {}
T {4x, a tenth of its resistor} 4635 80 0 0 0.2 0.2 {}
T {8 units} 4950 -130 0 0 0.2 0.2 {}
T {8 units, Ron*C
kept constant} 4955 -35 0 0 0.2 0.2 {}
T {23 kOhm for 8 units,
10x 1/(2 pi f C)
at 410 MHz, RC 5 ns} 5235 -45 0 0 0.2 0.2 {}
T {8x, a tenth of its resistor} 5235 80 0 0 0.2 0.2 {}
T {stage 2} 5560 -490 0 0 0.3 0.3 {}
T {starving devices L 0.6 um} 5710 -335 0 0 0.2 0.2 {}
T {min L, needed for
1.15 GHz at ss} 5710 -240 0 0 0.2 0.2 {}
T {min L, needed for
1.15 GHz at ss} 5710 -140 0 0 0.2 0.2 {}
T {starving devices L 0.6 um} 5710 -35 0 0 0.2 0.2 {}
T {1 unit} 6050 -130 0 0 0.2 0.2 {}
T {1 unit, Ron*C
kept constant} 6055 -35 0 0 0.2 0.2 {}
T {400 kOhm, 13x
1/(2 pi f C) at 240 MHz,
RC 10 ns, 0.9 fF
on the plate} 6335 -45 0 0 0.2 0.2 {}
T {minimum, lvt to conduct at mid-supply,
opens while its bit is on} 6335 80 0 0 0.2 0.2 {}
T {2 units} 6650 -130 0 0 0.2 0.2 {}
T {2 units, Ron*C
kept constant} 6655 -35 0 0 0.2 0.2 {}
T {140 kOhm for 2 units,
10x 1/(2 pi f C)
at 255 MHz, RC 7 ns} 6935 -45 0 0 0.2 0.2 {}
T {2x, a tenth of its resistor} 6935 80 0 0 0.2 0.2 {}
T {4 units} 7250 -130 0 0 0.2 0.2 {}
T {one finger, the
4-finger bin
misbehaves at ss} 7255 -35 0 0 0.2 0.2 {}
T {58 kOhm for 4 units,
10x 1/(2 pi f C)
at 290 MHz, RC 6 ns} 7535 -45 0 0 0.2 0.2 {}
T {4x, a tenth of its resistor} 7535 80 0 0 0.2 0.2 {}
T {8 units} 7850 -130 0 0 0.2 0.2 {}
T {8 units, Ron*C
kept constant} 7855 -35 0 0 0.2 0.2 {}
T {23 kOhm for 8 units,
10x 1/(2 pi f C)
at 410 MHz, RC 5 ns} 8135 -45 0 0 0.2 0.2 {}
T {8x, a tenth of its resistor} 8135 80 0 0 0.2 0.2 {}
T {stage 3} 8460 -490 0 0 0.3 0.3 {}
T {starving devices L 0.6 um} 8610 -335 0 0 0.2 0.2 {}
T {min L, needed for
1.15 GHz at ss} 8610 -240 0 0 0.2 0.2 {}
T {min L, needed for
1.15 GHz at ss} 8610 -140 0 0 0.2 0.2 {}
T {starving devices L 0.6 um} 8610 -35 0 0 0.2 0.2 {}
T {1 unit} 8950 -130 0 0 0.2 0.2 {}
T {1 unit, Ron*C
kept constant} 8955 -35 0 0 0.2 0.2 {}
T {400 kOhm, 13x
1/(2 pi f C) at 240 MHz,
RC 10 ns, 0.9 fF
on the plate} 9235 -45 0 0 0.2 0.2 {}
T {minimum, lvt to conduct at mid-supply,
opens while its bit is on} 9235 80 0 0 0.2 0.2 {}
T {2 units} 9550 -130 0 0 0.2 0.2 {}
T {2 units, Ron*C
kept constant} 9555 -35 0 0 0.2 0.2 {}
T {140 kOhm for 2 units,
10x 1/(2 pi f C)
at 255 MHz, RC 7 ns} 9835 -45 0 0 0.2 0.2 {}
T {2x, a tenth of its resistor} 9835 80 0 0 0.2 0.2 {}
T {4 units} 10150 -130 0 0 0.2 0.2 {}
T {one finger, the
4-finger bin
misbehaves at ss} 10155 -35 0 0 0.2 0.2 {}
T {58 kOhm for 4 units,
10x 1/(2 pi f C)
at 290 MHz, RC 6 ns} 10435 -45 0 0 0.2 0.2 {}
T {4x, a tenth of its resistor} 10435 80 0 0 0.2 0.2 {}
T {8 units} 10750 -130 0 0 0.2 0.2 {}
T {8 units, Ron*C
kept constant} 10755 -35 0 0 0.2 0.2 {}
T {23 kOhm for 8 units,
10x 1/(2 pi f C)
at 410 MHz, RC 5 ns} 11035 -45 0 0 0.2 0.2 {}
T {8x, a tenth of its resistor} 11035 80 0 0 0.2 0.2 {}
T {restorer, gated by vco_en} 11460 -350 0 0 0.3 0.3 {}
T {small tap on r3} 11610 -235 0 0 0.2 0.2 {}
T {small tap on r3} 11610 -135 0 0 0.2 0.2 {}
T {stacked with MRC} 11610 -35 0 0 0.2 0.2 {}
T {holds ck high
when off} 11870 -265 0 0 0.2 0.2 {}
T {taper x3} 12130 -235 0 0 0.2 0.2 {}
T {taper x3} 12130 -135 0 0 0.2 0.2 {}
T {drives 25 fF
in 40 to 50 ps} 12390 -235 0 0 0.2 0.2 {}
T {drives 25 fF
in 40 to 50 ps} 12390 -135 0 0 0.2 0.2 {}
T {plate hold level, off with vco_en} 12980 -190 0 0 0.3 0.3 {}
T {follower, charges the plates
of bits that turn off} 12350 40 0 0 0.2 0.2 {}
T {1/8 of RHB, 30 uA keeps vhold
within 1 mV 50 ns after a band change} 12200 195 0 0 0.2 0.2 {}
T {replica of MHF
at 1/8 of its current} 12930 110 0 0 0.2 0.2 {}
T {21 kOhm, with MHR drop
puts hr at mid-supply} 12930 -15 0 0 0.2 0.2 {}
T {minimum, no current
while the ring is off} 12930 -105 0 0 0.2 0.2 {}
T {225 kOhm, 4 uA
in the replica} 12930 185 0 0 0.2 0.2 {}
T {minimum, holds the follower
off while the ring is off} 13260 130 0 0 0.2 0.2 {}
N -500 -600 -320 -600 {lab=VDDA}
N -500 200 -320 200 {lab=VSS}
N -460 -40 -360 -40 {lab=vco_en}
N -360 -100 -360 -40 {lab=vco_en}
N -360 -40 -360 20 {lab=vco_en}
N -320 -600 -320 -130 {lab=VDDA}
N -320 -600 20 -600 {lab=VDDA}
N -320 -70 -320 -40 {lab=en_b}
N -320 -40 -320 -10 {lab=en_b}
N -320 -40 -240 -40 {lab=en_b}
N -320 50 -320 200 {lab=VSS}
N -320 200 220 200 {lab=VSS}
N -100 -430 -20 -430 {lab=ibias}
N -20 -500 -20 -430 {lab=ibias}
N -20 -430 20 -430 {lab=ibias}
N 20 -600 20 -530 {lab=VDDA}
N 20 -600 220 -600 {lab=VDDA}
N 20 -470 20 -430 {lab=ibias}
N 20 -430 180 -430 {lab=ibias}
N 180 -500 180 -430 {lab=ibias}
N 180 -170 180 -100 {lab=nmin}
N 180 -170 220 -170 {lab=nmin}
N 220 -600 220 -530 {lab=VDDA}
N 220 -600 960 -600 {lab=VDDA}
N 220 -470 220 -330 {lab=nmin}
N 220 -330 220 -170 {lab=nmin}
N 220 -330 420 -330 {lab=nmin}
N 220 -170 220 -130 {lab=nmin}
N 220 -70 220 200 {lab=VSS}
N 220 200 1220 200 {lab=VSS}
N 420 -330 420 -280 {lab=nmin}
N 420 -330 620 -330 {lab=nmin}
N 620 -330 800 -330 {lab=nmin}
N 620 -330 620 -280 {lab=nmin}
N 420 -220 420 -170 {lab=nmf}
N 420 -170 620 -170 {lab=nmf}
N 620 -170 800 -170 {lab=nmf}
N 620 -220 620 -170 {lab=nmf}
N 800 -330 800 -280 {lab=nmin}
N 800 -220 800 -170 {lab=nmf}
N 800 -170 1180 -170 {lab=nmf}
N 840 -430 840 -250 {lab=cp_b}
N 840 -430 960 -430 {lab=cp_b}
N 960 -600 960 -520 {lab=VDDA}
N 960 -600 1420 -600 {lab=VDDA}
N 960 -460 960 -430 {lab=cp_b}
N 960 -430 960 -400 {lab=cp_b}
N 1000 -490 1000 -430 {lab=cp_en}
N 1000 -430 1000 -370 {lab=cp_en}
N 1000 -430 1100 -430 {lab=cp_en}
N 1180 -170 1180 -100 {lab=nmf}
N 1180 -170 1380 -170 {lab=nmf}
N 1220 -70 1220 200 {lab=VSS}
N 1220 200 1420 200 {lab=VSS}
N 1380 -500 1380 -430 {lab=pbias}
N 1380 -430 1420 -430 {lab=pbias}
N 1380 -170 1380 -100 {lab=nmf}
N 1420 -600 1420 -530 {lab=VDDA}
N 1420 -600 1720 -600 {lab=VDDA}
N 1420 -470 1420 -430 {lab=pbias}
N 1420 -430 1420 -280 {lab=pbias}
N 1420 -430 1720 -430 {lab=pbias}
N 1420 -220 1420 -130 {lab=fd}
N 1420 -70 1420 200 {lab=VSS}
N 1420 200 1720 200 {lab=VSS}
N 1580 -100 1680 -100 {lab=vctrl}
N 1720 -600 1720 -530 {lab=VDDA}
N 1720 -600 2020 -600 {lab=VDDA}
N 1720 -470 1720 -430 {lab=pbias}
N 1720 -430 1720 -280 {lab=pbias}
N 1720 -430 1980 -430 {lab=pbias}
N 1720 -220 1720 -130 {lab=#net1}
N 1720 -70 1720 20 {lab=#net2}
N 1720 80 1720 200 {lab=VSS}
N 1720 200 2020 200 {lab=VSS}
N 1980 -500 1980 -430 {lab=pbias}
N 1980 -430 2680 -430 {lab=pbias}
N 1980 -170 1980 -100 {lab=nbias}
N 1980 -170 2020 -170 {lab=nbias}
N 2020 -600 2020 -530 {lab=VDDA}
N 2020 -600 2220 -600 {lab=VDDA}
N 2020 -470 2020 -250 {lab=nbias}
N 2020 -250 2020 -170 {lab=nbias}
N 2020 -250 2220 -250 {lab=nbias}
N 2020 -170 2020 -130 {lab=nbias}
N 2020 -70 2020 200 {lab=VSS}
N 2020 200 2220 200 {lab=VSS}
N 2220 -250 2220 -130 {lab=nbias}
N 2220 -250 2350 -250 {lab=nbias}
N 2220 -70 2220 200 {lab=VSS}
N 2350 -250 2350 220 {lab=nbias}
N 2350 220 2640 220 {lab=nbias}
N 2580 -550 2580 -180 {lab=r3}
N 2580 -550 11200 -550 {lab=r3}
N 2580 -180 2680 -180 {lab=r3}
N 2640 -30 2640 220 {lab=nbias}
N 2640 -30 2680 -30 {lab=nbias}
N 2640 220 5540 220 {lab=nbias}
N 2680 -430 2680 -330 {lab=pbias}
N 2680 -430 5580 -430 {lab=pbias}
N 2680 -230 2680 -180 {lab=r3}
N 2680 -180 2680 -130 {lab=r3}
N 2720 -300 2720 -260 {lab=#net3}
N 2720 -200 2720 -180 {lab=r1}
N 2720 -180 2720 -160 {lab=r1}
N 2720 -180 3060 -180 {lab=r1}
N 2720 -100 2720 -60 {lab=#net4}
N 3060 -180 3060 -160 {lab=r1}
N 3060 -180 3660 -180 {lab=r1}
N 3060 -100 3060 -70 {lab=b10}
N 3060 -70 3060 -40 {lab=b10}
N 3060 -70 3340 -70 {lab=b10}
N 3340 -70 3340 -40 {lab=b10}
N 3340 20 3340 60 {lab=h10}
N 3340 120 3340 150 {lab=vhold}
N 3340 150 3940 150 {lab=vhold}
N 3660 -180 3660 -160 {lab=r1}
N 3660 -180 4260 -180 {lab=r1}
N 3660 -100 3660 -70 {lab=b11}
N 3660 -70 3660 -40 {lab=b11}
N 3660 -70 3940 -70 {lab=b11}
N 3940 -70 3940 -40 {lab=b11}
N 3940 20 3940 60 {lab=h11}
N 3940 120 3940 150 {lab=vhold}
N 3940 150 4540 150 {lab=vhold}
N 4260 -180 4260 -160 {lab=r1}
N 4260 -180 4860 -180 {lab=r1}
N 4260 -100 4260 -70 {lab=b12}
N 4260 -70 4260 -40 {lab=b12}
N 4260 -70 4540 -70 {lab=b12}
N 4540 -70 4540 -40 {lab=b12}
N 4540 20 4540 60 {lab=h12}
N 4540 120 4540 150 {lab=vhold}
N 4540 150 5140 150 {lab=vhold}
N 4860 -180 4860 -160 {lab=r1}
N 4860 -180 5580 -180 {lab=r1}
N 4860 -100 4860 -70 {lab=b13}
N 4860 -70 4860 -40 {lab=b13}
N 4860 -70 5140 -70 {lab=b13}
N 5140 -70 5140 -40 {lab=b13}
N 5140 20 5140 60 {lab=h13}
N 5140 120 5140 150 {lab=vhold}
N 5140 150 6240 150 {lab=vhold}
N 5540 -30 5540 220 {lab=nbias}
N 5540 -30 5580 -30 {lab=nbias}
N 5540 220 8440 220 {lab=nbias}
N 5580 -430 5580 -330 {lab=pbias}
N 5580 -430 8480 -430 {lab=pbias}
N 5580 -230 5580 -180 {lab=r1}
N 5580 -180 5580 -130 {lab=r1}
N 5620 -300 5620 -260 {lab=#net5}
N 5620 -200 5620 -180 {lab=r2}
N 5620 -180 5620 -160 {lab=r2}
N 5620 -180 5960 -180 {lab=r2}
N 5620 -100 5620 -60 {lab=#net6}
N 5960 -180 5960 -160 {lab=r2}
N 5960 -180 6560 -180 {lab=r2}
N 5960 -100 5960 -70 {lab=b20}
N 5960 -70 5960 -40 {lab=b20}
N 5960 -70 6240 -70 {lab=b20}
N 6240 -70 6240 -40 {lab=b20}
N 6240 20 6240 60 {lab=h20}
N 6240 120 6240 150 {lab=vhold}
N 6240 150 6840 150 {lab=vhold}
N 6560 -180 6560 -160 {lab=r2}
N 6560 -180 7160 -180 {lab=r2}
N 6560 -100 6560 -70 {lab=b21}
N 6560 -70 6560 -40 {lab=b21}
N 6560 -70 6840 -70 {lab=b21}
N 6840 -70 6840 -40 {lab=b21}
N 6840 20 6840 60 {lab=h21}
N 6840 120 6840 150 {lab=vhold}
N 6840 150 7440 150 {lab=vhold}
N 7160 -180 7160 -160 {lab=r2}
N 7160 -180 7760 -180 {lab=r2}
N 7160 -100 7160 -70 {lab=b22}
N 7160 -70 7160 -40 {lab=b22}
N 7160 -70 7440 -70 {lab=b22}
N 7440 -70 7440 -40 {lab=b22}
N 7440 20 7440 60 {lab=h22}
N 7440 120 7440 150 {lab=vhold}
N 7440 150 8040 150 {lab=vhold}
N 7760 -180 7760 -160 {lab=r2}
N 7760 -180 8480 -180 {lab=r2}
N 7760 -100 7760 -70 {lab=b23}
N 7760 -70 7760 -40 {lab=b23}
N 7760 -70 8040 -70 {lab=b23}
N 8040 -70 8040 -40 {lab=b23}
N 8040 20 8040 60 {lab=h23}
N 8040 120 8040 150 {lab=vhold}
N 8040 150 9140 150 {lab=vhold}
N 8440 -30 8440 220 {lab=nbias}
N 8440 -30 8480 -30 {lab=nbias}
N 8480 -430 8480 -330 {lab=pbias}
N 8480 -230 8480 -180 {lab=r2}
N 8480 -180 8480 -130 {lab=r2}
N 8520 -300 8520 -260 {lab=#net7}
N 8520 -200 8520 -180 {lab=r3}
N 8520 -180 8520 -160 {lab=r3}
N 8520 -180 8860 -180 {lab=r3}
N 8520 -100 8520 -60 {lab=#net8}
N 8860 -180 8860 -160 {lab=r3}
N 8860 -180 9460 -180 {lab=r3}
N 8860 -100 8860 -70 {lab=b30}
N 8860 -70 8860 -40 {lab=b30}
N 8860 -70 9140 -70 {lab=b30}
N 9140 -70 9140 -40 {lab=b30}
N 9140 20 9140 60 {lab=h30}
N 9140 120 9140 150 {lab=vhold}
N 9140 150 9740 150 {lab=vhold}
N 9460 -180 9460 -160 {lab=r3}
N 9460 -180 10060 -180 {lab=r3}
N 9460 -100 9460 -70 {lab=b31}
N 9460 -70 9460 -40 {lab=b31}
N 9460 -70 9740 -70 {lab=b31}
N 9740 -70 9740 -40 {lab=b31}
N 9740 20 9740 60 {lab=h31}
N 9740 120 9740 150 {lab=vhold}
N 9740 150 10340 150 {lab=vhold}
N 10060 -180 10060 -160 {lab=r3}
N 10060 -180 10660 -180 {lab=r3}
N 10060 -100 10060 -70 {lab=b32}
N 10060 -70 10060 -40 {lab=b32}
N 10060 -70 10340 -70 {lab=b32}
N 10340 -70 10340 -40 {lab=b32}
N 10340 20 10340 60 {lab=h32}
N 10340 120 10340 150 {lab=vhold}
N 10340 150 10940 150 {lab=vhold}
N 10660 -180 10660 -160 {lab=r3}
N 10660 -180 11200 -180 {lab=r3}
N 10660 -100 10660 -70 {lab=b33}
N 10660 -70 10660 -40 {lab=b33}
N 10660 -70 10940 -70 {lab=b33}
N 10940 -70 10940 -40 {lab=b33}
N 10940 20 10940 60 {lab=h33}
N 10940 120 10940 150 {lab=vhold}
N 10940 150 12600 150 {lab=vhold}
N 11200 -550 11200 -180 {lab=r3}
N 11200 -180 11480 -180 {lab=r3}
N 11480 -230 11480 -180 {lab=r3}
N 11480 -180 11480 -130 {lab=r3}
N 11520 -200 11520 -180 {lab=#net9}
N 11520 -180 11520 -160 {lab=#net9}
N 11520 -180 11780 -180 {lab=#net9}
N 11520 -100 11520 -60 {lab=#net10}
N 11780 -230 11780 -180 {lab=#net9}
N 11780 -180 12000 -180 {lab=#net9}
N 12000 -230 12000 -180 {lab=#net9}
N 12000 -180 12000 -130 {lab=#net9}
N 12040 -200 12040 -180 {lab=#net11}
N 12040 -180 12040 -160 {lab=#net11}
N 12040 -180 12260 -180 {lab=#net11}
N 12260 -230 12260 -180 {lab=#net11}
N 12260 -180 12260 -130 {lab=#net11}
N 12300 -200 12300 -180 {lab=ck}
N 12300 -180 12300 -160 {lab=ck}
N 12300 -180 12460 -180 {lab=ck}
N 12600 120 12600 150 {lab=vhold}
N 12600 150 12600 180 {lab=vhold}
N 12640 90 12800 90 {lab=#net12}
N 12800 40 12800 90 {lab=#net12}
N 12800 40 12840 40 {lab=#net12}
N 12840 -70 12840 -40 {lab=#net13}
N 12840 20 12840 40 {lab=#net12}
N 12840 40 12840 60 {lab=#net12}
N 12840 40 13200 40 {lab=#net12}
N 12840 120 12840 160 {lab=#net14}
N 13200 40 13200 60 {lab=#net12}
C {ipin.sym} 1580 -100 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -440 -920 0 0 {name=p2 lab=band0}
C {ipin.sym} -440 -880 0 0 {name=p3 lab=band1}
C {ipin.sym} -440 -840 0 0 {name=p4 lab=band2}
C {ipin.sym} -440 -800 0 0 {name=p5 lab=band3}
C {ipin.sym} -460 -40 0 0 {name=p6 lab=vco_en}
C {ipin.sym} 1100 -430 0 1 {name=p7 lab=cp_en}
C {iopin.sym} -100 -430 0 1 {name=p8 lab=ibias}
C {opin.sym} 12460 -180 0 0 {name=p9 lab=ck}
C {iopin.sym} -500 -600 0 1 {name=p10 lab=VDDA}
C {iopin.sym} -500 200 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -340 -100 0 0 {name=MEP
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
C {sky130_fd_pr/nfet_01v8.sym} -340 20 0 0 {name=MEN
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
C {lab_pin.sym} -320 -100 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -320 20 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -240 -40 0 1 {name=l3 lab=en_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MPB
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
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=MPM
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
C {lab_pin.sym} 220 -500 0 1 {name=l5 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNMD
L=8
W=19.2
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
C {lab_pin.sym} 220 -100 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 300 -330 0 0 {name=l7 sig_type=std_logic lab=nmin}
C {sky130_fd_pr/res_xhigh_po.sym} 420 -250 2 1 {name=RF
W=0.35
L=1300
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -250 0 0 {name=l8 lab=VSS}
C {lab_wire.sym} 500 -170 0 0 {name=l9 sig_type=std_logic lab=nmf}
C {sky130_fd_pr/nfet_01v8.sym} 820 -250 0 1 {name=MBY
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
C {lab_pin.sym} 800 -250 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 -490 0 1 {name=MCP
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -370 0 1 {name=MCN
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
C {lab_pin.sym} 960 -490 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 960 -370 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 960 -340 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 900 -430 0 0 {name=l14 sig_type=std_logic lab=cp_b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MCF
L=4
W=80
nf=16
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
C {lab_pin.sym} 1220 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -130 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNM
L=8
W=56.6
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
C {lab_pin.sym} 1420 -100 0 1 {name=l17 lab=VSS}
C {lab_wire.sym} 1420 -180 0 0 {name=l18 sig_type=std_logic lab=fd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MNMS
L=0.15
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
C {lab_pin.sym} 1420 -250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1380 -250 0 0 {name=l20 lab=vco_en}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=MPD
L=1.2
W=69.6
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
C {lab_pin.sym} 1420 -500 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=MPDO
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
C {lab_pin.sym} 1720 -500 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 1680 -500 0 0 {name=l23 lab=vco_en}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 2 1 {name=MNVS
L=0.15
W=37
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
C {lab_pin.sym} 1720 -250 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1680 -250 0 0 {name=l25 lab=vco_en}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MNV
L=0.5
W=222
nf=37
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
C {lab_pin.sym} 1720 -100 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1720 50 0 1 {name=RV
W=2.85
L=19
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1740 50 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=MPN
L=1.2
W=139.2
nf=24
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
C {lab_pin.sym} 2020 -500 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MND
L=1.2
W=112
nf=16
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
C {lab_pin.sym} 2020 -100 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MNDO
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
C {lab_pin.sym} 2220 -100 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2180 -100 0 0 {name=l31 lab=en_b}
C {lab_wire.sym} 2100 -250 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 1550 -430 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -330 0 0 {name=MPS1
L=0.6
W=70
nf=14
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
C {sky130_fd_pr/pfet_01v8.sym} 2700 -230 0 0 {name=MPI1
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 -130 0 0 {name=MNI1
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 -30 0 0 {name=MNS1
L=0.6
W=112
nf=14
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
C {lab_pin.sym} 2720 -360 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 2720 -330 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 2720 -230 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 2720 -130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2720 -30 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l39 lab=VSS}
C {lab_wire.sym} 5450 -180 0 0 {name=l40 sig_type=std_logic lab=r1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -130 0 0 {name=C10 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -10 0 0 {name=MB10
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
C {lab_pin.sym} 3060 -10 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 3060 20 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 3020 -10 0 0 {name=l43 lab=band0}
C {lab_wire.sym} 3200 -70 0 0 {name=l44 sig_type=std_logic lab=b10}
C {sky130_fd_pr/res_xhigh_po.sym} 3340 -10 0 0 {name=RH10
W=0.35
L=54.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3320 -10 0 0 {name=l45 lab=VSS}
C {lab_wire.sym} 3340 45 0 0 {name=l46 sig_type=std_logic lab=h10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 90 2 1 {name=MH10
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
C {lab_pin.sym} 3340 90 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 3300 90 0 0 {name=l48 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 -130 0 0 {name=C11 model=cap_mim_m3_1 W=3.2 L=6.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -10 0 0 {name=MB11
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
C {lab_pin.sym} 3660 -10 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 3660 20 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 3620 -10 0 0 {name=l51 lab=band1}
C {lab_wire.sym} 3800 -70 0 0 {name=l52 sig_type=std_logic lab=b11}
C {sky130_fd_pr/res_xhigh_po.sym} 3940 -10 0 0 {name=RH11
W=0.35
L=19.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3920 -10 0 0 {name=l53 lab=VSS}
C {lab_wire.sym} 3940 45 0 0 {name=l54 sig_type=std_logic lab=h11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 90 2 1 {name=MH11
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
C {lab_pin.sym} 3940 90 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 3900 90 0 0 {name=l56 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 -130 0 0 {name=C12 model=cap_mim_m3_1 W=3.2 L=12.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -10 0 0 {name=MB12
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
C {lab_pin.sym} 4260 -10 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 4260 20 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 4220 -10 0 0 {name=l59 lab=band2}
C {lab_wire.sym} 4400 -70 0 0 {name=l60 sig_type=std_logic lab=b12}
C {sky130_fd_pr/res_xhigh_po.sym} 4540 -10 0 0 {name=RH12
W=0.35
L=7.9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4520 -10 0 0 {name=l61 lab=VSS}
C {lab_wire.sym} 4540 45 0 0 {name=l62 sig_type=std_logic lab=h12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4520 90 2 1 {name=MH12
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
C {lab_pin.sym} 4540 90 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 4500 90 0 0 {name=l64 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4860 -130 0 0 {name=C13 model=cap_mim_m3_1 W=3.2 L=25.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4840 -10 0 0 {name=MB13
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
C {lab_pin.sym} 4860 -10 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 4860 20 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 4820 -10 0 0 {name=l67 lab=band3}
C {lab_wire.sym} 5000 -70 0 0 {name=l68 sig_type=std_logic lab=b13}
C {sky130_fd_pr/res_xhigh_po.sym} 5140 -10 0 0 {name=RH13
W=0.35
L=3.15
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5120 -10 0 0 {name=l69 lab=VSS}
C {lab_wire.sym} 5140 45 0 0 {name=l70 sig_type=std_logic lab=h13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 90 2 1 {name=MH13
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
C {lab_pin.sym} 5140 90 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 5100 90 0 0 {name=l72 lab=band3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 -330 0 0 {name=MPS2
L=0.6
W=70
nf=14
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
C {sky130_fd_pr/pfet_01v8.sym} 5600 -230 0 0 {name=MPI2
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
C {sky130_fd_pr/nfet_01v8.sym} 5600 -130 0 0 {name=MNI2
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
C {sky130_fd_pr/nfet_01v8.sym} 5600 -30 0 0 {name=MNS2
L=0.6
W=112
nf=14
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
C {lab_pin.sym} 5620 -360 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 5620 -330 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 5620 -230 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 5620 -130 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 5620 -30 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 5620 0 0 1 {name=l78 lab=VSS}
C {lab_wire.sym} 8350 -180 0 0 {name=l79 sig_type=std_logic lab=r2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5960 -130 0 0 {name=C20 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5940 -10 0 0 {name=MB20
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
C {lab_pin.sym} 5960 -10 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 5960 20 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 5920 -10 0 0 {name=l82 lab=band0}
C {lab_wire.sym} 6100 -70 0 0 {name=l83 sig_type=std_logic lab=b20}
C {sky130_fd_pr/res_xhigh_po.sym} 6240 -10 0 0 {name=RH20
W=0.35
L=54.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 6220 -10 0 0 {name=l84 lab=VSS}
C {lab_wire.sym} 6240 45 0 0 {name=l85 sig_type=std_logic lab=h20}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6220 90 2 1 {name=MH20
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
C {lab_pin.sym} 6240 90 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 6200 90 0 0 {name=l87 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6560 -130 0 0 {name=C21 model=cap_mim_m3_1 W=3.2 L=6.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6540 -10 0 0 {name=MB21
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
C {lab_pin.sym} 6560 -10 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 6560 20 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 6520 -10 0 0 {name=l90 lab=band1}
C {lab_wire.sym} 6700 -70 0 0 {name=l91 sig_type=std_logic lab=b21}
C {sky130_fd_pr/res_xhigh_po.sym} 6840 -10 0 0 {name=RH21
W=0.35
L=19.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 6820 -10 0 0 {name=l92 lab=VSS}
C {lab_wire.sym} 6840 45 0 0 {name=l93 sig_type=std_logic lab=h21}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6820 90 2 1 {name=MH21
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
C {lab_pin.sym} 6840 90 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 6800 90 0 0 {name=l95 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7160 -130 0 0 {name=C22 model=cap_mim_m3_1 W=3.2 L=12.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7140 -10 0 0 {name=MB22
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
C {lab_pin.sym} 7160 -10 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 7160 20 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 7120 -10 0 0 {name=l98 lab=band2}
C {lab_wire.sym} 7300 -70 0 0 {name=l99 sig_type=std_logic lab=b22}
C {sky130_fd_pr/res_xhigh_po.sym} 7440 -10 0 0 {name=RH22
W=0.35
L=7.9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 7420 -10 0 0 {name=l100 lab=VSS}
C {lab_wire.sym} 7440 45 0 0 {name=l101 sig_type=std_logic lab=h22}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7420 90 2 1 {name=MH22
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
C {lab_pin.sym} 7440 90 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 7400 90 0 0 {name=l103 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7760 -130 0 0 {name=C23 model=cap_mim_m3_1 W=3.2 L=25.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7740 -10 0 0 {name=MB23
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
C {lab_pin.sym} 7760 -10 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 7760 20 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 7720 -10 0 0 {name=l106 lab=band3}
C {lab_wire.sym} 7900 -70 0 0 {name=l107 sig_type=std_logic lab=b23}
C {sky130_fd_pr/res_xhigh_po.sym} 8040 -10 0 0 {name=RH23
W=0.35
L=3.15
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 8020 -10 0 0 {name=l108 lab=VSS}
C {lab_wire.sym} 8040 45 0 0 {name=l109 sig_type=std_logic lab=h23}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8020 90 2 1 {name=MH23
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
C {lab_pin.sym} 8040 90 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 8000 90 0 0 {name=l111 lab=band3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8500 -330 0 0 {name=MPS3
L=0.6
W=70
nf=14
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
C {sky130_fd_pr/pfet_01v8.sym} 8500 -230 0 0 {name=MPI3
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
C {sky130_fd_pr/nfet_01v8.sym} 8500 -130 0 0 {name=MNI3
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
C {sky130_fd_pr/nfet_01v8.sym} 8500 -30 0 0 {name=MNS3
L=0.6
W=112
nf=14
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
C {lab_pin.sym} 8520 -360 0 1 {name=l112 lab=VDDA}
C {lab_pin.sym} 8520 -330 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 8520 -230 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 8520 -130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 8520 -30 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 8520 0 0 1 {name=l117 lab=VSS}
C {lab_wire.sym} 11330 -180 0 0 {name=l118 sig_type=std_logic lab=r3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8860 -130 0 0 {name=C30 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8840 -10 0 0 {name=MB30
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
C {lab_pin.sym} 8860 -10 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 8860 20 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 8820 -10 0 0 {name=l121 lab=band0}
C {lab_wire.sym} 9000 -70 0 0 {name=l122 sig_type=std_logic lab=b30}
C {sky130_fd_pr/res_xhigh_po.sym} 9140 -10 0 0 {name=RH30
W=0.35
L=54.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9120 -10 0 0 {name=l123 lab=VSS}
C {lab_wire.sym} 9140 45 0 0 {name=l124 sig_type=std_logic lab=h30}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9120 90 2 1 {name=MH30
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
C {lab_pin.sym} 9140 90 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 9100 90 0 0 {name=l126 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9460 -130 0 0 {name=C31 model=cap_mim_m3_1 W=3.2 L=6.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9440 -10 0 0 {name=MB31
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
C {lab_pin.sym} 9460 -10 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 9460 20 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 9420 -10 0 0 {name=l129 lab=band1}
C {lab_wire.sym} 9600 -70 0 0 {name=l130 sig_type=std_logic lab=b31}
C {sky130_fd_pr/res_xhigh_po.sym} 9740 -10 0 0 {name=RH31
W=0.35
L=19.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9720 -10 0 0 {name=l131 lab=VSS}
C {lab_wire.sym} 9740 45 0 0 {name=l132 sig_type=std_logic lab=h31}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9720 90 2 1 {name=MH31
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
C {lab_pin.sym} 9740 90 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 9700 90 0 0 {name=l134 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10060 -130 0 0 {name=C32 model=cap_mim_m3_1 W=3.2 L=12.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10040 -10 0 0 {name=MB32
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
C {lab_pin.sym} 10060 -10 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 10060 20 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 10020 -10 0 0 {name=l137 lab=band2}
C {lab_wire.sym} 10200 -70 0 0 {name=l138 sig_type=std_logic lab=b32}
C {sky130_fd_pr/res_xhigh_po.sym} 10340 -10 0 0 {name=RH32
W=0.35
L=7.9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 10320 -10 0 0 {name=l139 lab=VSS}
C {lab_wire.sym} 10340 45 0 0 {name=l140 sig_type=std_logic lab=h32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10320 90 2 1 {name=MH32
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
C {lab_pin.sym} 10340 90 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 10300 90 0 0 {name=l142 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10660 -130 0 0 {name=C33 model=cap_mim_m3_1 W=3.2 L=25.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10640 -10 0 0 {name=MB33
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
C {lab_pin.sym} 10660 -10 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 10660 20 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 10620 -10 0 0 {name=l145 lab=band3}
C {lab_wire.sym} 10800 -70 0 0 {name=l146 sig_type=std_logic lab=b33}
C {sky130_fd_pr/res_xhigh_po.sym} 10940 -10 0 0 {name=RH33
W=0.35
L=3.15
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 10920 -10 0 0 {name=l147 lab=VSS}
C {lab_wire.sym} 10940 45 0 0 {name=l148 sig_type=std_logic lab=h33}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10920 90 2 1 {name=MH33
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
C {lab_pin.sym} 10940 90 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 10900 90 0 0 {name=l150 lab=band3}
C {lab_wire.sym} 3440 150 0 0 {name=l151 sig_type=std_logic lab=vhold}
C {sky130_fd_pr/pfet_01v8.sym} 11500 -230 0 0 {name=MRA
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
C {sky130_fd_pr/nfet_01v8.sym} 11500 -130 0 0 {name=MRC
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
C {sky130_fd_pr/nfet_01v8.sym} 11500 -30 0 0 {name=MRD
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
C {sky130_fd_pr/pfet_01v8.sym} 11760 -260 0 0 {name=MRB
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
C {lab_pin.sym} 11520 -260 0 1 {name=l152 lab=VDDA}
C {lab_pin.sym} 11520 -230 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 11520 -130 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 11520 -30 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 11520 0 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 11480 -30 0 0 {name=l157 lab=vco_en}
C {lab_pin.sym} 11780 -290 0 1 {name=l158 lab=VDDA}
C {lab_pin.sym} 11780 -260 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 11740 -260 0 0 {name=l160 lab=vco_en}
C {sky130_fd_pr/pfet_01v8.sym} 12020 -230 0 0 {name=MRE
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
C {sky130_fd_pr/nfet_01v8.sym} 12020 -130 0 0 {name=MRF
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
C {lab_pin.sym} 12040 -260 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 12040 -230 0 1 {name=l162 lab=VDDA}
C {lab_pin.sym} 12040 -100 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 12040 -130 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 12280 -230 0 0 {name=MRG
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
C {sky130_fd_pr/nfet_01v8.sym} 12280 -130 0 0 {name=MRH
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
C {lab_pin.sym} 12300 -260 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 12300 -230 0 1 {name=l166 lab=VDDA}
C {lab_pin.sym} 12300 -100 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 12300 -130 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12620 90 0 1 {name=MHF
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
C {lab_pin.sym} 12600 60 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 12600 90 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 12600 210 0 1 {name=RHF
W=0.35
L=3.84
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 12600 240 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 12620 210 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12820 90 0 0 {name=MHR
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
C {lab_pin.sym} 12840 90 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 12840 -10 0 1 {name=RHT
W=0.35
L=2.88
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 12860 -10 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 12820 -100 0 0 {name=MHE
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
C {lab_pin.sym} 12840 -130 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 12840 -100 0 1 {name=l176 lab=VDDA}
C {lab_pin.sym} 12800 -100 0 0 {name=l177 lab=en_b}
C {sky130_fd_pr/res_xhigh_po.sym} 12840 190 0 1 {name=RHB
W=0.35
L=30.54
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 12840 220 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 12860 190 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 13220 90 0 1 {name=MHC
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
C {lab_pin.sym} 13200 120 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 13200 90 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 13240 90 0 1 {name=l182 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MBYP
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
C {lab_pin.sym} 580 -250 0 0 {name=l900 lab=cp_en}
C {lab_pin.sym} 620 -250 0 1 {name=l901 lab=VDDA}
T {with MBY a transmission gate,
still on at ss where nmin sits near 1 V} 560 -140 0 0 0.2 0.2 {}
