pll_lf design notes
===================

The filter is R1 (two strips of res_high_po, 1.41 µm by 22.75 µm, 11.0 kΩ in all) in series with
C1 (44 MIM units of 30 µm by 30 µm, 80 pF), and C2 (4 pF) across vctrl.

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

C1 back at 80 pF
----------------

The cut to 51 pF bought the lock row at tt with the zero moved to about 0.4 of the crossover.
The design review (finding F) puts the phase margin that leaves at 55.7° at 62.5 MHz and 53.4° at
31.25 MHz nominally, and 48.7° at ff with low passives, with too little room left for the bias's
spread of the pump current. The tail it was meant to shorten came from the run, not the filter: the loop was
read 0.8 µs after a phase step, inside its own slow tail, while the oscillator's floating band
plates kept moving the lock voltage. C1 is 80 pF again and R1 11.0 kΩ, and the loop bench's
settling run now lasts until the error has settled (at least 3 µs, 4 µs at 31.25 MHz) before its
32-cycle window. With the held band plates that run gave 24 to 53 ps at every corner and both
reference ends (bench loop by signoff sim, 2026-12-21, schematic), so the slow tail no longer
decides the lock row. Whether finer pump steps are needed for the bandwidth rows over the bias
spread is for the model to show.
