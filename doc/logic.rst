Control logic
=============

The control logic ``pll_ctrl`` brings the PLL up, picks the oscillator's band, watches for lock
and filters the monitor's hits. It is synthesisable SystemVerilog for sky130_fd_sc_hd and runs on
``ref_clk``, apart from two small blocks on ``div_clk``. Every clock domain has its own reset
synchroniser, so ``rst_n`` is asserted asynchronously and released on the second clock edge. Note
that register writes made before that edge are lost, so a bench should wait three ``ref_clk``
edges after raising ``rst_n`` before it writes.

The sources are in ``rtl/``:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``pll_ctrl.sv``
     - Top level, the resets and the loss-of-lock output
   * - ``pll_seq.sv``
     - Start-up sequencer, band search and the pump step table
   * - ``freq_counter.sv``
     - Window, divided-clock counter and the count handshake
   * - ``lock_detect.sv``
     - Counting lock detector, ``mon_en`` and the held loss-of-lock flag
   * - ``ref_watchdog.sv``
     - Reference watchdog in the divided-clock domain
   * - ``div_toggle.sv``
     - Divided-clock toggle, checked from the reference side
   * - ``mon_filter.sv``
     - Falling-edge capture of ``mon_hit``, the hit filter and the hit counter
   * - ``pll_regs.sv``
     - Register file
   * - ``sync_2ff.sv``, ``reset_sync.sv``
     - Two-flop synchroniser and reset synchroniser

Start-up
--------

After reset the PLL starts by itself, because CTRL comes out of reset with enable set. The
sequencer steps through the states below, and its state can be read in STATUS. The outputs
follow the state one ``ref_clk`` cycle later, since every control output is taken from a flop.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs
     - Leaves when
   * - 0
     - IDLE
     - all low
     - enable is set
   * - 1
     - BIAS
     - ``bias_en``
     - 16 cycles have passed
   * - 2
     - PRESET
     - ``bias_en``, ``vco_en``, ``preset`` (vctrl at vmid)
     - 32 cycles have passed
   * - 3
     - SEARCH
     - as PRESET, ``band`` is the trial code
     - the search has ended, or the band override is set
   * - 4
     - RECOUNT
     - as PRESET, with ``preset_hi`` or ``preset_lo``
     - the recount has ended, or the band override is set
   * - 5
     - TRACK
     - ``bias_en``, ``vco_en``, ``cp_en``, ``icp`` from the band, preset released
     - restart, or lol with auto restart
   * - 6
     - FAIL
     - ``cal_fail``, pump off, vctrl held at vmid
     - restart, the band override, or a retry every 1024 cycles with auto restart

Clearing enable sends the sequencer to IDLE from any state. A restart (CTRL bit 1) reruns the
sequence from BIAS, with ``vco_en`` dropped for the 16 bias cycles. With the band override set the
sequencer goes from PRESET straight to TRACK with the band from the BAND register, and an override
set during the search, the recount or FAIL takes the sequencer to TRACK at once. The waits
(16 bias, 32 preset and 8 settling cycles, and 8 cycles before the recount) are parameters of
``pll_seq`` with those defaults.

With auto restart set (CTRL bit 3) the logic reruns the start-up by itself in two cases. In TRACK,
lol sends the sequencer back to BIAS. In FAIL, the sequencer waits 1024 reference cycles
(``RETRY_CYCLES``, 32.8 µs at 31.25 MHz) and then tries again from BIAS, so a reference that has
come back into range is found without help. ``cal_fail`` stays high through such a retry until
its search reaches TRACK, so it does not blink while the retries go on. While a rerun of either
kind is under way STATUS bit 7 is set, and each one adds to the saturating count in RETRIES. A
register write wins over a rerun. A restart, a disable or a band override written during a retry takes
effect on the next cycle and clears ``cal_fail`` and STATUS bit 7.

Band search
-----------

