Closed-loop bench failures
==========================

These are the problems met while closing the loop, first on the behavioural stand-ins of
``spice/behavioural/blocks.spice`` and then on the transistors, each with its cause and fix.

Floating pump output in the oscillator bench
--------------------------------------------

The oscillator bench first loaded the bias with a switched-off pump. With the pump's output on its
own filter and nothing else, the operating point failed with a singular matrix on that node,
because a disabled pump and a capacitor leave it with no DC path. The pump's output was then put
on the bench's control-voltage source. The sweeps now load the bias's pump output with a 60 kΩ
resistor to VDDA instead of the pump, since that output shares only the gate line with the
oscillator's mirror; the pump's 78 devices were a third of the sweep's.

Behavioural oscillator too stiff
--------------------------------

The first behavioural oscillator switched its band with hard comparisons, and ngspice stopped
with "timestep too small" at a band change. Smooth steps (tanh) fixed that. The behavioural
loop then locked at the typical corner with a start error of 1.00 ns and a worst error of 3.7 ps
over the last 32 cycles, which showed that the bench's edge pairing, capture and power windows
work before any transistor was in the loop.

Band curve read falling at the bottom of the window
---------------------------------------------------

The first point of each sweep was read while the ring was still starting, which made a band look
2 MHz faster at 0.45 V than at 0.55 V. The preset search refuses a curve that is not monotonic,
so the loop bench stopped. The sweep now waits 20 ns before its first point.

Too few edges in a counting window
----------------------------------

A 10 ns count sees only two rising edges of the slowest band (about 250 MHz at tt), and the
divider check over 32 cycles saw only two feedback edges. The counts were then made 16 ns (40 ns at
the extremes) and 56 cycles. To cut the bench's time they are now 15 ns, three rising edges of the
slowest band at ss (about 4.9 ns a cycle) at any phase, and 36 ns at the top of the lightest band,
where the divider's ratio needs three feedback edges; a 15 ns count there failed at ss with two.
The divider's sweep counts 40 cycles after 8 to settle, two and a half feedback periods.

A start-up edge from the retimer
--------------------------------

The retimer can give a rising feedback edge on the first oscillator cycles, before the count
itself has rolled over, and every feedback edge before the reference arrives sets the detector's
DN. A reference placed a sixteenth of a period ahead of the next feedback edge was then read as
15/16 of a period late, and the loop started on the wrong side. Forcing the feedback net high at
the operating point did not hold, because the retimer's own state decides it. The bench now finds
the feedback edges in a dry run with the pump off, keeps the pump off in the loop run until just
before the reference train (so the loop run repeats those edges), puts one short reference pulse
after the last edge before the train to return the detector to idle, and starts the train a
sixteenth of a period ahead of the next edge.

Oscillator bias settles slowly
------------------------------

In the first dry runs the feedback edges came 25 ns apart at the 1 GHz preset, and a closer look
showed the oscillator at 615 MHz just after power-up, reaching 1000 MHz only after about 300 ns.
The ibias pin of ``pll_vco`` was still settling as the bias's 10 µA charged the gates of the
oscillator's mirrors. The sweeps and the loop's reference train were then started 300 ns after
power-up. After the bias was resized (see the notes on ``pll_bias``), a dry run at tt with the
62.5 MHz preset had its feedback period within 0.3 % of the final one from the second period on,
and the bias and oscillator alone hold ibias within 2 mV of its operating point from 10 ns. The
wait is now 50 ns, 250 ns less in every sweep and loop run.

Loop run time
-------------

The first transistor loop point at 62.5 MHz ran at about 20 ms of CPU a time step, which would
have taken over an hour for 3.6 µs. A 30 ns piece of the loop deck at tt, on the machine at rest,
takes 30.7 s with the monitor's transistors and 11.9 s with the monitor replaced by its input
loads, so the monitor costs about 60 % of the loop's time, more than its half of the devices; a
leaner monitor did not help (see the notes on ``pll_mon``). Loosening ngspice's vntol and abstol
by ten did not change the iteration count, and gear integration took more iterations than trap.
To fit CI's time the loop now waits 50 ns for the ring, settles for 0.8 µs (or 24 reference
cycles) before its 64-cycle window instead of 2 µs, reads the gated power over 4 cycles, takes at
most 30 steps an oscillator cycle, and the dry runs, which only time the feedback edges, put the
monitor's input loads in place of the monitor. A 62.5 MHz point with 0.6 µs of settling took
1436 s of CPU for its loop run and about 160 s for its sweeps and dry runs, on a machine with
four other simulations running; the 20 minutes a point that the plan sets is not met yet.

