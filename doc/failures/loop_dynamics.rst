Loop dynamics failures
======================

These are the problems met while evaluating the loop's bandwidth and margin from the model's
parameters, each with its cause and fix.

Bandwidth over 3 MHz at ff, 125 °C and 1.71 V
---------------------------------------------

Bench blocks at the crossing of ff with 125 °C and 1.71 V (signoff sim, 2026-12-21, schematic)
put the pump's step 0 at 31.2 µA, since the beta multiplier's current rises with heat. The ring is
fast there too, so the search takes band 4 for 1 GHz, and the pump table then gave step 1
(40.5 µA). The model read 3.17 MHz at 62.5 MHz against the 3.0 MHz limit. The fix is a table
that moves the heavy codes down a step (codes 0 to 6 take step 0, 7 to 13 step 1, 14 and 15
step 2), which gives 2.52 MHz there in the model, and the logic now holds it. The low end at ss
and −40 °C keeps less margin (0.82 MHz for the band that the search picks, and 0.56 MHz for band 1
at the window's bottom, which the search does not pick there), because band 2 serves 500 MHz there
and 810 MHz to 1 GHz at tt, and no step suits both (see the loop dynamics notes).
