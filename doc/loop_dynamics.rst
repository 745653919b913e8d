Loop dynamics
=============

The loop is a type-2, third-order charge-pump loop. The pump drives R1 in series with C1, with C2
across both, and the detector samples the phase once a reference period, which we count as half a
period of delay. With Icp the pump current, Kvco the slope of the band's tuning curve in Hz/V and
N = 16, the open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco}}{N s} Z(s) e^{-s/(2 f_{ref})}, \qquad
   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2)(1 + s R_1 C_1 C_2 / (C_1 + C_2))}

Icp/(2π) is the detector and pump gain in A/rad and 2π Kvco/s the oscillator's in rad/V, so the 2π
cancels. The phase margin is 180° plus the phase of G where its magnitude is 1, and the bandwidth
is the −3 dB point of the closed loop G/(1 + G). ``model/loop.py`` computes both, and gives G and
G/(1 + G) at any list of frequencies for the noise budget.

Where the loop is evaluated
---------------------------

Bench blocks measures the parameters at its corner and writes them to the model's parameter
file. The model then runs the real logic's search at every reference, and ``model/loop.py`` takes
the band, pump step and control voltage that the search reached at each reference end (31.25 and
62.5 MHz). Icp is the mean of the step's up and down currents.

Kvco is read from the ring itself at that point. After the model's runs, bench blocks runs the
band once more with vctrl 50 mV below and 50 mV above the lock voltage, on the same deck and bias
as the tuning curves, and takes Kvco = (f+ − f−)/(0.1 V). Both ends share one transient, which
took 6 CPU seconds at tt. The parabola through the band's three tuning points (0.45, 0.85 and
1.25 V) is not used for the gain, because the curve has a knee where the V-to-I turns on, a little
above 0.45 V, and the parabola spreads that knee over the whole window. It reads about 15 % low at
the lock points. Bench blocks still prints the parabola's slope beside the measured
one (``kvco_parabola_mhz_per_v_31`` and ``_62`` against ``kvco_mhz_per_v_31`` and ``_62``), so
the two can be compared at every corner.

.. list-table:: Kvco at lock, tt (signoff sim signoff/pll.toml blocks --corner tt_027C_1v80 --schematic, 2026-12-22, schematic netlist of the resized oscillator with cp_en)
   :header-rows: 1

   * - Reference
     - Band, step, vctrl
     - Kvco, ring
     - Kvco, parabola
     - Bandwidth
     - Margin
   * - 31.25 MHz
     - 10, 1, 0.815 V
     - 315 MHz/V
     - 266 MHz/V
     - 1.45 MHz
     - 60.1°
   * - 62.5 MHz
     - 4, 0, 0.676 V
     - 495 MHz/V
     - 419 MHz/V
     - 1.64 MHz
     - 61.7°

The ring's slope does not depend much on the spread. In the ring sweep run by hand on the same
netlist, band 4 at 0.676 V gives 499, 498 and 487 MHz/V over ±25, ±50 and ±100 mV, and band 10 at
0.815 V gives 315, 315 and 313 MHz/V. Note that the lock voltage is the model's, whose curve is
linear between the tuning points. In that sweep band 4 runs at 978 MHz at 0.676 V, not 1 GHz, so
the transistors lock it about 40 mV higher, where the slope is about 5 % steeper.

The filter's values are fitted to the impedance that vctrl sees in an .ac run, which holds the
filter, the oscillator's input device and the wire. C2 therefore reads about 0.1 pF above the drawn
4 pF. The corners' res and cap move R1 and C1 together, so the zero moves by nearly 2:1.

.. list-table:: Loop parameters (signoff sim signoff/pll.toml blocks at each corner, 2026-12-21, schematic)
   :header-rows: 1

   * - Corner
     - R1
     - C1
     - C2
     - Zero
     - C2's pole
     - Pump steps 0 to 3
   * - tt_027C_1v80
     - 11.03 kΩ
     - 80.0 pF
     - 4.09 pF
     - 180 kHz
     - 3.71 MHz
     - 20.0, 26.6, 33.3, 40.0 µA
   * - ss_125C_1v71
     - 13.19 kΩ
     - 89.7 pF
     - 4.58 pF
     - 134 kHz
     - 2.77 MHz
     - 21.3, 28.4, 35.5, 42.6 µA
   * - ff_n40C_1v89
     - 9.22 kΩ
     - 70.7 pF
     - 3.63 pF
     - 244 kHz
     - 4.99 MHz
     - 19.8, 26.4, 33.0, 39.6 µA

Results
-------

The table gives the rows' figures with the first pump table of the logic (codes 0 to 3
take step 0, 4 to 7 step 1, 8 to 11 step 2 and 12 to 15 step 3). The limits are 0.6 to 3.0 MHz
and at least 50°, and every point meets them with margin.

In the following table Kvco is still the parabola's slope, as those runs read it.

