Crossings of the corners
========================

The sign-off corners pair slow devices with heat, low supply and high resistance and
capacitance (ss_125C_1v71), and fast devices with cold, high supply and low resistance and
capacitance (ff_n40C_1v89). The specification's ranges also allow the pairings in between, so
before the corners count as closed each block's shortest bench runs once at those crossings as
well. The runs are too long for CI and are started by hand::

    make crossings                   # four runs at a time
    make crossings CROSSING_JOBS=2   # on a shared machine

Each run keeps its logs in ``build/crossings/``: ``NAME.log`` is what signoff printed,
``NAME/`` holds the bench's decks and its own log, and ``NAME.time`` its CPU time. The target
ends with one table of the figures against their limits. A run that fails, or a figure that is
not printed, shows there as FAIL, and the target then exits non-zero.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Configuration
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
     - ``signoff/pll.toml``, ``--corner ss_125C_1v71 --at temp=-40 --at vdd=1.71``
   * - ff_hot
     - ff
     - 1.71 V
     - 125 °C
     - low
     - ``signoff/pll.toml``, ``--corner ff_n40C_1v89 --at temp=125 --at vdd=1.71``
   * - ss_low_rc
     - ss
     - 1.71 V
     - 125 °C
     - low
     - ``crossings/pll_crossings.toml``, corner ss_125C_1v71_low_rc
   * - ff_high_rc
     - ff
     - 1.89 V
     - −40 °C
     - high
     - ``crossings/pll_crossings.toml``, corner ff_n40C_1v89_high_rc

The passives need corners of their own, so ``crossings/pll_crossings.toml`` includes the
sign-off configuration and adds two corners and the bench ``temperature``. It is kept outside
``signoff/`` because CI runs every configuration there. The benches ``blocks``, ``drift`` and
``pfdcp`` run at each crossing, and ``temperature`` runs at tt, ss, ff, ff at 1.71 V and both passive
crossings. The mismatch samples of ``pfdcp`` are left to CI (``--samples 0``).

Results
-------

Every figure below is from the schematic, with ``pll_vco`` holding its off plates and
``pll_cp`` on standard-threshold NMOS. All but the column "ss_cold, longer counts" come from make
crossings, 2026-12-21. Rows are the specification's, the other bounds are the plan's aims.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - ss_cold
     - ss_cold, longer counts
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - Lowest band at 0.45 V (range_low)
     - ≤ 500 MHz
     - not measured
     - 127 MHz
     - 352 MHz
     - 273 MHz
     - 169 MHz
   * - Highest band at 1.25 V (range_high)
     - ≥ 1000 MHz
     - not measured
     - 1062 MHz
     - 2075 MHz
     - 1600 MHz
     - 1622 MHz
   * - Least overlap of adjacent bands (band_overlap)
     - ≥ 8 %
     - not measured
     - 35.4 %
     - 20.0 %
     - 22.7 %
     - 24.6 %
   * - Divider count at the oscillator's top
     - 16
     - not measured
     - 16
     - 16
     - 16
     - 16
   * - Divider headroom over that top
     - > 0
     - not measured
     - 65 %
     - 65 %
     - 55 %
     - 80 %
   * - Ring floor, heaviest band at 0 V
     - > 0
     - not measured
     - 127 MHz
     - 341 MHz
     - 266 MHz
     - 169 MHz
   * - Worst drift after a band change, 50 ns to 2 µs
     - ≤ 300 ppm
     - not measured
     - 1264 ppm (missed)
     - 14 ppm
     - 52 ppm
     - 90 ppm
   * - Pump dump node against vctrl
     - ≤ 10 mV
     - not measured
     - 6.4 mV
     - 7.2 mV
     - 7.6 mV
     - 4.4 mV
   * - Monitor margin at 62.5 MHz, early / late
     - ≥ 150 ps
     - not measured
     - 299 / 303 ps
     - 395 / 353 ps
     - 397 / 352 ps
     - 398 / 355 ps
   * - Monitor margin at 31.25 MHz, early / late
     - ≥ 150 ps
     - not measured
     - 799 / 699 ps
     - 901 / 804 ps
     - 901 / 797 ps
     - 898 / 804 ps
   * - Static phase error (static_phase_error)
     - ≤ 150 ps
     - 9.7 ps
     -
     - 28.5 ps
     - 24.5 ps
     - 16.4 ps
   * - CPU of the blocks run
     -
     - 85 s (stopped)
     - 1104 s
     - 1485 s
     - 1313 s
     - 1824 s

