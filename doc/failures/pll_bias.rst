Bias design failures
====================

These are the problems met while sizing ``pll_bias``, with the cause and the
fix that went into the schematic.

Standard-Vt PMOS needs too much Vsg
-----------------------------------

The first testbench loaded each ibias output with a diode-connected
``pfet_01v8`` (W = 4 um, L = 1 um), and the pin settled at 0.59 V at tt, which
is 1.21 V of Vsg for 6.8 uA. In the kit models the threshold of this device
rises with channel length, to about 1.1 V at L = 1 um. The core mirror of the
beta multiplier had been drawn with the same device at L = 2 um, where it
would take even more of the 1.71 V supply. The core
mirror now uses ``pfet_01v8_lvt``, and so do the pump's ibias diode and every
other PMOS that carries bias current. Standard-Vt PMOS is kept for the enable
logic, the start-up pull-up and the switches.

Current spread over temperature
-------------------------------

This is not fixed. A beta multiplier sets gm, so its current scales roughly
with 1/(mu R^2) and rises with temperature. Over the corners the output is
6.8 uA (ss, 1.71 V, -40 C) to 15.5 uA (ff, 1.71 V, 125 C), and the pump
current follows it.

Preset taps on a unit string
----------------------------

This section and the next describe the supply divider that made the taps until 2026-12-22. Its
resistor names are that string's, which is gone. The preset needs the window's ends from the vmid divider as well (vlo and vhi). The string of 19
equal units gives no tap near 1.25 V that stays inside the window at 1.89 V: 13 units is 1.29 V
there, and 12 units only 1.08 V at 1.71 V. Its 5-unit tap sat at 0.4485 V at ss and 1.71 V, just
below the window, and the preset amplifier holds vctrl up to 4.5 mV below its tap. The unit
between 12 and 13 units is now two half units (R8, R21) with vhi between them, the top unit R2
is 7 % short, and R15 and R16 move the vlo tap up by 4 mV. In a DC run of the string outside the
benches (ss, 2026-12-21) the taps are 0.454 to 0.502 V and 1.127 to 1.246 V from 1.71 to
1.89 V, and vmid moved from 0.850 V to 0.853 V at 1.80 V. The preset holds vctrl at 0.451 V or
above and at 1.242 V or below at every corner (see the notes on the pump).

vhi below the window's top at low supply
----------------------------------------

With vhi kept inside the window at 1.89 V, it sat at 1.12 V at 1.71 V. At ss, −40 °C and 1.71 V
the fastest band reaches 1 GHz only at 1.16 V, so the recount at vhi read 31 and the search
raised cal_fail. The model's first lock at 62.5 MHz there passed by the count's phase, and its
relock after the +3 % pull failed (bench blocks at that crossing, model, 2026-12-21: no lock in
100 µs). The top of the window is set by the pump's headroom under the supply, so it rises with
the supply. vhi now takes the tap above R7 (0.74 of the supply), which the preset holds at
1.261 V at ss, 1.258 V at ss cold, 1.327 V at tt and 1.393 V at ff, settling within 91 ns. The
same scratch model run with that preset relocks after the pull in 9.2 µs.

Taps that followed the supply
-----------------------------

