pll_mon design notes
====================

The monitor samples the Gray-coded divider count on the rising edge of
``ref_clk`` and compares each sample with the one before. It is built from
static transmission-gate latches and complementary XOR gates, and every latch
is clocked from ``ref_clk`` gated by ``mon_en``.

No design failure was met on this block. Its sample margin, slip response and
gating were met with the first schematic at tt, ss and ff.

Sample margin in a noiseless simulation
---------------------------------------

A reference held at a fixed offset from ``fb`` samples the same count in every
cycle, even when the offset lands on a count transition, because a transient
simulation has no jitter. A fixed-offset run therefore shows no hit at any
offset and says nothing about the margin. The margin testbench moves the
reference edge outward from the centre in 20 ps to 50 ps steps, one step per
reference cycle. The first cycle with a hit marks the edge of the window, which
is where jitter would start to give hits in silicon.

Note that the late edge of the window is set by the first stage alone. The
count after the ``fb`` edge ripples, and its first intermediate state already
changes ``g0``, so the sample must close before ``q0`` moves.

A leaner monitor, tried and not kept
------------------------------------

The monitor's 248 devices are about half of the closed loop's, and with the monitor replaced by
its input loads a 30 ns loop deck ran in 11.9 s against 30.7 s (tt, 62.5 MHz, the same machine at
rest). A version with six-device ratioed latches (a weak feedback inverter in place of the clocked
keeper and output inverter), pass-gate Gray XORs and the word read straight from rank 2 had 172
devices. It cut the same deck by only 7 % (34.9 s against 37.6 s, run side by side), so device
count is not what makes the monitor costly in the loop. Its Gray path was also slower, which moved
the sample window late: at tt and ff the reference drifted to 450 ps after the count without a hit
at 62.5 MHz, so the bench's 12 drift cycles no longer found the late edge. The 248-device monitor
stays.

Monitor bench placed the reference 2 ns off at ff
-------------------------------------------------

The monitor bench finds the feedback edge in a short run of the divider alone and then places the
drifting reference on it. At ff the drift run's feedback edges came 2 ns later than the short
run's, so the drift started 2.1 ns before the edge and never reached the window's edges (no hit
in 12 cycles). The short run tied ref_in straight to a 0 V source while the drift run drove it
through 50 Ω, and the two operating points left the divider in different states. The short run
now has the same nets as the drift run, and the edges agree.

Monitor bench's reference 100 ps early
--------------------------------------

The reference edges of the monitor bench were written as ramps that started 100 ps before the
time meant as their start, while the receiver's delay was measured from the start of its ramp.
Every reference edge therefore reached the detector 100 ps before the offset that the sweep
meant, so the sweep started 100 ps early on its late side. The margins were not wrong, since they
are read from the edges at the detector, but the late sweep came within one step of running out
of cycles. The ramps now start at the edge's time, the first cycles sit within 4 ps of the
feedback edge (tt, 62.5 MHz), and both sides are read in one run per reference.