Each pfdcp run took 32 to 41 s of CPU. At ff_hot, ss_low_rc and ff_high_rc every block works and
meets every row and aim.

The bench ``blocks`` first stopped at ss_cold in its sweep of the heavy bands, which counted 15 ns
a point: code 15 there runs at 127 MHz at 0.45 V (7.9 ns a cycle), so a window could hold two
rising edges, and the bench fails rather than guess. The column "ss_cold, longer counts" comes
from a copy of the bench run by hand on the same day with 30 ns a point. The sweeps now count for
the bands' own speed, and the monitor's sweeps start one step further in, so the bench runs at
ss_cold. Run there alone afterwards (``signoff sim signoff/pll.toml blocks --corner ss_125C_1v71
--at temp=-40 --at vdd=1.71``, 2026-12-21, schematic, 286 s of CPU), it gave the same oscillator
figures as the longer counts (127.2 and 1060.2 MHz, overlap 35.5 %, divider by 16 up to
2097 MHz, 67 % over the top), a dump offset of 6.4 mV, and monitor margins late / early of
302 / 299 ps at 62.5 MHz and 700 / 798 ps at 31.25 MHz.

Two results at ss_cold need attention. The highest band reaches 1060 MHz, which meets
range_high by only 6 % and falls short of the 1.15 GHz that the plan asks of the schematic at ss
to leave room for the layout, so ss cold and not ss hot is the oscillator's slowest case. The
drift after a band change read 1264 ppm at code 0 and 0.45 V (704 ppm at 1.25 V, 289 ppm at
code 8) in the hand run, against the 300 ppm aim that every other crossing meets. Those traces
ran with the first drift rule of 40 ps steps and half a step to a cycle, which can beat against
the cycle. The bench ``drift``, whose steps avoid that, was then run at ss_cold for the 0.45 V end
(``--at window_end=0.45``, 2026-12-21, schematic, 391 s of CPU) and read 1285 ppm for code 0,
293 ppm for code 8, 55 ppm for code 7 and 6 ppm for code 15. The slow settling in the cold is
therefore real, and its cause (the hold resistors, the follower or the plates' junctions in the
cold) is not found yet. Its run of the 1.25 V end stopped, because code 0's cycle there held
20.50 steps, which the bench refuses as a beat. The bench ``drift`` now belongs to
``make crossings`` as well.

Temperature case
----------------

A band chosen by the search at one temperature extreme must still reach its target inside the
control window (0.45 to 1.25 V) at the other. The bench ``temperature`` measures every band at
0.45, 0.85 and 1.25 V at −40 °C and at 125 °C, and picks the band for 500 and 1000 MHz as the
logic will: the code whose frequency at 0.85 V is nearest the target, with the preset moved to
the window's end on the target's side when that misses by more than one count in 32. The chosen
band is then swept from 0 V to the supply at the other temperature. Both temperatures run in one
bench run, each deck with its own ``.temp`` in place of the header's (a later ``.temp`` overrides
an earlier one in ngspice, while ``.option temp`` does not), and the bench checks that ngspice
reports the intended temperature for every deck.

Every band reached its target at the temperature it was chosen at, so the search never fails
there. At the other temperature most of them miss:

