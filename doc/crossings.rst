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

Every figure below is from the drawn oscillator's extracted netlist before its quiet bias path,
with the other blocks' schematics (make crossings, 2026-12-21), except where a paragraph names the
current oscillator. Rows are the specification's, the other bounds are the
plan's aims. The column ff_high_rc is from bench blocks run there again after the lock detector
began to hold mon_en for 128 cycles after lock (``signoff sim crossings/pll_crossings.toml blocks
--corner ff_n40C_1v89_high_rc``, the same day); make crossings' own run there, before that
change, raised one monitor flag in the model's quiet run at 62.5 MHz (see below).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - Lowest band at 0.45 V (range_low)
     - ≤ 500 MHz
     - not measured
     - 350 MHz
     - 263 MHz
     - 171 MHz
   * - Highest band at 1.25 V (range_high)
     - ≥ 1000 MHz
     - 879 MHz (missed, bench blocks with the bias block)
     - 1776 MHz
     - 1339 MHz
     - 1399 MHz
   * - Least overlap of adjacent bands (band_overlap)
     - ≥ 8 %
     - not measured
     - 20.1 %
     - 24.5 %
     - 24.3 %
   * - Divider count at the oscillator's top
     - 16
     - not measured
     - 16
     - 16
     - 16
   * - Divider headroom over that top
     - > 0
     - not measured
     - 94 %
     - 94 %
     - 110 %
   * - Ring floor, heaviest band at 0 V
     - > 0
     - not measured
     - 340 MHz
     - 257 MHz
     - 171 MHz
   * - Worst drift after a band change, 50 ns to 2 µs, 0.45 / 1.25 V
     - ≤ 300 ppm
     - 3284 / 1514 ppm (missed)
     - 14 / 4 ppm
     - 20 / 8 ppm
     - 127 / 52 ppm
   * - Pump dump node against vctrl
     - ≤ 10 mV
     - not measured
     - 7.2 mV
     - 7.6 mV
     - 4.4 mV
   * - Monitor margin at 62.5 MHz, late / early
     - ≥ 150 ps
     - not measured
     - 353 / 395 ps
     - 352 / 397 ps
     - 355 / 398 ps
   * - Monitor margin at 31.25 MHz, late / early
     - ≥ 150 ps
     - not measured
     - 803 / 897 ps
     - 799 / 904 ps
     - 803 / 899 ps
   * - Monitor flags in 200 µs of lock, model (monitor_quiet_model)
     - 0
     - not measured
     - 0
     - 0
     - 0
   * - Static phase error (static_phase_error)
     - ≤ 150 ps
     - 9.7 ps
     - 27.6 ps
     - 23.8 ps
     - 16.2 ps

Bench blocks took 333 to 414 CPU s a run, bench drift 294 to 552 s an end of the window and
bench pfdcp 39 to 54 s. The summary table that make crossings printed for this run could not read
the drift runs, which then held both ends of the window in one run, so the figures above were
read from the runs' own logs. make crossings now runs each end of the window on its own. At
ff_hot and ss_low_rc every block worked and met every row and aim on that oscillator, and they
were not run again on the current one. At ff_high_rc every block worked on that oscillator, but
the current oscillator fails there, as the last paragraph of these results tells, and the
crossing is listed as open.

At ss_cold the drawn oscillator is too slow. Its highest band reaches 879.2 MHz at 1.25 V in bench
blocks with the bias block, and 984.1 MHz in bench osc of ``signoff/vco.toml`` with its ibias at
10 µA (both ``signoff sim`` with ``--at temp=-40 --at vdd=1.71``, 2026-12-22, extracted), against
1060 MHz on the schematic with the floorplan's wire estimate, so no band reaches 1 GHz there. The
model's search in bench blocks then finds no band for 1 GHz at 62.5 MHz and the bench stops with
"no lock within 100 µs", which is the logic raising cal_fail as it should. Shortening RV to 9
squares met the range there (1120.3 MHz) but raised the loop's bandwidth at ff_hot over its
limit, so it was taken back (the oscillator's failure notes give both attempts). The drift after
a band change also reads 3284 ppm for code 0 at 0.45 V and 1514 ppm at 1.25 V at ss_cold, with
code 8 at 685 and 365 ppm, against 4 to 127 ppm at the corners and the other crossings. Its cause is still not found.
The plates' hold switches carry about 4 µA at 50 mV there (a scratch operating point at ss,
−40 °C), so they do not starve the plates. Both ss_cold results are listed as open.

