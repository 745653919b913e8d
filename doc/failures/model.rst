Model failures
==============

These are the problems met while writing the real-number model, each with its cause and the fix
that went into ``model/``.

Pending edges lost in Verilator
-------------------------------

The delays were first written as ``out <= #(delay) in``. Icarus keeps every pending edge, but
Verilator 5.046 kept only the last one, so a receiver pulse shorter than its delay vanished. A
``fork`` in an ``always`` block did not help either. Under Verilator the delay line now holds its
pending edges in a queue, and under Icarus it keeps the nonblocking delay, which costs far less
there.

Bias start raced with its own counter
-------------------------------------

The bias first counted the rises of ``bias_en`` in one process and timed the start in another.
Icarus and Verilator ran the two in a different order at the same instant, so under Verilator the
start waited a second time and the loop locked 0.9 µs later. The start is now one process that
waits for the start-up time or a change of ``bias_en``, whichever comes first.

String parameter not passed down in Icarus
------------------------------------------

The file name went from ``pll_model`` to every block as a ``parameter string``. Icarus 13 can't
bind a typed string parameter in a parameter override (it reads it in procedural code), so
elaboration failed. ``pll_model`` now opens the file itself at time 0, and every block waits for
``pll_params::loaded`` before it reads its values.

Parameter reader crashes in Icarus
----------------------------------

Three faults of Icarus 13 met the reader in turn. A queue inside an automatic function crashed
``vvp`` before time 0, ``atoreal`` on an element of a string array crashed it, and ``"\t"`` and
``"\r"`` in a string literal were read as plain letters, which split names at every ``t`` and
``r``. A ``continue`` in the line loop also sent control back into the loop after the file was
closed. The reader now splits each line into a fixed array in a function of its own, compares
characters with their codes and converts from a plain string.

Too slow for bench blocks in Icarus
-----------------------------------

The first complete set of runs cost about 55 CPU seconds, and an oscillator half period cost about
50 µs of CPU. Icarus spends about 3 µs on every function call and a fraction of that on every real
operation, and the obvious costs were the output buffer's queue, the filter's 2 × 2 matrix
exponential at every sample and the oscillator's frequency function. The filter now carries its
state in its eigenvector coordinates, where a sample is two exponentials and a few products, the
frequency is computed inline with its limits precomputed, ``$isunknown`` went, and the delay line
uses the nonblocking delay under Icarus. The set now costs about 30 CPU seconds.

Reset without an edge
---------------------

The testbench first held ``rst_n`` low from its declaration. Icarus then saw no falling edge, so
the logic's divided-clock flops, which are reset only through their asynchronous input, stayed
unknown, the first count of the search timed out, and the first lock came 0.9 µs later than in
Verilator. The testbench now starts with ``rst_n`` high and asserts it at 1 ps, and both simulators
print the same lock times and detection times.

No lock below 62.5 MHz on the first tt parameter file
-----------------------------------------------------

The first tt parameter file, from bench blocks' code at 15:02 on the schematic netlists, was
measured before the pump's preset selection was built, so its ``preset_low_v`` and
``preset_high_v`` lie within 2 mV of vmid. At 31.25, 40 and 50 MHz no band counts within 32 ± 1 at vmid (band 7 and 8 give 34 and 30
at 31.25 MHz), the recount at the window's end then sees the same vctrl, and the logic reports
cal_fail. At 62.5 MHz band 2 counts 32 at vmid and the loop locks in 6.48 µs. With the two ends
set to 0.45 and 1.25 V in a copy of the file, all four references lock (14.3 µs at worst). The
file of bench blocks at 15:23, with the ends measured (0.476 and 1.183 V), replaced it in
``tests/cases/model_params_tt.txt``, and on it all four references lock (12.84 µs at worst).

