Oscillator design failures
==========================

These are the problems met while sizing ``pll_vco`` on the schematic, each with its cause and
the change that fixed it where there is one.

Weak PMOS at twice the minimum length
-------------------------------------

The first ring used pfet_01v8 at L = 0.3 um for the starving devices and their diode. The bias
diode then sat 1.32 V below VDDA and the ring ran slowly. At this length pfet_01v8 carries only
about 2 uA/um at Vsg = 1.0 V, against 30 uA/um at L = 0.15 um. The starving PMOS, the bias
diodes and the ibias mirror now use pfet_01v8_lvt at L = 0.35 um (its minimum), which gives
42 uA/um at the same Vsg.

Ring too slow with long inverters
---------------------------------

With 2x minimum length in the inverters (pfet_01v8_lvt L = 0.35 um, nfet_01v8 L = 0.3 um) the
lightest band stopped at 1.14 GHz at ss and 1.25 V, below the 1.15 GHz target before any
margin. The PMOS gate area was the largest part of the fixed load. The inverter devices now use
L = 0.15 um, which raised the same point to 2.07 GHz before rescaling. Only the starving devices
keep the long length, since they set the current and so most of the flicker. A later check with
the NMOS inverter alone at L = 0.3 um dropped the ss top from 1.44 to 1.10 GHz, so it stays at
0.15 um as well.

Gain squeezed into the top of the window
----------------------------------------

The first V-to-I device (W = 20 um, L = 1 um) conducted only above about 0.6 V, so the whole
tuning happened in the upper part of the control window. Reaching 35 % span that way took a 4:1
current range and gave 0.96 f per volt at 0.85 V. The device is now W = 60 um, L = 0.5 um,
which conducts from about 0.45 V, and the floor current from ibias was raised to 120 uA. The
gain at the lock points is now 0.5 to 0.6 f per volt.

Model bins that fail or misbehave
---------------------------------

Some kit sizes abort ngspice with a fatal parameter check at one corner only, for example
pfet_01v8 W = 4 um nf = 2 L = 2 um (negative Vsat), nfet_01v8 W = 6 um nf = 3 L = 2 um
(negative Pclm) and nfet_01v8 W = 4 um nf = 4 L = 0.15 um at ss. A neighbouring size,
W = 4.8 um nf = 4, passes every check, but as the weight-4 band switch it behaved at ss as if
it barely conducted. The band step from code 3 to code 4 fell to 9 % while its neighbours were
16 and 19 %. The band switches now use a 1.3 um unit, with the weight-4 switch as a single
5.2 um finger, and the ss step is back to 14 %. Every distinct device size is checked at all
five corners before a sweep.

Bench artefacts
---------------

The first frequency step after vco_en rises reads high, because the ring takes about 15 ns to
settle after start-up, and the held plates charge from the enable. The staircase therefore starts
56 ns after the enable, and a point that follows a band change turning a bit off waits 40 ns for
its plate. A 50 ps step of vctrl from its ideal source stopped two sweeps with "timestep too
small" at tt and ss, so vctrl ramps over 1 ns.

The drift traces run 2 us each with fixed steps. Read on ``ck``, whose edges last about 50 ps, a
steady heavy band scattered by 2000 ppm from window to window with 190 ps steps (tt, code 15,
0.45 V), because each edge fell between two steps. The traces are read on the ring node ``r1``
instead. The windows also beat against the steps: at ff, code 7 at 0.45 V read 576 ppm with
65 ps steps, in a pattern that repeats every three windows, and at ss, code 0 at 0.45 V read
645 ppm with 40 ps steps, 24.0 to a cycle, in a swing that repeats every 650 ns. The steps were then
set to at least 20 a cycle and no longer than 40 ps, with a whole number of them and a half in a
cycle. The trace at ss then read 70 ppm, all of it in the first window after the change, against
74 ppm with 20 ps steps under ngspice's own step control, and the one at ff read 2 ppm. The steps
that the bench ``drift`` takes now are given under "Drift after a band change" below.