Window end past the data
------------------------

The first full CI run stopped every loop point with "window leaves the data": the gated power
window ended at the run's stop time, which the deck printed to six digits, so the simulation
ended up to a picosecond before the window. Stop times are now printed to nine digits, the loop
runs 1 ns past its last window, and every simulation is checked to reach its stop time.

Enable kick and preset error on C1
----------------------------------

The first transistor loop point that ran to the end (tt, 62.5 MHz) held lock with no monitor hit,
but its phase error was still −145 ps after 1.7 µs and its worst over the last 32 cycles was
202 ps, over the 150 ps limit. Two errors in the start were held on C1, which the loop clears only
through its slow pole (R1 C1 with the pump gain):

* the oscillator's enable edge, 3 ns into the run, kicked vctrl up by 17 mV through the gate of
  the V-to-I device, and C1 kept about 1 mV of it once it had spread over the filter;
* the band sweep predicted the lock voltage of the whole deck 8.7 mV high (the deck ran 5.3 MHz
  fast at the predicted voltage), since the sweep's loads and supplies are not the core's.

The ring was first enabled at the operating point and started by holding one stage's output
low there, with a dry run of the whole deck that read its frequency at the predicted voltage and
corrected the preset by the band's gain before a second dry run timed the feedback edges. With
both changes and 0.6 µs of settling the worst error over the last 32 cycles was 146.8 ps at
62.5 MHz and 70.4 ps at 31.25 MHz, with no monitor hit in either; what remains at 62.5 MHz is the
tail of the sixteenth-of-a-period step itself, which peaks at −273 ps after 0.5 µs and decays
with about 0.9 µs, and a static error that the detector and pump give alone of about −27 ps
(scratch bench at tt, vctrl held at 0.93 V). With 0.8 µs of settling the same run had no error
over 125 ps in its last 32 cycles.

At ff the operating point with the ring running did not converge (gmin and source stepping
failed, and ngspice fell back to a transient operating point that ran for over 20 minutes), in
the band sweep and in the loop's dry runs. The ring is therefore enabled again 1 ns into every
run, after an operating point with the ring off, which converges at every corner. The enable's
kick stays, so the frequency dry run now reads the deck's frequency 150 ns after the enable,
when the kick has spread over the filter, and the correction takes it out of C1 with the rest.

With the enable back and the preset read 150 ns after it, the loop at tt and 62.5 MHz ended
3.2 mV below its preset and its worst error over the last 32 cycles was 224 ps, and at ss 9.3 mV
below and 357 ps with one monitor hit: the oscillator keeps drifting for microseconds as the off
bands' floating plates settle (see the notes on ``pll_vco``). C1 was then cut to 51 pF (see the
notes on ``pll_lf``). In .ci/run in a clean clone that gave 146 and 36 ps at tt, 42 and 35 ps at
ff, and 89 ps at ss and 31.25 MHz, with no monitor hit; at ss and 62.5 MHz the loop still ended
10.5 mV below its preset, with 306 ps and one hit. That row stays open with the plates.

Device bypass broke the pump
----------------------------

ngspice's device bypass (``bypass=1``) cut the device evaluation by about a quarter, but with it
the pump's dump node sat 276 mV from vctrl at tt and 426 mV at ss, where the same bench without
bypass gives 6.4 mV. Bypass skips a device whose terminal voltages moved less than the
tolerances, which the replica amplifier's high gain turns into a large error. Bypass is off
again, and the loop runs are slower by that quarter.

Bench loop as two runs
----------------------

The whole transistor loop took 29 to 44 minutes of CPU a point, so bench loop now follows the
specification's two runs, and the whole loop stays behind ``make loop`` and ``make loop-full``.
The settling run has the oscillator and divider as one phase integrator
(``spice/behavioural/phase_integrator.spice``) fitted to ring runs of the chosen band, and the
transistor run has every block as transistors for ten reference cycles started in lock. The
problems below were met while building them.

The six points below are ``signoff sim signoff/pll.toml loop --corner C --at fref=F`` on
2026-12-21, schematic, with the oscillator's plates held at mid-supply and the standard-threshold
pump, on a machine running six to eight other simulations, so the CPU seconds run high. The
lock window is the settling run's, the worse of the two plate states, and the rest are the
transistor run's.

