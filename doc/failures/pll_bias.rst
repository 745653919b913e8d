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
