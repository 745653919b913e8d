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
     - Bench blocks: the reference drifts across the sampled count, so each run has locked cycles
       (no hit) followed by a one-count slip (hits), early and late (``mon_slip_hits_*``, 1 hit
       each at tt). Loop row ``monitor_quiet``. Exists.
   * - 2
     - The bank covered one corner's 2.6:1, but ss and ff differ by about 1.75 in ring speed and
       1.25 in MIM, so the lowest band at ff started near 670 MHz.
     - Range missed
     - Heaviest band loads a stage 4.3 times the lightest; steps of 5 to 22 %, bands at least
       35 % wide, range near 5.8.
     - Rows ``range_low``, ``range_high``, ``band_overlap`` at every corner (bench blocks).
       Exists on the schematic. The crossing sweep is not run yet.
   * - 3
     - A schematic target of 1.3 GHz at ss assumed the good end of the extraction factor. At
       0.45 the drawn ring would run near 585 MHz.
     - Range missed on the layout
     - Wire loads from a floorplan of the bank on every ring node; the schematic must reach
       1.15 GHz at ss and 435 MHz at ff.
     - Bench blocks on the schematic now. The layout and ``signoff/vco.toml`` are not built yet.
   * - 4
     - The loop was sized for a 1.3 MHz crossover, but the row reads the closed-loop -3 dB
       bandwidth, about 1.5 times higher. One pump step high at ss gave 3.1 to 3.7 MHz and 49.9°.
     - Bandwidth and margin
     - R1 10 kΩ, C1 80 pF, C2 4 pF, pump 20 to 40 µA in four steps. C1 is now 51 pF (see L1),
       which by hand costs about 4° of margin and raises the closed-loop bandwidth; the
       model has to show that this case still holds.
     - Rows ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` from the model. Not built yet.
   * - 5
     - One input pair can't follow vctrl over 0.45 to 1.25 V at 1.71 V. A PMOS pair tops out
       near 1.06 V at ss, which costs 190 ps of static phase error at 40 µA.
     - Static phase error
     - Replica amplifier with complementary input pairs.
     - Bench blocks prints ``cp_dump_mv``, the dump node against vctrl at 0.45 and 1.25 V, at
       every corner (6.4, 7.6 and 6.5 mV at tt, ss and ff in .ci/run). Exists. Row ``static_phase_error`` needs the bench pfdcp, not
       built yet.
   * - 6
     - The search judged the count at vmid against a fixed ±3, which failed a band that locks at
       1.22 V and passed one that can't reach 1000 MHz.
     - Lock time, false cal_fail
     - When the best count misses 32 by more than 1, the preset moves to the window's end and
       the band is counted again.
     - Logic bench cases. Not built yet.
   * - 7
     - In the forced 3 % test the closed loop drives vctrl out of the window before the second
       sign is tried.
     - Monitor row unmeasurable
     - The pump is held off while the error is forced; the loop relocks from reset between signs.
     - Row ``monitor_detect`` from the model. Not built yet.
   * - 8
     - A stopped reference stops the logic; lol rises but lock and mon_en stay high.
     - Wrong flags
     - The watchdog clears lock and mon_en asynchronously; release through the reset
       synchroniser.
     - Logic bench case. Not built yet.
   * - 9
     - A divider that drops counts at the oscillator's top speed makes the loop pump further up,
       for good.
     - Lock lost for good
     - The divider counts correctly up to the top of the lightest band with vctrl at the supply.
     - Bench blocks prints ``div_fmax_mhz``, ``vco_top_mhz``, ``div_headroom_pct`` and
       ``div_ratio_at_top`` at every corner (3.00, 2.75 and 4.00 GHz against tops of 1995, 1605
       and 2483 MHz at tt, ss and ff in .ci/run). Exists.
   * - 10
     - The retimer's clock-to-output delay moves the monitor's sample toward the next count.
     - Margin
     - TSPC retimers.
     - Bench blocks prints ``mon_margin_early_ps_*`` and ``mon_margin_late_ps_*`` at both
       reference ends and every corner, in steps of 1/20 of an oscillator period (at ss, early
       and late: 397 and 352 ps at 1 GHz, 901 and 800 ps at 500 MHz, in .ci/run). Exists.
   * - 11
     - One transistor loop point was estimated at 8 to 32 minutes.
     - CI time
     - Settle from presets in about 2 µs; the step response is cut at 3/BW.
     - Bench loop prints ``loop_cpu_s``. Exists. The loop settles 0.8 µs, not 2 µs, and a point
       still takes 29 to 44 minutes of CPU for its loop run on a busy machine, over the 20 minutes
       planned; listed as open (``loop-cpu``).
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
     - Logic bench case with a dead div_clk. Not built yet.
   * - R2
     - mon_hit falls on the very falling edge of ref_clk that the logic captures it with.
     - Monitor blind
     - A fourth latch, open while ref_clk is high, holds mon_hit through the low phase.
     - Bench blocks and bench loop read the held mon_hit in the low phase. Exists. The flow's
       input delay from the falling edge is not built yet.
   * - R3
     - The preset can't reach the window's ends, and with R1·C1 at 800 ns vctrl doesn't settle
       in 8 reference cycles.
     - Lock time, false cal_fail
     - The pump buffers vmid onto vctrl. A preset select through logic, bias and pump and waits
       set from the measured settling are still to come.
     - Not built yet.
   * - R4
     - A band chosen cold at high supply can't reach 1 GHz hot at low supply.
     - Lock lost with temperature
     - Size the band span and steps for the drift; add a case that calibrates at one extreme and
       runs at the other.
     - Holds on the oscillator's scratch decks at ss (−40 to 125 °C, both ways by 2 to 9 %), so
       the case stands. Not built as a bench yet.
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
     - C1 is now 51 pF, which puts the zero at about a quarter of the crossover (by hand, about
       58° of margin with C2). The loop bench also corrects the preset from a dry run of the
       whole deck, read after the ring's enable kick has spread over the filter, and settles
       0.8 µs. The model, not built yet, is to confirm bandwidth and margin over the corners.
     - Bench loop, rows ``lock_typical`` and ``lock``. Exists.
   * - L2
     - A band switch that is off leaves its MIM's bottom plate floating. The ring's frequency
       then depends on the plates' history: it drifts by 0.1 % to 0.3 % over the first
       microsecond (tt, ss), and at ff and 31.25 MHz two runs from slightly different operating
       points ran at 499 and 395 MHz. The loop then settles millivolts away from any short
       measurement, and C1 carries the difference into the lock window.
     - Lock row at ss, and any calibration that counts a band right after a switch
     - Give the plates a defined DC level that does not load the ring. A long pull-down was tried
       and slowed the ring by 11 % to 15 %, so it was not kept. Not fixed yet.
     - Bench loop at each corner shows it; a bench case for the plates' settling is not built.