At ff the divider's input stage and the buffer, drawn as whole inverters, switched so fast that
ngspice cut its steps on every edge and a drift trace cost four times as much. Where the divider
is not needed, ``ck`` now drives the same gates with their drains on the other rail, which moves
the top of the lightest band by under 0.1 % against the real divider and buffer.

At ss and -40 C code 15 runs at 127 MHz at 0.45 V (7.9 ns a cycle), and the sweep of the heavy
bands, which counted 15 ns a point, found only two rising edges in a window there. The counts now
follow the bands' speed. Each heavy point is counted for four cycles of the frequency that the light
bands predict, with the period taken as linear in the code (4 % fast at most at tt), and the top
with the divider for 34 cycles of band 0 at 1.25 V, so that a whole feedback cycle always falls
inside. The light bands have no such prediction. Their counts fall with the code from 10 ns at code
7, and a sweep in which some point holds fewer than three cycles runs once more with every count set
to four of that point's cycles. At ss and -40 C the light sweep needs that second run. The
oscillator's part of bench blocks then takes 187 s of CPU, against 117, 133 and 139 s at tt, ss and
ff (``signoff sim signoff/pll.toml blocks`` at each corner, and at ss with ``--at temp=-40 --at
vdd=1.71``, 2026-12-21, schematic).

Scratch decks must start ngspice with signoff's settings (``set ngbehavior=hsa``). Without them
the instance's ``m=1`` that the kit's xschem symbol writes on res_xhigh_po overrides the model's
``m=0.5`` on its two end capacitors, each end carries the whole body's poly capacitance, and the
ring with held plates runs 2 % to 5 % slower than under signoff.

Temperature drift at ss (open)
------------------------------

At the ss process and 1.71 V the ring runs about 31 % faster at 125 C than at -40 C for the same
code and control voltage (code 0 at 0.85 V: 1223 MHz hot, 936 MHz cold). The bias currents
differ by only about 6 % between the two, so the drift comes from the ring itself. The minimum
length pfet_01v8 inverters work with little overdrive at 1.71 V, and their threshold rises in
the cold. A band chosen cold at 0.85 V cannot come down far enough once the die is hot: the
band's floor is still 8 to 9 % above the target. A band chosen hot needs about 1.31 V in the
cold, 2 to 3 % beyond the window. At ff the two temperatures agree within 6 % and every case
stays inside the window.

A trial with pfet_01v8_lvt inverters (L = 0.35 um) cut the drift at code 0 to 2 %, but the
lightest band then reached only 1.03 GHz at ss, short of the 1.15 GHz target. With narrower lvt
inverters (24 um) and 40 % more starving current the lightest band reached 1.46 GHz at ss and
stayed within 1 % between the two temperatures. Code 15 still drifted by 16 %, though, and the
span of code 0 at ss fell to 30 %. This is not fixed yet.

Floating bottom plates of the bands that are off
------------------------------------------------

A band switch that is off used to leave its MIM's bottom plate floating, held only by the
switch's junction and leakage. In the loop's dry runs the ring's frequency at a fixed vctrl kept
rising for microseconds, and the loop then settled 3 to 9 mV below the voltage that a dry run had
read (tt and ss, 62.5 MHz). With the bias and ring alone and vctrl from a source, the ring ran
0.28 % faster after 0.5 µs than after 0.1 µs at ss (0.1 % at tt), while a floating plate moved
from 1.17 V to 0.15 V over 1.8 µs. At ff and 31.25 MHz two dry runs whose presets differed by
3 mV ran at 499 MHz and 395 MHz. Setting the plates to 0.15 V at the start did not stop the drift,
because the plates then shift with the ring nodes' mean when the ring starts. A long pull-down on
each plate (W = 0.42 um, L = 8 um) made the ring 11 % to 15 % slower and was not kept: the plate
then swings below ground with the ring node, and the off switch conducts in reverse.

