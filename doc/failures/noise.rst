Noise estimate failures
=======================

These are the problems met while building the jitter estimate at 1 GHz (bench ``noise``), with
the cause and, where there is one yet, the fix.

Jitter four times the limit from the oscillator's bias current
--------------------------------------------------------------

This is not fixed. The first run of bench noise at tt on the drawn oscillator (band 1, vctrl
0.832 V, loop bandwidth 1.88 MHz, ``make noise``, 2026-12-22) estimates 61.5 ps against the
15 ps limit. The ring's own devices give 8.8 ps, the pump 0.8 ps and R1 1.4 ps. The rest comes
from the current that starves the ring, 52.7 ps from the bias block and 30.6 ps from the
oscillator's own V-to-I and mirrors.

The ring's frequency follows its starving current closely. A microampere into the PMOS starving
gate moves it by 5.4 MHz, so the frequency goes about as the current to the power 0.8. The floor
current from the bias block carries the beta multiplier's white noise, about 4.7 pA/√Hz on its
10 µA, and the 9.6:1 mirror into the starving gate passes it unfiltered. As a frequency noise it
puts the free-running oscillator at −73.8 dBc/Hz at 1 MHz, 18 dB above the ring's own devices
(−91.5 dBc/Hz), and the loop leaves it in from about 200 kHz to 3 MHz. XM3, the beta multiplier's
diode, gives 37 ps of it. On the oscillator's side the flicker of the NMOS gate's diode (MND,
L = 0.3 µm) gives 26 ps.

Bias block and bias path together must come down from 61 ps to about 12 ps, which is 14 dB less
noise power near the loop's bandwidth. We see two steps, neither taken here because the
oscillator is shared with other work.

1. A low-pass on the floor current's mirror gate (between MPB and MPM), with its corner well below
   200 kHz. It sits outside the V-to-I path, so the loop's control path does not see it. A corner
   that low settles in tens of microseconds, and the lock time allows 1 µs for the bias, so a
   switch must short its resistor while the bias starts.
2. A larger MND and NMOS starving devices, or both at a longer length since they must match, and
   larger MNMD, MNM and MPD, whose flicker follows.

Noise run of the bias path with the ring free
---------------------------------------------

The deck that reads the bias path's noise first let the ring's nodes find their own operating
point. ngspice found it with gmin stepping for ``op``, but the operating point that ``noise``
repeats then failed with too many iterations. The ring's nodes are now held at mid-supply in that
deck, which the starving gates' bias does not see.

Three attempts at the bias path, on the schematic
-------------------------------------------------

The drawing is to be redone with the oscillator's new bias, so each attempt was made on a scratch
copy of the schematic and run through bench noise at tt on the schematic (``signoff sim
signoff/pll.toml noise --corner tt_027C_1v80 --schematic``, 2026-12-22). The schematic as it stands
gives 64.7 ps, against 61.5 ps for the drawn oscillator, so the attempts are compared with that
figure. The third attempt meets the limit, and the 12 ps stretch with little to spare, at 11.9 ps.
A second run of it gave the same figure within 0.01 ps. The pump gives 0.8 ps and R1 1.4 ps in
every run.

================================  ======  ====  =========  ==========  ====  =====  =======  =========
Schematic                         Jitter  Ring  Bias path  Bias block  Band  vctrl  Gain     Bandwidth
                                  (ps)    (ps)  (ps)       (ps)              (V)    (MHz/V)  (MHz)
================================  ======  ====  =========  ==========  ====  =====  =======  =========
Unchanged                         64.7    8.6   30.6       56.3        3     0.772  620      2.08
1, floor filter on MPM's gate     31.3    8.8   30.0       1.7         3     0.750  605      2.03
2, the first with longer mirrors  15.6    5.8   14.3       1.8         4     0.771  554      1.85
3, floor filter on MNM's gate     11.9    6.3   10.0       0.4         4     0.719  528      1.75
3 with the ring's MNS at 0.3 µm   15.6    8.4   13.0       0.4         3     0.765  712      2.39
================================  ======  ====  =========  ==========  ====  =====  =======  =========

In the first attempt MPM's gate leaves ibias for a new node pmg. An 8 MΩ res_xhigh_po (W 0.35, L
1400) joins ibias to pmg, a 4 pF pfet_01v8 gate capacitor (24 of W 5, L 4) holds pmg to VDDA, and a
pfet_01v8 bypass (W 0.42, L 0.15) shorts the resistor. The corner is near 5 kHz. The bias block's
share falls from 56.3 to 1.7 ps, but the oscillator's own path stays at 30 ps. MND's flicker gives
25.1 ps of it, MNMD and MNM 8.0 and 7.5 ps, and the filter resistor's own noise 4.8 ps. The new
devices cover 970 µm² of gate and resistor body. The capacitor is charged by the bias block's 10 µA
within 0.5 µs of bias_en, but vco_en then switches MPM's drain on and steps pmg by 6.7 mV. A bypass
that opens with vco_en leaves the floor current 1.3 % high, and it takes 35 µs to come within 0.1
%. Held closed for 5 µs after vco_en, the starving currents are within 0.1 % after 0.17 µs and
opening it moves them by 0.01 %. In the short ring runs, where the bypass opens with vco_en, the
band ends read up to 1.9 % high, which is that step.

