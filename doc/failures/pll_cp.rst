Charge pump design failures
===========================

These are the problems met while sizing ``pll_cp``, with the cause and the
fix that went into the schematic.

DN current 3 % above UP
-----------------------

With L = 0.5 um mirrors, 0.35 um cascodes and a one-unit NMOS reference, the
DN current came out about 3 % above UP at tt. Two effects added up. A
one-finger reference mirrored into a six-finger branch does not give exactly
six times the current in these models (about 0.7 % for NMOS and 0.9 % for the
PMOS lvt device), and the reference NMOS sat at only 115 mV of Vds, where the
current still depends on the drain voltage. The mirrors now use L = 1 um, the
NMOS reference has three fingers like the PMOS reference, and its resistor
drop was raised from 150 mV to 250 mV. The UP/DN mismatch is now within
2 % over vctrl 0.45 to 1.25 V at every corner.

Replica amplifier tracking error
--------------------------------

The first replica amplifier (input pairs at L = 0.5 um, loads at L = 1 um)
left the dump node 17 mV above vctrl at 0.45 V and 12 mV below it at 1.25 V.
That is a finite-gain error (the gain was about 27). Since the dump offset is
dumped onto the switch node capacitance at every pulse, it showed up as
0.5 fC of net charge per cycle, or 25 ps of static phase error at 20 uA. The
input pairs went to L = 2 um and the loads to L = 2 um. The offset is now
about 6 mV at either end of the window and the net charge about 0.1 fC.

Leakage of disabled branches at ff, 125 C
-----------------------------------------

At ff, 1.71 V, 125 C with code 00 the UP current was 4 % high and the UP/DN
mismatch reached 8 %. The disabled 2-unit and 4-unit branches were switched
off only through their cascode gates, and the lvt cascodes still leaked about
1 uA at Vgs = 0. Disabled branches now have their source-device gates pulled
to the rail as well. The first version of that fix used lvt pass devices,
which then leaked from VDDA into the shared ``pgate`` and ``ibias`` nodes and
pulled every current 8 % low. The pass devices for the PMOS gates are now
standard-Vt ``pfet_01v8`` at L = 0.15 um, which still conduct at the 0.9 to
1.2 V those nodes sit at.

Low-threshold NMOS outside the ring
-----------------------------------

The two DN steering switches (W = 2 um, L = 0.15 um) and the NMOS input pair of the replica
amplifier (W = 40 um, L = 2 um) were nfet_01v8_lvt, which the specification allows only in the
ring. Both are now nfet_01v8 at the same sizes. At vctrl 1.25 V the standard-threshold switch no
longer works in triode. With its body effect it needs about 1 V of Vgs, so nd settles between
0.72 V (ss, -40 C) and 0.98 V (ff) and the switch acts as a second cascode. The DN cascodes
below it keep over 0.4 V of Vds, so the DN current stays flat over the window. The standard NMOS
pair conducts from about 0.6 V, and the lvt PMOS pair still carries the amplifier up to about
1.0 V at ss, -40 C, so the two halves overlap at every corner.

The change also showed that UP/DN matching under mismatch was poor. With the mirror devices at
L = 1 um one sample gave 9 % less DN than UP current (a run outside the benches), mostly from
the pfet_01v8_lvt devices, whose Vth mismatch is 10.9 mV um against 3.4 mV um for nfet_01v8.
The reference, source and tail devices of both polarities now use L = 2 um at twice the width,
so every unit has four times the area at the same overdrive. The longer channel also raised the
output resistance of the sources, which took the nominal mismatch at ss, -40 C from 1.7 % to
1.1 % and the dump offset down by 0.5 to 1.6 mV.

Every pfet_01v8_lvt in the cell carries its reason. The sources and cascodes need it because a
standard PMOS of the reference's size takes 1.21 V of Vsg at ss, -40 C against 0.76 V, which
would leave the bias cell's sink on ibias about 0.35 V instead of 0.85 V. A standard UP switch
drops 113 mV at vctrl 1.25 V (ss, -40 C) and pushed the UP/DN mismatch to 2.3 %. Standard PMOS
loads in the amplifier's NMOS half left the dump node 122 mV low at 1.25 V.

The figures below are for the largest step (40 uA). The dump offset is the largest
|dump - vctrl| at five points from 0.45 to 1.25 V with the detector idle. It comes from
``dump_offset`` in ``benches/pump.py`` (the figure cp_dump_mv of bench blocks, which was not
rerun as a whole), run on the corner headers that ``signoff sim signoff/pll.toml pfdcp`` wrote
(schematic, 2026-12-21). The match is (UP - DN) over their mean, over the window and every step,
from a DC sweep of pump and bias outside the benches (schematic, 2026-12-21). The old column is
the lvt cell, from the earlier transient figure at the three corners and from the same DC sweep
at the crossings.

