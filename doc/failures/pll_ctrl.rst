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

The shortest run that shows the miss is the model's error scenario with ``+monitor=0
+kind=persistent +error=0.03 +fref=62.5e6``, which logs ``error_lol_us = none``.

The lock detector now alternates 32- and 256-cycle windows in lock and drops lock when a long
window misses 256 by more than one count. Lock needs the same long window within 256 ± 1 after its
four short ones, and lol holds lock low until a start-up or a write to STATUS, so a wrong clock
can't earn lock back. Bench logic's gated cases at tt give lol 3.7 to 13.5 µs after a held 1 %
error at 31.25 MHz and 3.7 µs after 3 %, and lock stays low for the next 60 µs. A sweep of the
error's start over the window sequence put the worst at 16.3 µs for +1 % (case
``gated_31m25_fast_1pct_late``). The lock time rose from 12.9 to 21.3 µs at 31.25 MHz (bench
blocks at tt), because lock now waits for one long window.

A reference step that left the search on a wrong band
------------------------------------------------------

The reference was stepped from 62.5 to 31.25 MHz in the middle of the search's third or fourth
count (bench logic, cases ``step_62m5_31m25_count3_manual`` and ``_auto`` with the old logic). The
search kept band 4 or 2, which runs at twice the new target, and went to TRACK. The pump drove
vctrl to 0 V, and lock, lol and cal_fail all stayed low for good, with auto restart on or off.
Nothing in the logic watched for a lock that never came. Stepped the other way, from 31.25 to
62.5 MHz in the third or fourth count, the search recounted band 8 and ended in FAIL, and nothing
ever tried again although the new reference was in range.

The lock detector now raises lol when no lock has come 1250 reference cycles after the sequencer
entered TRACK (40 µs at 31.25 MHz), and with auto restart lol reruns the start-up. With auto
restart FAIL is retried every 1024 reference cycles, and ``cal_fail`` holds through the retry.
Each of the 60 step cases now ends in a lock on a band that holds the new reference inside the
window, or in lol or ``cal_fail`` without auto restart, and a restart then locks.

A lock three percent off with vctrl at the rail
-----------------------------------------------

In the same cases with the step from 31.25 to 62.5 MHz in the second count, the search kept band
4, whose top at 1.8 V is 971 MHz, 2.9 % short of 1 GHz. Its 32-cycle windows read 31, which passed
the lock test of 32 ± 1, and the old logic raised lock with vctrl at 1.80 V and ``mon_flag`` high.
The model asserted that vctrl had left the window in lock. The long lock window (256 ± 1) now
refuses it, and the lock timeout reruns the search with auto restart.

Locks beyond the fast end of the bank
-------------------------------------

With the bank scaled so that 1 GHz lies 1, 2 and 3 % above the fastest band's top at 1.25 V, the
old logic locked at 1.29, 1.32 and 1.36 V (bench logic's case ``unreachable`` at 62.5 MHz on the
tt parameter file). Two faults added up. The recount passed at exactly 32 counts, and the
parameter file's high tap is 1.327 V, because the bias block makes vlo and vhi as fractions of the
supply. The recount now runs over 128 cycles and needs 129. On the same file the 2 and 3 % cases
then give ``cal_fail``, but 1 % still locks at 1.28 V, since at 1.327 V the band reaches 2.2 %
past its 1.25 V frequency. With the taps 20 mV outside the window's ends, the bias block's
tolerance, all three give ``cal_fail`` (cases ``beyond_fast_1pct`` to ``_3pct``). The 1 % case
needs the taps at 0.45 and 1.25 V in the bias block.

A stopped ring seen only by the handshake's timeout
---------------------------------------------------

With ``div_clk`` stopped in lock at 62.5 MHz, lock stayed high for 2.93 µs (183 reference cycles),
until two count handshakes had timed out (bench logic's case ``div_dead_lock`` with the old
logic). The monitor's word froze with the divider and the watchdog stopped with ``div_clk``. The
new ``div_toggle`` watches a bit that changes on every second ``div_clk`` edge from the reference
side, and lock, ``mon_en`` and lol now move 5 or 6 reference cycles after the last ``div_clk``
edge (cases ``div_dead_62m5`` and ``div_dead_31m25``). Over 200 µs of lock with 15 ps rms of
reference jitter, the synchronised bit read at most three equal samples in a row and lock never
fell (cases ``quiet_62m5`` and ``quiet_31m25``).

