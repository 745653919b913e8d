Closed-loop bench failures
==========================

These are the problems met while closing the loop, first on the behavioural stand-ins of
``spice/behavioural/blocks.spice`` and then on the transistors, each with its cause and fix.

Floating pump output in the oscillator bench
--------------------------------------------

The oscillator bench loads the bias with a switched-off pump. With the pump's output on its own
filter and nothing else, the operating point failed with a singular matrix on that node, because
a disabled pump and a capacitor leave it with no DC path. The pump's output now sits on the
bench's control-voltage source, which is where it is in the loop too.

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
divider check over 32 cycles saw only two feedback edges. The counts are now 16 ns (40 ns at the
extremes, where the ring may run near 200 MHz and the divided clock near 120 MHz) and 56 cycles.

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
The ibias pin of ``pll_vco`` settles from 1.19 V to 1.07 V as the bias's 10 µA charges the gates of
the oscillator's mirrors, which are large because they copy the 120 µA floor and the starving
currents. The operating point does not find this settled state either. The band sweeps had read
most codes during this transient, so the preset band and voltage were wrong. Both sweeps and the
loop's reference train now start 300 ns after power-up. The settling counts against the
specification's lock time (1 µs is budgeted for the bias), and a faster start-up of the
oscillator's bias is left for the logic's sequencing work.

Loop run time
-------------

The first transistor loop point at 62.5 MHz ran at about 20 ms of CPU a time step, which would
have taken over an hour for 3.6 µs. Device evaluation dominates (about 70 % of the time), and the
monitor's 248 transistors take two thirds of that, although they are a little under half of the
devices. The loop now settles for 0.6 µs (or 24 reference cycles) before its 64-cycle window
instead of 2 µs, reads the gated power over 8 cycles, takes at most 33 ps a step (30 an
oscillator cycle at 1 GHz), and the dry run, which only times the feedback edges, puts the
monitor's input loads in place of the monitor. The dry run keeps the loop run's time step, since
a different step moves the ring's phase by a few hundred picoseconds over the warm-up.

Device bypass broke the pump
----------------------------

ngspice's device bypass (``bypass=1``) cut the device evaluation by about a quarter, but with it
the pump's dump node sat 276 mV from vctrl at tt and 426 mV at ss, where the same bench without
bypass gives 6.4 mV. Bypass skips a device whose terminal voltages moved less than the
tolerances, which the replica amplifier's high gain turns into a large error. Bypass is off
again, and the loop runs are slower by that quarter.
