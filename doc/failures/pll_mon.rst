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
reference edge outward from the centre in steps of 1/20 of an oscillator
period, one step per reference cycle. The first cycle that samples another word
marks the edge of the window, which is where jitter would start to give hits in
silicon, and that cycle must also give a hit.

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

Monitor bench over its share of bench blocks
--------------------------------------------

Bench blocks must stay under five CPU minutes a corner, and the monitor's four runs alone took
332 s at tt, 351 s at ss and 517 s at ff (``signoff sim signoff/pll.toml blocks`` at each corner,
2026-12-21, schematic). Every reference cycle costs about the same, a run held 18 of
them, and two thirds of each time step is the monitor itself, so the number of cycles had to come
down. At ff every run also spent about 20 s on an operating point that failed gmin and source
stepping before ngspice's transient operating point found it.

We changed the bench as follows.

- A cycle is clean when rank 2 holds the same word as in the first cycle, which sits on the
  feedback edge. The word is read from ``mon_word`` at each capture, so a sweep no longer needs two
  cycles back on the edge in front of it. Slip hits are the hits from the first cycle that leaves
  the word, and locked hits are the hits of clean cycles that follow a clean cycle.
- Each sweep holds only its points around the window's edge, 1/20 of a period apart. A hand run of
  the bench in steps of 1/100 of a period at tt and ff (2026-12-21, schematic) put the late edge at
  362 to 373 ps and the early edge at 408 to 438 ps at 62.5 MHz, and the late edge at 839 to 862 ps
  and the early edge at 918 to 964 ps at 31.25 MHz. The early edge at 62.5 MHz lies at 408 to
  415 ps at tt and 427 to 438 ps at ff, and no two points 50 ps apart bracket both with room to
  spare, so that sweep keeps three points. A run now holds six cycles at 62.5 MHz and five at
  31.25 MHz, and a sweep that leaves the word at once or never fails.
- The detector is replaced by its input gates with their drains on the other rail, which moved
  ``fb`` by under 1 ps (ff, 62.5 MHz).
- The phase run has the monitor's input gates in place of the monitor and stops after the first
  feedback edge. The monitor run checks that its feedback edges are one reference period apart
  and that its first reference edge lands within 1/20 of a period of one.
- Both decks use KLU, which gave the same waveforms in about two thirds of the CPU time, and skip
  gmin and source stepping.

The time step stays at 1/30 of an oscillator period. At ff and 62.5 MHz, 1/20 and 1/15 moved
``fb`` by 14 and 20 ps against 1/30, which is too much for a window read in 50 ps steps.

.. list-table:: Monitor part of bench blocks, CPU seconds and margins late / early (schematic)
   :header-rows: 1

   * - Corner
     - Before
     - After
     - Margins before, 62.5 and 31.25 MHz
     - Margins after, 62.5 and 31.25 MHz
   * - tt_027C_1v80
     - 332
     - 71
     - 351 / 408, 799 / 902 ps
     - 350 / 408, 801 / 902 ps
   * - ss_125C_1v71
     - 351
     - 66
     - 352 / 397, 797 / 901 ps
     - 352 / 397, 800 / 905 ps
   * - ff_n40C_1v89
     - 517
     - 89
     - 355 / 398, 804 / 898 ps
     - 355 / 398, 803 / 899 ps

The figures after are from ``signoff sim signoff/pll.toml blocks`` at each corner on 2026-12-21,
one run at a time. With a second bench run alongside, the same parts took 102 s at tt and 119 s
at ff, so the CPU time depends on what else the machine runs. The clean cycles per sweep fell from
3 to 5 to 1 or 2 because the sweeps now start near the edge. Every run gave one slip hit on each
side and no locked hit.

Phase run on a lighter deck
---------------------------

For a while the phase run had the monitor's input gates in place of the monitor, to save a few
seconds. At ss, −40 °C and 1.71 V the operating point of that deck left the divider half a count
away from the state it reached in the monitor run, so the first reference edge of the monitor
run fell 7990 ps from the feedback edge and the bench stopped (bench blocks at that crossing,
2026-12-21). Both runs must start from the same operating point, so the phase run is the monitor
run's own deck again, with the reference held low and stopped after the first feedback edge.

The sweeps were first placed from tt and ff alone. At ss, −40 °C and 1.71 V the window's edges lie
about 50 ps nearer at 62.5 MHz (303 ps late, 299 ps early in the crossing run) and 100 ps nearer at
31.25 MHz, so the late sweep there left the locked word at its first point and the bench stopped.
Each sweep now starts one step further in (0.30 of a period at 62.5 MHz, 0.35 late and 0.40 early
at 31.25 MHz), which adds three reference cycles to the two runs.

Hold of mon_hit read short from the stepped reference
-----------------------------------------------------

The monitor bench first took ``mon_hit_hold_ns`` straight as the least time from a falling edge of
``ref_clk`` to the next change of ``mon_hit``, and gave 7.69 ns at tt and 62.5 MHz, less than the
8 ns low phase. The sweep had moved that cycle's rising edge 0.7 oscillator periods early, as it
turns from the late side to the early side, so the low phase before it was short by as much. That
figure belonged to the bench's stimulus, not to the cell. A change in the high phase is now timed
from its rising edge, plus the low phase a regular reference would have had (the period less the
measured high phase), which gives 8.39 ns at tt and 62.5 MHz.