The second attempt adds longer mirrors. MND and MNS1 to MNS3 go to L 0.6 µm (W 17.6 and 112, so the
ratio holds), and MNMD and MNM to L 4 µm (W 4 and 6.4). We first took MND and MNS to 1.2 µm with
four times the width. The ring's NMOS side then no longer starved (a current into nbias moved it by
−0.14 MHz/µA against 3.7), the lock moved to band 6 at 448 MHz/V, and the bench stopped at its kick
linearity check (6.6 % against 5 %), so that run gave no figure. At 0.6 µm the estimate is 15.6 ps.
The ring's own devices fall from 8.8 to 5.8 ps, since MNS's flicker is part of them. What remains
is MND's flicker (7.4 ps), the filter resistor (4.9 ps), MPD's flicker (4.7 ps), MNMD and MNM (3.5
to 4.6 ps each, white and flicker) and MPM's white noise (3.4 ps). The mirrors add 190 µm². The
wider MNS loads the ring's NMOS rails, so the light bands speed up. Code 0 at 0.85 V goes from 2022
to 2584 MHz and its span over the window from 35.8 to 22.4 %, under the 35 % that the band plan
needs. In the bias path's noise deck the nbias pole falls from 500 to 126 MHz, still 70 times the
loop's bandwidth.

The third attempt filters the floor at its last gate, so that MPB, MPM, MNMD and the bias block are
all behind the filter. MPMS and MNMO are taken out, so MPM feeds nmin whenever the bias block runs
and nmin is charged during the 32-cycle wait. MNM's drain reaches pbias through a new nfet_01v8
switch MNMS (gate vco_en, W 4, L 0.15), as the V-to-I does through MNVS. MNM's gate moves to a new
node nmf, with 8 MΩ (W 0.35, L 1400) from nmin, an 8 pF nfet_01v8 gate capacitor (48 of W 5, L 4)
to VSS and a pfet_01v8 bypass (W 4 in two fingers, L 0.15). MND goes to L 1.2 µm at W 27.6, which
gives the same gate voltage as a 0.6 µm diode, MNS stays at 0.6 µm as in the second attempt, and
MNMD and MNM go to L 8 µm (W 8 and 12.8). The estimate is 11.9 ps. MND's flicker gives 5.1 ps,
MPD's flicker 5.0 ps, MNM's white noise 3.6 ps, MPD's white noise 3.3 ps and MND's 2.9 ps, and the
filter resistor and the bias block are under 0.5 ps each. The new and larger devices add 1790 µm²
to the 14494 µm² of the drawn oscillator. A minimum bypass charged nmf through about 40 kΩ and took
2 µs, hence the wide one. Opened with vco_en, the bypass still leaves the floor 1.6 % high, because
MNM's drain rises when MNMS closes and couples into nmf, and the error takes over 100 µs to decay.
Held closed for 5 µs after vco_en, the currents are within 0.1 % after 0.19 µs, and still 0.28 %
off at the first count, eight reference cycles on. The band plan suffers as in the second attempt
(code 0 spans 21.0 %, code 4 42.5 %, code 15 54.7 %).

With the ring's MNS left at 0.3 µm and MND at L 2.4 µm, W 36 (the same gate voltage), the spans
stay (code 0 41.6 %, code 3 59.4 %), but the estimate is 15.6 ps. MND's white noise then rises to
5.9 ps, since the long diode's gm is lower, and MND's flicker, MPD and MPN give 5.8, 5.3 and 4.6
ps.

For the redrawn oscillator we would take the third attempt's bias path, with its two consequences.
The bypass must stay closed through the band search, so it needs a signal that is low until the
search ends, such as the pump's enable cp_en, brought to pll_vco as a new port. The NMOS starving
devices at 0.6 µm shrink the light bands' span, so the ring's starving must be sized again with the
new bias, which is planned anyway, before the band plan is checked. What remains is MPD with MPN,
MND and MNM's white noise, and with the ring at 6.3 ps the margin to 12 ps is small. The next steps
would be longer MPD, MPN and MPS together, since their Vth moves with length and they must match,
and a floor that carries less of the ring's current.

Detector, divider and buffer left out of the estimate
-----------------------------------------------------

This is fixed. The estimate used to leave out the receiver, detector, divider, retimer and output
buffer, and it gave the oscillator's whole bias path as one figure, so neither could be held
against the plan's jitter budget. Bench noise now estimates the edges and splits the bias path by
device name into the tuning path and the floor.

