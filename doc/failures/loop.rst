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
