milwatch-adc-pll datasheet
==========================

The IP is an integer-N charge-pump PLL that multiplies a 31.25 to 62.5 MHz reference by 16 to
clock a time-interleaved ADC at 500 to 1000 MHz, in SKY130 at 1.8 V ±5 % from −40 to 125 °C. A
tri-state detector drives a current-steering pump with a replica amplifier into a second-order
filter, which tunes a three-stage current-starved ring with a 4-bit MIM band bank. A TSPC stage
and three ripple stages divide by 16, and a two-step TSPC retimer gives the feedback edge.

The frequency-integrity monitor reads the divider's four stages as a Gray word, samples it at
each reference edge in level-triggered latches clocked by the reference alone, and compares the
word with the one sampled an edge earlier. In lock the word is static. A one-count slip or a
frequency error gives a forbidden word and raises mon_hit, which is held through the reference's
low phase for the logic to capture.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supplies VDDA, VDDD
     - 1.71 to 1.89 V
   * - Junction temperature
     - −40 to 125 °C
   * - Reference
     - 31.25 to 62.5 MHz, driven through 50 Ω with 200 ps edges
   * - Output
     - 500 to 1000 MHz into a 200 fF sampler load
   * - Divide ratio
     - 16, fixed

Ports of the analog top
-----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - Reference clock
   * - clk_out
     - out
     - Sampling clock, 200 fF load
   * - band0 to band3
     - in
     - Oscillator band, a higher code is slower
   * - icp0, icp1
     - in
     - Pump current 20, 26.7, 33.3 or 40 µA
   * - cp_en
     - in
     - Pump enable
   * - preset, preset_lo, preset_hi
     - in
     - vctrl held by the pump's preset amplifier at vmid, or at the window's low or high end
   * - vco_en, bias_en, mon_en
     - in
     - Oscillator, bias and monitor enables
   * - ref_clk, div_clk
     - out
     - Buffered reference and divided clock for the logic
   * - mon_hit, mon_word0 to mon_word3
     - out
     - Held monitor hit, and the sampled Gray word
   * - VDDA, VDDD, VSS
     - supply
     - Analog and digital supplies, shared ground

Results
-------

The rows of the specification are tabulated in the project README, with the run that made each
figure. The transistor figures here come from the drawn oscillator's extracted netlist with the
other blocks' schematics (xschem netlists with junction areas, and the analog top's wire loads
between blocks), simulated in ngspice by the benches of ``benches/pll_bench.py`` as signoff runs
them. The loop's bandwidth, margin, lock time and monitor detection come from the real-number
model, whose parameters bench blocks measures at the same corner, and each such figure says so.
The jitter is an estimate from the ring's simulated impulse sensitivity and the devices' ``.noise``
(bench noise), since ngspice has no periodic noise analysis and its devices are silent in a
transient.

Unless a table says otherwise, its figures come from CI's final run (``.ci/run`` in a clean clone
with an empty HOME at 3f4384d, 2026-12-22), which ran every bench below through ``signoff run``
at each corner and reference. Some tables name earlier runs (CI at 20fa148, 1535980 or 12a73b6,
and ``make tuning`` of 2026-12-22). Those came before the bias cell gained the bandgap for the
window taps, which moves only the preset's taps, the bias start and the bias cell's own current,
and they were not run again. Where the same row was judged in both, the oscillator's figures
agree within 0.1 %.

Rows of the specification, monitor running and gated
----------------------------------------------------