A higher band code adds capacitance, so it is slower. The search is binary from the MSB down with
vctrl held at vmid. Each trial sets its bit, waits 8 cycles for the ring to settle and counts
``div_clk`` cycles in a window of 32 reference cycles. A count above 32 means the oscillator is
still too fast, so the bit stays set. Otherwise it is cleared. The code whose count lies nearest
32 over all trials is kept, and a tie keeps the code counted first. When every bit has been
cleared, code 0 has not been counted yet, so it is counted as a fifth trial.

When the kept count lies within 32 ± 1, the sequencer goes to TRACK. Otherwise that code is
counted once more after 8 cycles, over 128 reference cycles, with vctrl at the end of the control
window on the target's side (``preset_hi`` for a count below 32, ``preset_lo`` above). The recount
passes only when it reaches the target with one count to spare, so at least 129 with
``preset_hi`` and at most 127 with ``preset_lo``. Otherwise the sequencer goes to FAIL. The spare
count (0.8 %) is what keeps a reference just beyond the bank's reach from locking with vctrl
outside the window. Note that this relies on vlo and vhi sitting at 0.45 and 1.25 V, because a
band is recounted at whatever voltage the taps give.

For example, take a reference at 62.5 MHz and an oscillator whose bands read as follows at vmid:

.. list-table::
   :header-rows: 1

   * - Trial
     - Code
     - Count
     - Decision
   * - 1
     - 1000
     - 23
     - slow, bit 3 cleared
   * - 2
     - 0100
     - 36
     - fast, bit 2 kept
   * - 3
     - 0110
     - 29
     - slow, bit 1 cleared
   * - 4
     - 0101
     - 34
     - fast, bit 0 kept

The nearest count is 34 at code 5, which misses 32 by 2. Code 5 is therefore counted again over
128 cycles with ``preset_lo``. If that reads 127 or less, the band comes down past the target
inside the window and the sequencer goes to TRACK with band 5. If it reads 128 or more, the band
cannot come down to the target with a count to spare and the sequencer goes to FAIL. Had trial 4
read 32 instead, band 5 would have been taken at once.

