pll_lf design notes
===================

The filter is R1 (two 5 kΩ strips of res_high_po) in series with C1, and C2 (4 pF) across
vctrl, as the plan gives them.

Slow tail after a phase step
----------------------------

With the plan's C1 of 80 pF the zero sits at 0.2 MHz, about a sixth of the crossover. In the
transistor loop at tt and 62.5 MHz a sixteenth-of-a-period step then left a tail that peaked at
−273 ps after 0.5 µs and decayed with about 0.9 µs, so the worst error over the last 32 cycles
was 125 ps to 147 ps after 0.6 to 0.8 µs of settling, against the 150 ps limit, and any error
left on C1 at the start added to it (see the notes on the loop). C1 is now 51 pF (28 units),
which puts the zero at about a quarter of the crossover. By hand, with the pump at 24 µA and
the oscillator's measured gain of 603 MHz/V, the slow closed-loop pole moves from about 1.5 to
about 2.9 Mrad/s and the phase margin from about 62° to about 58° with C2's pole at 4 MHz. The
model, which is not built yet, is to confirm the bandwidth and margin over the corners.

With 51 pF, .ci/run in a clean clone gave a worst error over the last 32 cycles of 146 ps at tt
and 62.5 MHz (the preset was 4.1 mV off there) and 36 to 89 ps at the other points but one; at ss
and 62.5 MHz, with 10.5 mV left on C1 by the oscillator's drift, it gave 306 ps.
