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

Monitor
-------

The monitor bench lets the reference drift across the sampled count by 1/20 of an oscillator
period each cycle, starting on the feedback edge, once later and once earlier. The cycles before
the first hit are locked cycles and give no hit, the crossing of the count boundary gives a hit,
and the last clean offset is the sample margin on that side.

.. list-table:: Monitor bench at tt, schematic (bench blocks, the run by hand that gave the README's oscillator rows)
   :header-rows: 1

   * - Reference
     - Oscillator
     - Early margin
     - Late margin
     - Hits at the slip, early and late
   * - 62.5 MHz
     - 1000 MHz
     - 396 ps
     - 354 ps
     - 1 and 1
   * - 31.25 MHz
     - 500 MHz
     - 898 ps
     - 803 ps
     - 1 and 1

The margin must be at least 150 ps on each side at every corner. The locked cycles before each
slip gave no hit. The same run gave 6.4 mV between the pump's dump node and vctrl (worst of 0.45
and 1.25 V), a divider that counts at the top of the lightest band with vctrl at the supply, and
a highest correct divider input of 3.0 GHz from a two-inverter driver against 1.95 GHz at the
top of the lightest band, and a floor of 249 MHz for the heaviest band with vctrl at ground, so the ring keeps running when a
stopped reference pulls vctrl down.

Frequency errors that the monitor missed: none is known yet. The forced 3 % errors of the
specification are run on the model, which is not built yet, so no list of misses exists.