======  ==========  ====  ===========  =====  ==========  =======  ==========  ==========  ============  =====================================
Corner  fref (MHz)  Band  Window (ps)  Count  Correction  Monitor  Spur (dBc)  Power (mW)  Monitor (mW)  CPU s: fit, settling, transistor, all
======  ==========  ====  ===========  =====  ==========  =======  ==========  ==========  ============  =====================================
tt      62.5        2     27.1         0      0           0        -68.0       3.85        0.087         416, 143, 408, 969
tt      31.25       8     37.7         0      0           0        -50.2       3.00        0.047         271, 79, 425, 777
ss      62.5        1     23.8         0      0           0        -64.1       3.42        0.080         436, 148, 344, 930
ss      31.25       6     52.5         0      0           0        -53.9       2.66        0.043         187, 105, 463, 757
ff      62.5        3     28.2         0      0           0        -59.0       4.21        0.095         509, 200, 439, 1151
ff      31.25       10    32.7         0      0           0        -56.5       3.30        0.044         287, 106, 947, 1342
======  ==========  ====  ===========  =====  ==========  =======  ==========  ==========  ============  =====================================

The transistor column holds the dry run. At ff and 31.25 MHz it holds two transistor runs (see
the divider's count below). The fit's two 2 us ring runs are most of its share.

Hand-run decks read the ring 9 % slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit decks, run by hand with ngspice alone, put band 2 at 951 MHz at 0.85 V and tt,
while the same deck (the bench's ``band_scan.spice``) read 1043 MHz under signoff. signoff's
start-up file sets ``ngbehavior=hsa``, and that setting alone makes the whole difference. A deck
run by hand must use the same start-up file (``SPICE_USERINIT_DIR`` set to
``build/signoff/NAME/spice``), otherwise its ring figures are not the benches'.

Early feedback edges in the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settling deck let the integrator give feedback edges from the start of the run. The
edge before the first reference edge set the detector's DN, the loop slipped cycles and vctrl
fell from 0.91 to 0.75 V within 100 ns (hand-run deck at tt, 62.5 MHz). The integrator's feedback
output now stays low until a quarter period before its first edge, and the reference is placed a
sixteenth of a period ahead of that edge, less the drift's advance up to it. Without that last
correction the change from code 0 at 31.25 MHz, where the ring runs fast for the first few
nanoseconds after the change, started 1364 ps early instead of 2000 ps.

Drift read with too long a time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A drift run with at most 1/15 of the ring's period a step read the frequency in 50 ns windows
with about 0.1 % of noise, as much as the drift itself, and about 0.8 % below the same ring at
1/30 (hand-run deck at tt without the start-up file). The drift runs now take the loop runs'
step, 1/30 of the target period, and read the drift as the time advance of the ring's edges
against a line fitted over the last 200 ns, which needs no differencing.

The fit's ring runs slow against the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fit's ring runs load ck with the gates that it drives (``ck_input`` of the oscillator bench)
in place of the divider and buffer, because the divider's 79 devices tripled the cost of a step.
At the settling run's final vctrl the core still runs 0.18 to 0.29 % faster than the integrator
(``dry_error_ppm`` of the runs above), of which the ring's enable kick, 0.4 to 0.7 mV left on C1,
makes a quarter or less. The first fit runs, with 12 fF on ck, were off as much. Started there, the
transistor run drifted about 17 ps a cycle. Its vctrl and C1 are therefore moved by the frequency
error that its dry run reads, over the band's gain, and the reference follows the dry run's
feedback edges rescaled to the target frequency. The first edge then lands within 25 ps of the
settling run's static error at every point above.

The pump's enable transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~

cp_en first rose 1 ns before the transistor run's first reference edge. Its edge moved vctrl by
0.7 to 1 mV, which relaxes into C1 over R1 C2 (about 42 ns), and with the standard-threshold
pump about 1 uA kept flowing into the filter for over 60 ns after the enable (tt, 31.25 MHz), as
much charge a cycle as the reference step gave. Read straight from vctrl, the slope in the cycles
before the first step was bent by more than the step's own effect, so a pump of the wrong sign
could have passed. The pump is now enabled at the operating point, and the reference follows
every feedback edge of the dry run from the ring's start, so that the detector never holds DN.
The slopes are taken from vctrl once C2 has shared its charge with C1 (``C2/(C1 + C2)`` of vctrl
plus the rest from C1's node), which moves with the pump's charge alone.

The divider's count at the ring's start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff and 31.25 MHz the transistor run's second feedback edge came 2.05 ns, one oscillator cycle,
after the dry run's, although the ring's edges in the two runs were within 40 ps of each other.
The ring's first pulse after the enable is 0.53 ns short, and the divider counted it in one run
and not in the other, which start with vctrl 3.8 mV apart and with the pump off in one and on in
the other. The reference then led by 2 ns, the train started 1.26 ns off, and the early step was
read with the wrong sign (``correction_errors = 1``). The transistor run now compares its
feedback edges before the train with the ones that it expected, and when one is off by more than
a quarter of an oscillator cycle the run is repeated with the reference moved by that edge's
offset, which the same start reproduces.

Feedback edge between time steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice does not shorten its step for a behavioural source, so in the settling run's first cycles,
with the feedback edge 1 ns from the reference edge, the integrator's 93 ps edge falls on two or
three time points, up to 160 ps apart. Near lock the detector's own edges shorten the steps and
the edge holds six to eight points. A 1 pF node behind the integrator's output did not change
this. With 50 steps a reference period in place of 100 the lock window at tt and 62.5 MHz moved by
3 ps (hand runs of the bench's settling deck), so the run keeps 100.

Drift at the end of the fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the off bands' plates floated, the chosen band still drifted by up to 1070 ppm/us 2 us after
its change (ss, 62.5 MHz, bits off before), the integrator held the frequency that it reached there
for the rest of the settling run, and the lock window at ss and 62.5 MHz was 79 ps, most of it a
static error of -74 ps. With the plates held at mid-supply the drift at the end of the fit runs is
under 440 ppm/us, the whole advance that the drift gives over 2 us is under 650 ps, and the same
point reads 24 ps. The drift rate at the end of each fit run is printed with the bench's figures,
so a drift that has not ended is seen.

Fit runs over CI's time
~~~~~~~~~~~~~~~~~~~~~~~

CI has 150 CPU minutes in all, and the six points in the table above took 757 to 1342 s of CPU
each, the fit's share of it mostly in its two 2 us ring runs. These ran the ring at the loop's
step, at most 1/30 of a cycle under ngspice's own step control. Hand runs of the bench's own
decks with signoff's start-up file (schematic, 62.5 MHz, on a machine running four to five other
simulations) took 220 s for one of them at tt and 192 s at ss, and the band scan of all 16 bands
took 52 to 56 s.

Each ring run is now two runs:

* The 2 us run after the band change takes fixed steps (``trtol=1000``) of at most 61 ps, a
  whole number of them and a half to a target cycle (16.5 at 62.5 MHz, 33.5 at 31.25 MHz). It
  gives only the drift's time advance and the plates' charge. At this step the ring runs up to
  1.2 % slow at 62.5 MHz and up to 0.17 % fast at 31.25 MHz (``drift_coarse_error_*_ppm``). The
  advance does not see that, because it is taken against the same run's final frequency.
* A run of the chosen band at the loop's step starts with the plates where the first run left
  them and reads the curve around the preset after a 50 ns warm-up. The plates move by 2 to
  8 mV in that warm-up (``plate_move_*_mv``), so the transistor run takes its plates from this
  run.

At ss and 62.5 MHz (band 1, change from code 15) a hand run of the former 2 us deck advanced by
-103.2 ps from 10 ns after the change, the settling run's origin, to 2 us, and the bench's run
with 61 ps steps, at a preset 6 mV lower, by -102.5 ps, most of it in the first 60 ns in both. The preset that the bench reads moved
from 0.81309 to 0.81364 V, and the lock window stayed at 23.7 ps.

The step was first 1/10.5 of a cycle, which at tt and ss cost less than 61 ps steps and read
that advance as -91 ps. At ff, though, ngspice cut many of the 95 ps steps and took 13
Newton iterations a point, so the run cost 250 s, and the ring's frequency in 50 ns windows
scattered by 3700 ppm (3 ppm with 60.6 ps steps). The bench at ff and 62.5 MHz then read a drift
of 1196 ppm/us at the end of the run and a lock window of 46 ps, against 28 ps before. At ff and
31.25 MHz the scatter was 1417 ppm with 190 ps steps, 703 ppm with 121 ps, 57 ppm with 81 ps and
22 ppm with 60 ps, and the 60 ps run was also the cheapest of the four (hand runs of 450 ns,
schematic, 2026-12-21).

The band scan now reads codes 0 and 15 at vmid, then the three codes around the one that they
point to, since the ring's period grows about linearly with the code. The middle one of these
also gives the gain. ``measure.nearest_band`` refuses a choice that the codes read cannot
settle. The two scans took 23 s at ss and 62.5 MHz, against 52 s for the whole scan.

The settling run was also tried at 50 steps a reference period. At ss and 62.5 MHz it saved 5 s
of 64 and moved the static error from -23 to -44 ps, so it keeps 100.

With these changes the six points read as below (``signoff sim signoff/pll.toml loop --corner C
--at fref=F``, 2026-12-21, schematic, on a machine running three to five other simulations).
Every row is met, and the first edge of the transistor run lands within 16 ps of the settling
run's static error at every point. The transistor column holds the dry run. With the
transistor run it is now 42 to 50 % of a point at 62.5 MHz and 57 to 64 % at 31.25 MHz, and no
point meets the 600 s that CI's budget leaves a loop point. In all the six points took 4741 s,
against 5926 s in the first table, which ran beside more simulations. At 31.25 MHz the fit
hardly gained, since the drift runs' 61 ps cap gives 33.5 steps to a cycle there.

======  ==========  ====  ===========  =====  ==========  =======  ==========  ==========  ============  =====================================
Corner  fref (MHz)  Band  Window (ps)  Count  Correction  Monitor  Spur (dBc)  Power (mW)  Monitor (mW)  CPU s: fit, settling, transistor, all
======  ==========  ====  ===========  =====  ==========  =======  ==========  ==========  ============  =====================================
tt      62.5        2     31.5         0      0           0        -63.1       3.85        0.085         295, 131, 328, 755
tt      31.25       8     39.2         0      0           0        -55.6       2.99        0.044         217, 92, 476, 789
ss      62.5        1     23.7         0      0           0        -60.9       3.42        0.080         262, 112, 275, 652
ss      31.25       6     52.6         0      0           0        -63.7       2.66        0.042         193, 69, 354, 617
ff      62.5        3     26.9         0      0           0        -52.3       4.21        0.092         278, 142, 417, 838
ff      31.25       10    32.1         0      0           0        -49.6       3.30        0.050         265, 124, 696, 1090
======  ==========  ====  ===========  =====  ==========  =======  ==========  ==========  ============  =====================================

Behavioural resistors in the drift runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 61 ps steps ngspice cuts no step of a drift run at ff. The run of band 3 at ff and 62.5 MHz
after the change from code 15 takes 33,929 time points, none of them rejected, at 5.8 Newton
iterations a point, and 102 s of its 135 s go to loading the matrix (hand run of the bench's deck
with signoff's start-up file, schematic). Its cost is much the same at tt, where the two runs took
125 and 109 s in the run before the change below.

Options and steps were tried first, on the first 350 ns of that deck. A reltol of 2e-3 or 5e-3,
vntol and abstol ten times looser, gear, Sparse in place of KLU and device bypass each changed the
iteration count by 5 % at most and the CPU time by -7 to +11 %. Steps of 74 ps had 182 of them cut
and took 9.0 iterations a point, 30 % more CPU. Steps of 40 and 30 ps took 4.7 and 4.3 iterations a
point, but with their extra points they cost 19 and 40 % more.

The load's time goes to the oscillator's 15 xhigh_po resistors (the plates' hold resistors and the
three of the hold generator). The PDK gives their body a voltage coefficient through v(), so
ngspice makes each one a behavioural source. With plain resistors of the same value the 350 ns
piece took 11.7 s against 25.3 s, at the same iteration count.

The first plain copy kept the model's temperature coefficient on the body, and it read the ring
0.63 % slow and the plates up to 19 mV off at ff. ngspice drops that coefficient on the behavioural
body. The PDK's 0.35 by 30.54 µm resistor reads 191.28 kΩ at -40 °C and 191.26 kΩ at 125 °C, where
the model's coefficients would give 16 % more at -40 °C. The copy has none on the body either,
and the fit compares the two models at its own corner before the drift runs (within 0.049 % at tt,
ss and ff).

The drift runs now take the plain copy, and the curve runs keep the PDK's model. The table compares
the drift runs of the loop bench at 62.5 MHz with the run before the change on the same netlist
(``signoff sim signoff/pll.toml loop``, schematic, 2026-12-21, on a machine running three to seven
other simulations). The advance is the worst difference over the fit's time points, and the
plates are those of the bits that are off after the change.

======  ===========  ============  ==========  ================  ==================  ===============
Corner  Change from  CPU s before  CPU s now   Advance (ps)      Off plates (mV)     Frequency (ppm)
======  ===========  ============  ==========  ================  ==================  ===============
tt      15           125           47          2.0               0.43                -31
tt      0            109           55          2.0               0.44                -31
ss      15           114           64          1.3               0.25                -27
ss      0            109           64          0.6               0.25                -27
ff      15           139           85          3.4               0.44                -43
ff      0            97            72          1.3               0.41                -41
======  ===========  ============  ==========  ================  ==================  ===============

That is about the numerical floor of these runs. The PDK's deck at ff run again with reltol
halved moved the advance by up to 2.2 ps, the final frequency by 11 ppm and the off plates by
0.09 mV, and the end rate (``drift_end_*_ppm_per_us``) by 55 ppm/us.

The plates of the bits that stay on moved by up to 4.8 mV. Their held value is the ring node's
mean over the last 20 ns, which is not a whole number of cycles, so it follows the ring's phase at
the end of the run and holds no charge. These values still start the curve run, though. At tt
the on plates alone moved the curve's point nearest the target by 395 ppm (1000.30 against
999.90 MHz, hand runs of the bench's curve deck), the preset after the change from code 15 by
0.67 mV and that state's lock window from 20.2 to 30.9 ps, while the off plates alone moved the
point by 36 ppm.

The whole bench before and after the change, in the same runs, with each figure as before and
after:

======  ===========  =====  ==========  =======  ============  ============  ============  =========  ===========
Corner  Window (ps)  Count  Correction  Monitor  Spur (dBc)    Power (mW)    Monitor (mW)  Fit CPU s  Bench CPU s
======  ===========  =====  ==========  =======  ============  ============  ============  =========  ===========
tt      31.0, 31.3   0, 0   0, 0        0, 0     -65.0, -70.6  3.849, 3.849  0.088, 0.085  312, 160   852, 625
ss      23.6, 23.7   0, 0   0, 0        0, 0     -60.0, -63.6  3.424, 3.424  0.080, 0.079  286, 190   836, 748
ff      27.8, 27.1   0, 0   0, 0        0, 0     -56.6, -55.2  4.205, 4.205  0.091, 0.094  311, 242   980, 905
======  ===========  =====  ==========  =======  ============  ============  ============  =========  ===========

The settling and transistor runs, which the change does not touch, took 76 s less at tt, 8 s
more at ss and 6 s less at ff in the second run, so the bench's total moves with the machine's
load as much as with the fit.

Agreement that moved with the netlist's order
---------------------------------------------

With the drawn oscillator in the loop, the model's agreement with the transistor run at tt and
62.5 MHz read 7.7, 8.6, 16.9 and 26.3 % of the step in runs of the same day, against the row's
20 %. Two of those runs had the same code and the same drawing. Magic names and orders the
extracted capacitors differently on every extraction, and ngspice's solution moves with the order
of the elements, by far less than a picosecond an edge, which the ten-cycle transistor run and the
comparison then carry into the figure. The settling runs' part of the figure stayed at 7.8 % in
both. ``make layout`` now writes the capacitors with their nodes and lines sorted, so every run
simulates the same netlist. That makes the figure repeatable, not robust: a change of a few
parts in a million in the transistor run still moves it by several points, and the comparison
needs a start that does not hang on the run's first cycles (the attempts in the model's failure
notes).

The sorting hid the cause rather than removing it. A run of bench loop at tt and 62.5 MHz on the
capacitors in reverse order read 5.7 % on the transistor run against 10.9 % in sorted order, 7.8
against 9.7 % on the settling runs, a lock window of 22.9 against 19.7 ps and a spur of −82.1
against −64.8 dBc (``signoff sim``, extracted, 2026-12-22). Two things carried the order into the
figures:

* At 30 steps a cycle trap reads the ring about 0.3 % slow, and each edge moves by a few
  picoseconds with where it falls on the step grid. A hand run of the same transistor deck at 60
  steps read the ring 2700 ppm faster, and its frequency against the curve scattered by about
  20 ppm from one reference period to the next, against about 100 ppm at 30 steps. The model's
  start period came from one reference period, so it took up to 300 ppm of that scatter, which
  is 1.6 ps a cycle for every 100 ppm, 1.3 % of the step a cycle.
* In the settling run the integrator's feedback edge falls on two or three time points at 100
  steps a reference period, so its phase error moved by up to 50 ps from cycle to cycle in the
  first cycles, where the comparison takes its worst.

The dry run and the transistor run now take 60 steps an oscillator cycle, the model's start period
is a line through every oscillator edge before the first step (``measure.edge_period``), and the
settling runs take 200 steps a reference period. With these, the two orders gave the same figures
to five digits at tt and 62.5 MHz: 7.72 % on the settling runs, 6.98 % on the transistor run, a
lock window of 38.56 ps and a spur of −65.92 dBc. The bench costs about a third more CPU (368
against 280 s at that point on a quiet machine). At ss and 62.5 MHz the two orders also agreed to
five digits (13.36 %, of which the transistor run 10.31 %). Between CI's reference ends the row
read 5.9 % at 40 MHz and 7.3 % at 50 MHz at tt, 8.7 % at 45 MHz at ss and 4.9 % at 45 MHz at ff,
with no count, correction or monitor error (``signoff sim``, extracted, 2026-12-22).

The lock window at that point went from 19.7 to 38.6 ps with the finer settling run. In both runs
the static error sits near −45 ps for about a microsecond while C1 discharges at a steady 14 nA,
and then moves to −15 ps within ten cycles, at 1.9 µs with 100 steps and at 2.65 µs with 200, and
the later move leaves more of it in the last 32 cycles. The cause of the move is not found yet.
The row's limit is 150 ps.

The overflow in the transistor run at ff came the same way. One of the kit's xhigh_po bodies in
the oscillator raised ngspice's error "out of range for ^" during gmin stepping of the operating
point, in one of two runs that differed only in the settling runs' monitor, and the bench, which
stops on any error line, stopped. The oscillator's hold resistors now take the checked plain copy
in every ring deck of the benches but osc's.

Whole loop on the bare schematic
--------------------------------

``make loop`` and ``make loop-full`` kept simulating the oscillator's bare schematic after it was
drawn, because the whole loop's configuration (``benches/whole_loop.toml``) had no cell entry for
the drawn oscillator, and the schematic had lost its wire-load estimates to LVS. A run at ss and
31.25 MHz picked band 7, where bench loop on the extracted oscillator picks band 5. The
configuration now takes the extracted netlist as ``signoff/pll.toml`` does, and both targets build
the layout first. The same point then picked band 5 (``make loop-full``, extracted, 2026-12-22).

Gated runs judged as running ones
---------------------------------

The first ``make gated`` ran bench loop with ``--at monitor=0`` through ``signoff/pll.toml``. A
gated run prints no mon_hits and no mon_power_mw, since neither means anything with mon_en low, so
signoff reported the rows monitor_quiet and monitor_power as not measured and every point exited
with an error (2026-12-22). The gated runs now go through ``benches/loop_gated.toml``, which holds
the same corners, cells, extracted oscillator and solver options but no rows, and the figures are
read against the specification by hand. A rerun at tt and 62.5 MHz through it gave the same decks
and figures as the run through ``signoff/pll.toml``.

Transistor run off its expected edges at ss and 40 MHz
------------------------------------------------------

On the netlists with the bias cell's bandgap, bench loop at ss and 40 MHz stopped with "the
transistor run's feedback edges missed the expected ones by up to 12092 ps twice" (``signoff sim
signoff/pll.toml loop --corner ss_125C_1v71 --at fref=40e6``, 2026-12-22). The settling run had
locked within 49.2 ps, and the point had passed before the bandgap. The bench's waveforms showed
the transistor run's ring 14 % slow from its first cycle, with vctrl at 0.556 V at the start
against its .ic of 0.844 V. The run's log showed why: the operating point of the whole top failed
its gmin and source stepping, and ngspice's transient start then settled every node on its own,
vctrl included. The bandgap balances at zero current as well as at its working point, which makes
that operating point harder to find. A rerun of the same deck under signoff's ngspice settings
reproduced it, and with the taps given their design values as a first guess (.nodeset) source
stepping completed and vctrl started at 0.8437 V. The core deck now carries that first guess, and
the settling, dry and transistor runs fail when their start moves C1 from its .ic by more than
2 mV. The same point then met every row of bench loop, with 7.7 % of model agreement, and tt at
62.5 MHz moved by under 0.01 ps in its lock window (``signoff sim``, 2026-12-22).

Floor filter's bypass
---------------------

Bench loop was run on the oscillator's first netlist with the floor filter, whose bypass is one
nfet_01v8 (W 1) and whose MNM is 23.6/8. A ring deck of bench loop run by hand at tt on it (band 4
at 0.7 V, 4 µs, cp_en rising at 2 µs) showed the ring's enable lifting nmf by 47 mV with cp_en
low. nmf then fell back towards nmin at 1.3 µV/ns, and at 0.8 µV/ns once cp_en had risen, so the
closed bypass carried only about half the current of XRF and the floor would take tens of
microseconds to settle either way. MBY's source sits at nmin (1.18 V at tt to 1.38 V at ss in these
runs) with its body at VSS and its gate at 1.8 V, which leaves it near threshold. Opening it
stepped nmf by −80 µV. The ring fell from 909.4 to 903.8 MHz over the 4 µs, and the drift runs of
bench loop end at about −850 ppm/µs at tt for the same reason. The kick in bench loop's curve runs
is 51 mV at tt and 60 mV at ss.

The bench now carries nmf through its runs (Loop dynamics, "Floor filter in bench loop"). Its first
version took the loop run's .ic from the dry run's kick, and at ss and 62.5 MHz the check stopped
the point with nmf 71 µV from the fit after the warm-up. The dry run's closed bypass makes its kick
93 µV smaller there, so the .ic now takes the curve run's kick. The oscillator's schematic has
since put a pfet beside MBY as a transmission gate (the oscillator's failure notes, "Bypass too
weak at ss"). Bench loop has not been run on it, and the enable kick should be checked there, since
the notes judge the floor at the search's first count.

Dry run read on the enable kick's tail
--------------------------------------

On the same netlist bench loop fails at tt, with and without the floor's start in its runs
(``signoff sim signoff/pll.toml loop --corner tt_027C_1v80 --schematic``, 2026-12-22, and
the bench before the change run into a folder of its own):

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - Floor carried
     - Bench before
   * - 31.25 MHz
     - ck_edges do not cover the feedback edges
     - same
   * - 62.5 MHz, ``step_err_pct``
     - 25.6 %
     - 25.9 %
   * - 62.5 MHz, ``mon_hits``
     - 2
     - 0
   * - 62.5 MHz, ``transistor_worst_error_ps``
     - 431 ps
     - 419 ps
   * - 62.5 MHz, ``dry_error_ppm``
     - 12205
     - 11872

In both 31.25 MHz runs the transistor run's feedback edges fell later by about 60 ps a cycle, so
the last one came after the run's last oscillator edge and the count check stopped. The cause is
the dry run's frequency. It is read over the first feedback period after the warm-up (53 to
69 ns), while the enable kick on vctrl still decays through R1 and C2 (about 45 ns). In the
62.5 MHz dry run the ring fell from 1016.3 MHz (55 to 70 ns) to 1011.1 MHz (85 to 100 ns) while
C1 moved by 0.4 mV. The start shift then came out too large, and the transistor run's ring started
0.26 % below the curve (``model_start_offset_ppm`` 2607). The new oscillator's V-to-I device is
222 µm wide against 60 µm, and the kick left on C1 is 2.28 mV against 0.44 to 0.67 mV in the
gated runs on the extracted oscillator of the same day. The dry run now reads its frequency
over the first whole feedback period that starts 150 ns after the enable, as the whole loop's dry
run does.

At ss the same runs (``--corner ss_125C_1v71``) stop at 31.25 MHz in the same way, and at 62.5 MHz
read a ``step_err_pct`` of 26.6 %, 3 monitor hits and 1 correction error, with a dry error of
13434 ppm and a transistor worst error of 469 ps.

Floor filter kicked by the ring's enable in the dry run
-------------------------------------------------------

With the transmission-gate bypass drawn, the dry run at tt and 62.5 MHz on the schematic stopped
with "12 feedback edges, none a whole count after the one before once settled" (``signoff sim
signoff/pll.toml loop --corner tt_027C_1v80 --schematic``, 2026-12-22). Its feedback period grew
from 15.0 to 17.7 ns over the run. The ring's enable closes MNMS, MNM's drain leaves the rail and
its channel charge moves onto nmf, which rose by 75 mV. With cp_en low the bypass was closed, so
the kick decayed toward nmin over about 70 ns and the floor current with it. In the chip the same
kick decays through the bypass long before the search counts (bench blocks' floor_count_error_pct).
The transistor runs hold the bypass open and start nmf below its fit value by the kick, so the dry
run now takes a copy of the core with the oscillator's cp_en tied high while the pump's stays low,
and its floor behaves as the transistor run's does.

Extracted netlist read by the new decks
---------------------------------------

The first runs of bench blocks and bench noise on the redrawn oscillator stopped three ways
(``signoff sim`` at tt, ss and ff, 2026-12-22), each a reading of Magic's netlist that the
schematic had not shown. The floor filter's resistor came out as ``l=1.29996k``, which the plain
xhigh_po copy could not read as a number, so sizes now take a SPICE scale suffix. MNM and the V-to-I
device came out with drain and source the other way round (``X17 VSS nmf fd VSS``), so the floor
bench found no floor source and the pump's copy of the V-to-I took its drain for its source; both
decks now tell the ends apart by what hangs on them. At ss the filter's fit of R1, C1 and C2 left
2.7 % against the 2 % allowed, because above about 50 MHz the V-to-I's larger gate charges
through RV and no longer looks like a capacitor on vctrl; the fit now stops at 30 MHz, a decade
above C2's pole. Bench noise's first guess of the lock voltage, from the band scan's straight line,
also missed the band's curve by 0.1 V at tt (1043 to 1155 MHz over 0.71 to 0.91 V), so the bench
now moves its guess once by the measured slope.
