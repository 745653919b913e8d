Oscillator design failures
==========================

These are the problems met while sizing ``pll_vco`` on the schematic, each with its cause and
the change that fixed it where there is one.

Weak PMOS at twice the minimum length
-------------------------------------

The first ring used pfet_01v8 at L = 0.3 um for the starving devices and their diode. The bias
diode then sat 1.32 V below VDDA and the ring ran slowly. At this length pfet_01v8 carries only
about 2 uA/um at Vsg = 1.0 V, against 30 uA/um at L = 0.15 um. The starving PMOS, the bias
diodes and the ibias mirror now use pfet_01v8_lvt at L = 0.35 um (its minimum), which gives
42 uA/um at the same Vsg.

Ring too slow with long inverters
---------------------------------

With 2x minimum length in the inverters (pfet_01v8_lvt L = 0.35 um, nfet_01v8 L = 0.3 um) the
lightest band stopped at 1.14 GHz at ss and 1.25 V, below the 1.15 GHz target before any
margin. The PMOS gate area was the largest part of the fixed load. The inverter devices now use
L = 0.15 um, which raised the same point to 2.07 GHz before rescaling. Only the starving devices
keep the long length, since they set the current and so most of the flicker. A later check with
the NMOS inverter alone at L = 0.3 um dropped the ss top from 1.44 to 1.10 GHz, so it stays at
0.15 um as well.

Gain squeezed into the top of the window
----------------------------------------

The first V-to-I device (W = 20 um, L = 1 um) conducted only above about 0.6 V, so the whole
tuning happened in the upper part of the control window. Reaching 35 % span that way took a 4:1
current range and gave 0.96 f per volt at 0.85 V. The device is now W = 60 um, L = 0.5 um,
which conducts from about 0.45 V, and the floor current from ibias was raised to 120 uA. The
gain at the lock points is now 0.5 to 0.6 f per volt.

Model bins that fail or misbehave
---------------------------------

Some kit sizes abort ngspice with a fatal parameter check at one corner only, for example
pfet_01v8 W = 4 um nf = 2 L = 2 um (negative Vsat), nfet_01v8 W = 6 um nf = 3 L = 2 um
(negative Pclm) and nfet_01v8 W = 4 um nf = 4 L = 0.15 um at ss. A neighbouring size,
W = 4.8 um nf = 4, passes every check, but as the weight-4 band switch it behaved at ss as if
it barely conducted. The band step from code 3 to code 4 fell to 9 % while its neighbours were
16 and 19 %. The band switches now use a 1.3 um unit, with the weight-4 switch as a single
5.2 um finger, and the ss step is back to 14 %. Every distinct device size is checked at all
five corners before a sweep.

Bench artefacts
---------------

The first frequency step after vco_en rises reads high, because the ring takes about 15 ns to
settle after start-up. The staircase therefore starts 20 ns after the enable. One band code
stopped with a "timestep too small" error at a corner of the vctrl staircase with trap
integration. That code is rerun with a finer maximum step.

Temperature drift at ss (open)
------------------------------

At the ss process and 1.71 V the ring runs about 31 % faster at 125 C than at -40 C for the same
code and control voltage (code 0 at 0.85 V: 1223 MHz hot, 936 MHz cold). The bias currents
differ by only about 6 % between the two, so the drift comes from the ring itself. The minimum
length pfet_01v8 inverters work with little overdrive at 1.71 V, and their threshold rises in
the cold. A band chosen cold at 0.85 V cannot come down far enough once the die is hot: the
band's floor is still 8 to 9 % above the target. A band chosen hot needs about 1.31 V in the
cold, 2 to 3 % beyond the window. At ff the two temperatures agree within 6 % and every case
stays inside the window.

A trial with pfet_01v8_lvt inverters (L = 0.35 um) cut the drift at code 0 to 2 %, but the
lightest band then reached only 1.03 GHz at ss, short of the 1.15 GHz target. With narrower lvt
inverters (24 um) and 40 % more starving current the lightest band reached 1.46 GHz at ss and
stayed within 1 % between the two temperatures. Code 15 still drifted by 16 %, though, and the
span of code 0 at ss fell to 30 %. This is not fixed yet.

Floating bottom plates of the bands that are off (open)
-------------------------------------------------------

A band switch that is off leaves its MIM's bottom plate floating, held only by the switch's
junction and leakage. In the loop's dry runs the ring's frequency at a fixed vctrl kept rising
for microseconds, and the loop then settled 3 to 9 mV below the voltage that a dry run had read
(tt and ss, 62.5 MHz). With the bias and ring alone and vctrl from a source, the ring ran 0.28 %
faster after 0.5 µs than after 0.1 µs at ss (0.1 % at tt), while a floating plate moved from
1.17 V to 0.15 V over 1.8 µs. At ff and 31.25 MHz two dry runs whose presets differed by 3 mV
ran at 499 MHz and 395 MHz, so the plates' state from the operating point can move the ring by
a fifth there. Setting the plates to 0.15 V at the start did not stop the drift, because the
plates then shift with the ring nodes' mean when the ring starts. A long pull-down on each
plate (W = 0.42 um, L = 8 um) made the ring 11 % to 15 % slower, since the plates are then pumped
by the swing against the pull-down, and was not kept. One recorded attempt; the plates need a
defined DC level that does not load the ring, for example a pull to a mid-level reference
through a high resistance.
