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
   * - cp_en, preset
     - in
     - Pump enable, and vctrl held at vmid through the pump's buffer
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

The results are tabulated in the project README, with the run that made each figure.

Each figure comes from the schematic, that is the xschem netlists with junction areas and
estimated wire loads, simulated in ngspice by the benches of ``benches/pll_bench.py`` as signoff
runs them. None is extracted from a layout yet. The model column stays empty until the
real-number model exists, and the jitter row, which will be an estimate, is not computed yet.

Blocks
------

.. list-table:: Block figures, schematic (bench blocks in CI's ``signoff run``, run in a clean clone on 2026-12-20 with .ci/run)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lowest band, bottom of the window (0.45 V)
     - 290 MHz
     - 234 MHz
     - 349 MHz
   * - Highest band, top of the window (1.25 V)
     - 1743 MHz
     - 1474 MHz
     - 2036 MHz
   * - Least overlap of adjacent bands
     - 15.4 %
     - 11.4 %
     - 22.7 %
   * - Lightest band with vctrl at the supply
     - 1995 MHz
     - 1605 MHz
     - 2483 MHz
   * - Heaviest band with vctrl at ground (ring floor)
     - 288 MHz
     - 230 MHz
     - 348 MHz
   * - Highest correct divider input (0.25 GHz steps, two-inverter driver)
     - 3.00 GHz
     - 2.75 GHz
     - 4.00 GHz
   * - Pump dump node against vctrl, worst of 0.45 and 1.25 V
     - 6.4 mV
     - 7.6 mV
     - 6.5 mV

The divider counts by 16 at the top of the lightest band with vctrl at the supply at every
corner, and its highest correct input is 50 % to 71 % above that top. The ring floor keeps the
oscillator running when a stopped reference pulls vctrl down.

The oscillator's figures depend on the state that the off bands' floating MIM plates start
from: the same bench with the ring started at the operating point instead of by its enable, run
by hand at tt on 2026-12-20 (schematic), gave 250 MHz, 1685 MHz and 23.2 %. This is open (see the design review, L2).

Monitor
-------

The monitor bench lets the reference drift across the sampled count by 1/20 of an oscillator
period each cycle, starting on the feedback edge, once later and once earlier. The cycles before
the first hit are locked cycles and give no hit, the crossing of the count boundary gives a hit,
and the last clean offset is the sample margin on that side. The margins are therefore read in
steps of 1/20 of an oscillator period (50 ps at 1 GHz, 100 ps at 500 MHz): the window's edge lies
between the margin and one step beyond it.

.. list-table:: Monitor bench, schematic (the same run); early and late margin, with one hit at each slip
   :header-rows: 1

   * - Reference
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - 62.5 MHz
     - 409 / 351 ps
     - 397 / 352 ps
     - 397 / 355 ps
   * - 31.25 MHz
     - 902 / 800 ps
     - 901 / 800 ps
     - 898 / 806 ps

The margin must be at least 150 ps on each side at every corner. The locked cycles before each
slip gave no hit, and each one-count slip gave one hit.

Closed loop
-----------

The transistor loop starts from the band and control voltage that its own sweeps and dry runs
predict, with the reference a sixteenth of a period early, settles 0.8 µs (24 cycles at
31.25 MHz), and is then read over 64 cycles with the monitor running.

.. list-table:: Transistor loop, schematic (bench loop in the same .ci/run)
   :header-rows: 1

   * - Figure
     - tt 62.5 / 31.25 MHz
     - ss 62.5 / 31.25 MHz
     - ff 62.5 / 31.25 MHz
   * - Worst phase error, last 32 cycles (limit 150 ps)
     - 146 / 36 ps
     - 306 / 89 ps
     - 42 / 35 ps
   * - Monitor hits, last 64 cycles (limit 0)
     - 0 / 0
     - 1 / 0
     - 0 / 0
   * - Reference spur at 1 GHz (limit −32 dBc)
     - −52.5 dBc
     - −46.6 dBc
     - −55.4 dBc
   * - Power, monitor running
     - 3.84 / 3.10 mW
     - 3.44 / 2.80 mW
     - 4.21 / 3.50 mW
   * - Power that the monitor adds
     - 0.083 / 0.040 mW
     - 0.078 / 0.039 mW
     - 0.088 / 0.043 mW

The row ``lock`` is not met at ss and 62.5 MHz, and one monitor hit falls there, because the
oscillator drifts while the off bands' floating MIM plates settle: the loop settles 10.5 mV
below the preset that its dry run read, and the loop filter clears that error on C1 too slowly
for the window (design review, L1 and L2). The power and monitor-power rows are stated at tt.

Frequency errors that the monitor missed: none is known yet. The forced 3 % errors of the
specification are run on the model, which is not built yet, so no list of misses exists.