Every stage whose output edge sets the timing of up, dn or clk_out is taken from a short transient
of the receiver, detector, divider and buffer, clocked at 1 GHz with the reference at 62.5 MHz. At
the instant each output crosses mid-supply, the output is held there and the cell's gates at their
values, and ``.noise`` gives the noise current into the output. We treat the edge as a ramp from
the rail at its own slew, driven by the current that flows at mid-supply. White noise then moves
the edge by the charge it adds over the ramp, and flicker by the change it makes in the drive
current. The counter's own stages are not counted, because the retimer takes fb's edge from ck
again. The receiver, detector, divider and retimer are referred to the detector's input and
low-passed by the loop, and the buffer goes straight to clk_out. Each stage gives 12 to 100 fs rms
per edge, and the edge runs take about 9 CPU seconds.

.. list-table:: Jitter at tt and 1 GHz by group (bench noise on the schematic, trial oscillator netlist with cp_en high, 2026-12-22)
   :header-rows: 1

   * - Group
     - Plan's budget
     - Before
     - After
   * - Ring devices
     - 6 ps
     - 6.62 ps
     - 6.62 ps
   * - Tuning path
     - 5 ps
     - 10.13 ps with the floor
     - 9.20 ps
   * - Floor and bias block
     - 3 ps
     - bias block 0.81 ps
     - 4.32 ps (bias block 0.81 ps)
   * - Pump
     - 1.5 ps
     - 0.76 ps
     - 0.76 ps
   * - R1
     - 2.5 ps
     - 1.36 ps
     - 1.36 ps
   * - Detector with divider, retimer and buffer
     - 1.5 ps
     - not estimated
     - 0.09 ps
   * - Total (limit 15 ps, stretch 12 ps)
     - 9.0 ps
     - 12.23 ps
     - 12.23 ps

Of the edges, the detector gives 0.070 ps, the divider 0.046 ps, the buffer 0.026 ps, the
receiver 0.021 ps and the retimer 0.016 ps. The total does not move, and the tuning path, the
floor and the ring are over their budget lines, which the bench prints as notes.

The split first went by the schematic's device names, which Magic's extraction replaces by
numbers, so on the extracted oscillator the bench stopped. It now goes by net: a device of the
bias path on ibias, nmin, nmf or fd is the floor's, and the drawn oscillator labels those nets.
The divider and the buffer were then added to bench noise's cells.

Parts that did not add up
-------------------------

The first noise runs of the new bias path stopped with "the devices' noise parts do not add up to
ngspice's total". The parts were 2.7 % short at 1 GHz only, the top of the sweep, where the deck's
own supply and bias stand-in resistors (rsup_b, rcp_b) carry a visible share of the noise on the
low-impedance pbias node. Their vectors have no instance path, so the bench did not read them. The
bench now counts the deck's own resistors among the parts, in no group (bench noise at tt on the
schematic, 2026-12-22).

The quiet bias path, on the schematic
-------------------------------------

The oscillator's bias path was sized again with the floor filtered at MNM's gate, the diodes MPD
and MND at L = 1.2 um, the starving devices at L = 0.6 um, and the ratio from each diode to its
starving devices at 1:2. Each step was run through bench noise at tt on a scratch copy of the
schematic's netlist (``signoff sim signoff/pll.toml noise --corner tt_027C_1v80 --schematic``,
2026-12-22), with short ring runs of codes 0 and 15 at the window's ends beside it.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Jitter
     - Code 0, f(1.25 V)/f(0.45 V) - 1
     - What moved
   * - The third attempt above, filter on the new cp_en bypass
     - 12.2 ps
     - 18.9 %
     - MND's flicker 5.4 ps, MPD's flicker 4.9 ps, MNM's white noise 3.5 ps
   * - MPD and MPN at 1.2 um, MPS at 0.6 um, twice the V-to-I current
     - 7.0 ps
     - 29.0 %
     - code 0 first ran 27 % faster with MPS at W 120, so MPS stays at W 70
   * - Both ratios 1:2 (MPD 69.6/1.2, MPN twice MPD, MND 112/1.2), floor and V-to-I 1.85 times
     - 6.2 ps
     - 25.8 %
     - tuning path 3.5 ps with the floor, ring 4.7 ps
   * - Floor source saturated (MNMD 32/8, MNM 56.6/8), floor 0.6 times, RV 11.2 um
     - 6.0 ps
     - 34 %
     - ring 4.5, tuning 2.4, floor 1.9, pump 1.1, R1 2.1 ps

Shrinking the starving devices for a harder starve did not work at first: with MPS and MNS at W/L
near 100 the ring fell into a small-swing mode at code 0 (r1 swinging 0.75 to 1.12 V, ck stuck)
and code 15 stopped at 0.45 V, so the starving devices keep the first cut's W/L near 117 and 187.
The last step costs the loop its bandwidth on the schematic (1159 MHz/V and 3.66 MHz at tt, band
4), but the schematic runs the bands about 1.6 times faster than the drawn ring, so the drawn
oscillator's lock band and gain are what the loop is judged on.