At ff_high_rc the first run raised one monitor flag at 62.5 MHz in the model's 200 µs of lock.
Its search recounts with the preset at the window's top, C1 charges about 0.1 V past its final
value, and with this crossing's high R and C the loop's slowest pole has a time constant near
0.9 µs. The counting lock detector raised lock with the phase still about 1 ns off, the monitor
started on the same cycle, and the reference edge then crept back through the edge of the
monitor's window, where the jitter flipped the sample twice. The lock detector now raises mon_en
128 reference cycles after lock, and the run after that change gives no flag and no hit.

On the current oscillator, with its quiet bias path, ff_high_rc fails. Bench blocks there stops
before its model runs, with "model parameters: band 0 does not rise with vctrl"
(``signoff sim crossings/pll_crossings.toml blocks --corner ff_n40C_1v89_high_rc``, 2026-12-23,
extracted). Its band table reads:

.. list-table::
   :header-rows: 1

   * - Code
     - 0.45 V
     - 0.85 V
     - 1.25 V
   * - 0
     - 1581 MHz
     - 1535 MHz
     - 1787 MHz
   * - 1
     - 1489 MHz
     - 1503 MHz
     - 1389 MHz
   * - 2
     - 717 MHz
     - 697 MHz
     - 1148 MHz

Codes 0 to 2 fall with vctrl over part of the control window, codes 1 and 2 no longer overlap
(row band_overlap), and 1 GHz lies in code 2 alone. The loop does not lock at 1 GHz there in any
valid run. The cause is the ring's small-swing mode at ff, and the oscillator's failure notes give
it with the runs that showed it.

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

.. list-table:: Temperature case, drawn oscillator extracted (make crossings, 2026-12-21). The first figure is the control voltage that the band needs at the other temperature, the second how far the band stays from its target at the nearer end of the window.
   :header-rows: 1

   * - Corner
     - 500 MHz, chosen cold, run hot
     - 500 MHz, chosen hot, run cold
     - 1000 MHz, chosen cold, run hot
     - 1000 MHz, chosen hot, run cold
     - Cases outside the window
   * - tt_027C_1v80
     - below 0 V, 14.8 % fast
     - 1.41 V, 8.7 % slow
     - below 0 V, 15.9 % fast
     - 1.42 V, 8.7 % slow
     - 4
   * - ss_125C_1v71
     - below 0 V, 43.9 % fast
     - 1.49 V, 13.4 % slow
     - no band cold (cal_fail), 0.78 V hot
     - 1.48 V, 11.8 % slow
     - 3, and one cal_fail
   * - ff_n40C_1v89
     - below 0 V, 12.8 % fast
     - 1.25 V, inside
     - below 0 V, 12.4 % fast
     - 1.37 V, 6.0 % slow
     - 4
   * - ff at 1.71 V
     - below 0 V, 5.9 % fast
     - 1.24 V, inside
     - below 0 V, 12.5 % fast
     - 1.41 V, 7.9 % slow
     - 3
   * - ss_125C_1v71_low_rc
     - below 0 V, 14.5 % fast
     - 1.28 V, 1.9 % slow
     - 0.58 V, inside
     - 1.36 V, 6.0 % slow
     - 3
   * - ff_n40C_1v89_high_rc
     - below 0 V, 17.5 % fast
     - 1.47 V, 12.0 % slow
     - below 0 V, 30.2 % fast
     - 1.33 V, 4.2 % slow
     - 4

The schematic with the floorplan's wire estimate gave 4, 4, 3, 3, 3 and 4 cases outside the
window at the same corners (make crossings, earlier the same day), so the drawing moved single
cases but not the picture. Each run took 720 to 932 s of CPU.

The cause is plain in the band table: at the same code and control voltage the oscillator runs
much faster hot than cold. On the drawn oscillator at 0.85 V code 0 gains 39 % from −40 to
125 °C at tt, 58 % at ss and 26 % at ff, and code 15 gains 44, 55 and 33 %. A band's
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