With vhi at 0.74 of the supply (1.327 V at tt, 1.393 V at ff), a reference 1 to 3 % beyond the
fast end of the bank passed the recount and locked at vctrl 1.29 to 1.35 V, outside the window,
with no cal_fail (bench logic's cases ``beyond_fast_1pct`` to ``_3pct`` on the tt parameter file,
the logic's failure notes). A divider of VDDA can't hold a tap at a fixed voltage over 1.71 to
1.89 V. The taps now hang on a bandgap current. An amplifier holds the emitter node of Q1 (one
unit) and the top of R2 over Q2 (eight units) equal, so the mirror carries VEB/R3 + VT ln 8/R2,
and M17 drives the same current into R5 to R7. Every resistor is res_high_po of one width, so the
taps are ratios of resistors times VEB and VT, and the kit's spread of sheet resistance cancels.
Bench blocks gives the worst tap error over 1.71, 1.80 and 1.89 V as 5.7, 5.5 and 3.7 mV at tt, ss
and ff (``signoff sim`` of bench blocks at each corner, 2026-12-22, schematic). A DC sweep of the
cell's netlist by hand at ss and −40 °C, ff and 125 °C, sf and fs kept every tap within 6.6 mV.

Amplifier offset from the swing of pg
-------------------------------------

A one-stage amplifier (PMOS pair, NMOS mirror) on the mirror gate pg put its output drain at pg
and its diode drain near 0.5 V. pg moves with the supply, and so does the offset: vhi went from
−42 to −19 mV at ff and from −7 to +129 mV at ff and 125 °C over 1.71 to 1.89 V (DC sweep of a
scratch netlist, 2026-12-22). The amplifier now drives M25, which pulls pg against the diode M20.
M25 is sized and biased like the loads M23 and M24, so at balance the first stage's output sits
at the loads' own gate voltage whatever the supply.

Start-up into a slow oscillation
--------------------------------

The first start-up pulled pg down while vhi was low, and o1 was held at VSS while bias_en was low.
At ff, and at ss and −40 °C, vhi then swung between 0.57 and 0.98 V with a period of 1.4 µs and
never settled (transient of a scratch netlist, 2026-12-22). o1 had to climb about 0.8 V through
the 1.15 pF compensation capacitor before M25 took over, the mirror ran on the start-up's current
in the meantime, and each fall of vhi below the start-up's threshold pulled pg down again. The
start-up now lifts o1 itself through M31, a follower from the sense node, so the second stage
starts from its own gate, and the start-up lets go once vhi passes 0.58 to 0.68 V (a DC sweep of
its sense pair at 1.71 V, tt, ss, ff and ss cold). vmid settles to
within 5 mV of its final value 0.52 µs after bias_en at tt, which bench blocks now takes into
``bias_start_s`` as the later of that and the pump's bias current.

Tap spread from mismatch
------------------------

This is not fixed. The corner runs hold no mismatch, and a seeded mismatch run of the cell's
netlist by hand (tt, 1.80 V, 24 samples, 2026-12-22) spread vhi by 49 mV rms about its nominal,
against the plan's 20 mV. A DC sensitivity run of the same netlist names the cause: the mirror
runs in weak inversion, so 1 mV on M16's threshold moves vhi by 25 mV (M17 16 mV, M15 9 mV), and
the lvt input pair moves it by 12 mV per mV, with twice the threshold mismatch of the standard
PMOS. Three attempts were made on a scratch copy of the cell, each with every tap checked at tt,
ss, ff and the crossings and the spread from 20 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spread of vhi, rms
     - Why it was not taken
   * - Q2 of 24 units, input pair W = 40 µm, L = 8 µm, loads W = 8 µm, L = 8 µm
     - 21.8 mV
     - Still beyond 20 mV rms. The taps kept within 16 mV at the corners.
   * - As above with the mirror at L = 8 µm and every resistor 1 µm wide
     - 10.6 mV
     - pg carries four times the gate area, its pole drops near the loop's crossover, and the
       cell oscillates after bias_en at every corner with 1.15 pF, and still with 3 pF.
   * - The mirror behind 36 kΩ of source degeneration, in pfet_01v8 and then in pfet_01v8_lvt
     - 1.6 mV, then 7.0 to 12 mV
     - The degeneration's 0.2 V leaves no headroom over vhi: vhi read up to 359 mV high at the
       corners with pfet_01v8, and 175 to 341 mV high at ss and at ff and 125 °C with lvt.

A fourth form was tried after the three on a scratch copy, and it is the next step. The bandgap
core hangs from the amplifier's own output by two equal resistors (Q1 of one unit, Q2 of 24 behind
R1), so the taps no longer depend on a mirror, and the amplifier's offset reaches vhi about seven
times over. With 2.5 µA in each core branch it spread vhi by 5.5 mV rms (30 samples), kept every
tap within 7.6 mV at tt, ss, ff and the crossings over 1.71 to 1.89 V, and held 48 to 61° of
margin, but settled to 5 mV only 0.8 to 1.6 µs after bias_en. Four times the current gave 5.1 mV
rms, 61 to 79° and 0.6 to 1.1 µs, before its resistors were trimmed for that current. The slowest
case is ss, −40 °C and 1.71 V, where the amplifier's PMOS pair runs short of headroom. The
search's first count comes 0.9 µs after bias_en at 62.5 MHz, so this form needs a faster start or
a longer bias wait in the sequencer before it can be drawn.
