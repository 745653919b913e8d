pll_ctrl design failures
========================

The control logic was checked in a smoke simulation in Icarus, with a behavioural oscillator
whose 16 bands are 10 % apart, a divider by 16 and an ideal loop that slews vctrl toward lock.

Out-of-range reference taken for a band
---------------------------------------

The search first kept a code only when its count lay nearer 32 than the best count so far, and
the best count started at zero. With a reference of 10 MHz every trial read above 64 (146, 96,
78 and 70 for codes 8, 12, 14 and 15), none was nearer 32 than zero, and code 8 was kept with a
best count of zero. The recount then held ``preset_hi`` instead of ``preset_lo``, read 176, and
since that is not below 32 the sequencer went to TRACK without ``cal_fail``.

The first trial is now always taken as the best so far, so the best count is a real count. The
same run then recounts code 15 with ``preset_lo``, reads 56 and raises ``cal_fail``.

A stale count after the oscillator was turned off
-------------------------------------------------

The logic bench's enable case turned the PLL off in the middle of a count window. vco_en fell,
div_clk stopped, and the divided-clock side of the counter kept its synchronised window high and
its cycles. When the oscillator came back during a later window, no rising window edge was seen
there, so the new count started from the old cycles. Band 8 read 45 in place of 15, the search
kept it, and the loop ran off with neither lock nor cal_fail. This showed only with a bias start
of 1 µs, which leaves the window open longer than the measured 181 ns does.

The divided-clock side is now held in reset while vco_en is low, through its own reset
synchroniser. The logic bench passes every case with it (``failures = 0`` on the tt parameter
file of bench blocks, 2026-12-21).
