Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and
the plan and worked concrete cases through it. A second reading of the plan later added the cases
R1 to R5. Each finding below is a failing case that could be shown, with its fix and the bench or
run that covers it. The last column says whether that test exists now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and whether it exists
   * - 1
     - Two ranks of reference-clocked latches can't hold two samples at once. With opposite
       phases the monitor hits in every locked cycle; with equal phases it never hits.
     - Monitor useless
     - Three ranks, open on low, high and low. XOR network 2 compares ranks 2 and 3, which hold
       s(k) and s(k-1) through the high phase. A fourth latch holds the result through the low
       phase for the falling-edge capture.
     - Bench blocks: the reference starts on the feedback edge and then steps across the window's
       edge, late and then early, so each run has a locked cycle (no hit) followed by a one-count
       slip (``mon_slip_hits_*``, one hit each side at every corner). Loop row
       ``monitor_quiet``. Exists.
   * - 2
     - The bank covered one corner's 2.6:1, but ss and ff differ by about 1.75 in ring speed and
       1.25 in MIM, so the lowest band at ff started near 670 MHz.
     - Range missed
     - Heaviest band loads a stage 4.3 times the lightest; steps of 5 to 22 %, bands at least
       35 % wide, range near 5.8.
     - Rows ``range_low``, ``range_high``, ``band_overlap`` at every corner (bench blocks), now
       on the drawn oscillator. Exists. On the extracted netlist the lowest band reads 237.2,
       191.2 and 290.9 MHz at 0.45 V and the highest 1438.1, 1208.5 and 1720.7 MHz at 1.25 V at
       tt, ss and ff, with at least 17.6 % of overlap (``signoff sim`` of bench blocks at each
       corner, 2026-12-21). Closed at the corners. ``make crossings`` runs the block benches at
       the crossings, and at ss, −40 °C and 1.71 V the drawn top band reaches only 879 MHz
       (open, ``crossings``).
   * - 3
     - A schematic target of 1.3 GHz at ss assumed the good end of the extraction factor. At
       0.45 the drawn ring would run near 585 MHz.
     - Range missed on the layout
     - Wire loads from a floorplan of the bank on every ring node; the schematic must reach
       1.15 GHz at ss and 435 MHz at ff.
     - Bench osc on the drawn oscillator, row ``range_high_drawn`` of ``signoff/vco.toml``:
       1438.2, 1208.7 and 1720.4 MHz at tt, ss and ff (extracted, ``signoff sim``, 2026-12-21).
       The drawn ring runs at 0.83 to 0.86 of the schematic with the estimated loads at the top
       of the range and 0.96 to 1.00 at the bottom, and at about 0.60 of the bare schematic at
       the top. The estimate missed about half of the ring nodes' wire, mostly the bank's plate
       lanes and couplings it did not count (``doc/vco_floorplan.rst``). Closed at the corners;
       the crossing ss, −40 °C, 1.71 V stays open (finding 2).
   * - 4
     - The loop was sized for a 1.3 MHz crossover, but the row reads the closed-loop -3 dB
       bandwidth, about 1.5 times higher. One pump step high at ss gave 3.1 to 3.7 MHz and 49.9°.
     - Bandwidth and margin
     - R1 11 kΩ, C1 80 pF, C2 4 pF, pump 20 to 40 µA in four steps. C1 was cut to 51 pF for a
       while (L1) and is back at 80 pF (F).
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` from bench blocks, where
       ``model/loop.py`` evaluates the loop with the half-period sampling delay at the band and
       vctrl that the model's search reaches at each reference end. ``tests/test_loop_model.py``
       checks it on loops worked by hand. Exists: 1.10 to 1.92 MHz and at least 57.7° over tt,
       ss and ff (signoff sim of bench blocks, 2026-12-21, model on schematic parameters).
   * - 5
     - One input pair can't follow vctrl over 0.45 to 1.25 V at 1.71 V. A PMOS pair tops out
       near 1.06 V at ss, which costs 190 ps of static phase error at 40 µA.
     - Static phase error
     - Replica amplifier with complementary input pairs.
     - Bench blocks prints ``cp_dump_mv``, the dump node against vctrl at 0.45 and 1.25 V, at
       every corner (4.9, 6.1 and 4.4 mV at tt, ss and ff with the standard-threshold pump).
       Bench pfdcp gives row ``static_phase_error`` (29.5, 37.3 and 20.4 ps) and its 8 seeded
       mismatch samples (20.9 to 63.0 ps). Both exist.
   * - 6
     - The search judged the count at vmid against a fixed ±3, which failed a band that locks at
       1.22 V and passed one that can't reach 1000 MHz.
     - Lock time, false cal_fail
     - When the best count misses 32 by more than 1, the preset moves to the window's end and
       the band is counted again.
     - Bench logic, cases ``edge_fast`` and ``edge_slow`` (a recount at the window's end that
       locks), ``beyond_fast`` and ``beyond_slow`` (a band just out of reach) and
       ``range_high`` and ``range_low`` (a reference out of range), each with cal_fail or lock as
       it should. Exists, and passes.
   * - 7
     - In the forced 3 % test the closed loop drives vctrl out of the window before the second
       sign is tried.
     - Monitor row unmeasurable
     - The pump is held off while the error is forced; the loop relocks from reset between signs.
     - Row ``monitor_detect`` from bench blocks' model runs, which hold the pump off during each
       pull and relock from reset between the signs, with the project's row
       ``model_assertions`` at zero. Exists: 0.144 µs at every corner.
   * - 8
     - A stopped reference stops the logic; lol rises but lock and mon_en stay high.
     - Wrong flags
     - The watchdog clears lock and mon_en asynchronously; release through the reset
       synchroniser.
     - Bench logic, cases ``ref_stop_62m5`` and ``ref_stop_31m25``: lock and mon_en fall about
       67 divided cycles after the last reference edge, lol rises, lock and lol are never high
       together, and lock returns. Exists, and passes.
   * - 9
     - A divider that drops counts at the oscillator's top speed makes the loop pump further up,
       for good.
     - Lock lost for good
     - The divider counts correctly up to the top of the lightest band with vctrl at the supply.
     - Bench blocks prints ``div_fmax_mhz``, ``vco_top_mhz``, ``div_headroom_pct`` and
       ``div_ratio_at_top`` at every corner (3.04 GHz against a top of 1974 MHz at tt). Exists.
   * - 10
     - The retimer's clock-to-output delay moves the monitor's sample toward the next count.
     - Margin
     - TSPC retimers.
     - Bench blocks prints ``mon_margin_early_ps_*`` and ``mon_margin_late_ps_*`` at both
       reference ends and every corner, in steps of 1/20 of an oscillator period (at tt, early
       and late: 408 and 351 ps at 1 GHz, 902 and 799 ps at 500 MHz). Exists.
   * - 11
     - One transistor loop point was estimated at 8 to 32 minutes.
     - CI time
     - Settle from presets in about 2 µs; the step response is cut at 3/BW.
     - Superseded by D and I: the whole loop is a make target, and bench loop runs the
       specification's two runs. Every bench prints ``bench_cpu_s``. Exists.
   * - 12
     - Arithmetic slips in the budgets.
     - Cosmetic
     - Corrected in the plan.
     - None needed.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and whether it exists
   * - R1
     - A stopped ring or divider freezes the count handshake and the watchdog, and the frozen
       Gray word keeps mon_hit low, so lock stays high with no clock.
     - Wrong flags
     - Time the count handshake out in the reference domain after 64 cycles and treat a timeout
       as a count of zero in the search and the lock detector.
     - Bench logic, cases ``div_dead_start`` (cal_fail after every count times out) and
       ``div_dead_lock`` (lock falls and COUNT reads 0). Exists, and passes.
   * - R2
     - mon_hit falls on the very falling edge of ref_clk that the logic captures it with.
     - Monitor blind
     - A fourth latch, open while ref_clk is high, holds mon_hit through the low phase.
     - Bench blocks and bench loop read the held mon_hit in the low phase. Exists. Bench flow
       takes mon_hit from the falling edge with 2 ns of latch delay and no hold credited to the
       latch (see W).
   * - R3
     - The preset can't reach the window's ends, and with R1·C1 at 800 ns vctrl doesn't settle
       in 8 reference cycles.
     - Lock time, false cal_fail
     - A preset amplifier in the pump, on only while preset is high, holds vctrl at vmid or at
       the bias block's vlo or vhi taps, chosen by preset_lo and preset_hi from the logic. The
       taps were fractions of the supply at first, and are 0.45 and 1.25 V at every supply since
       N.
     - Bench blocks prints ``preset_settle_ns``, gated by the project's row ``preset_settle``
       (at most 128 ns, the search's 8 cycles at 62.5 MHz): 81.3, 100.8 and 65.7 ns at tt, ss
       and ff (``signoff sim``, 2026-12-22, schematic). The model takes the preset's voltages and output resistance from the same run, and
       the logic bench's edge cases use them. Exists.
   * - R4
     - A band chosen cold at high supply can't reach 1 GHz hot at low supply.
     - Lock lost with temperature
     - Size the band span and steps for the drift; add a case that calibrates at one extreme and
       runs at the other.
     - Bench ``temperature`` of ``make crossings`` picks the band at −40 °C and at 125 °C as the
       search would and sweeps it at the other. Exists, and fails: 3 or 4 of the 4 cases miss
       the window at every corner, because the oscillator runs 63 to 67 % faster hot at ss.
       Open (``drift-case``).
   * - R5
     - With the reference stopped the pump pulls vctrl to ground, where a degenerated V-to-I cuts
       off and the ring stops, so the watchdog freezes too.
     - Wrong flags
     - A fixed minimum ring current keeps the ring running with vctrl at ground.
     - Bench blocks prints ``vco_floor_mhz`` (heaviest band, vctrl at ground) at every corner
       (249 MHz at tt). Exists.

Found in the transistor loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and whether it exists
   * - L1
     - The plan's zero at 0.2 MHz leaves a tail of about a quarter of a phase step that decays
       with about 0.9 µs (tt, 62.5 MHz, transistors). From the sixteenth-of-a-period start the
       error peaks at −273 ps after 0.5 µs and was still −146 ps at the last 32 cycles when the
       loop settled 0.6 µs, against the 150 ps limit. Any error left on C1 at the start adds to
       the same tail.
     - Lock row met by a few picoseconds
     - First C1 was cut to 51 pF. That traded margin for the window (F), and C1 is back at
       80 pF. The settling run now runs until the error has settled (E), and the plates are
       held (L2).
     - Bench loop's settling run, rows ``lock_typical`` and ``lock``. Exists.
   * - L2
     - A band switch that is off leaves its MIM's bottom plate floating. The ring's frequency
       then depends on the plates' history: it drifts by 0.1 % to 0.3 % over the first
       microsecond (tt, ss), and at ff and 31.25 MHz two runs from slightly different operating
       points ran at 499 and 395 MHz. The loop then settles millivolts away from any short
       measurement, and C1 carries the difference into the lock window.
     - Lock row at ss, and any calibration that counts a band right after a switch
     - A long pull-down was tried and slowed the ring by 11 % to 15 %. The plates are now held
       at mid-supply through res_xhigh_po (C, J).
     - ``vco_drift_ppm`` at every corner, and bench loop's fit runs from both plate states.
       Exists.

Review of the first loop and of the revised plan
------------------------------------------------

The first transistor loop was read as netlists, benches and waveform figures (findings A to E),
and the plan revised after it was read again by working cases through the changes (F to J).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and whether it exists
   * - A
     - The leaf schematics were written by a Python schematic writer. A size changed in xschem
       was overwritten by the next regeneration, and a reader had to read the writer to see the
       cell.
     - Design source
     - The ``.sch`` files are the source and are edited as schematics. The writer, its match
       test and ``make schematics`` are gone.
     - No writer in the tree. Exists (the tree itself).
   * - B
     - The pump used nfet_01v8_lvt in its steering switches and in the replica amplifier's NMOS
       input pair. The specification allows it only where the top band needs the speed.
     - Requirement
     - Standard-threshold NMOS in the pump, with the dump node held at the window's ends at
       every corner and at the crossings.
     - ``make check`` reads every leaf netlist and fails on nfet_01v8_lvt outside pll_vco.
       Bench blocks prints ``cp_dump_mv``. Both exist. The dump node stays within 4.4 to 6.1 mV of vctrl at tt, ss and ff, and within 7.6 mV at the crossings (make crossings, 2026-12-21).
   * - C
     - The off bands' MIM bottom plates floated, so the ring's frequency depended on their
       history (0.1 to 0.3 % of drift in the first microsecond, f_low 290 against 250 MHz at tt
       depending on how the ring started). At ss and 62.5 MHz the loop ended 10.5 mV from its
       preset, 306 ps off, with one monitor hit.
     - lock and monitor_quiet at ss
     - Each off plate is held at mid-supply through a high-ohmic path that stays reverse biased
       over the plate's swing (see J).
     - Bench drift prints ``vco_drift_ppm`` at every corner: 17.5, 75.2 and 8.0 ppm at tt, ss
       and ff against the 300 ppm aim (a clean-clone CI run, 2026-12-21, schematic). Exists. The
       eight 2 µs traces moved out of bench blocks into a bench of their own, because they alone
       cost 790 to 1430 CPU s a corner, and the row ``band_drift`` holds the aim in CI at tt and
       ss only (ff is read by ``signoff sim`` and the crossings). At ss, −40 °C and 1.71 V the drift reads 1285 ppm at
       code 0 and 0.45 V, which is open (``crossings``).
   * - D
     - The whole transistor loop took 29 to 44 CPU minutes at each reference end, and CI took
       56 minutes on 8 cores, so a 2-core CI machine would pass its 120-minute limit.
     - CI time
     - The specification's two runs at every corner (a settling run with the oscillator and
       divider as one fitted phase integrator, and ten or more reference cycles on transistors
       started in lock), with the rows lock_count and lock_correction. The whole loop stays a
       make target.
     - Bench loop and rows lock, lock_count, lock_correction, monitor_quiet. Exists. Every row met at the six points, with no count, correction or monitor error (bench loop, 2026-12-21, schematic).
   * - E
     - The tt lock row was met by 4 ps (146 against 150 ps) because the run stopped 0.8 µs after
       a one-oscillator-cycle phase step, inside the loop's slow tail.
     - Lock row met by chance
     - The settling run runs until the error has settled, at least 3 µs (4 µs at 31.25 MHz).
     - Row lock_typical and lock. Exists. The settling run gives 24 to 53 ps over the six points.
   * - F
     - C1 cut to 51 pF moved the zero to 0.4 of the crossover. The margin fell to 55.7° at
       62.5 MHz and 53.4° at 31.25 MHz nominally, and 48.7° at ff with low passives, and the
       loop gain window that meets the bandwidth and margin rows no longer held the bias spread.
     - phase_margin
     - C1 back to 80 pF with R1 11 kΩ. The settling run waits out the slow tail. Finer pump
       steps wait on the model's spread.
     - Rows bandwidth_low, bandwidth_high and phase_margin from bench blocks' model at every
       corner. The pump step follows the band through the logic's table (bands 0 to 6 on step 0,
       7 to 13 on step 1, 14 and 15 on step 2), chosen with ``model/loop.py`` over every
       reference at tt, ss and ff. Four steps are enough. Exists.
   * - G
     - A settling run whose integrator is fitted to a static band curve leaves out a slow drift
       of the real ring, and a 160 ns transistor run sees only about 40 ps of it, so the two
       runs could pass the netlist that failed at ss.
     - Sign-off passes a loop that fails
     - The fit comes from a run of the chosen band for 2 µs after its band change, from both
       plate states, and the integrator carries the measured drift. The transistor run starts
       from the node voltages that run reached. The whole loop at ss is run and recorded.
     - Bench loop, and the whole loop at ss (``make loop-full``). The whole loop at ss and 62.5 MHz with the monitor running gave 29.5 ps and no monitor hit, against 23.7 ps from the settling run at the same point (``make loop-full``, 2026-12-21, schematic). Exists.
   * - H
     - Ten cycles started at the integrator's lock voltage carry the fit's error. With
       rectangular 6.25 MHz bins a clock 0.15 % off reads −32 dBc at ±fref with no spur, and the
       same offset moves the edge and sets the vctrl slope that the sign check reads.
     - False spur and false correction sign
     - The spur is taken from clk_out's edge phases with the mean frequency removed. Each step
       is judged against the vctrl slope of the cycles before it.
     - Measurement tests (an offset clock reads below −60 dBc, an injected sideband within
       1 dB, a swapped step flips the sign count). Exist.
   * - I
     - The loop bench re-measured every block at each reference end, so the benches added up to
       about 180 CPU minutes against CI's 150.
     - CI time
     - The loop bench measures only what its fit uses. Bench blocks is kept small, because a
       fault on a model row reruns it at every corner.
     - Every bench prints ``bench_cpu_s``, and the README sums them from CI's run. Exists. With
       the drawn oscillator and the loop's finer steps, CI's clean-clone run at 1535980 took 12.0
       minutes on 8 cores and 61.5 CPU minutes (2026-12-22), with bench blocks at 130 to 149 CPU s
       a corner and a loop point at 336 to 423 s, whose fit takes 71 to 101 s against the plan's
       minute, while the point stays inside the plan's budget of 13 minutes on one core. A run on a busier host on 2026-12-21, before the finer steps,
       took 31 minutes and 149 CPU minutes. The fault on R1 reruns bench blocks at tt alone,
       through the project's row ``phase_margin_typical``.
   * - J
     - A res_high_po that gives the plate 30 ns puts about 21 fF on a plate that had 3 fF, which
       slows the top band by about 15 %. Hung on vmid, the on plates would draw up to 34 µA at
       band 15 and move the preset.
     - range_high, range_high_drawn
     - The narrowest res_xhigh_po near 400 kΩ for the LSB, gated at its mid-supply end by a
       minimum switch that opens while its bit is on.
     - Bench blocks range rows and bench osc. With the holds, code 0 reaches 1450.6 MHz at 1.25 V at ss, and 1380.9 MHz with the hold resistors, switches and follower taken out (the oscillator sweep run by hand, 2026-12-21, schematic). Drawn, the oscillator with its holds meets ``range_high_drawn`` with 1208.7 MHz at ss (extracted, 2026-12-21). The held plates still settle: bench drift reads at most 29.5 ppm at tt and 113.4 ppm at ss on the extracted oscillator (row ``band_drift``, 300 ppm). Closed.

Review of the calibrated loop and the drawn oscillator
------------------------------------------------------

The logic, the model and the drawn oscillator were read and run in scratch copies (logic-bench
cases around the model, DC points and ring transients of the oscillator at both temperature ends
at ss), and a second reading of the plan's fixes added S to W.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and whether it exists
   * - M
     - A reference stepped from 62.5 to 31.25 MHz during the search left band 4 in TRACK with vctrl
       at 0 V and lock, lol and cal_fail all low, for good, with auto restart on. Stepped the other
       way it ended in cal_fail although the new reference was in range.
     - Stuck without a flag
     - lol when no lock comes within 1250 reference cycles of TRACK (40 µs at 31.25 MHz); with auto
       restart, lol reruns the start-up and FAIL is retried every 1024 reference cycles; a register
       write during a retry wins, and RETRIES counts them.
     - Bench logic: the 60 cases ``step_*`` (31.25, 45 and 62.5 MHz to each other at each count of
       the search and in lock, auto restart on and off), ``no_lock_*``, ``fail_return_*`` and
       ``retry_*``. Each ends in a lock inside the window, or in lol or cal_fail. Exists, and
       passes (0 failures in 108 cases, ``signoff sim`` of bench logic, 2026-12-22).
   * - N
     - vhi was 0.74 of the supply (1.327 V at tt), and the 32-cycle recount passed at exactly 32,
       so references 1 to 3 % beyond the bank's fast end locked at 1.29 to 1.35 V with no
       cal_fail.
     - Lock outside the window
     - The taps from a bandgap current through one ladder of res_high_po, 0.45, 0.85 and 1.25 V at
       every supply. The recount runs over 128 cycles and passes with one count to spare (129 at
       vhi, 127 at vlo).
     - Project row ``window_taps`` (bench blocks, 20 mV at 1.71, 1.80 and 1.89 V): 5.7, 5.5 and
       3.7 mV at tt, ss and ff (``signoff sim``, 2026-12-22, schematic). Bench logic's cases
       ``beyond_fast_*`` and ``beyond_slow_*`` at 1, 2 and 3 %, with the taps 20 mV outside the
       window, give cal_fail and no lock. Exists at the corners. Seeded mismatch spreads vhi
       well beyond 20 mV (BG1, open).
   * - O
     - A ring that stops in lock freezes the Gray word and the watchdog, so lock stayed high for
       183 reference cycles at 62.5 MHz and 170 at 31.25 MHz with no mon_flag.
     - Lock on a dead clock
     - A toggle on every second div_clk edge, sampled on ref_clk (see V).
     - Bench logic's cases ``div_dead_62m5`` and ``div_dead_31m25``: lock and mon_en fall and lol
       rises 6.0 and 5.0 reference cycles after the last div_clk edge. Exists, and passes.
   * - P
     - With the monitor gated, lock stayed high on a held error of up to 7 %, since the loss test
       took two 32-cycle windows in a row outside 30 to 34.
     - Fallback blind
     - A 256-cycle loss window at 256 ± 1, and one such window within 256 ± 1 before lock.
     - Bench logic's ``gated_*`` cases (1 and 3 %, both signs, pump held, monitor gated): lol
       within 3.7 to 16.3 µs at 31.25 MHz, the worst with the error started late in a long
       window, and lock never rises again. ``make monitor-sweep`` saw lol on every held error of
       its sweep at tt, ss and ff (model, 2026-12-22). Exists.
   * - Q
     - The model's monitor dropped mon_hit on the same falling edge that captured it, with a
       zero-delay assignment, and left out the cell's fourth latch.
     - The model leans on a clock with no insertion delay
     - The model holds mon_hit through the low phase, as the cell's fourth latch does.
     - The model's monitor test with a capture clock delayed past the falling edge
       (``tests/cases/model_monitor_tb.sv``, run by the tests of the model runs). Exists.
   * - R
     - ``model_agreement`` read 7.7 to 26.3 % at tt and 62.5 MHz between runs that differed only in
       the order of the extracted capacitors, and it was met once with a start taken from a twin
       run that costs 30 CPU minutes.
     - The row is a coin toss
     - The model starts from the start period and vctrl slope measured in the same transistor run
       before its first step. The transistor run takes 60 steps an oscillator cycle and the
       settling runs 200 a reference period, so that the grid no longer moves the edges by a
       share of the step.
     - Two runs of bench loop at tt and 62.5 MHz with the capacitors in sorted and in reverse
       order gave every figure alike to five digits (7.72 %, of which the transistor run 6.98 %,
       ``signoff sim``, extracted, 2026-12-22). Row ``model_agreement`` at the six points of CI.
       Exists.
   * - S
     - At the light end a band step is 22 %, so a target midway between codes 0 and 1 lies 10.5 %
       from both bands' vmid frequencies, and an 8 % drift takes the kept band out of its window.
     - Lock leaves the window after a temperature swing
     - The temperature row with the midway targets and one count to either side.
     - Not built (``drift-case`` in ``signoff/pending``). Open.
   * - T
     - A top band that reaches exactly 1 GHz at ss, −40 °C and 1.71 V counts 126.9 to 128 at the
       recount and gets cal_fail at 62.5 MHz.
     - cal_fail for a reference in range
     - The drawn top band reaches 1.025 GHz at 1.25 V there.
     - Not met: 879.2 MHz there with the bias block (``crossings`` in ``signoff/pending``). Open.
   * - U
     - Lock needed four 32-cycle windows at ±1, loss one long window beyond ±2, so with a stuck pump
       and auto restart a 1 % error made lock rise and fall without end.
     - Flags toggle on a wrong clock
     - Lock also needs one 256-cycle window within ±1, loss is at ±1, and lol holds lock low until
       a start-up or a write to STATUS.
     - Bench logic's ``gated_*`` cases check that lock never rises again. Row ``lock_time`` with
       the long window: 21.3 µs at tt, ss and ff (bench blocks, model, 2026-12-22). Exists.
   * - V
     - In lock div_clk's edge sits on ref_clk's, so a toggle on every div_clk edge is sampled at
       random and freezes for four cycles about every 30 cycles.
     - False loss of lock
     - The toggle changes on every second div_clk edge.
     - Bench logic's cases ``quiet_62m5`` and ``quiet_31m25``: 200 µs of lock with 15 ps rms of
       seeded reference jitter, at most three equal samples in a row, no lol. Exists, and passes.
   * - W
     - The plan did not say how long the cell holds mon_hit after the falling edge of ref_clk, so
       the logic's capture had no timing to be held to.
     - Timing path undocumented
     - The monitor bench measures the hold and the delay, and the flow takes mon_hit from the
       falling edge with them.
     - Bench blocks prints ``mon_hit_hold_ns`` and ``mon_hit_delay_ns`` at both reference ends:
       8.39 and 0.84 ns at tt and 62.5 MHz, 8.52 and 1.12 ns at ss, 8.29 and 0.64 ns at ff
       (``signoff sim``, 2026-12-22, schematic). ``flow/pll_ctrl.sdc`` takes its input delays
       from them. Exists.
   * - X
     - ``make loop`` and ``make loop-full`` simulated pll_vco's bare schematic, which lost its wire
       loads when it was drawn, because the whole loop's configuration had no cell entry for the
       drawn oscillator. At ss and 31.25 MHz that run picked band 7, where bench loop on the
       extracted oscillator picks band 5.
     - The whole-loop check of the two runs is on the wrong oscillator
     - The whole loop's configuration takes the extracted netlist like every other bench, and
       both targets build the layout first.
     - ``make loop-full CORNER=ss_125C_1v71 FREF=31.25e6`` on the drawn oscillator picked band 5
       and gave a lock window of 54.4 ps with no monitor hit, and ``make loop`` band 1 and
       36.8 ps (2026-12-22, extracted). Exists.

Checks of the bandgap taps
--------------------------

The taps of finding N now come from a bandgap current. Its cell netlist was run by hand at the
corners, the crossings and 1.71 to 1.89 V, and with seeded mismatch. No reviewer outside this
work has read it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and whether it exists
   * - BG1
     - Seeded mismatch spreads vhi by 49 mV rms at tt (24 samples), against a tap tolerance of
       20 mV. The mirror runs in weak inversion, and the input pair is lvt, whose threshold
       mismatch is twice the standard PMOS's. A part at 2σ would recount at 1.35 V, the case of N.
     - Lock outside the window or a false cal_fail in some parts
     - None yet. Three attempts (a larger pair and loads, a longer mirror, a degenerated mirror)
       traded the spread for stability or headroom. A core hung from the amplifier's output
       gives 5.1 to 5.5 mV rms on a scratch copy, but starts too slowly for the search's first
       count (the bias failure notes).
     - The mismatch run by hand, recorded in the bias failure notes. No gate. Open
       (``window-taps-matching``).
   * - BG2
     - The first start-up pulled pg down while o1 sat at VSS, and the cell settled into a 1.4 µs
       oscillation between 0.57 and 0.98 V on vhi at ff and at ss cold.
     - Taps never settle
     - The start-up lifts o1 through a follower instead, and lets go at vhi near 0.65 V.
     - Bench blocks' ``bias_start_s`` now waits for vmid within 5 mV: 521, 641 and 428 ns at tt,
       ss and ff (2026-12-22, schematic). Exists.

Review of the jitter estimate
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and whether it exists
   * - Y
     - The first jitter estimate reads 61.5 ps at tt and 1 GHz against 15 ps. The ring's own
       devices give 8.8 ps, but the current that starves the ring carries the beta multiplier's
       white noise (52.7 ps) and the flicker of the oscillator's short mirror diodes (30.6 ps, MND
       alone 26 ps), and the loop leaves both in from about 200 kHz to 3 MHz.
     - jitter missed fourfold
     - The floor is filtered at MNM's gate (RF 7.4 MΩ with MCF and MNM's gate, corner 2.4 to
       3.2 kHz) behind a transmission-gate bypass closed while cp_en is low, and the pbias and
       nbias diodes (1.2 µm) drive the 0.6 µm starving devices at 1:2. The drawn oscillator's
       estimate is 8.3 ps (CI's clean-clone run at 40a4a27), with the ring's devices at 6.7 ps
       against their 6 ps line and every other source inside its line (the noise failure notes
       hold each step).
     - Row ``jitter`` (bench noise at tt on the extracted oscillator, with the share of each source
       printed, and the stretch row) and the floor rows ``floor_corner``, ``floor_settle`` and
       ``bypass_step`` of bench blocks. The jitter is met, but bench loop and bench drift do not
       yet handle the filter's slow node (``signoff/pending``), so the finding stays open.
   * - Z
     - Bench blocks reads the oscillator's gain from a parabola through 0.45, 0.85 and 1.25 V. At
       tt, band 1 and 0.83 V it gives 479 MHz/V (``make tuning``'s run, 2026-12-22), where bench
       noise's parabola over ±0.1 V around
       the lock point gives 564 MHz/V, so the model's bandwidth at 62.5 MHz reads 1.58 MHz against
       1.88 MHz from the local slope.
     - Model's bandwidth and margin read from a gain 15 % low
     - More tuning points near the lock voltage in bench blocks, or the gain read locally at the
       lock point that the search reaches.
     - Bench blocks reads the gain from the ring at ±50 mV around each lock point and prints the
       parabola's beside it (``kvco_mhz_per_v_*`` and ``kvco_parabola_mhz_per_v_*``). At tt it
       reads 495 against 419 MHz/V at 62.5 MHz and 315 against 266 MHz/V at 31.25 MHz, for
       1.64 and 1.45 MHz (bench blocks --schematic, 2026-12-22, resized oscillator).
       ``tests/test_loop_model.py`` and ``tests/test_model_params.py`` check the slope and its use
       in the loop. Exists. Closed.
   * - AF
     - The reference stops for 2 µs in lock at 31.25 MHz. vctrl falls to 0 V and the ring slows, so
       only 53 divided cycles pass, under the watchdog's 64. Lock and mon_en stay high through the
       stop, and for 3.7 µs after the reference returns.
     - Lock on a lost reference
     - The watchdog counts 4 divided cycles once the pump is enabled (cp_en, synchronised to
       div_clk), and 64 in the search.
     - Bench logic's cases ``ref_stop_*``: stops of 0.5, 2 and 5 µs in lock at 31.25 and
       62.5 MHz. Lock and mon_en fall and lol rises 8 divided cycles after the last reference
       edge in each (``signoff sim`` of bench logic, 2026-12-22). Exists, and passes.
   * - AG
     - With auto restart on, a fault that never locks (a held 1 % error with the monitor gated, or
       the pump held) kept lock, lol and cal_fail all low 99.8 % of the time, because each rerun
       cleared lol. STATUS read TRACK between the reruns.
     - Stuck without a flag
     - lol stays high from its first rise until lock rises again, a start-up is written to CTRL, or
       STATUS is written. A rerun clears only the detector's own flag, which holds lock low.
     - Bench logic's cases ``never_lock_*``: 300 µs of reruns with lol high at every reference
       edge, then a write to STATUS clears it and the next lock does too (2026-12-22). Exists, and
       passes.
   * - AH
     - Bench logic passed all 108 cases with the divided-clock toggle back on every div_clk edge
       (finding V), which dropped lock 72 and 76 reference cycles after it rose. The quiet cases
       counted lock's falls only after the settling wait, the toggle check read a counter that
       saturates below its limit, and a step check sat inside ``if (lock)``.
     - Bench blind to a false loss of lock
     - Every case that holds lock counts the reference edges with lock low or lol high from the
       rise of lock, the toggle's runs are measured in the bench, and no check is left that cannot
       fail.
     - The fault ``ctrl_toggle_every_edge`` of ``signoff/pll.toml``, caught by row
       ``logic_bench`` with 6 missed checks in the quiet cases (``signoff run`` of the faults,
       2026-12-22). Exists.
   * - AC
     - Bench loop's transistor run starts in lock with the pump on, but the fit followed its band
       change with cp_en low, so the floor filter's bypass would open at the transistor run's first
       instant. A 0.3 % step moves the feedback edge by up to 466 ps over eleven cycles at 62.5 MHz.
     - Model agreement and lock read on a stepping ring
     - The drift run raises cp_en with the band change, the curve and transistor runs keep it high,
       and every run after the drift run starts nmf at the fit's value less the ring's enable kick.
       A run fails when its operating point leaves nmf more than 50 µV from its .ic, and the
       transistor run also when nmf after the warm-up is more than 50 µV from the fit's.
     - ``tests/test_loop_monitor.py``, and bench loop at tt (``signoff sim`` --schematic,
       2026-12-22, oscillator with the floor filter): the transistor run held nmf within 8.5 µV
       of the fit at 62.5 MHz. Exists. The bypass hardly conducts on that netlist and the row's
       figures fail at tt for another cause, the dry run's frequency read on the enable kick (loop
       failure notes). Open.
   * - AM
     - At ff_high_rc codes 0 to 2 fall with vctrl; codes 1 and 2 do not overlap.
     - No lock at 1 GHz
     - Floor and V-to-I shares, set with the temperature work.
     - Bench blocks at that crossing (2026-12-23, extracted). Open.
