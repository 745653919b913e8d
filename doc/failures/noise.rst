Noise estimate failures
=======================

These are the problems met while building the jitter estimate at 1 GHz (bench ``noise``), with
the cause and, where there is one yet, the fix.

Jitter four times the limit from the oscillator's bias current
--------------------------------------------------------------

This is not fixed. The first run of bench noise at tt on the drawn oscillator (band 1, vctrl
0.832 V, loop bandwidth 1.88 MHz, ``make noise``, 2026-12-22) estimates 61.5 ps against the
15 ps limit. The ring's own devices give 8.8 ps, the pump 0.8 ps and R1 1.4 ps. The rest comes
from the current that starves the ring, 52.7 ps from the bias block and 30.6 ps from the
oscillator's own V-to-I and mirrors.

The ring's frequency follows its starving current closely. A microampere into the PMOS starving
gate moves it by 5.4 MHz, so the frequency goes about as the current to the power 0.8. The floor
current from the bias block carries the beta multiplier's white noise, about 4.7 pA/√Hz on its
10 µA, and the 9.6:1 mirror into the starving gate passes it unfiltered. As a frequency noise it
puts the free-running oscillator at −73.8 dBc/Hz at 1 MHz, 18 dB above the ring's own devices
(−91.5 dBc/Hz), and the loop leaves it in from about 200 kHz to 3 MHz. XM3, the beta multiplier's
diode, gives 37 ps of it. On the oscillator's side the flicker of the NMOS gate's diode (MND,
L = 0.3 µm) gives 26 ps.

Bias block and bias path together must come down from 61 ps to about 12 ps, which is 14 dB less
noise power near the loop's bandwidth. We see two steps, neither taken here because the
oscillator is shared with other work.

1. A low-pass on the floor current's mirror gate (between MPB and MPM), with its corner well below
   200 kHz. It sits outside the V-to-I path, so the loop's control path does not see it. A corner
   that low settles in tens of microseconds, and the lock time allows 1 µs for the bias, so a
   switch must short its resistor while the bias starts.
2. A larger MND and NMOS starving devices, or both at a longer length since they must match, and
   larger MNMD, MNM and MPD, whose flicker follows.

Noise run of the bias path with the ring free
---------------------------------------------

The deck that reads the bias path's noise first let the ring's nodes find their own operating
point. ngspice found it with gmin stepping for ``op``, but the operating point that ``noise``
repeats then failed with too many iterations. The ring's nodes are now held at mid-supply in that
deck, which the starving gates' bias does not see.