.. list-table:: Model, from signoff sim signoff/pll.toml blocks at each corner, 2026-12-21 (schematic parameters)
   :header-rows: 1

   * - Corner
     - Reference
     - Band, step, vctrl
     - Kvco
     - Icp
     - Crossover
     - Bandwidth
     - Margin
   * - tt_027C_1v80
     - 31.25 MHz
     - 8, 2, 0.893 V
     - 284 MHz/V
     - 33.3 µA
     - 0.97 MHz
     - 1.65 MHz
     - 59.2°
   * - tt_027C_1v80
     - 62.5 MHz
     - 2, 0, 0.880 V
     - 513 MHz/V
     - 20.0 µA
     - 1.04 MHz
     - 1.70 MHz
     - 61.5°
   * - ss_125C_1v71
     - 31.25 MHz
     - 6, 1, 0.879 V
     - 256 MHz/V
     - 28.4 µA
     - 0.88 MHz
     - 1.51 MHz
     - 58.7°
   * - ss_125C_1v71
     - 62.5 MHz
     - 1, 0, 0.802 V
     - 458 MHz/V
     - 21.3 µA
     - 1.14 MHz
     - 1.92 MHz
     - 57.7°
   * - ff_n40C_1v89
     - 31.25 MHz
     - 10, 2, 0.857 V
     - 323 MHz/V
     - 33.0 µA
     - 0.94 MHz
     - 1.55 MHz
     - 59.4°
   * - ff_n40C_1v89
     - 62.5 MHz
     - 3, 0, 0.856 V
     - 590 MHz/V
     - 19.8 µA
     - 1.03 MHz
     - 1.61 MHz
     - 62.1°

The oscillator's gain at lock is about 0.5·f per volt, above the 0.4·f of the first cut, so the
bandwidth sits near 1.6 MHz rather than 1.3 MHz. The sampling delay costs 3° at 62.5 MHz and
about 6° at 31.25 MHz.

Pump table
----------

The step is chosen from the band code, because the gain follows the frequency. The code that
reaches a given frequency moves with the corner (1 GHz is band 1 at ss, 2 at tt and 3 at ff), so
we judged each table at 65 references from 31.25 to 62.5 MHz at each corner. At each reference we
took the band that the search picks (the one nearest the target at 0.85 V that reaches it) and,
to cover a search that ends one band off, every band that reaches the target inside the control
window. We also ran bench blocks at two crossings, ss at −40 °C and ff at 125 °C with 1.71 V,
because the beta multiplier's current falls with cold and rises with heat. There the pump's step 0
reads 13.6 µA and 31.2 µA against 20.0 µA at tt, the −32 % and +56 % of the bias's spread.

The current that would put each band at 1.34 MHz, the geometric centre of the row, is 15.5 to
26 µA over the three corners. It is lowest for the light bands near 1 GHz and rises to about 25 µA
for the bands near 500 MHz. Steps 2 and 3 (33 and 40 µA) are above every band's need, so the
table of today runs the heavy half of the bank fast. At ff and 125 °C, where the ring is fast and
the pump strong, it takes band 4 at step 1 (40.5 µA) for 1 GHz and reaches 3.17 MHz, over the
row's limit.

.. list-table:: Bandwidth and least margin over 500 to 1000 MHz, model on the parameter files of bench blocks (signoff sim, 2026-12-21, schematic)
   :header-rows: 1

   * - Table, step of codes 0 to 15
     - tt, ss, ff, band picked
     - tt, ss, ff, every band
     - Crossings, band picked
     - Crossings, every band
   * - 0000 1111 2222 3333 (today)
     - 1.29 to 2.18 MHz, 56.9°
     - 0.87 to 2.56 MHz, 56.3°
     - 0.82 to 3.17 MHz, 54.8°
     - 0.56 to 3.17 MHz, 54.7°
   * - 0000 0001 1111 1122 (proposed)
     - 1.04 to 1.93 MHz, 57.7°
     - 0.76 to 2.18 MHz, 55.7°
     - 0.82 to 2.52 MHz, 58.2°
     - 0.56 to 2.61 MHz, 57.8°

The logic holds the second table: codes 0 to 6 take step 0, codes 7 to 13 step 1 and codes 14 and 15
step 2. It was the best of every table whose step rises with the code, judged by how far the
worst point of the first three columns stays from 0.6 MHz, 3.0 MHz and 50°. It meets both rows
with margin at the three corners, and for the band that the search picks at both crossings.

The low end at ss and −40 °C is not the table's to fix. There 500 MHz is reached by band 2, which
serves 810 MHz to 1 GHz at tt and needs step 0 there. At 13.6 µA step 0 gives 0.82 MHz for the
picked band and 0.56 MHz for band 1 locked at the bottom of the window (0.46 V, 508 MHz). A code
cannot tell the two cases apart, and neither could eight steps. Four steps are enough for the
corners, where the currents needed span only 1.6:1. What the crossings need is a pump current that
follows the ring's gain over temperature, or less spread in the bias itself.

With the proposed table the rows hold over a common scale of every pump current from 0.56 to 1.55
at the three corners (band picked), and from 0.75 to 1.35 for every band. Below that range the
bandwidth falls under 0.6 MHz, and above it the margin falls under 50°.