The runs on the first file also took the first count of the search while vctrl was still rising
from 0 V, because its preset resistance (5.2 kΩ, from the pump bench's stand-in) on 84 pF gives a
time constant of about 0.43 µs. Band 8 counted 30 at 31.25 MHz, where it gives 31 at vmid. The
15:23 file measures 9.3 Ω, vctrl reaches vmid within 0.4 µs of the preset, and band 8 counts 31.

Assertion lines broken in Icarus
--------------------------------

The assertion helper in the parameter package first read ``$realtime`` itself. Icarus has no scope
for it there and printed a simulator error beside every assertion line, which the runner reads as
a failed run, so an assertion could never be counted. The caller now passes the time. A test
drives the filter past the supply and expects exactly one assertion line and no error.

Step runs behind the transistors by a static offset
---------------------------------------------------

The first comparison of bench loop at tt and 62.5 MHz (schematic,
``build/signoff/step_loop_tt_027C_1v80_62.5e6``) gave 32.1 % on the transistor run against the
row's 20 %, while both settling runs stayed under 15 %. The difference grows by 3 to 9 ps a cycle
from the start, through both steps, so it is not the start period. The charge on C1 and C2 across
each cycle of the transistor run is 0.3 to 1.6 fC (0.7 fC in most cycles) more toward up than the
pump current times the phase error, which is about 35 ps of skew at 20 µA. The settling run locks
with the feedback edge 21 ps early for the same reason. The model's detector and pump balance at
zero skew, so each cycle of the model has about 0.7 fC less up charge, and through R1 that slows
its oscillator by about 4 ps a cycle.

A copy of the model run on the same waveforms and step file, with the model's reference moved
35 ps early at the detector, came within 13.5 % of the transistor run, and with the settling
run's 20.8 ps within 20.6 %. The model now carries the offset as ``cp_offset_c``, which bench loop
measures with ``offset_charge`` at its lock voltage and pump step (0.461 fC at 0.886 V and step 0
in ``build/signoff/offset_loop_tt_027C_1v80_62.5e6``, a skew of about 23 ps at 20 µA). The
first estimate of 0.7 fC held more than the offset. At tt the charge is not fixed but grows
nearly with the pump current (0.38 fC at step 0 and 0.70 fC at step 3 at 0.85 V), and it moves
with vctrl.

Its transistor run, whose phase errors match the first run's in every cycle, then gave 19.4 % (cycle
9, the model's feedback edge 24 ps late), and the settling runs 15.3 % and 11.4 % against 14.5 % and
10.6 % before, so the row is met at tt and 62.5 MHz by 0.6 %. At ss and 62.5 MHz it gave 15.7 % and
at ff and 31.25 MHz 10.2 %. The model's settling runs now lock 8.6 ps earlier than the transistors'
at tt, where they locked 14.6 ps later before. The rest of the difference grows by about 4 ps a
cycle over the first two cycles, holds through the early step, and grows again by 4 to 5 ps a cycle
across the late step. One candidate is the pump's charge per unit of skew. In ``offset_charge``'s
deck at tt (schematic, three cycles) with vctrl held at 0.886 V and fb 100 ps late or early, the
transistors deliver 21.2 and 21.3 µA per unit of skew, 6 to 7 % over the 20.0 µA of their DC
currents that the model uses. In the settling runs, whose first pulses are about 1 ns long, they
deliver 70 to 90 % of the model's charge instead.

Control voltage past the supply
-------------------------------

The first logic bench found the model's vctrl at −1.41 V after the reference stopped for 5 µs at
31.25 MHz, and past 1.8 V with the divider dead or a forced band that could not reach its target.
The model's pump gave its full current whatever vctrl was, so a pulse that never ended ramped the
filter without limit and the supply assertion fired. A real pump's sources run out of headroom at
the rails. The filter now stops a current that pushes vctrl past a rail at the next sample, which
the oscillator takes every half period, and sets vctrl and C1 there until the pump turns round.
The first version left C1 a few microvolts below ground after many clamps, and vctrl then relaxed
to it and fired the assertion again, so C1 is clamped with it. The logic bench then passed every
case (bench logic on the typical parameter file, 2026-12-21).

The start frequency of the transistor comparison
------------------------------------------------

CI's run gave 21.7 % at tt and 31.8 % at ff on the 62.5 MHz transistor runs. Cycle by cycle the
model's feedback edge falls behind from the first cycle, before any step, by 1 to 6 ps a cycle.
Two causes were tried in a scratch clone (schematic, 2026-12-21).

The pump's memory came first. A detector-and-pump bench with the real filter and the
oscillator's input on vctrl gave the first down pulse after a run of up pulses −1.83 fC against
−2.31 fC with vctrl held, because the replica amplifier's dump node swings about 2 mV and
recovers over about 10 ns. As an exponential tail in the model's pump it made the agreement
worse (22.0 to 22.6 % at tt, 32.2 to 33.0 % at ff), so it was dropped.

The start frequency came second. The model's oscillator is scaled to the transistors' error
against the curve over the one reference period before the first feedback edge. On ngspice's
33 ps grid every edge moves by a few picoseconds (the divider delay reads 780 to 787 ps from edge
to edge at tt), so that period is 150 to 300 ppm off, and 100 ppm is 1.6 ps a cycle. A twin of the
transistor run without its two steps, from the same start, gave the error from a line through every
oscillator edge of the compared span (670 ppm at tt and 821 ppm at ff, against 533 and 466 ppm
from the one period). With it the row was met: 15.3 % at tt 62.5 MHz (now the settling run's),
7.4 % at ff 62.5 MHz and 7.9 % at tt 31.25 MHz. The twin run costs 255 to 320 CPU s a point,
about 30 CPU minutes over CI's six points, which CI's 150 CPU minutes can't hold, so it is not in
the bench. A cheaper measure of the ring's frequency in lock is still to be found.

The cheaper measure came from the transistor run itself. Its oscillator edges between the first
feedback edge and the first stepped reference edge (about 64 at 1 GHz) give the period by a
least-squares line, which takes far less of the edges' grid scatter than the one period's two end
edges, and the run now takes 60 steps an oscillator cycle, which cuts that scatter by about five
(the loop's failure notes). The model thus starts from the period, vctrl and C1 that the run it is
compared with has before its first step, and no second run is needed. At tt and 62.5 MHz the
transistor run then read 6.98 % with the extracted capacitors in either order, and the six points
of CI read 7.0 to 10.3 % on the transistor run (``signoff sim``, extracted, 2026-12-22).

Oscillator gain from three tuning points
----------------------------------------

Bench blocks gives the model each band's tuning curve as a parabola through 0.45, 0.85 and 1.25 V,
and ``model/loop.py`` takes the gain at the lock voltage from its slope. At tt, band 1 and 0.83 V
that slope is 479 MHz/V (``make tuning``'s run of bench blocks, extracted, 2026-12-22). Bench noise
fits its own parabola over ±0.1 V around the same lock point and reads 564 MHz/V (``make noise``
and CI at 12a73b6, extracted), so the curve bends more than three points over the whole window
show, and the model's bandwidth at 62.5 MHz reads 1.58 MHz where the local slope gives 1.88 MHz.
Both are well inside the row's 0.6 to 3.0 MHz, and model_agreement does not see it, because bench
loop fits its integrator to the chosen band near lock. This is not fixed. The fix is to read the
gain near the lock voltage that the search reaches, with more tuning points there, at some cost in
bench blocks' CPU.

Monitor hit dropped at the edge that captures it
------------------------------------------------

The monitor first cleared ``mon_hit`` on the falling edge of ``ref_clk`` with a nonblocking
assignment, the same edge on which the logic captures it, and left out the cell's fourth latch.
The logic still saw every hit, but only because the clear came after the capture at one instant.
A capture delayed by a clock tree missed every hit (the model monitor test with the capture 600 ps
late read none of its four hits). The model now holds the hit in a fourth latch through the low
phase, as the cell does, and ands it with ``mon_en``. The same test passes with the capture up to
6.5 ns late.