In TRACK the pump step comes from the band through the table ``pump_step`` in ``pll_seq.sv``,
unless the pump override is set. The slower bands have less gain in hertz per volt and get more
current. The table was chosen with the model's loop equations over every reference from 31.25 to
62.5 MHz at tt, ss and ff (see the note on the loop's dynamics). Step 3 is reached only through the
override.

.. list-table::
   :header-rows: 1

   * - Band
     - 0 to 6
     - 7 to 13
     - 14 and 15
   * - ``icp``
     - 0
     - 1
     - 2

Frequency counter
-----------------

The reference side raises a window for 32, 128 or 256 reference cycles, chosen when the count
starts. The search counts over 32 cycles, the recount over 128, and the lock detector asks for 32
or 256. The window reaches the divided-clock domain through a two-flop synchroniser, and the
counter there counts the ``div_clk`` cycles while it is high, in 10 bits (saturating at 1023). When the window falls, the divided side raises a request and
holds the count. The reference side takes the count when the synchronised request arrives, and
answers with an acknowledge that is held until the request drops. The count bus needs no
synchroniser of its own because it is stable from before the request until after the
acknowledge.

If no request has arrived 64 reference cycles after the window closed, the measurement ends with
a count of zero. A dead ``div_clk`` therefore reads as a band far too slow. The search then ends in
FAIL, and in TRACK the lock detector sees bad windows, so nothing waits on the divided clock. A
new window clears a request left from an earlier one, and the reference side accepts a request
only after it has seen the request low during the current measurement.

One count in the search takes about 47 reference cycles with the settling time, the recount about
142, and a window in TRACK 37 or 261 cycles with its handshake. From reset to lock this comes to
about 610 reference cycles without a recount and 750 with one, plus whatever the loop needs to
settle beyond the first of the four short lock windows. The model locks in 10.7 µs at 62.5 MHz and
21.3 µs at 31.25 MHz at tt (bench logic).

Lock detector
-------------

In TRACK the lock detector chooses the length of each window. It asks for 32-cycle windows until
four in a row read 31 to 33, and then for one 256-cycle window. Lock rises when that reads 255 to
257, and otherwise the four short windows start again. In lock the windows alternate between 32
and 256 cycles. Lock is lost on any of the following:

* a 256-cycle window outside 255 to 257 (0.4 %),
* two 32-cycle windows in a row outside 30 to 34,
* a stopped divided clock (see below),
* a stopped reference, through the watchdog.

A count of 30 or 34 in a short window is neither good nor bad and only breaks a run of bad
windows. The long window is what makes the counting detector useful with the monitor gated. A
32-cycle window at ±2 counts passes errors up to about 6 %, while the long window sees a held 1 %
error by the end of the next long window. An error that starts early in a long window is seen by
that window itself. One that starts later leaves too few extra counts in it, so it waits through a
short window and a whole long one, at most about 510 reference cycles (16.3 µs at 31.25 MHz in the
model at tt) from the error to lol. Because lock needs the same long
window within the same ±1 count, a clock that is 1 to 3 % off can't earn lock back. For example, a
held +1 % error reads 258 or 259 in a long window, and only 32 or 33 in a short one.

If no lock has come 1250 reference cycles after the sequencer entered TRACK, lol is set. That is
40 µs at 31.25 MHz and 20 µs at 62.5 MHz, where the model locks within about 7 µs of the pump's
enable. The timeout catches a search that ended on a wrong band, for example because the
reference changed during the search, and a loop whose pump never moves vctrl.

A loss sets two held flags. The detector's own flag holds lock low until a start-up begins (IDLE
or BIAS) or STATUS is written. After that, lock has to be earned again by four short windows and a
long one, and the lock timeout starts again, so a clock near the limits of the tests can't make
lock rise and fall over and over. The other flag is the ``lol`` output. It stays high until lock
rises again, a start-up is written to CTRL (a restart, or enable set again), or STATUS is written.
A rerun by auto restart clears only the detector's flag. With a fault that never locks, lol
therefore stays high through every rerun, and STATUS shows lol in TRACK between them. lol falls
on the edge where lock rises, so the two are never high together. A search that ends in FAIL
after a loss shows both lol and ``cal_fail``.

``mon_en`` rises 128 reference cycles after lock (2.0 µs at 62.5 MHz, 4.1 µs at 31.25 MHz) when
the monitor is enabled in CTRL. The counts tell us only that the frequency is right, and with a
slow, overdamped filter the phase can still be about 1 ns off when lock rises. While that error
settles, the reference edge passes through the edge of the monitor's sample window, where
reference jitter flips the sample and gives false hits. The hold counter clears whenever lock is
low, so every new lock waits again. It also runs with the monitor disabled, so setting CTRL bit 2
after the hold has passed raises ``mon_en`` at once. Clearing the bit drops ``mon_en`` at once.
The windows, spans and timeout are parameters of ``lock_detect``, and the hold is its parameter
``MONITOR_HOLD``.

Divided-clock check
-------------------

A ring that stops in lock freezes the divider's count, so the monitor's word stands still and
raises no hit, and the watchdog on ``div_clk`` stops with it. The frequency counter would notice
only when its handshake times out. ``div_toggle`` therefore watches ``div_clk`` from the reference
side. Bit 1 of a 2-bit counter on ``div_clk`` changes on every second divided edge, passes a
two-flop synchroniser to ``ref_clk``, and ``stopped`` is asserted when the synchronised bit has read
the same at four reference edges in a row. While lock is high this drops lock and ``mon_en`` and
sets lol on the next edge, four to six reference cycles after the last ``div_clk`` edge.