.. list-table:: Temperature case, schematic (make crossings, 2026-12-21). The first figure is the control voltage that the band needs at the other temperature, the second how far the band stays from its target at the nearer end of the window.
   :header-rows: 1

   * - Corner
     - 500 MHz, chosen cold, run hot
     - 500 MHz, chosen hot, run cold
     - 1000 MHz, chosen cold, run hot
     - 1000 MHz, chosen hot, run cold
     - Cases outside the window
   * - tt_027C_1v80
     - below 0 V, 10.3 % fast
     - 1.30 V, 3.0 % slow
     - below 0 V, 12.0 % fast
     - 1.45 V, 10.2 % slow
     - 4
   * - ss_125C_1v71
     - below 0 V, 38.2 % fast
     - 1.49 V, 13.2 % slow
     - below 0 V, 4.7 % fast
     - 1.52 V, 13.7 % slow
     - 4
   * - ff_n40C_1v89
     - below 0 V, 8.1 % fast
     - 1.30 V, 3.1 % slow
     - below 0 V, 7.9 % fast
     - 1.23 V, inside
     - 3
   * - ff at 1.71 V
     - 0.07 V (floor), 2.8 % fast
     - 1.28 V, 1.9 % slow
     - below 0 V, 8.0 % fast
     - 1.25 V, inside
     - 3
   * - ss_125C_1v71_low_rc
     - below 0 V, 14.6 % fast
     - 1.24 V, inside
     - below 0 V, 13.9 % fast
     - 1.32 V, 3.8 % slow
     - 3
   * - ff_n40C_1v89_high_rc
     - below 0 V, 23.7 % fast
     - 1.41 V, 9.4 % slow
     - below 0 V, 18.6 % fast
     - 1.45 V, 10.9 % slow
     - 4

Each run took 721 to 795 s of CPU. The cause is plain in the band table: at the same code and
control voltage the oscillator runs much faster hot than cold. At 0.85 V code 0 gains 37 % from
−40 to 125 °C at tt, 56 % at ss and 26 % at ff, and code 15 gains 43, 52 and 34 %. A band's
frequency at either end of the window lies only 17 to 35 % from its frequency at 0.85 V, and the
chosen band can sit up to half a band step from the target, so the drift would have to stay under
roughly 10 % for every case to pass.

To split the drift we ran the oscillator and its bias in scratch decks at ss and 1.71 V with
vctrl at 0.85 V (schematic, 2026-12-21), once as drawn and once with the floor mirror and the
V-to-I taken out and a fixed current drawn from the starving diode instead. With the hot value
(107 µA) the fixed-current ring ran within 0.05 % of the whole oscillator hot, so the bias acts on
the ring through that current alone. The table uses the cold value (76 µA) at both temperatures.

.. list-table:: Speed-up from −40 to 125 °C at ss, 1.71 V and 0.85 V (scratch decks, schematic)
   :header-rows: 1

   * - Quantity
     - Code 0
     - Code 15
   * - Oscillator with its own bias
     - +67 %
     - +63 %
   * - Ring with a fixed current
     - +38 %
     - +27 %
   * - Ring current (floor plus V-to-I)
     - +40 %
     - +40 %

Both parts add up. The ring current rises 40 % because the beta multiplier's output rises 60 %
(8.2 to 13.0 µA), which the floor mirror passes on (52 to 74 µA), and the V-to-I's share rises
39 % as its threshold falls by 130 mV (0.73 to 0.60 V). The ring itself runs 27 to 38 % faster
hot at the same current, which the oscillator's failure notes put down to its minimum-length
standard-threshold inverters, working with little overdrive at 1.71 V. The band plates are not the cause. Code 15 switches every plate
on and drifts as much as code 0, and holding the off plates changed the drift at ss little
(the same bench on the cell with floating plates, run by hand earlier that day, gave 42 % for
code 0 and 48 % for code 15).

Widening the bands would not fix this, because a band would have to reach about 55 % either side
of its mid-window frequency, two to three times what the bands reach now, and the oscillator's gain
would rise in proportion. The drift itself has to come down, in two steps:

* The ring current should fall with temperature rather than rise. The ring's frequency goes with
  the 0.55th (code 0) to 0.73rd (code 15) power of its current, so a current 28 to 45 % lower hot
  than cold cancels the ring's own 27 to 38 %. The floor then needs a reference with a
  falling characteristic in place of the beta multiplier, and the V-to-I needs to lose its
  threshold, for example with an amplifier that forces vctrl across its resistor.
* The ring's own part shrinks with low-threshold inverters. The trial recorded in the
  oscillator's failure notes cut code 0's drift to 2 %, but it lost the top band at ss and still
  left code 15 at 16 %.

A logic-side alternative is to rerun the band search whenever vctrl reaches a window end, at the
cost of a relock each time. None of these is built yet.
