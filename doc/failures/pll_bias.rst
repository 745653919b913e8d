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

The preset needs the window's ends from the vmid divider as well (vlo and vhi). The string of 19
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