In lock the edges of ``div_clk`` and ``ref_clk`` coincide, so every sample of a bit that changes on
a ``div_clk`` edge can land on either side of the change. A bit that changed on every edge could
be caught early at one edge and late at the next, and read still for as long as that goes on. A
bit that changes on every second edge holds each value for two reference cycles, so any sample
between two changes is certain, and at most three samples in a row can agree in lock. The check
runs only while lock is high, because during the search ``div_clk`` may run at half the reference
or slower, and the toggle then stands still for four cycles on its own.

Reference watchdog
------------------

A stopped reference also stops this logic, so the watchdog runs on ``div_clk``. It samples a 4-bit
Gray count of reference cycles and raises ``ref_lost`` when the sampled word has not moved for 64
divided cycles, or for 4 once the pump is enabled. ``cp_en`` reaches the divided-clock side
through a two-flop synchroniser. A single toggle would be simpler, but it would stand still
whenever ``div_clk`` runs at exactly half the reference, which the search can produce. The Gray
word stands still only when ``div_clk`` runs at exactly a sixteenth of the reference or a fraction
of that, which is far below any band.

The short count is needed because the loop keeps running without a reference. The pump then sees
only divided edges, pulls vctrl to 0 V, and the ring slows down. At 31.25 MHz only 53 divided
cycles pass in a stop of 2 µs, so a count of 64 would let lock stand through the stop and for
3.7 µs after it (bench logic's case ``ref_stop_31m25_2u``, see the failure notes). With the pump
on, ``div_clk`` runs near the reference, and the sampled word never stands still for more than two
divided cycles. During the search the ring can run up to 9 times faster than the reference (band
0 against 10 MHz), so the word can stand still for 8 divided cycles there, and the count stays
at 64. In bench logic lock and ``mon_en`` fall 8 divided cycles after the last reference edge
(0.12 µs at 62.5 MHz and 0.25 µs at 31.25 MHz).

``ref_lost`` joins ``rst_n`` at the asynchronous input of the lock detector's own reset
synchroniser, so lock and ``mon_en`` fall at once and ``lol`` is set at once. When the reference
returns, the watchdog sees the word move and drops ``ref_lost``, and the synchroniser releases on
the second reference edge. The held loss then keeps lock low until auto restart reruns the
start-up or STATUS is written, after which lock has to be earned again, with ``mon_en`` 128 cycles
after it. lol stays high until that lock. ``mon_flag`` is not cleared by the watchdog itself. It
clears on the first reference edge after the reference returns, because ``mon_en`` is low by then.

Monitor filter
--------------

``mon_hit`` is captured on the falling edge of ``ref_clk``, the one negative-edge flop of the
design. With ``mon_en`` high, ``mon_flag`` rises when the number of hits set in MONCFG (2 after
reset) falls within the window set there (16 cycles after reset), and it clears after 64
consecutive cycles without a hit. Within 16 cycles means that the hits lie at most 15 cycles
apart, so hits in cycles 10 and 25 raise the flag and hits in cycles 10 and 26 do not. The filter
keeps the ages of the last three hits, so it is exact for up to four hits.

The hits captured in the two cycles after ``mon_en`` rises are ignored, because the monitor's
third latch rank still holds an old word then. With ``mon_en`` low the filter is held clear and
``mon_flag`` stays low, which leaves the counting lock detector alone. MONHITS counts the
accepted hits and saturates at 255.

Registers
---------

The register port is synchronous to ``ref_clk``. A write takes effect at the ``ref_clk`` edge
that samples ``reg_we``, and ``reg_rdata`` is a combinational function of ``reg_addr``. An unused
address reads 0, and writes to read-only registers are ignored, apart from three. A write to
STATUS clears a held lol, and a write to MONHITS or RETRIES clears its count.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0x0
     - CTRL
     - 0
     - enable
     - 1
     - read, write
   * -
     -
     - 1
     - restart, reads 0 and clears itself
     - 0
     - write
   * -
     -
     - 2
     - monitor enable (``mon_en`` rises 128 cycles after lock)
     - 1
     - read, write
   * -
     -
     - 3
     - auto restart on lol, and a retry every 1024 cycles from FAIL
     - 0
     - read, write
   * -
     -
     - 4
     - band override
     - 0
     - read, write
   * -
     -
     - 5
     - pump override
     - 0
     - read, write
   * - 0x1
     - BAND
     - 3:0
     - band used with the band override
     - 0
     - read, write
   * -
     -
     - 5:4
     - pump step used with the pump override
     - 0
     - read, write
   * - 0x2
     - STATUS
     - 0
     - lock
     - 0
     - read
   * -
     -
     - 1
     - lol, held until lock rises again, a start-up written to CTRL, or a write to STATUS
     - 0
     - read, a write clears it
   * -
     -
     - 2
     - mon_flag
     - 0
     - read
   * -
     -
     - 3
     - cal_fail
     - 0
     - read
   * -
     -
     - 6:4
     - sequencer state
     - 0
     - read
   * -
     -
     - 7
     - a rerun started by auto restart is under way
     - 0
     - read
   * - 0x3
     - RESULT
     - 3:0
     - band in use (the search's result from TRACK on)
     - 8
     - read
   * -
     -
     - 5:4
     - pump step in use (0 outside TRACK)
     - 0
     - read
   * - 0x4
     - COUNT
     - 7:0
     - last 32-cycle window's count, saturating at 255 (0 after a timeout)
     - 0
     - read
   * - 0x5
     - MONCFG
     - 1:0
     - hits for a flag, less one
     - 1
     - read, write
   * -
     -
     - 7:2
     - window in cycles
     - 16
     - read, write
   * - 0x6
     - MONHITS
     - 7:0
     - accepted hits, saturating at 255
     - 0
     - read, a write clears it
   * - 0x7
     - RETRIES
     - 7:0
     - reruns started by auto restart, saturating at 255
     - 0
     - read, a write clears it

CTRL reads 0x05 after reset and MONCFG 0x41. COUNT shows only the 32-cycle windows of the search
and of the lock detector, so in lock it reads 31 to 33, and the 128- and 256-cycle counts are not
shown. With a MONCFG hit count of 1 every accepted hit
raises the flag, and a window of 0 with two or more hits never does. Both overrides act at once,
so a band written to BAND while the band override is set reaches ``band`` on the next cycle.

Layout and timing
-----------------

``flow/run.sh`` takes ``pll_ctrl`` through the kit's stock OpenROAD flow on sky130hd, from
``rtl/*.sv`` (read with slang) to a routed, filled layout, on two cores, in the bench's own run folder (``build/flow`` when run by hand).
Its settings are in ``flow/config.mk`` and its constraints in ``flow/pll_ctrl.sdc``. The flow
repairs and times two Liberty corners in one run, ss at 100 °C and 1.60 V and ff at −40 °C and
1.95 V. These are the kit's usual sign-off views, since it ships none at 1.71 V and 125 °C. Both corners carry a 5 % derate, early and late,
and hold is repaired with a margin (``HOLD_SLACK_MARGIN``). The flow's own ``lvs`` target fails as
installed, so the run stops at ``finish``.

Bench ``flow`` runs the script and reads the flow's reports. The worst setup and hold slack come
from the final metrics (``6_report.json``) and must agree with the worst paths of the final
report (``6_finish.rpt``), which also name the paths. The hold side includes the removal checks
of the reset synchronisers. Route violations are the detailed router's last count, or the
markers in its violation report where those are more. ``make flow`` runs the bench alone.

Both clocks are constrained at their fastest. ``ref_clk`` is the 62.5 MHz reference, and
``div_clk`` is 1 GHz divided by 16, also a 16 ns period. The reference reaches its receiver with
200 ps edges, which the receiver only sharpens, and we give both clock ports that transition,
``div_clk`` for the divider's output inverter, which is about the size of an inv_2. The budgets at
the ports are as follows.

.. list-table::
   :header-rows: 1

   * - Ports
     - Reference edge
     - Budget
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - rising
     - input 30 % of the period, driven by a buf_2
   * - ``reg_rdata``, ``lock``, ``lol``, ``mon_flag``, ``cal_fail``
     - rising
     - output 30 % of the period
   * - ``bias_en``, ``vco_en``, ``band``, ``icp``, ``cp_en``, ``preset``, ``preset_lo``,
       ``preset_hi``, ``mon_en``
     - rising
     - output 25 % of the period
   * - ``mon_hit``
     - falling
     - input half the period and 2.14 ns late, 8.28 ns early

``mon_hit`` is launched by the monitor's fourth latch, which opens on the rising edge and holds
through the low phase, and it is captured on the falling edge. The monitor bench measures both
ends of that window on the cell. ``mon_hit`` settles at the latest 1.14 ns after the rising edge
(``mon_hit_delay_ns``, ss, 31.25 MHz), and we add 1.0 ns for the route and for the monitor's
layout, which is not drawn yet. It changes at the earliest 8.28 ns after a falling edge
(``mon_hit_hold_ns``, ff, 62.5 MHz), half the period plus the latch's shortest delay, and that is
the early input delay. OpenSTA on the flow's routed result gives this path 5.62 ns of setup slack
at the slow corner and 7.92 ns of hold slack at the fast one, so the capture flop needs no hold
buffers.

The paths between ``ref_clk`` and ``div_clk`` are the synchronisers' first stages, the count bus
that the handshake holds still, and the resets that ``vco_en`` and ``ref_lost`` assert across the
domains. We bound them at half a reference period with the clock latency left out, and drop their
hold checks, in place of declaring the clocks asynchronous. Clock groups would leave these paths
with no bound at all, while the watchdog's Gray word needs its bits to arrive within one step of
each other and the count bus must settle before the request comes through. ``rst_n`` is a false
path, because each domain's reset synchroniser releases it on its own clock.

Tests
-----

``benches/logic_reset.py`` compiles ``pll_ctrl`` with ``tests/logic/reset_test.sv`` in Icarus and
prints ``x_outputs``, the number of output bits that are X or Z. The test holds reset for six
reference cycles with both clocks running, checks every output and every read address in reset,
six cycles after the release, and once more in the search, after the sequencer has passed PRESET
with ``vco_en`` high and one count has finished. It counts each bit that was unknown at any check.
``tests/test_logic_reset.py`` checks the runner on the design and on copies with a broken reset or
a missing file.

Bench logic (``benches/logic.py``) builds ``pll_ctrl`` inside the model with Verilator and runs
each case as one scenario of ``benches/logic/logic_tb.sv`` on the tt parameter file. Every case
checks the flags and the end state. The cases cover lock at 31.25, 45 and 62.5 MHz, the recount at
either end of a scaled bank, references 1, 2 and 3 % beyond either end (with the taps 20 mV
outside the window), the reference stepping between 31.25, 45 and 62.5 MHz in each of the search's
four counts and in lock (both ways, with and without auto restart), held errors with the monitor
running and gated, the lock timeout, the retry from FAIL and register writes during it, a
reference stopped for 0.5, 2 and 5 µs in lock at both ends of the range, a stopped ``div_clk``,
300 µs of faults that never lock with auto restart on, 200 µs of lock with 15 ps rms of seeded
reference jitter, and every register. The bench prints ``failures``, the checks missed over all
cases, and then runs the reset test.

A check must be able to fail. A case that holds lock counts the reference edges at which lock is
low or lol is high, from the rise of lock to the end of the wait, so a drop during the settling
time is seen as well. The quiet cases measure the run of equal toggle samples in the bench rather
than in ``div_toggle``, whose own counter saturates. The signoff configuration plants one fault in
a copy of the logic for this reason (``ctrl_toggle_every_edge``, the toggle back on every
``div_clk`` edge), and bench logic must fail on it.

Synthesis with Yosys (``read_slang rtl/*.sv; synth -top pll_ctrl``) infers no latch and reports no
multiple drivers, and ``verilator --lint-only -Wall`` is clean without waivers.