============================  ===========  ===========  ==================
Corner                        Dump offset  Old (lvt)    UP/DN match
============================  ===========  ===========  ==================
tt, 27 C, 1.80 V              4.9 mV       6.4 mV       -0.7 to +0.2 %
ss, 125 C, 1.71 V             6.1 mV       7.6 mV       -0.8 to +0.2 %
ff, -40 C, 1.89 V             4.4 mV       6.5 mV       -0.7 to +0.3 %
ss, -40 C, 1.71 V             6.5 mV       10.0 mV      -1.1 to +0.1 %
ff, 125 C, 1.71 V             7.2 mV       8.4 mV       -1.2 to +1.5 %
============================  ===========  ===========  ==================

Operating point lost at 0.45 V
------------------------------

In one mismatch sample of bench pfdcp the operating point with vctrl held at 0.45 V failed after
gmin and source stepping. ngspice then fell back to a transient operating point, which released
vctrl to ground, and the bench stopped on its own check of the hold voltage. A first guess of
the hold voltage on the amplifier's dump and input nodes lets the operating point converge
directly in that sample and in the others.

Static phase error over the window
----------------------------------

Bench pfdcp finds, at each hold voltage, the skew at the detector's pins that gives zero net
pump charge per 62.5 MHz cycle, at the 20 uA step that the loop uses there. A first version
stepped the skew between the cycles of one run. After a cycle with 1.6 fC of imbalance the
amplifier was still recovering in the next one, which then read 10 % of its charge wrong. Each
run now repeats one skew for three cycles, and the search stays within a few picoseconds of the
zero.

The results below are from ``signoff sim signoff/pll.toml pfdcp`` (schematic, 2026-12-21), the
crossings with ``--at temp=-40`` and ``--at temp=125 --at vdd=1.71``. A positive figure means
that the feedback edge arrives late.

============================  ===========  ===========  ===========  =======
Corner                        0.45 V       0.85 V       1.25 V       Worst
============================  ===========  ===========  ===========  =======
tt, 27 C, 1.80 V              +9.6 ps      -18.6 ps     -29.5 ps     29.5 ps
ss, 125 C, 1.71 V             +13.0 ps     -21.4 ps     -37.3 ps     37.3 ps
ff, -40 C, 1.89 V             +7.2 ps      -16.6 ps     -20.4 ps     20.4 ps
ss, -40 C, 1.71 V             +7.4 ps      +5.6 ps      +9.7 ps      9.7 ps
ff, 125 C, 1.71 V             -6.5 ps      -28.5 ps     -24.7 ps     28.5 ps
tt, 8 mismatch samples        -18 to +14   -33 to -14   -63 to -20   63.0 ps
============================  ===========  ===========  ===========  =======

The specification's 150 ps holds everywhere, but the split in the Budgets section of the plan
does not. The
mid-window figure is mostly the detector and the paths. The up and upb outputs drive the 8 um
lvt UP switches while dn and dnb drive 2 um NMOS, so at tt the UP pulse starts 23 ps later
after ref than the DN pulse after fb. The pump adds +24 to +34 ps at 0.45 V, which is over the
30 ps it was given at ss. There the UP switch pair sits in saturation with pu near 0.7 V, both
switches are off for part of each gate edge, and the UP current of that gap goes to the dump
node when UP ends. At 1.25 V the DN pair does the same with the opposite sign. The mismatch
sigma is 6.8, 10.4 and 15.1 ps at 0.85, 0.45 and 1.25 V, so about 45 ps at 3 sigma at the top
of the window against 30 ps. Runs outside the benches at tt with mismatch turned off in one half
of the bench gave about 10 ps of sigma from the receiver and detector. Most of the pump's share
at 1.25 V comes from the saturated DN switch pair, since larger switches halved it.

Attempts, each at tt with the 20 uA step:

* An ideal follower on the dump node (a scratch deck with the first standard-threshold cell)
  gave +17.1 and -35.7 ps at the window ends against +9.4 and -27.7 ps, so the real dump offset
  takes about 8 ps off the error.
* The L = 2 um mirrors (kept) cut the mismatch sigma from 12.5, 16.1 and 18.0 ps to 6.8, 10.4
  and 15.1 ps at 0.85, 0.45 and 1.25 V over the same eight samples, and moved the nominal
  figures by up to 2.3 ps.
* DN switches at W = 6 um, L = 0.3 um halved the sigma at 1.25 V over eight scratch samples, but
  their mean there went from -25 to -45 ps, because the larger gate slows dn. Not kept.
* Detector output inverters with a low crossing for up and upb (PMOS 1 um, NMOS 2 um) gave
  -2.8, -14.9 and +17.8 ps at 0.45, 0.85 and 1.25 V. With a high crossing for dn and dnb as well
  (PMOS 3 um, NMOS 0.5 um) they gave +0.9, -1.7 and +24.1 ps, and -0.7, -3.7 and +33.5 ps at
  ss (scratch runs). The spread over the window shrank from 39 to 26 ps, but the detector's pair
  skew and overlap would have to be checked again, so the detector is unchanged.

The reference frequency itself hardly matters. At ff, 125 C and 1.71 V the 20 uA figures at
31.25 and 62.5 MHz agree within 0.2 ps, so leakage over the longer cycle is negligible. At tt,
31.25 MHz with the 40 uA step that the loop uses there gave 23.3 ps against 29.5 ps (runs
outside the benches).