On the drawn oscillator
-----------------------

The tables above were made on the schematic with the floorplan's wire estimate. The drawn
oscillator is slower at the top of its range, so each frequency is reached by a band about two
codes lighter, whose gain in Hz/V is 2 to 19 % lower. ``model/pump_table.py`` judges the logic's
table at the 65 references on the parameter files of bench blocks, and on the extracted
oscillator the table still holds everywhere it can lock. Note that it takes both the lock voltage
and Kvco from the parabola, because the parameter file holds only the three tuning points, so its
gains read about 15 % low like the parabola's at bench blocks' two lock points.

.. list-table:: The logic's pump table over 31.25 to 62.5 MHz, model (python3 -m model.pump_table on the parameter files of make tuning and make crossings, 2026-12-21, extracted oscillator before its quiet bias path; on the current oscillator ff_n40C_1v89_high_rc fails, as the crossings' notes tell)
   :header-rows: 1

   * - Parameter file
     - Band picked
     - Every band that reaches the target
   * - tt_027C_1v80
     - 0.95 to 1.58 MHz, 60.7°
     - 0.80 to 1.70 MHz, 59.9°
   * - ss_125C_1v71
     - 1.08 to 1.72 MHz, 59.1°
     - 1.05 to 1.78 MHz, 58.8°
   * - ff_n40C_1v89
     - 1.04 to 1.54 MHz, 59.0°
     - 0.72 to 1.99 MHz, 54.8°
   * - ff, 125 °C, 1.71 V
     - 1.64 to 2.30 MHz, 58.9°
     - 1.61 to 2.37 MHz, 58.3°
   * - ss_125C_1v71_low_rc
     - 1.60 to 2.36 MHz, 58.3°
     - 1.51 to 2.36 MHz, 58.2°
   * - ff_n40C_1v89_high_rc
     - 0.80 to 1.53 MHz, 61.0°
     - 0.61 to 1.58 MHz, 60.2°

At ss, −40 °C and 1.71 V no band reaches the top of the range, so the table is not judged there
(the crossings' notes). The lowest figure, 0.61 MHz for a band one off the search's pick at
ff_high_rc, is the one that sits close to the row's 0.6 MHz. RV cut to 9 squares, tried for the
cold crossing, raised the gain enough to take ff at 125 °C to 3.17 and 3.33 MHz, which no table
could take back, since the lightest bands already use the lowest step.

Floor filter in bench loop
--------------------------

The oscillator's floor current is set by MNM, whose gate (nmf) sits behind XRF (7.4 MΩ) and about
6 pF, so nmf keeps its charge for about 45 µs. The bypass MBY shorts XRF while cp_en is low, and
the sequencer raises cp_en when TRACK begins. Bench loop's transistor run lasts about 250 ns and
starts in lock with the pump on, so it must find nmf where the fit left it, as it finds the band
plates.

The drift run raises cp_en with the band change. The sequencer sets both from the same state change
when the search ends without a recount, and the settling run's pump runs from the change, so the
advance that the integrator replays holds the bypass's opening. The curve run and the transistor
run keep cp_en high from the start. The dry run needs the pump off, and because the pump and the
bypass share cp_en, its bypass stays closed.

Every run turns the ring on 1 ns after an operating point with the ring off, and that enable lifts
nmf by about 51 mV at tt through MNM's gate. The .ic for nmf therefore takes the kick out. The
curve run starts from the drift run's end less the drift run's kick, and the fit's value is the
curve run's nmf over the last 20 ns of its warm-up, the window where the plates are read. The dry
and transistor runs start from that value less the curve run's kick, which matches the loop run's
better than the dry run's own, because both have cp_en high. nmin gets a .nodeset from the fit. A
run fails when:

* its operating point leaves nmf more than 50 µV from the .ic (curve, dry and transistor runs);
* nmf over that window is more than 50 µV from the fit's value (transistor run).

MNM (L 8 µm) runs at a gm/Id of 5 to 8 per V, so 50 µV is at most 0.04 % of the floor current,
which is under the 0.05 % allowed for the bypass's step on the ring.

.. list-table:: nmf in bench loop, tt, 62.5 MHz (signoff sim signoff/pll.toml loop --corner tt_027C_1v80 --schematic, 2026-12-22, schematic netlist of the oscillator with the floor filter)
   :header-rows: 1

   * - Figure
     - Value
   * - Enable kick on nmf, curve run (``floor_kick_*_mv``)
     - 51.46 mV
   * - Curve run against the drift run's end (``floor_move_*_uv``)
     - −96 µV
   * - Dry run against the fit (``floor_dry_uv``)
     - −21 µV
   * - Transistor run against the fit (``floor_transistor_uv``)
     - −8.5 µV
   * - Decay from the warm-up to the tenth reference cycle (``floor_run_drift_uv``)
     - −166 µV

The decay is the kick leaking back to nmin through XRF. It is not much faster with cp_en low,
because the bypass hardly conducts on this netlist (Closed-loop bench failures, "Floor filter's bypass").
