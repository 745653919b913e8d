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

False monitor flag while the phase settled after lock
-----------------------------------------------------

``make crossings`` raised one flag with four hits in the model's quiet run at 62.5 MHz at the
crossing ff_n40C_1v89_high_rc (run ``build/crossings/blocks_ff_high_rc``, the model on bench
blocks' parameters from the schematic with the extracted oscillator, 15 ps rms reference jitter,
seed 20261221). A traced rerun of that run showed the cause. The recount with ``preset_hi`` leaves
C1 about 0.1 V past its final value, and with this crossing's high R and C the loop is overdamped,
with a real pole near 0.92 µs. The counting detector raised lock 8.06 µs after reset release with
the phase error still about −1.0 ns, and ``mon_en`` rose on the same cycle. Over the next
microsecond the reference edge moved back through the late edge of the monitor's sample window
(354.5 ps), where the jitter flipped the sample and gave two hits within 16 cycles. Every corner
and the other crossing lock with at most 80 ps of phase error, so only this one showed it. The
same would happen on transistors, because it is the logic's sequence acting on the real filter.

``mon_en`` now rises 128 reference cycles after lock, through a counter in ``lock_detect`` that
clears while lock is low. A hold of 64 cycles was not enough in the traced rerun. With the hold,
the model's runs of ``benches/model_runs.py`` on that run's parameter file give 0 flags and
0 hits at both 31.25 and 62.5 MHz (seed 20261221), and also at 62.5 MHz with seeds 1 and 2. The
worst detection time there stays 0.144 µs, and the lock times are unchanged (12.94 µs worst).
Bench blocks at tt (run ``build/signoff/hold_blocks_tt_027C_1v80``, schematic with the extracted
oscillator) gives the same lock time (12.87 µs) and detection time (0.144 µs) as the logic
before the change. The logic bench's lock cases now check that ``mon_en`` rises exactly 128 cycles
after lock, and the settling waits of bench logic and bench blocks were raised to 6 µs to cover
the hold at 31.25 MHz (4.1 µs). Bench logic passes every case (run ``build/signoff/hold_logic``,
``failures = 0``).

A held error of several percent unseen with the monitor gated
-------------------------------------------------------------

With the monitor gated in CTRL, the counting lock detector is all that watches the loop. The
model's gated runs of ``make monitor-sweep`` (tt, bench blocks' parameters of
``build/signoff/blocks_check``) hold the pump from lock and put the oscillator 3 % off, and lol
never rose within 20 µs at either reference end. A 200 µs watch at 62.5 MHz gave no lol for 3 %
and 7 % either, while 8 % raised lol after 2.94 µs and 9.5 % after 1.68 µs (5.49 and 2.96 µs at
31.25 MHz). The cause is the loss test of two 32-cycle windows in a row outside 30 to 34. A held
error moves the count by 32 times the error, so 3 % reads 33 and 7 % reads 34 with an occasional
35, and neither gives two bad windows in a row. The gated PLL thus keeps lock on a held error of
up to about 7 %, where the running monitor flags every held error of the sweep from 0.5 %.

This is not fixed in the logic yet. A loss test over 256 reference cycles at 256 ± 1 (0.4 %)
would see a held 1 % error within two such windows (16.4 µs at 31.25 MHz). The shortest run that
shows the miss is the model's error scenario with ``+monitor=0 +kind=persistent +error=0.03
+fref=62.5e6``, which logs ``error_lol_us = none``.