Each off plate is now held at ``vhold``, about half of VDDA, through a res_xhigh_po 0.35 um wide
(400 kOhm for the LSB, then 140, 58 and 23 kOhm). A PMOS at the resistor's ``vhold`` end, driven
by the band bit itself, opens while the bit is on, so the on plates draw nothing from ``vhold``.
A held plate follows its ring node through the MIM and swings about 0.8 V either side of
``vhold``, and it stays above 0.08 V at every corner, so the switch's junction never conducts.
Each resistor is about ten times 1/(2 pi f C) at the lowest frequency at which its bit is off,
and with its switch it settles its plate in 5 to 10 ns. ``vhold`` comes from an NMOS follower
inside the cell, biased by a replica and a resistor divider, and vco_en turns both off. It sits
at 0.89, 0.85 and 0.94 V at tt, ss and ff.

Holding the plates makes the top band faster, not slower, because a floating plate sits low,
where the switch's junction has more capacitance. The table gives code 0 with the holds, with the
hold resistors, switches and follower removed from the same cell, and in the cell as it was
before (floating plates, floor current twice the diode's). It comes from the oscillator bench's
sweep run by hand with signoff's ngspice settings on 2026-12-21 (schematic), the ring enabled
1 ns into the run and read from 56 ns.

======  ======  ==========  ===================  ==================
Corner  vctrl   Held (MHz)  Holds removed (MHz)  Cell before (MHz)
======  ======  ==========  ===================  ==================
tt      1.25 V  1704.7      1617.5               1742.9
tt      1.80 V  1972.3      1893.0               1988.0
ss      1.25 V  1450.6      1380.9               1474.5
ss      1.71 V  1594.9      1530.9               1603.5
ff      1.25 V  2001.8      1884.1               2034.3
ff      1.89 V  2474.0      2370.3               2478.9
======  ======  ==========  ===================  ==================

The oscillator's figures no longer depend on how the ring starts. The tuning sweep of bench
blocks was run by hand at each corner on 2026-12-21 (schematic), once with vco_en rising 1 ns into
the run, as the benches do, and once with the ring already enabled at the operating point. The
two agree within 0.1 % at every point, against 16 % for the lowest band at tt before. The
operating point with the ring enabled now converges at ff, through ngspice's dynamic gmin
stepping.

======  ==================  ===================  ================  ==================
Corner  f_low (MHz)         f_high (MHz)         Overlap (%)       Largest difference
======  ==================  ===================  ================  ==================
tt      242.85 / 242.71     1704.72 / 1704.75    19.98 / 19.96     0.075 %
ss      198.16 / 197.97     1450.40 / 1450.49    16.04 / 15.99     0.098 %
ff      291.08 / 290.97     2002.74 / 2001.87    26.25 / 26.22     0.044 %
======  ==================  ===================  ================  ==================

Each pair is the enable edge first, then the ring running from the operating point. The largest
difference is over the 32 points at the window's ends and the floor.

Weak follower for the hold level
--------------------------------

On a scratch deck, the first follower (W = 2 um, L = 1 um at 3.7 uA, with 70 and 180 kOhm in the
replica's divider) put ``vhold`` at only 0.68 V, because its body effect raised its Vgs to
0.85 V. When every bit turned off at once (code 15 to 0 at tt and 1.25 V) the plates drew about
50 uA, ``vhold`` fell by 70 mV and took 100 ns to recover, the plates swung down to -0.25 V, and
the ring was still 2900 ppm slow 50 ns after the change. The replica and the follower are now 4
and 32 um wide at L = 0.5 um, the follower carries 30 uA, eight times the replica, and the
divider's top resistor is 21 kOhm. A follower at 16 uA still left 189 ppm at ss (code 0 at
0.45 V, 50 ns after the change), and 0.8 pF of MIM on ``vhold`` made that 213 ppm, since the
follower must then recharge it too. At 30 uA without the capacitor it is 77 ppm.

Equal time constants too slow at ss
-----------------------------------

On a scratch deck with the resistors scaled as 1/C (400, 200, 100 and 50 kOhm, about 10 ns each
with their switch), the plates at ss started from -0.65 V after a change from code 15 to 0,
because the switch's reverse conduction is weak when hot, and the ring was still 342 ppm slow
50 ns after the change (code 0 at 1.25 V). The heavier bits, whose switch junctions carry most of
the off load, now settle in 5 to 7 ns (140, 58 and 23 kOhm), and only the LSB keeps 400 kOhm.

Band 0 narrowed by the held plates
----------------------------------

The held plates speed up the bottom of the window more than the top, and with the floor current
at twice the diode's, band 0 spanned only 29.4 % at ss (1191 to 1541 MHz). The floor current
(MNM) is now 1.6 times the diode's, which widens band 0 at ss to 38.4 % (1048 to 1451 MHz). The
cell with floating plates spanned 32.6 % there.


Drift after a band change
-------------------------

The bench ``drift`` gives the spread of the ring's frequency over 50 ns windows from 50 ns to 2 us
after a band change (``vco_drift_ppm``). It runs the four changes that move the most plates (15 to
0, 8 to 7, 7 to 8 and 14 to 15) at both ends of the control window, with the bias and the gate
stand-ins on ``ck``, and prints each trace's spread as well. A short sweep of its own gives each
band's frequency, from which the trace's step is set. The figures below come from ``signoff sim
signoff/pll.toml drift`` at each corner on 2026-12-21 (schematic), on a machine shared with other
runs, where the CPU time of one deck varied by up to 30 % between repeats.

=========================  =======  =======  =======
Spread (ppm)               tt       ss       ff
=========================  =======  =======  =======
Code 0, 0.45 V (from 15)   17.5     75.2     8.0
Code 7, 0.45 V (from 8)    13.0     7.9      3.8
Code 8, 0.45 V (from 7)    16.1     19.3     4.3
Code 15, 0.45 V (from 14)  5.8      4.8      3.9
Code 0, 1.25 V (from 15)   9.4      52.4     3.1
Code 7, 1.25 V (from 8)    8.0      6.2      1.2
Code 8, 1.25 V (from 7)    6.1      14.6     1.0
Code 15, 1.25 V (from 14)  6.2      5.5      4.4
vco_drift_ppm              17.5     75.2     8.0
CPU of the bench           910 s    828 s    1576 s
=========================  =======  =======  =======

At ss nearly all of the drift of code 0 falls in the first window after the change.

Each trace runs with fixed trap steps, at least 20 a cycle and none over 80 ps, with a whole number
of them and the golden fraction (0.618) to the ring's cycle as it runs under them. Long steps
stretch the cycle (by about 2.5 % at 10.5 steps a cycle, falling with the square of the steps), so
the step is set from the expected frequency less that stretch. The short sweep runs with 20 ps
steps, because with 40 ps it read band 0 0.8 % slow, which put that trace at tt on a half step
(20.50 a cycle). A trace whose cycle lands within 0.2 of a step of a whole number, or within 0.02
of a half, stops the bench with an error.

The traces of code 0 run at 20.6 steps a cycle, close to the earlier rule, and take 35 % to 40 % of
the bench's CPU at tt and ss. The others reach the 80 ps limit there, which takes 40 % to 50 % off
their cost against the earlier 40 ps. At ff, though, ngspice cut hundreds of those steps on the
edges (none at tt and ss), and the irregular steps scattered code 7 at 0.45 V by 243 ppm. A trace
whose steps were cut therefore runs again with 40 ps at most, and so do the traces after it, which
makes the bench dearer at ff than the eight traces of the earlier rule were. The table compares code
7 at 0.45 V with the 40 ps steps and half-step fraction of the earlier rule, both runs from the same
deck on the same day. At ff the bench's trace is the second run, after 129 s on the cut 76 ps steps.

======  =======================  ======  =====  ======================  ======  =====
Corner  Bench steps              Spread  CPU    Earlier rule            Spread  CPU
======  =======================  ======  =====  ======================  ======  =====
tt      78.0 ps, 29.65 a cycle   13.0    65 s   39.5 ps, 58.3 a cycle   7.4     106 s
ss      78.4 ps, 35.64 a cycle   7.9     64 s   39.7 ps, 70.3 a cycle   11.6    125 s
ff      39.2 ps, 49.63 a cycle   3.8     186 s  39.5 ps, 49.3 a cycle   5.2     180 s
======  =======================  ======  =====  ======================  ======  =====

Spreads are in ppm. A half step, as in the earlier rule, gives a phase pattern that repeats every
two cycles, and any error in the expected stretch makes that pattern drift slowly. With it, code 7
at 0.45 V read 28.8 ppm at tt (29.51 steps a cycle, 78.4 ps) and 36.0 ppm at ss (35.50 steps a
cycle), in swings that repeat every 100 to 500 ns. At ss the same deck read 11.8 ppm with 35.62
steps a cycle. Scatter only adds to a trace's spread, so what remains makes the figure err high.

Longer steps were tried first, to fit the bench into 360 s of CPU a corner, and failed. With 10.5
steps a cycle the traces at tt read up to 483 ppm (code 15 at 0.45 V, against 4 ppm with 40 ps
steps) in swings that repeat every 300 ns for the heavy bands and every 1.7 us for code 0 at 1.25 V
(94 ppm). The ring's simulated cycle depends on where its edges fall between the steps, and with a
cycle close to a whole number and a half of steps that phase pattern drifts slowly, so the error
changes from window to window. Traces of 800 ns hide the slow swings. Crossings read with cubic
rather than linear interpolation gave the same swings, so they come from the simulated ring and
not from the reading. On code 15 at 0.45 V a fraction of 0.618 instead of 0.5 turned the swing
into 209 ppm of scatter, 29.9 steps a cycle (nearly whole) gave a swing of 199 ppm, and 49.3 steps
a cycle at 84 ps gave 5.6 ppm, which set the 80 ps limit. Gear integration at 8.5 steps a cycle
read code 0 at 1.25 V as well as trap at 20.5 over 400 ns, but it took only 11 % fewer Newton
iterations than trap at 10.5, and at 6.5 steps a cycle it pulled the ring onto the step grid
(exactly 6.000 steps a cycle). Device bypass scattered the windows by 3300 ppm.

Drift in CI's time
------------------

The first clean-clone CI run after the bench moved out of bench blocks did not run it at all,
because signoff runs a bench only for a row that reads its figures, and no row read
``vco_drift_ppm``. The row ``band_drift`` of ``signoff/pll.toml`` now reads it and holds the
plan's aim.

In a clean-clone CI run with the drift row at every corner (2026-12-21) the bench took 854, 786
and 1427 CPU s at tt, ss and ff. CI then used 155 CPU minutes and 36 minutes on 8 cores, over
its 150 and 30, and the ff run, the last to start, set the wall time alone. Each end of the
control window is now a run of its own (``SIGNOFF_WINDOW_END`` from the row's ``at``), so the two
halves run side by side, and the row holds at tt and ss in CI. At ff the figure is the smallest
of the three (8.0 ppm), and ``signoff sim signoff/pll.toml drift --corner ff_n40C_1v89`` and the
ff crossings of ``make crossings`` read it.

Slow plate settling in the cold (open)
--------------------------------------

At ss, −40 °C and 1.71 V the bench ``drift`` reads 1285 ppm for code 0 and 293 ppm for code 8
after their band changes at 0.45 V, against 70 ppm at ss and 125 °C (``signoff sim
signoff/pll.toml drift --corner ss_125C_1v71 --at temp=-40 --at vdd=1.71 --at window_end=0.45``,
2026-12-21, schematic). The first drift rule had read 1264 ppm there, so the figure is not a beat
of the steps. Both codes turn bits off in their change, so a plate that charges slowly to the hold
level is the likely source, through a hold resistor that is higher in the cold or a follower with
less headroom at 1.71 V. Neither has been checked yet. The run of the 1.25 V end stopped at this
crossing, because code 0's cycle held 20.50 steps, which the bench refuses.

Layout rules met while drawing the oscillator
---------------------------------------------

The first pass of ``layout/pll_vco.tcl`` over the stages gave 642 errors in Magic's full rules, and
the first pass over the bias and the restorer 62, all of them of the kinds below. None are left
after the fixes. LVS matched at the first attempt.

The kit's MOS generator puts a metal1 pad on every gate contact, and a pad left alone is under
metal1's minimum area (0.083 um2). The starving devices now have their gate bars on both sides,
and a one-finger device's unused pad is grown outward, away from its diffusion, since growing it
inward brings it within 0.14 um of the source and drain strips.

A MIM's bottom-plate end (metal3, with the via3 column that the generator always draws) must stay
1.34 um from the next capacitor's capm. With the bank's strips 1.6 um apart the ends of C12 and C11
sat 0.84 um from their neighbours. Each strip in the lower row now starts 1.34 um after the end
of the one before.

Two res_xhigh_po cells side by side need 0.48 um from one body's implant to the other's guard
ring, so their centres must be at least 1.94 um apart. The MSB's hold resistor first sat 1.75 um
from the folded LSB resistor, and now sits 2.05 um from it.

On the one-finger devices at L = 0.15 um the source and drain strips are 0.44 um apart, too close
for two square via1 pads at the same height (0.12 um of metal1 and metal2 between them). Those
vias are now drawn long along the strip, 0.26 um across. The metal3 tracks were first 0.4 um
wide under 0.5 um via pads, which left notches narrower than 0.3 um between neighbouring pads,
so every track is now 0.5 um wide.

Drawn top band short in the cold
--------------------------------

The first extraction of the drawn oscillator put 46.1, 46.3 and 53.6 fF of wiring on r1, r2 and
r3, against the 24 to 30 fF of the floorplan's estimate, and code 0 at 1.25 V read 858.8 MHz at
ss, −40 °C and 1.71 V (``signoff sim signoff/vco.toml osc --corner ss_125C_1v71 --at temp=-40 --at
vdd=1.71``, 2026-12-21, extracted), short of range_high_drawn.

We first split the loss with scratch decks on the extracted netlist at that crossing, taking out
one group of coupling capacitors at a time (code 0, 1.25 V, 852.8 MHz with all of them in place):

==========================================================  ==========  ======
Left out                                                    MHz         Change
==========================================================  ==========  ======
Ring node to the bank's bottom plates (17 fF a node)        854.5       +0.2 %
Ring node to its own stage's p and n nodes                  921.9       +8.1 %
Ring node to VSS and VDDA                                   950.5       +11.5 %
Ring node to pbias and nbias                                888.6       +4.2 %
Ring nodes to each other                                    903.7       +6.0 %
Bottom plates to VSS (17 fF a bank)                         981.6       +15.1 %
Every capacitor on the ring nodes                           1185.7      +39 %
==========================================================  ==========  ======

The coupling to the bottom plates costs almost nothing, because it sits in parallel with the MIMs
themselves. The bottom plates' own capacitance to the substrate does cost, since with every switch
off it reaches the ring node in series with a much larger MIM. Most of what remains is in the
stage's interleaved source and drain strips, the plates' area and edges and the hold drops, which
a tidier drawing moves little.

The return of r3 ran on metal2 in the channel 0.3 um beside the metal3 links of r1 and r2, and the
links ran 0.575 um from nbias. The return now goes over the PMOS rail on metal4 and comes down to
stage 1's gates on metal2, and the links are 0.3 um wide in the middle of the channel. That took
r1 and r2 to 44.4 and 44.7 fF and r3 to 51.3 fF (its return is now all over the substrate), and code
0 rose by only 2.2 % (871.7 MHz in the same scratch deck).

The rest came from the V-to-I. RV went from 19 to 9 squares, which raises the ring's current at
1.25 V and leaves the bottom of each band, set by the floor current, nearly where it was. The
osc figures below are from the drawn oscillator with both changes (``signoff sim signoff/vco.toml
osc``, 2026-12-21, extracted):

===================  ==========  ===============  ==============
Condition            f_high_mhz  band0_span_pct   vco_top_mhz
===================  ==========  ===============  ==============
ss, −40 °C, 1.71 V   1120.3      116.7            1343.1
ss_125C_1v71         1406.3      60.2             1537.3
tt_027C_1v80         1708.7      69.0             1980.2
ff_n40C_1v89         2082.3      77.0             2589.2
===================  ==========  ===============  ==============

Band 0 now spans more than twice its bottom in the cold, so the gain there is high.
At ff, 125 °C and 1.71 V (``signoff sim signoff/pll.toml blocks --corner ff_n40C_1v89 --at
temp=125 --at vdd=1.71``, 2026-12-21, extracted oscillator) the lowest band reads 353.2 MHz at
0.45 V, the least overlap is 38.2 %, and the divider counts by 16 up to 3961 MHz, 79.9 % over the
top of 2202 MHz. The gain at the lock points is 372 and 710 MHz/V at 31.25 and 62.5 MHz, though,
and the loop's bandwidth comes to 3.17 and 3.33 MHz, over the 3.0 MHz of bandwidth_high. The gain
has to come down again, through a pump step chosen for it or a V-to-I whose gain is spent at the
top of the window only. This is not fixed yet.

We therefore took RV back to 19 squares and kept the tidier ring wiring. The loop's bandwidth
follows the oscillator's gain and the pump's current, and both rise with the bias's current at
ff and 125 °C, where the pump's step 0 already reads 31 µA. No pump table can take the gain of
9 squares there, since the lightest bands already use the lowest step. With 19 squares the drawn
oscillator's band 0 reads 879.3 MHz at ss, −40 °C and 1.71 V, and 1208.7, 1438.2 and 1720.4 MHz
at ss, tt and ff (``signoff sim signoff/vco.toml osc``, 2026-12-21, extracted), so the range
misses 1 GHz only at that crossing. Both this and the drift between temperature extremes come
from the same cause, a ring current that rises by about 60 % from −40 to 125 °C with the beta
multiplier's. The fix is a bias current that holds still over temperature, which also narrows
the pump's spread, and it is not built yet.

Fingers in the extracted netlist
--------------------------------

Magic's extraction as signoff runs it writes one device for each finger, 370 in all, and bench
blocks then spent 133 s on its light-band sweep against 41 s on the schematic. ``make layout``
now extracts the layout itself with Magic's merging of parallel devices (``layout/pll_vco_pex.tcl``),
which writes each finger array as one device with M, 94 in all, and the configurations simulate
that netlist. The two netlists agree within 0.2 % on band 0 at ss (1408.9 against 1406.3 MHz
in a scratch comparison on the same drawing, 2026-12-21), and the merged one runs bench osc in
22 s against 85 s. The first attempt at this script switched every extraction step off and then
capacitance and coupling back on, and its wire capacitances came out several hundred times too
large (155 pF in all against 921 fF). We did not find which step it lacked. The script now keeps
Magic's default steps and drops only resistance, and its total matches signoff's extraction.

Light bands' overlap lost with the quiet bias path
--------------------------------------------------

With the bias path sized for noise (diodes at 1.2 um, starving devices at 0.6 um, both ratios 1:2)
and the first cut's split of floor and V-to-I current, bench blocks on the schematic gave a least
band overlap of 4.4 % at tt and 3.9 % at ss, between codes 0 and 1 (``signoff sim ... blocks
--schematic``, 2026-12-22). Code 0 ran 2.59 to 3.30 GHz over the window, 27.7 % against the first
cut's 35.5 %, because the larger starving devices' drains hold their rails better and the light
bands follow the current less. The floor was cut to 0.6 of its value and RV to 11.2 um, which
brought code 0 to 34 % and the overlap of codes 0 and 1 to 10.7 % on the schematic (ring runs by
hand at tt). The same change doubled the schematic's gain at 1 GHz (1159 MHz/V in bench noise).

Floor source out of saturation at the window's top
--------------------------------------------------

MNM first had W 23.6 at L 8 for 177 uA. At ss, 125 C, 1.71 V and vctrl 1.25 V its drain sat at
0.68 V against a saturation voltage of 0.78 V (operating point by hand on the schematic's netlist,
2026-12-22), so the floor current fell as pbias fell and no longer came from the filtered gate
alone. MNM now runs at W/L 7 (56.6/8) and MNMS is twice as wide, which halves the saturation voltage.
MNMD went to W/L 4 first and ended at 2.4 (19.2/8), as the note on the small-swing mode below
tells. MNM's larger gate then holds much of the filter's capacitance, and MCF
shrank from 28 to 16 fingers.

Bypass too weak at ss
---------------------

The first bypass was one nfet_01v8 (W 1) between nmin and nmf. nmin sits near 1 V, so at ss and
125 C its gate drive was small, and nmf still lagged nmin by 0.54 mV at the search's first count,
a floor error of 0.16 % against the 0.1 % allowed (the floor bench by hand on the schematic's
netlist, 2026-12-22; 0.04 % at tt and ff). A pfet_01v8 of the same size (MBYP, gate cp_en) now
sits beside it as a transmission gate. The error is 0.04 to 0.05 % at tt, ss and ff, the ring's
step when the bypass opens 0.004 to 0.023 %, and the leakage error at 125 C fell from 0.05 to
0.008 %, since the two switches' junctions leak in opposite directions.

Small-swing mode at ff against the light bands' overlap at ss
-------------------------------------------------------------

On the drawn oscillator (bench blocks at each corner, extracted, 2026-12-22) the floor of 106 uA
that had widened the light bands on the schematic gave overlaps of 12.6 % at tt, but at ff the
light bands fell into a small-swing mode: r1 swung only 0.36 to 1.28 V at code 0 and 0.45 V, and
the frequency fell as vctrl rose (band 0 read 1826, 1671 and 2229 MHz at 0.45, 0.85 and 1.25 V),
so the model refused the band. The cause is a starving current too small for the fast, cold
inverters, whose rails then collapse toward mid-supply. A larger floor brings the swing back.
Three floors were run, set by MNMD's width with MNM unchanged:

.. list-table::
   :header-rows: 1

   * - MNMD
     - Floor
     - ff, light bands
     - Least overlap
   * - W 32
     - 106 uA
     - codes 0 to 2 fall with vctrl
     - 12.6 % at tt
   * - W 24
     - 141 uA
     - band 2 falls with vctrl near 0.59 V (1018 against 978 MHz over ±50 mV)
     - 8.0 % at ss, 13.4 % at tt
   * - W 19.2 (drawn)
     - 177 uA
     - monotonic, r1 down to 0.11 V at band 2 and 0.54 V
     - 4.2 % at ss, 10.1 % at tt, 10.9 % at ff

The drawn oscillator keeps the last, which meets every other row at the three corners, and
band_overlap at ss stays open. The band is to be widened by a larger share of the ring's current in
the V-to-I, which the temperature work of the plan's section on the oscillator current needs too.
RV was also lengthened from 11.2 to 19 um in this step, which brought the loop's bandwidth at tt and
62.5 MHz from 3.46 to 2.16 MHz and its margin from 49.7 to 58.4 degrees.

Small-swing mode at ff with high-resistance passives (open)
-----------------------------------------------------------

Symptom: at the crossing ff_n40C_1v89_high_rc the drawn oscillator's codes 0 to 2 fall with vctrl
over part of the control window, codes 1 and 2 no longer overlap, and bench blocks stops before its
model runs with "model parameters: band 0 does not rise with vctrl" (``signoff sim
crossings/pll_crossings.toml blocks --corner ff_n40C_1v89_high_rc``, 2026-12-23, extracted; the
crossings' notes give the band table). A scratch copy of the model with that check lifted fires
its assertion on code 2 at the preset's mid tap at every reference, so no valid run locks there.
Cause: the small-swing mode of the note above. High-resistance passives give the ring less
current, and the drawn floor (MNMD W 19.2, 177 uA) keeps the light bands at full swing at ff only
with low passives, which is CI's ff corner; make crossings had last run on the oscillator before
its quiet bias path. Fix: none yet. The floor's share and the V-to-I's share of the ring's current
are to be set together with the temperature work, and the crossing is listed as open.