Preset buffer too weak for the band search
------------------------------------------

The first preset path switched the replica amplifier's input to vmid and joined its dump node to
vctrl through a 10 um / 20 um transmission gate. That amplifier is a single-stage follower with
10 uA tails, so it gives vctrl about 10 uA in either direction. The search steps the preset by
0.4 V and must settle within 5 mV in 8 cycles of the 62.5 MHz reference (128 ns). C1 lags behind
R1 (R1 C1 is about 0.9 us), so for most of a count R1 carries up to 36 uA between vctrl and C1,
which the old path could neither supply nor hold against.

The preset now has an amplifier of its own, enabled only while preset is high. Its input is one
of vmid, vlo and vhi (preset_hi wins over preset_lo, both low selects vmid), so the selection
goes through three transmission gates in front of it. It has an NMOS pair and an lvt PMOS pair
that together cover 0.45 to 1.25 V at every corner, a standard-Vt PMOS pull-up and a class A
NMOS sink on vctrl, and a 1 pF Miller capacitor behind a transmission gate. The replica
amplifier now follows vctrl in every mode (M63 and M64 always on), so the dump node is already at
vctrl when preset falls, and its select gates and the old preset drive are gone. Every device
that stays on vctrl while preset is low is standard-Vt, since an lvt PMOS of W = 10 um at L =
0.5 um leaks 11 nA at ss, 125 C, which would move the static phase error by about 9 ps. The
standard NMOS sink leaks about 1 nA there.

The first attempts, each at tt in scratch runs:

* Two amplifiers, an NMOS-input one for vhi and a PMOS-input one for vmid and vlo, handing over
  at each change. The newly enabled amplifier's Miller capacitor met its gate node at a stale
  voltage, the pull-up came fully on, and vctrl overshot to 1.44 V on the way to 1.19 V and took
  120 ns. One amplifier with both pairs summed through mirrors into one output node only sees its
  input move when the selection changes.
* A 60 uA sink mirrored from ngate at L = 0.5 um. Going down from vmid, C1 pushes current back
  through R1, vctrl fell at 4 V/us, undershot to 0.29 V and settled after 258 ns. The sink now
  mirrors its own diode at the same length (M126 to M128) at 20 times its current.
* Mirrors of equal size. The two paths that go through two mirrors see larger drain voltages at
  their intermediate mirror (M110, M118), which left vctrl 5 mV below the tap at vmid and 9.6 mV
  below it at vlo. M110 is 4 % and M118 8 % narrower, which brings the offset within 5 mV at every
  corner below.

The figures below come from ``preset_figures`` in ``benches/pump.py``, run outside the benches on
the corner headers that signoff sim wrote (schematic, 2026-12-21). The selection steps from vmid
to vhi, back to vmid, and to vlo, each held for 8 + 32 reference cycles (640 ns), from an operating
point with preset high. The settling time is the worst of the three steps, to within 5 mV of the
held value. The resistance is the change of vctrl under a 40 uA test current in the first vmid hold.
C1 is read at the end of each hold, because the loop starts from there when preset falls.

=====================  ========  ========  ========  ========  ========  =========================
Corner                 vmid      vhi       vlo       Settling  Output    C1 after vhi, vmid, vlo
=====================  ========  ========  ========  ========  ========  =========================
tt, 27 C, 1.80 V       0.851 V   1.183 V   0.476 V   52.5 ns   9.3 Ω     1.019, 0.935, 0.702 V
ss, 125 C, 1.71 V      0.810 V   1.126 V   0.455 V   81.0 ns   11.1 Ω    0.939, 0.888, 0.711 V
ff, -40 C, 1.89 V      0.892 V   1.242 V   0.498 V   42.4 ns   7.5 Ω     1.108, 0.976, 0.681 V
ss, -40 C, 1.71 V      0.806 V   1.121 V   0.451 V   79.7 ns   10.7 Ω    0.942, 0.886, 0.698 V
=====================  ========  ========  ========  ========  ========  =========================

The first hold after preset rises is slower, because the amplifier's output node starts at
VDDA with the pull-up off. From a discharged filter (vctrl and C1 at 0 V) vctrl started to move
80 ns after preset and was within 5 mV of vmid after 182 ns at ss, 125 C, and C1 reached 0.29 V
by the end of that count (scratch run).

A band change from code 7 to code 8 while the preset held vmid, with the ring running, moved
vctrl by under 0.1 mV (scratch run at tt). While preset is high the cell draws 230 to 400 uA
from VDDA, most of it in the sink (scratch runs at tt, ss and ff). With preset low the pump is
unchanged: bench pfdcp gave +9.6, -18.5 and -29.3 ps at 0.45, 0.85 and 1.25 V at tt, +13.6,
-20.5 and -36.6 ps at ss, 125 C, and +6.8, -16.6 and -20.0 ps at ff, -40 C (signoff sim
signoff/pll.toml pfdcp, schematic, 2026-12-21), and the dump offset is still 4.9, 6.1 and 4.4 mV
at tt, ss and ff.