Every row is given with the monitor running (CTRL's monitor enable set, the reset value) and with
it gated. The source says whether a figure comes from the model, the schematic, the extracted
oscillator or an estimate. Where a bench holds no monitor, the figure is the same run both ways,
and the table says so rather than repeat it as a second measurement. The monitor sits on VDDD
behind the divider and loads only the divider's outputs, so it can't reach the oscillator's,
pump's or filter's own benches.

.. list-table:: Rows both ways (tt / ss / ff unless a corner is named), of the oscillator before its quiet bias path. On the current oscillator band_overlap at ss is missed, 4.2 % against 8 % (bench blocks in CI's clean-clone run at 40a4a27, extracted), and is listed in ``signoff/pending``; the jitter section gives the current oscillator's jitter and floor filter figures
   :header-rows: 1
   :widths: 22 18 18 20 22

   * - Row, limit
     - Monitor running
     - Monitor gated
     - Source
     - Run
   * - range_low, ≤ 500 MHz
     - 237.1 / 191.2 / 290.9 MHz
     - same run, the bench holds no monitor
     - extracted oscillator
     - bench blocks, CI
   * - range_high, ≥ 1000 MHz
     - 1438.0 / 1208.4 / 1720.8 MHz
     - same run, the bench holds no monitor
     - extracted oscillator
     - bench blocks, CI
   * - band_overlap, ≥ 8 %
     - 21.8 / 17.6 / 26.8 %
     - same run, the bench holds no monitor
     - extracted oscillator
     - bench blocks, CI
   * - range_high_drawn, ≥ 1000 MHz
     - 1440.3 / 1201.9 / 1727.8 MHz
     - same run, the bench holds no monitor
     - extracted oscillator alone
     - bench osc of ``signoff/vco.toml``, CI
   * - bandwidth_low / bandwidth_high, 0.6 to 3.0 MHz
     - 1.24–1.58 / 1.08–1.72 / 1.14–1.43 MHz
     - the same, since the monitor is outside the loop's transfer
     - model on block benches
     - bench blocks, CI
   * - phase_margin, ≥ 50°
     - 60.7 / 59.2 / 58.9°
     - the same, as above
     - model on block benches
     - bench blocks, CI
   * - jitter, ≤ 15 ps (stretch 12 ps), tt
     - 61.5 ps, not met
     - 61.5 ps, the same estimate (the monitor's switching is periodic and shows as the spur)
     - estimate from impulse sensitivity and ``.noise``
     - bench noise, ``make noise``
   * - spur at 1 GHz, ≤ −32 dBc
     - −65.4 / −67.3 / −65.8 dBc
     - −66.3 / −67.7 / −64.8 dBc
     - schematic with the extracted oscillator
     - bench loop: CI running, ``make gated`` gated
   * - static_phase_error, ≤ 150 ps
     - 29.4 / 36.6 / 20.0 ps; 17.8 to 75.7 ps over 8 mismatch samples at tt
     - same run, the bench holds no monitor
     - schematic
     - bench pfdcp, CI
   * - monitor_detect, 3 % error, ≤ 2 µs
     - 0.144 / 0.144 / 0.144 µs
     - no flag can rise; the counting detector raises lol on a held 3 % error within 3.73 µs
     - model on block benches
     - bench blocks, CI; ``make monitor-sweep``
   * - lock_time, ≤ 40 µs
     - 21.3 / 21.4 / 21.3 µs
     - 21.32 / 21.32 / 21.29 µs
     - model with the real logic
     - bench blocks, CI; ``make monitor-sweep``
   * - power at 1 GHz, ≤ 12 mW, tt
     - 3.95 mW
     - 3.86 mW
     - schematic with the extracted oscillator
     - bench loop: CI running, ``make gated`` gated
   * - monitor_power, ≤ 0.6 mW, tt
     - 0.085 mW
     - none drawn, the monitor's clocks stop
     - as above
     - bench loop, CI
   * - lock, ≤ 150 ps, 62.5 / 31.25 MHz
     - 38.4 / 20.2, 47.5 / 67.9, 9.8 / 26.1 ps
     - the same run (the settling run always stands the monitor as its input loads)
     - schematic with the extracted oscillator, fitted integrator
     - bench loop, CI
   * - lock_count, lock_correction, ≤ 0
     - 0, 0 at every point
     - 0, 0 at every point
     - schematic with the extracted oscillator
     - bench loop: CI running, ``make gated`` gated
   * - monitor_quiet, ≤ 0 hits
     - 0 at every point
     - none by construction (mon_hit stays low while mon_en is low)
     - as above
     - bench loop, CI
   * - monitor_quiet_model, ≤ 0 flags in 200 µs
     - 0 at every corner
     - 0 flags, 0 lol rises, 0 lock drops at every corner
     - model on block benches
     - bench blocks, CI; ``make monitor-sweep``
   * - model_agreement, ≤ 20 %, 31.25 / 62.5 MHz
     - 9.4 / 8.0, 7.5 / 13.9, 11.1 / 6.2 %
     - 6.4 / 8.0, 7.6 / 13.9, 10.1 / 6.8 %
     - model against schematic with the extracted oscillator
     - bench loop: CI running, ``make gated`` gated
   * - logic_bench, logic_reset, ≤ 0
     - 0, 0
     - the same bench, whose case ``reg_monitor`` gates the monitor
     - RTL around the model
     - bench logic, CI
   * - flow_setup, flow_hold, ≥ 0 ns; flow_route, ≤ 0
     - 1.87 ns, 0.19 ns, 0
     - the same netlist, since the gate is a register bit
     - stock flow on sky130hd
     - bench flow, ``make flow``

"CI" is CI's clean-clone run at 3f4384d (2026-12-22), whose bias cell holds the bandgap for the
window taps. Its jitter figure is the one that ``make noise`` gave before the bandgap. ``make gated``
ran again on the netlists of that run. ``make monitor-sweep`` ran earlier on 2026-12-22, before
the bandgap, and was not run again.

Oscillator and divider
----------------------

The oscillator is drawn (``layout/pll_vco.tcl``) and every bench that holds it simulates its
extracted netlist: Magic's capacitance-only extraction with each finger array merged into one
device (``layout/pll_vco_pex.tcl``, run by ``make layout``). The other blocks are still their
schematics. The figures below come from ``signoff sim`` of bench blocks and bench drift at each
corner on 2026-12-22 (``make tuning``, the runs that the table of band ends below was generated
from), with the same code and netlists as CI's run.

.. list-table:: Bench blocks, extracted oscillator
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lowest band, bottom of the window (0.45 V)
     - 237.2 MHz
     - 191.2 MHz
     - 290.8 MHz
   * - Highest band, top of the window (1.25 V)
     - 1438.0 MHz
     - 1208.4 MHz
     - 1720.8 MHz
   * - Least overlap of adjacent bands
     - 21.8 %
     - 17.6 %
     - 26.7 %
   * - Least step between adjacent bands
     - 4.9 %
     - 5.2 %
     - 4.5 %
   * - Span of the lightest and heaviest band over the window
     - 42.4 %, 57.2 %
     - 38.2 %, 53.5 %
     - 46.6 %, 64.1 %
   * - Lightest band with vctrl at the supply
     - 1666 MHz
     - 1331 MHz
     - 2120 MHz
   * - Heaviest band with vctrl at ground (ring floor)
     - 236 MHz
     - 187 MHz
     - 290 MHz
   * - Highest input that the divider counts by 16
     - 3.50 GHz
     - 2.79 GHz
     - 3.81 GHz

The divider counts by 16 at the top of the lightest band with vctrl at the supply at every
corner, with 80 to 110 % to spare. The ring floor keeps the oscillator running when a stopped
reference pulls vctrl down. At the crossing ss, −40 °C and 1.71 V the highest band reaches only
879.2 MHz at 1.25 V in bench blocks with the bias block, and 984.1 MHz in bench osc with its ibias
at 10 µA (``signoff sim`` of both with ``--corner ss_125C_1v71 --at temp=-40 --at vdd=1.71``,
2026-12-22, extracted), so the range misses 1 GHz there. It is listed
as open, with its cause, in the crossings' notes and in ``signoff/pending``.

Drawn oscillator
----------------

.. image:: pll_vco_layout.png

The three stages sit side by side with their banks below them, and the bias, V-to-I and plate
holds' follower at the left and the level restorer at the right. The drawn cell covers
14494 µm², is clean in the kit's KLayout deck and in Magic's full rules, and matches its
schematic in Netgen (``signoff run signoff/vco.toml``). That configuration judges the row
range_high_drawn on the drawn oscillator alone, with its ibias drawn at the bias block's nominal
10 µA by the bench. Its extracted wiring comes to 921 fF,
of which 44.4, 44.7 and 51.3 fF sit on the ring nodes r1, r2 and r3, about twice the floorplan's
estimate (the floorplan note explains where).

.. image:: tuning_curves.png

Against the bare schematic that LVS reads, the drawn ring keeps about 0.60 of the speed of its
lightest band and 0.91 to 0.92 of its heaviest. Against the schematic with the floorplan's wire
estimate (CI's clean-clone run before the drawing) it keeps 0.83 to 0.86 at the top and 0.96 to
1.00 at the bottom. The gain at lock falls with the band, so at a given frequency the drawn
oscillator locks two bands lighter than the bare schematic, at 2 to 19 % less gain.

.. include:: vco_extracted.rst

The schematic's drift run at ss and 1.25 V stopped, because code 0's cycle held 20.49 steps, too
close to a half step for the windows to be read (bench drift, ``make tuning``, 2026-12-22). Its ss
figure covers 0.45 V only.

The bench ``drift`` reads the ring's frequency in 50 ns windows from 50 ns to 2 µs after a band
change, for the four codes that move the most plates at both ends of the window. The row
``band_drift`` of ``signoff/pll.toml`` holds the plan's 300 ppm aim at tt and ss in CI. Every
ring deck of the benches except bench osc's takes the oscillator's hold resistors as plain
resistors of the kit's zero-bias value, which each bench checks against the kit's model within
0.5 % at its corner before it uses them. The kit's own model makes each of them a behavioural
source, which cost half of a ring deck's CPU and once overflowed in an operating point at ff.

.. list-table:: Drift after a band change, ppm (bench drift, extracted, make tuning's runs, 2026-12-22)
   :header-rows: 1

   * - Code entered (from)
     - vctrl
     - tt_027C_1v80
     - ss_125C_1v71
   * - 0 (15)
     - 0.45 V
     - 32.8
     - 113.4
   * - 7 (8)
     - 0.45 V
     - 7.4
     - 9.9
   * - 8 (7)
     - 0.45 V
     - 13.8
     - 27.3
   * - 15 (14)
     - 0.45 V
     - 6.9
     - 7.0
   * - 0 (15)
     - 1.25 V
     - 16.2
     - 77.5
   * - 7 (8)
     - 1.25 V
     - 11.4
     - 6.5
   * - 8 (7)
     - 1.25 V
     - 5.7
     - 21.3
   * - 15 (14)
     - 1.25 V
     - 1.2
     - 5.0

A band switch that is off holds its MIM bottom plate at about half of VDDA through a
res_xhigh_po, gated off while the bit is on. On the schematic with the floorplan's wire estimate,
taking the holds out of the cell slowed the top band by 4.8 to 5.9 % (the tuning sweep run by
hand on 2026-12-21), and the ring's frequency no longer depended on how it started.

Pump and detector
-----------------

The pump steers its current with standard-threshold NMOS, and a replica amplifier holds the dump
node on vctrl. A second amplifier, on only while preset is high, holds vctrl at vmid or at the
window's ends for the band search (vlo and vhi), within 5 mV in 66 to 101 ns at the three corners
(bench blocks, ``signoff sim`` at each corner, 2026-12-22). The static phase error is the skew at the detector's inputs that gives no net pump
charge in a reference cycle, with vctrl held at 0.45, 0.85 and 1.25 V (bench pfdcp, which holds
the receiver, detector, pump and filter with their neighbours' loads).

.. list-table:: Pump and detector, schematic (bench blocks and bench pfdcp)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Dump node against vctrl, worse of 0.45 and 1.25 V
     - 4.9 mV
     - 6.1 mV
     - 4.4 mV
   * - Static phase error at 0.45 / 0.85 / 1.25 V
     - +9.6 / −18.5 / −29.2 ps
     - +13.6 / −20.5 / −36.6 ps
     - +6.8 / −16.6 / −20.0 ps
   * - Static phase error, worst (limit 150 ps)
     - 29.2 ps
     - 36.6 ps
     - 20.0 ps

The eight seeded mismatch samples of the row ``static_phase_error_mismatch`` (bench pfdcp at tt)
gave 14.6 to 58.8 ps against the same 150 ps, the worst of them at 1.25 V.

Bias and window taps
--------------------

A beta multiplier in res_high_po biases the pump and the oscillator's floor. The preset's taps
vmid, vlo and vhi come from a separate bandgap current, VEB/R3 + VT ln 8/R2, which an amplifier
holds on two vertical PNPs of one and eight units and a mirror drives into a ladder of the same
resistor material. The taps are therefore set by resistor ratios, VEB and VT, and not by the
supply. The bandgap and its ladder draw about 36 µA at tt, and the whole cell about 78 µA with both
bias outputs loaded (DC runs of the cell's schematic netlist by hand, 2026-12-22).

.. list-table:: Window taps, schematic (bench blocks, ``signoff sim`` at each corner, 2026-12-22)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - vlo against 0.45 V, worst of 1.71, 1.80 and 1.89 V
     - 1.4 mV
     - 1.3 mV
     - 2.0 mV
   * - vmid against 0.85 V, same supplies
     - 3.5 mV
     - 3.4 mV
     - 2.9 mV
   * - vhi against 1.25 V, same supplies (project row window_taps, limit 20 mV)
     - 5.7 mV
     - 5.5 mV
     - 3.7 mV
   * - bias_en to the pump's bias within 1 % and vmid within 5 mV
     - 521 ns
     - 641 ns
     - 428 ns

A DC sweep of the cell's netlist by hand at the crossings (ss at −40 °C, ff at 125 °C, and sf and
fs at 27 °C) kept every tap within 6.6 mV over the same supplies. The taps are not trimmed, and
the corner runs hold no mismatch. A seeded mismatch run of the cell's schematic netlist by hand (tt, 24
samples) spread vhi by 49 mV rms, mostly from the mirror, which runs in weak inversion, and from
the lvt input pair. That is beyond the 20 mV that the recount's margin assumes, and it is open
(the bias failure notes).

Monitor
-------

The monitor bench clocks the divider from a source at 16 times the reference and places the
first reference edge on the feedback edge, which gives the locked word. The reference then steps
outward, late and then early, in steps of 1/20 of an oscillator period around the window's edge.
The last cycle that samples the locked word gives the margin on that side, and the first cycle
that samples another word must give a hit. The window's edge therefore lies between the margin
and one step beyond it.

.. list-table:: Monitor sample margin, late / early, schematic (bench blocks)
   :header-rows: 1

   * - Reference
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - 62.5 MHz
     - 350 / 408 ps
     - 352 / 397 ps
     - 355 / 398 ps
   * - 31.25 MHz
     - 800 / 902 ps
     - 799 / 904 ps
     - 803 / 899 ps

The plan asks for 150 ps on each side. At every corner and reference the locked cycle gave no hit
and each one-count slip gave one.

The logic captures mon_hit on the falling edge of ref_clk, and the cell's fourth latch holds it
from the high phase through the low phase. The same runs time both ends of that window: mon_hit
settles at the latest the delay below after the rising edge, and changes at the earliest the hold
below after a falling edge. A change is timed from its rising edge plus the low phase of a
regular reference, because the sweep moves the rising edges.

.. list-table:: mon_hit against ref_clk, hold / delay, schematic (bench blocks, 2026-12-22)
   :header-rows: 1

   * - Reference
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - 62.5 MHz
     - 8.39 / 0.84 ns
     - 8.52 / 1.12 ns
     - 8.29 / 0.64 ns
   * - 31.25 MHz
     - 16.40 / 0.83 ns
     - 16.53 / 1.14 ns
     - 16.29 / 0.67 ns

Control logic
-------------

``pll_ctrl`` runs on ref_clk and starts the PLL by itself after reset: bias, then the oscillator
with vctrl preset to vmid for 32 cycles, then the band search from the MSB down with 8 settling
cycles before each 32-cycle count. When the best count misses 32 by more than 1, the band is
counted again over 128 cycles with vctrl preset to the window's end, and it passes only with one
count to spare (at least 129 at vhi, at most 127 at vlo), so a reference just beyond the bank gets
cal_fail rather than a lock outside the window. The sequencer then sets the pump step from the
band, releases the preset and enables the pump. Lock rises after four 32-cycle windows within
32 ± 1 and then one 256-cycle window within 256 ± 1, and the monitor is armed 128 reference cycles
after lock. The design notes on the logic give the sequence, the handshake, the watchdog, the
monitor filter and the registers.

In lock the detector goes on counting, short and long windows in turn. lol is raised, and lock and
mon_en dropped, by any of these:

.. list-table::
   :header-rows: 1

   * - Cause
     - Seen within
   * - A 256-cycle window outside 256 ± 1 (0.4 %)
     - one long window, 1 % within 16.3 µs at 31.25 MHz with the monitor gated
   * - Two 32-cycle windows in a row outside 32 ± 2
     - two short windows
   * - A divided clock that stops (a toggle on every second div_clk edge, sampled on ref_clk)
     - four equal samples, 5 to 6 reference cycles after the last div_clk edge
   * - A reference that stops (watchdog on div_clk)
     - 64 divided cycles
   * - No lock within 1250 reference cycles of the pump's enable
     - 40 µs at 31.25 MHz, 20 µs at 62.5 MHz

lol then holds lock low until a start-up or a write to STATUS, so lock can't toggle on a clock
1 to 3 % off. With auto restart on, lol reruns the search, and cal_fail is retried every 1024
reference cycles, so a reference that comes back into range is found. A restart, a disable or a band override written during a
retry takes effect on the next cycle.

.. list-table:: Registers, on reg_addr[3:0], reg_wdata[7:0], reg_we and reg_rdata[7:0]
   :header-rows: 1

   * - Address
     - Register
     - Contents (reset value)
   * - 0x0
     - CTRL
     - [0] enable (1), [1] restart, self-clearing, [2] monitor enable (1), [3] auto restart, also
       the retry from cal_fail (0), [4] band override (0), [5] pump override (0)
   * - 0x1
     - BAND
     - [3:0] band and [5:4] pump step used when overridden (0)
   * - 0x2
     - STATUS
     - [0] lock, [1] lol, [2] mon_flag, [3] cal_fail, [6:4] sequencer state, [7] a rerun by auto
       restart under way; a write clears the held lol
   * - 0x3
     - RESULT
     - [3:0] band and [5:4] pump step in use, read only
   * - 0x4
     - COUNT
     - Last 32-cycle window's count, saturating at 255, read only
   * - 0x5
     - MONCFG
     - [1:0] hits to flag minus one (1), [7:2] window in cycles (16)
   * - 0x6
     - MONHITS
     - Saturating count of hits, cleared by any write
   * - 0x7
     - RETRIES
     - Saturating count of reruns by auto restart (retries from cal_fail and restarts after
       lol), cleared by any write

The pump step follows the band: bands 0 to 6 take step 0 (20 µA), 7 to 13 step 1 (26.7 µA), and
14 and 15 step 2 (33.3 µA). Bench logic closes the logic's loops around the model in Verilator with
108 cases: the references at both ends and 45 MHz; steps of the reference between 31.25, 45 and
62.5 MHz at each count of the search and in lock, with auto restart on and off; references 1, 2
and 3 % beyond each end of the bank, with the window's taps set 20 mV outside 0.45 and 1.25 V;
bands just out of reach and references out of range; no lock within the timeout; a reference
that returns into range after cal_fail; register writes during a retry; a stopped reference and
a stopped ring in lock; 1 % and 3 % oscillator errors with the pump held, the monitor running and
gated; 200 µs of lock with 15 ps rms reference jitter; and every register override. All of them
pass (``failures = 0``), and the Icarus reset test, which also samples every output once the
sequencer has passed PRESET with vco_en high, finds no unknown output bit (``x_outputs = 0``)
(bench logic on the typical parameter file of bench blocks, 2026-12-22, model).

The logic goes through the kit's stock OpenROAD flow on sky130hd (``flow/run.sh``, bench flow,
``make flow``). Both clocks are timed at 62.5 MHz, at ss 100 °C 1.60 V and ff −40 °C 1.95 V in one
run with a 5 % derate. mon_hit is taken from the falling edge of ref_clk, at most half a period
plus 2.14 ns late (the monitor bench's worst delay after the rising edge, 1.14 ns at ss, plus 1.0 ns
for the route and the monitor's layout, which is not drawn) and at least 8.28 ns late (its least
hold after the falling edge, ff at 62.5 MHz). The crossings between ref_clk and div_clk are
bounded at half a period rather than cut, so the count bus that the handshake holds still is
still timed.

.. list-table:: pll_ctrl on the stock flow (bench flow, ``signoff sim signoff/pll.toml flow``, 2026-12-22)
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow corner (limit ≥ 0)
     - 1.87 ns, reg_addr[1] to reg_rdata[0]
   * - Worst hold slack, fast corner (limit ≥ 0)
     - 0.19 ns, the divided-clock toggle's synchroniser
   * - Detailed-route violations (limit 0)
     - 0
   * - Cells, flip-flops
     - 1774 placed (402 taps, 110 repair buffers), 253 flip-flops
   * - Cell area, die
     - 15 113 µm² on 32 671 µm²
   * - CPU
     - 392 s on two cores

Loop dynamics and lock, from the model
--------------------------------------

The model holds one real-number module for every analog block around the real ``pll_ctrl``, with
the filter integrated in closed form between events. Bench blocks measures its parameters at the
corner (tuning points, path delays, detector reset, pump currents and offset charge, filter, bias
start, preset and the monitor's sample margins), writes them into its run folder and runs the
model in Icarus. ``model/loop.py`` gives the closed-loop −3 dB bandwidth and phase margin, with
the half-period sampling delay, at the band and vctrl that the search reaches at each reference
end.

.. list-table:: Model on bench blocks' parameters, drawn oscillator extracted (CI's run at 3f4384d, 2026-12-22)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Band, pump step, vctrl at lock, 31.25 MHz
     - 7, 1, 0.834 V
     - 5, 0, 0.839 V
     - 9, 1, 0.782 V
   * - Band, pump step, vctrl at lock, 62.5 MHz
     - 1, 0, 0.828 V
     - 0, 0, 0.768 V
     - 2, 0, 0.783 V
   * - Closed-loop bandwidth, 31.25 / 62.5 MHz (limit 0.6 to 3.0 MHz)
     - 1.24 / 1.58 MHz
     - 1.08 / 1.72 MHz
     - 1.14 / 1.43 MHz
   * - Phase margin, 31.25 / 62.5 MHz (limit 50°)
     - 60.7 / 61.9°
     - 61.3 / 59.2°
     - 58.9 / 62.1°
   * - Reset to lock, worst of 31.25, 40, 50 and 62.5 MHz (limit 40 µs)
     - 21.3 µs
     - 21.4 µs
     - 21.3 µs
   * - Monitor flag after a 3 % error, worst of both signs and references (limit 2 µs)
     - 0.144 µs
     - 0.144 µs
     - 0.144 µs
   * - Monitor flags in 200 µs of lock with 15 ps rms reference jitter, both references
     - 0
     - 0
     - 0
   * - Preset settling to 5 mV (the search allows 128 ns)
     - 81.3 ns
     - 100.8 ns
     - 65.7 ns

At ff the search at 31.25 MHz now keeps band 9 at 0.78 V, where it kept band 10 at 0.90 V while
vmid was a fraction of the 1.89 V supply (``make tuning``'s run of 2026-12-22, model). The lock time
rose from 12.9 µs in that run to 21.3 µs with the logic's long lock window (the logic's failure
notes).

The model reads each band's gain from a parabola through its three tuning points. At tt, band 1
and 0.83 V that gives 479 MHz/V (bench blocks, ``make tuning``'s run, extracted), where bench
noise's parabola over ±0.1 V at the same point gives 564 MHz/V (``make noise`` and CI, extracted),
so the bandwidth at 62.5 MHz would read 1.88 MHz from the local slope. Both are well
inside the row's limits. Reading the gain near the lock voltage is open (``model-gain``).

Closed loop
-----------

Bench loop runs the specification's two runs at each corner and reference end. The settling run
has every block on transistors except the oscillator and divider, which are one phase integrator
fitted at that corner to 2 µs of the drawn oscillator's chosen band after its band change (from
both plate states, with the drift carried) and to the divider's delay, and the monitor, which is
gated there and stands as its input loads. It starts from the predicted band and control
voltage with the reference a sixteenth of a period early and runs 3 µs (4 µs at 31.25 MHz), and
its last 32 cycles give the lock window. The transistor run has every block on transistors with
the monitor running, starts in lock from the settling run's voltages, and steps the reference
early and then late before the monitor is gated for the last cycles.

The transistor runs take the pump step that the logic's table gives the band. The last column
compares the model, started from each run's own state on the loop bench's own parameters, with
the settling runs and the transistor run on their phase error per reference cycle, as a share of
the step (``step_err_pct``, the worst of the three).

.. list-table:: Bench loop, drawn oscillator extracted (CI's run at 3f4384d, 2026-12-22)
   :header-rows: 1

   * - Point
     - Band, pump step
     - Lock window (settling run, limit 150 ps)
     - Count, correction and monitor errors (transistor run)
     - Spur at ±fref (transistor run, limit −32 dBc)
     - Power, monitor running (transistor run)
     - Monitor power (transistor run)
     - Model against transistors (limit 20 %)
   * - tt, 62.5 MHz
     - 1, 0
     - 38.4 ps
     - 0, 0, 0
     - −65.4 dBc
     - 3.95 mW
     - 0.085 mW
     - 8.0 % (transistor run 7.1 %)
   * - tt, 31.25 MHz
     - 7, 1
     - 20.2 ps
     - 0, 0, 0
     - −57.7 dBc
     - 3.04 mW
     - 0.044 mW
     - 9.4 %
   * - ss, 62.5 MHz
     - 0, 0
     - 47.5 ps
     - 0, 0, 0
     - −67.3 dBc
     - 3.50 mW
     - 0.080 mW
     - 13.9 % (transistor run 10.4 %)
   * - ss, 31.25 MHz
     - 5, 0
     - 67.9 ps
     - 0, 0, 0
     - −61.2 dBc
     - 2.68 mW
     - 0.041 mW
     - 7.5 %
   * - ff, 62.5 MHz
     - 2, 0
     - 9.8 ps
     - 0, 0, 0
     - −65.8 dBc
     - 4.36 mW
     - 0.091 mW
     - 6.2 %
   * - ff, 31.25 MHz
     - 9, 1
     - 26.1 ps
     - 0, 0, 0
     - −55.4 dBc
     - 3.37 mW
     - 0.049 mW
     - 11.1 %

The core deck gained a first guess for the bias taps at its operating point after CI's run at
4f3d5ed, which gave the same figures at ss and 62.5 MHz, the others within 0.6 ps of lock window
and 0.7 % of model agreement, and the spur at ff and 31.25 MHz at −59.5 dBc. The ten cycles of the
transistor run start from the settling run's state, which the first guess moved slightly.

The rows of bench loop are judged at the two reference ends in CI. The same bench at 40 and 50 MHz
meets every one of them at every corner, model agreement included, with no count, correction or
monitor error. The point at ss and 40 MHz first stopped on an operating point that lost vctrl's
initial value, and the core deck now gives the bias cell's taps a first guess (the loop's failure
notes). It was run again on that deck, and the other five points before it.

.. list-table:: Bench loop inside the reference range, drawn oscillator extracted (``signoff sim signoff/pll.toml loop --corner C --at fref=F`` at 4f3d5ed, and at ss and 40 MHz with the first guess of 3f4384d, 2026-12-22)
   :header-rows: 1

   * - Point
     - Band, pump step
     - Lock window
     - Spur at ±fref
     - Power, monitor running
     - Model against transistors
     - CPU
   * - tt, 50 MHz
     - 3, 0
     - 52.3 ps
     - −61.4 dBc
     - 3.70 mW
     - 7.0 %
     - 334 s
   * - tt, 40 MHz
     - 4, 0
     - 19.3 ps
     - −60.8 dBc
     - 3.21 mW
     - 6.7 %
     - 333 s
   * - ss, 50 MHz
     - 2, 0
     - 79.1 ps
     - −64.6 dBc
     - 3.36 mW
     - 9.0 %
     - 334 s
   * - ss, 40 MHz
     - 3, 0
     - 49.2 ps
     - −61.7 dBc
     - 2.94 mW
     - 7.7 %
     - 346 s
   * - ff, 50 MHz
     - 4, 0
     - 14.4 ps
     - −63.6 dBc
     - 4.02 mW
     - 8.2 %
     - 383 s
   * - ff, 40 MHz
     - 6, 0
     - 22.1 ps
     - −57.1 dBc
     - 3.65 mW
     - 8.9 %
     - 373 s

.. list-table:: Bench loop with the monitor gated, drawn oscillator extracted (``make gated`` at 4f3d5ed, 2026-12-22)
   :header-rows: 1

   * - Point
     - Count and correction errors
     - Spur at ±fref
     - Power, monitor gated
     - Model against transistors
     - CPU
   * - tt, 62.5 MHz
     - 0, 0
     - −66.3 dBc
     - 3.86 mW
     - 8.0 % (transistor run 7.2 %)
     - 359 s
   * - tt, 31.25 MHz
     - 0, 0
     - −57.3 dBc
     - 3.00 mW
     - 6.4 %
     - 317 s
   * - ss, 62.5 MHz
     - 0, 0
     - −67.7 dBc
     - 3.42 mW
     - 13.9 % (transistor run 10.9 %)
     - 358 s
   * - ss, 31.25 MHz
     - 0, 0
     - −60.8 dBc
     - 2.64 mW
     - 7.6 %
     - 318 s
   * - ff, 62.5 MHz
     - 0, 0
     - −64.8 dBc
     - 4.27 mW
     - 6.8 %
     - 407 s
   * - ff, 31.25 MHz
     - 0, 0
     - −57.4 dBc
     - 3.33 mW
     - 10.1 %
     - 355 s

With the monitor gated (``make gated``, ``benches/loop_gated.toml``), the transistor run holds
mon_en low throughout. The band, pump step and settling run are those of the table above, since
the settling run always stands the monitor as its input loads. mon_hit can't rise with mon_en
low, so no hit count is given, and the monitor's own power is the running figure. The gated power
is the running power less the monitor's share to within 6 µW at every point, and the spur moves by
at most 2.2 dB.

.. image:: lock_transient.png

The left panels follow bench loop's settling run at tt and 31.25 MHz from the reference a
sixteenth of a period early (``make gated``'s run). The right panels show the model's cold start
at the same point on bench blocks' parameters (``make tuning``'s run at tt): the band search steps
through 8, 4, 6 and 7, lock rises 12.87 µs after reset with vctrl at 0.834 V, and mon_en follows
128 cycles later.

The power and monitor-power rows are stated at tt and 62.5 MHz, where the specification's limits
are 12 mW and 0.6 mW. Where the model's worst difference is on a settling run, the transistor
run's own is given beside it. The same runs with the extracted capacitors in reverse order gave
every figure at tt and at ss and 62.5 MHz alike to five digits, and the agreement row read 4.9 to
8.7 % at 40, 45 and 50 MHz (``signoff sim``, 2026-12-22, the loop's failure notes).

The whole transistor loop, with every block on transistors from the same kind of start and
settled until its error has settled, stays as ``make loop`` (tt, 62.5 MHz, monitor gated) and
``make loop-full`` (any corner and reference, monitor running). Both take the drawn oscillator's
extracted netlist, as bench loop does. Each was run once on it, and its lock window is within
13 ps of bench loop's at the same point, on the same band.

.. list-table:: Whole transistor loop, drawn oscillator extracted (2026-12-22, at 1535980)
   :header-rows: 1

   * - Point
     - Run
     - Band
     - Lock window
     - Monitor hits
     - Spur
     - Power
     - CPU
   * - tt, 62.5 MHz, monitor gated
     - ``make loop``
     - 1
     - 36.8 ps
     - gated
     - −69.7 dBc
     - 3.82 mW
     - 2462 s
   * - ss, 31.25 MHz, monitor running
     - ``make loop-full CORNER=ss_125C_1v71 FREF=31.25e6``
     - 5
     - 54.4 ps
     - 0
     - −71.4 dBc
     - 2.64 mW (monitor 0.039 mW)
     - 2510 s

The same two points in bench loop gave 38.6 and 67.3 ps on the same bands (CI's run above). The
whole loop's mean phase error over its last 32 cycles is −22.6 ps at tt and −43.9 ps at ss and
31.25 MHz, against the static phase error of −18.5 and −20.5 ps that bench pfdcp gives at 0.85 V
at tt and ss (schematic, CI's run). Before the drawing the whole loop ran on the schematic with the
floorplan's wire estimate, at tt and 62.5 MHz (33.2 ps, ``make loop``) and at ss and 62.5 MHz
(29.5 ps, no monitor hit, ``make loop-full``), both on 2026-12-21.

Jitter
------

The jitter row is an estimate from simulated sensitivities and device noise, since ngspice has no
periodic noise analysis and its devices are silent in a transient. Bench noise finds the band and
control voltage for 1 GHz at tt in its own run, with the oscillator's gain there, the pump current,
the filter and the detector's reset overlap. One transient holds an unkicked ring, a ring kicked at
each node and one kicked at r1 with half the charge, and each kick's phase shift is read on later
edges. The ring is then frozen at 48 points of its cycle, and ``.noise`` gives each node's white
and flicker current noise there. The oscillator's bias path and the bias block enter as a frequency
noise through the ring's measured gain from each starving gate, split into the tuning path and the
floor by the nets that each device touches. The pump enters as its noise scaled by the overlap's
duty, R1 as its noise current into vctrl, and the receiver, detector, divider, retimer and buffer
as the time jitter of their edges (``benches/edges.py``): the output noise at each stage's
switching point over its slew. ``model/noise_budget.py`` shapes each source by the loop and
integrates from 10 kHz to 15 MHz.

.. list-table:: Jitter at tt and 1 GHz, 10 kHz to 15 MHz (estimate, bench noise on the extracted oscillator, CI's clean-clone run at 40a4a27, 2026-12-22)
   :header-rows: 1

   * - Source
     - Plan's budget
     - Estimate
   * - Ring devices, starving devices included
     - 6 ps
     - 6.72 ps, over its line
   * - Tuning path (V-to-I, RV, pbias and nbias mirrors)
     - 5 ps
     - 3.59 ps
   * - Floor and bias block
     - 3 ps
     - 2.88 ps
   * - Pump
     - 1.5 ps
     - 0.72 ps
   * - R1
     - 2.5 ps
     - 1.29 ps
   * - Receiver, detector, divider, retimer and buffer
     - 1.5 ps
     - 0.09 ps
   * - Total (limit 15 ps, stretch 12 ps)
     - 9.0 ps
     - 8.28 ps

.. image:: phase_noise.png

The oscillator's bias path was the whole of the first estimate's miss (61.5 ps, of which 52.7 ps
from the bias block through the unfiltered floor and 30.6 ps from the short mirror diodes). The
floor is now filtered at its last mirror gate, MNM's, behind RF (7.4 MΩ) with MCF and MNM's own
gate, so the beta multiplier and every floor mirror sit behind a corner of 2.4 to 3.2 kHz. A
transmission gate (MBY and MBYP) shorts RF while cp_en is low, so the floor settles before the
search's first count and the ring counts a steady frequency. The pbias and nbias diodes are 1.2 µm
long and drive 0.6 µm starving devices at 1:2. Bench blocks measures the filter at every corner:

.. list-table:: Floor filter (bench blocks on the extracted oscillator, CI's run of 2026-12-22 at 3dc4e90)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Corner (row floor_corner, ≤ 5 kHz)
     - 2.77 kHz
     - 2.42 kHz
     - 3.23 kHz
   * - Floor error over the first count (row floor_settle, ≤ 0.1 %)
     - 0.084 %
     - 0.042 %
     - 0.039 %
   * - Ring's step when the bypass opens (row bypass_step, ≤ 0.05 %)
     - 0.034 %
     - 0.018 %
     - 0.050 %
   * - Floor error from leakage into the filter node at 125 °C
     - −0.005 %
     - −0.007 %
     - −0.004 %

The ring's step at ff sits at its limit, and the floor error at tt uses most of its 0.1 %. Both
come from the ring's enable, which lifts nmf by tens of millivolts before the bypass pulls it back
(the loop's failure notes). The whole-loop, tuning, crossing and monitor-sweep runs were not
repeated on this oscillator, and the tables of those runs in this datasheet describe the
oscillator before its quiet bias path.

Crossings of the corners
------------------------

The block benches also run at the crossings of the corners (``make crossings``, outside CI; the
design notes on the crossings give every figure and the method). On the oscillator before its
quiet bias path, at ff with 125 °C and 1.71 V and with ss against low resistance and capacitance,
every block worked and every row and aim held: the lowest band reached 263 to 350 MHz, the
highest 1339 to 1776 MHz, the bands overlapped by at least 20 %, the model's loop kept 1.60 to
2.36 MHz and at least 58.3° over the reference range, the dump node stayed within 7.6 mV and the
static phase error within 27.6 ps (make crossings, 2026-12-21, extracted); those two crossings
were not run again on the current oscillator. With ff against high resistance and capacitance
(ff_high_rc) the current oscillator fails: codes 0 to 2 fall with vctrl over part of the control
window, codes 1 and 2 no longer overlap, bench blocks stops before its model runs, and the loop
does not lock at 1 GHz there in any valid run (``signoff sim crossings/pll_crossings.toml blocks
--corner ff_n40C_1v89_high_rc``, 2026-12-23, extracted). Its starving current is too small for the
fast, cold inverters once the passives are high. At ss with −40 °C and 1.71 V the highest band of the earlier oscillator reached only
879 MHz, so the range row was missed there, and the drift after a band change read 3284 ppm
(code 0 at 0.45 V) against the 300 ppm aim. All three are open in ``signoff/pending``.

The band that the search picks at one temperature extreme misses its target inside the control
window at the other in three or four of the four cases at every corner, because the oscillator
runs 26 to 58 % faster at 125 °C than at −40 °C at the same code and control voltage. That is
open as well, with its cause worked out in the crossing notes.

Frequency errors that the monitor missed
----------------------------------------

``make monitor-sweep`` forces the model's oscillator off by 0.5 to 5 % in steps of 0.5 %, of each
sign, at 31.25 and 62.5 MHz, from lock. A persistent error holds the pump, as a stuck control path
would. A stepped error leaves the loop running, so the loop pulls the frequency back by itself. An
error counts as missed when mon_flag does not rise within 20 µs.

Every persistent error was flagged at every corner, within 0.592 µs at 31.25 MHz and 0.288 µs at
62.5 MHz (the slowest are the +0.5 % cases). The stepped errors that were missed are listed
below. Such a step moves the sampled phase out past one edge of the monitor's window and back,
which gives exactly two hits, and when they fall 16 or more reference cycles apart the filter's
two-in-16 rule lets them pass. The +0.5 % case at tt and 31.25 MHz sits exactly on that limit. No
error of the sweep raised lol or dropped lock, and the model raised no assertion.

.. list-table:: Stepped errors without mon_flag within 20 µs (model, ``make monitor-sweep``, 2026-12-22, on bench blocks' parameters at each corner)
   :header-rows: 1

   * - Corner
     - 31.25 MHz
     - 62.5 MHz
   * - tt_027C_1v80
     - +0.5 %, +1 %
     - +0.5 %
   * - ss_125C_1v71
     - +0.5 %, +1 %
     - +0.5 %
   * - ff_n40C_1v89
     - ±0.5 %, +1 %, +1.5 %
     - +0.5 %

With the monitor gated, mon_flag can't rise, and the counting lock detector stands alone. Its
256-cycle window at 256 ± 1 raised lol on every held error of the sweep: 3 % within 3.73 µs at
both reference ends, and 1 % within 13.46 µs at 31.25 MHz (``make monitor-sweep``, tt, ss and ff,
2026-12-22, model). With the error started at the worst point of the window sequence, 1 % takes
16.3 µs at 31.25 MHz (bench logic's case ``gated_31m25_fast_1pct_late``), inside the plan's
20 µs. Lock never rose again while the error stood. With the monitor running, every persistent
error of the sweep now also raises lol, within 13.5 µs, after mon_flag. The stepped errors raise
no lol, since the loop pulls them back.

A ring that stops in lock freezes the divider's count, so every sample reads the locked word and
the monitor raises no hit, and the watchdog in the divided-clock domain stops with it. The logic
sees the stop from the reference side instead: a toggle that changes on every second div_clk edge
is sampled on ref_clk, and four equal samples drop lock and mon_en and raise lol, 6.0 reference
cycles after the last div_clk edge at 62.5 MHz and 5.0 at 31.25 MHz (bench logic's cases
``div_dead_62m5`` and ``div_dead_31m25``, 2026-12-22, model). The monitor itself still misses a
stopped ring, which is why it is listed here. In 200 µs of lock with 15 ps rms reference jitter
the toggle never read more than three equal samples in a row.

Make targets and their last results
-----------------------------------

CI runs ``make check`` and ``make layout`` and then ``signoff run`` on every configuration in
``signoff/``. The longer runs stay make targets, and their last results are kept here, failures
too.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Target
     - Last result
     - Run
   * - ``make loop``
     - Whole transistor loop at tt and 62.5 MHz, monitor gated: band 1, lock window 36.8 ps,
       spur −69.7 dBc, 3.82 mW, 2462 CPU s. Passed.
     - 2026-12-22, at 1535980, extracted oscillator
   * - ``make loop-full``
     - At ss and 31.25 MHz, monitor running: band 5, lock window 54.4 ps, no monitor hit,
       spur −71.4 dBc, 2.64 mW, 2510 CPU s. Passed.
     - 2026-12-22, at 1535980, extracted oscillator
   * - ``make gated``
     - Bench loop with the monitor gated at the six points of CI, every figure in the closed-loop
       section above, 2114 CPU s in all. Passed.
     - 2026-12-22, at 4f3d5ed, extracted oscillator
   * - ``make noise``
     - jitter_ps 61.5 at tt against 15 ps, so the target ends with signoff's failure after it has
       drawn the phase-noise plot, 192 CPU s. Failed on the row.
     - 2026-12-22, extracted oscillator
   * - ``make flow``
     - Setup slack 2.48 ns, hold slack 0.19 ns, 0 route violations, 363 CPU s. Passed.
     - 2026-12-22
   * - ``make monitor-sweep``
     - 80 errors a corner at tt, ss and ff, the misses listed above, and the model's rows with the
       monitor gated. Passed (the sweep fails only on a run that stops or a model assertion).
     - 2026-12-22, bench blocks' parameters at each corner
   * - ``make crossings``
     - On the oscillator before its quiet bias path every block worked at ff_hot, ss_low_rc and
       ff_high_rc. At ss_cold the highest band reached 879.2 MHz, the drift after a band change
       3284 ppm, and bench blocks stopped with no lock for 1 GHz. The temperature case missed in 3
       or 4 of 4 cases at every corner. Failed at ss_cold. On the current oscillator ff_high_rc
       fails: codes 0 to 2 fall with vctrl, codes 1 and 2 do not overlap, and bench blocks stops
       before its model runs (``signoff sim`` at that crossing, 2026-12-23). Listed as open.
     - 2026-12-21, extracted oscillator before its quiet bias path (the crossings' design notes);
       ff_high_rc again on 2026-12-23, extracted current oscillator
   * - ``make tuning``
     - Bench blocks at tt, ss and ff and bench drift at tt and ss, each on the extracted oscillator
       and on its schematic. Every run passed but the schematic's drift run at ss and 1.25 V, which
       stops because code 0's cycle holds 20.49 steps, too close to a half step for its windows.
       The make target therefore ends with a failure.
     - 2026-12-22
   * - ``make plots``
     - The layout, tuning-curve and lock-transient plots and the table of band ends, redrawn from
       make tuning's and make gated's runs in 11 s. Passed. The phase-noise plot is drawn by
       ``make noise``.
     - 2026-12-22
