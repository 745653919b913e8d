Charge pump design failures
===========================

These are the problems met while sizing ``pll_cp``, with the cause and the
fix that went into the schematic.

DN current 3 % above UP
-----------------------

With L = 0.5 um mirrors, 0.35 um cascodes and a one-unit NMOS reference, the
DN current came out about 3 % above UP at tt. Two effects added up. A
one-finger reference mirrored into a six-finger branch does not give exactly
six times the current in these models (about 0.7 % for NMOS and 0.9 % for the
PMOS lvt device), and the reference NMOS sat at only 115 mV of Vds, where the
current still depends on the drain voltage. The mirrors now use L = 1 um, the
NMOS reference has three fingers like the PMOS reference, and its resistor
drop was raised from 150 mV to 250 mV. The UP/DN mismatch is now within
2 % over vctrl 0.45 to 1.25 V at every corner.

Replica amplifier tracking error
--------------------------------

The first replica amplifier (input pairs at L = 0.5 um, loads at L = 1 um)
left the dump node 17 mV above vctrl at 0.45 V and 12 mV below it at 1.25 V.
That is a finite-gain error (the gain was about 27). Since the dump offset is
dumped onto the switch node capacitance at every pulse, it showed up as
0.5 fC of net charge per cycle, or 25 ps of static phase error at 20 uA. The
input pairs went to L = 2 um and the loads to L = 2 um. The offset is now
about 6 mV at either end of the window and the net charge about 0.1 fC.

Leakage of disabled branches at ff, 125 C
-----------------------------------------

At ff, 1.71 V, 125 C with code 00 the UP current was 4 % high and the UP/DN
mismatch reached 8 %. The disabled 2-unit and 4-unit branches were switched
off only through their cascode gates, and the lvt cascodes still leaked about
1 uA at Vgs = 0. Disabled branches now have their source-device gates pulled
to the rail as well. The first version of that fix used lvt pass devices,
which then leaked from VDDA into the shared ``pgate`` and ``ibias`` nodes and
pulled every current 8 % low. The pass devices for the PMOS gates are now
standard-Vt ``pfet_01v8`` at L = 0.15 um, which still conduct at the 0.9 to
1.2 V those nodes sit at.