A short stop of the reference unseen in lock
--------------------------------------------

With the reference stopped for 0.5 or 2 µs in lock, lock and ``mon_en`` stayed high through the
stop, and lol did not rise. The pump sees only divided edges while the reference is away, so it
pulls vctrl down and the ring slows. At 31.25 MHz only 14 divided cycles passed in 0.5 µs and 53
in 2 µs, under the watchdog's count of 64. After the reference returned, lock stayed high for
another 3.28 and 3.70 µs with vctrl below the window, until a long window failed. At 62.5 MHz a
0.5 µs stop let 29 divided cycles pass, and lock fell 3.72 µs after the return. Stops of 2 and 5 µs
at 62.5 MHz and of 5 µs at 31.25 MHz were seen, but only 68 divided cycles after the last
reference edge (1.24 and 2.60 µs). These are bench logic's cases ``ref_stop_*`` on the logic before
the fix (``benches/logic.py`` with ``--case``, tt parameter file), which missed 23 checks over the
six cases, five of them the model's assertion that vctrl had left the window in lock.

The watchdog now counts 4 divided cycles instead of 64 once the pump is enabled. ``cp_en`` reaches
it through a two-flop synchroniser on ``div_clk``. The search keeps 64, since the ring can run
several times faster than the reference there. In every one of the six cases lock and ``mon_en``
now fall and lol rises 8 divided cycles after the last reference edge (0.12 µs at 62.5 MHz,
0.25 µs at 31.25 MHz), and the model's window assertion no longer fires in them, so they were
taken off the bench's list of expected assertions. The limit in the cases is 12 divided cycles.

lol hidden by the reruns of auto restart
----------------------------------------

With auto restart on, a fault that never locks showed lol for only about three cycles per rerun,
because the start-up of each rerun cleared it. Over 300 µs lol was low at 9354 of 9375 reference
edges with a held +1 % error and the monitor gated at 31.25 MHz, at 18711 of 18750 at 62.5 MHz,
and at 12410 of 12437 with the pump held from reset and the reference 2 % off the band's vmid
frequency (bench logic's cases ``never_lock_*`` on the logic before the fix). Lock and
``cal_fail`` stayed low as well, and STATUS read TRACK without lol (0x50) between the reruns.

The lock detector now keeps two flags. The one that holds lock low is still cleared by every
start-up, so a rerun can earn lock. The ``lol`` output is cleared only when lock rises, a start-up
is written to CTRL, or STATUS is written. In the same cases lol stays high at every reference edge
of the 300 µs while RETRIES counts 7, 13 and 9 reruns, a write to STATUS clears it, and once the
fault is taken away it falls on the edge where lock rises.

A toggle fault that bench logic could not see
---------------------------------------------

With ``div_toggle`` put back on every ``div_clk`` edge, bench logic passed all 108 cases, although
lock fell 72 and 76 reference cycles after it rose in the quiet cases at 62.5 and 31.25 MHz. The
quiet cases began counting lock's falls only after the 6 µs settling wait, when lock was already
low and lol already high. Their toggle check read the toggle's own counter, which saturates at
the value that stops it, so it could never exceed its limit. In the reference step cases a "lock
holds" check sat inside ``if (lock)`` and could not fail either.

Every case that holds lock now counts the reference edges at which lock is low or lol is high,
from the rise of lock to the end of its wait. The quiet cases measure the run of equal toggle
samples in the bench, and the step cases check that lock has not fallen since its first rise after
the step. The fault ``ctrl_toggle_every_edge`` plants the old toggle in a copy, and bench logic
now fails on it with 6 missed checks, all in the two quiet cases. On the fixed logic bench logic
passes all 115 cases (``signoff sim`` of bench logic, run ``build/signoff/logic_helper``,
2026-12-22).
