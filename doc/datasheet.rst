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

.. list-table:: Block figures, schematic (bench blocks, run by hand at each corner on 2026-12-20, the runs of the README's oscillator rows)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lowest band, bottom of the window (0.45 V)
     - 250 MHz
     - 226 MHz
     - 296 MHz
   * - Highest band, top of the window (1.25 V)
     - 1685 MHz
     - 1496 MHz
     - 2033 MHz
   * - Least overlap of adjacent bands
     - 23.2 %
     - 13.6 %
     - 35.0 %
   * - Lightest band with vctrl at the supply
     - 1955 MHz
     - 1623 MHz
     - 2558 MHz
   * - Heaviest band with vctrl at ground (ring floor)
     - 249 MHz
     - 221 MHz
     - 296 MHz
   * - Highest correct divider input (0.25 GHz steps, two-inverter driver)
     - 3.00 GHz
     - 2.75 GHz
     - 3.75 GHz
   * - Pump dump node against vctrl, worst of 0.45 and 1.25 V
     - 6.4 mV
     - 7.6 mV
     - 6.5 mV

The divider counts by 16 at the top of the lightest band with vctrl at the supply at every
corner, and its highest correct input is 47 % to 69 % above that top. The ring floor keeps the
oscillator running when a stopped reference pulls vctrl down.

Monitor
-------

The monitor bench lets the reference drift across the sampled count by 1/20 of an oscillator
period each cycle, starting on the feedback edge, once later and once earlier. The cycles before
the first hit are locked cycles and give no hit, the crossing of the count boundary gives a hit,
and the last clean offset is the sample margin on that side. The margins are therefore read in
steps of 1/20 of an oscillator period (50 ps at 1 GHz, 100 ps at 500 MHz): the window's edge lies
between the margin and one step beyond it.

.. list-table:: Monitor bench, schematic (the same runs); early and late margin, with one hit at each slip
   :header-rows: 1

   * - Reference
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - 62.5 MHz
     - 408 / 350 ps
     - 397 / 352 ps
     - 398 / 356 ps
   * - 31.25 MHz
     - 900 / 800 ps
     - 901 / 800 ps
     - 899 / 802 ps

The margin must be at least 150 ps on each side at every corner. The locked cycles before each
slip gave no hit, and each one-count slip gave one hit.

Frequency errors that the monitor missed: none is known yet. The forced 3 % errors of the
specification are run on the model, which is not built yet, so no list of misses exists.
