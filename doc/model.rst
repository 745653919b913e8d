Real-number model
=================

The model in ``model/`` holds one SystemVerilog module for each analog block, placed around the
real control logic (``pll_ctrl`` from ``rtl/``) in the top ``pll_model``. It is event driven, with
reals for currents and voltages, and runs in Icarus Verilog 13 (``iverilog -g2012``) and in
Verilator 5.046 (``--binary --timing``). Bench blocks runs it in Icarus, because a Verilator build
costs a C++ compile at every corner, and the logic bench runs it in Verilator.

Every number of the model comes from the parameter file that bench blocks writes at the same
corner (``model_params.txt`` in the bench's folder). ``pll_model`` opens it at time 0, from the
plusarg ``+params=FILE`` if one is given and from its parameter ``PARAMS`` otherwise, and every
block waits until it is read. A missing file, a missing, unknown or repeated name, or a value that
is not a plain decimal number stops the simulation with ``$fatal``.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - Model
     - Parameters
   * - ``pll_refbuf``
     - ``ref_clk`` is ``ref_in`` delayed
     - ``refbuf_delay_s``
   * - ``pll_pfd``
     - Tri-state detector. ``up`` rises on ``ref_clk``, ``dn`` on ``fb``, and once both are high
       both fall after the reset delay, so they overlap for exactly that time
     - ``pfd_reset_s``
   * - ``pll_bias``
     - ``bias_ok`` rises after the start-up time that follows ``bias_en``, and falls with it. The
       pump, its preset buffer and the oscillator are dead until then
     - ``bias_start_s``
   * - ``pll_cp``
     - Up and down currents of the selected step while ``cp_en`` is high, and the offset charge
       spread over the overlap of up and dn. The preset buffer drives vctrl through its output
       resistance toward the selected voltage
     - ``cp_up_a_<i>``, ``cp_dn_a_<i>``, ``cp_offset_c``, ``pfd_reset_s``, ``preset_*_v``,
       ``preset_r_ohm``
   * - ``pll_lf``
     - R1 in series with C1, C2 across vctrl, integrated exactly between events
     - ``lf_r1_ohm``, ``lf_c1_f``, ``lf_c2_f``
   * - ``pll_vco``
     - Each half period is set by vctrl at the edge that starts it, from the band's tuning points,
       multiplied by (1 + ``osc_error``)
     - ``osc_volts_<k>``, ``osc_band<c>_hz_<k>``, ``osc_floor_hz``, ``osc_top_hz``
   * - ``pll_div``
     - Binary count ``q`` on every rising oscillator edge. ``fb`` and ``div_clk`` rise a divider
       delay after the edge that wraps the count to 0 and fall after the edge that reaches 8
     - ``div_delay_s``
   * - ``pll_mon``
     - Gray word of the count, sampled with the measured window, three ranks and the held ``mon_hit``
     - ``mon_fref_hz_<j>``, ``mon_late_s_<j>``, ``mon_early_s_<j>``, ``div_delay_s``
   * - ``pll_obuf``
     - ``clk_out`` is the oscillator delayed
     - ``obuf_delay_s``

``pll_delay`` is the transport delay shared by the receiver, divider and output buffer. Edges
closer together than the delay are kept, which matters for the output buffer at the top band.
``pump_hold`` holds the pump current at zero without touching the preset, and ``div_dead`` holds
``fb`` and ``div_clk`` low while the count goes on.

Filter
------

With the pump current I, the preset conductance G = 1/``preset_r_ohm`` (zero while the preset is
off) and its target Vp, vctrl (v, on C2) and the voltage w on C1 obey

.. math::

   C_2 \dot v = I + G (V_p - v) - (v - w)/R_1, \qquad C_1 \dot w = (v - w)/R_1 .

Between two events I, G and Vp are constant, so this is x' = A x + (u, 0) with
A = [[a, b], [c, d]], a = −(1/R1 + G)/C2, b = 1/(R1 C2), c = 1/(R1 C1), d = −c and
u = (I + G Vp)/C2. Because b and c are positive, A has two real and distinct eigenvalues

.. math::

   \lambda_{1,2} = \frac{a + d}{2} \pm \sqrt{\frac{(a - d)^2}{4} + b c} ,

with eigenvectors (λ − d, c). In those coordinates each mode moves on its own, and over a span t

.. math::

   z_i(t) = e^{\lambda_i t} z_i(0) + \frac{e^{\lambda_i t} - 1}{\lambda_i} k_i ,
   \qquad k_{1,2} = \pm \frac{u}{\lambda_1 - \lambda_2} .

Without the preset λ1 is zero (the charge on C1 + C2 only integrates I), and its term is then taken
from the series of (e^x − 1)/x. At every change of I, G or Vp the state is advanced to that
instant, converted back to (v, w) and re-expressed for the new A. The oscillator asks for vctrl at
every edge, through the filter's ``sample`` and ``sampled`` handshake, so the frequency of every
half period uses the exact voltage at its start. No fixed time step is used anywhere.

Pump offset
-----------

With ref_clk and fb together at the detector's pins, the transistors' detector and pump still
put a net charge into vctrl in every cycle, mostly toward up, which the currents times the pulse
widths do not hold. The model adds it as ``cp_offset_c`` (C a cycle, positive toward up), spread
evenly over the overlap of up and dn, which the model's detector holds for exactly
``pfd_reset_s``. A loop in lock then settles where the skew takes the charge back out, at about
−``cp_offset_c``/I with the pump current I, as the transistors do.

``offset_charge`` in ``benches/pump.py`` measures it. The receiver drives ref_clk and a copy of the
retimer's output stage drives fb, both with the wire loads of ``pll_core``, into the detector and
the pump, and vctrl is held by a source. fb's source is delayed by the receiver's lag, so the two
edges reach the pins within a few picoseconds (27 to 39 ps of lag at the three corners in the
pfdcp bench, against the 32 ps used). Two cycles are run and the source's charge over the second is
read, which at tt is within 0.5 % of the fifth cycle's. The skew left at the pins is taken out
with the step's nominal current. A call takes 5 to 7 CPU seconds.

.. list-table:: Single calls of ``offset_charge`` at vctrl = 0.85 V and 62.5 MHz, schematic netlists of 2026-12-21 15:33
   :header-rows: 1

   * - Corner
     - Step 0 (20 µA)
     - Step 3 (40 µA)
     - Step 0 as a skew
     - pfdcp's static phase error at 0.85 V
   * - tt_027C_1v80
     - 0.384 fC
     - 0.697 fC
     - −19.2 ps
     - −18.5 ps
   * - ss_125C_1v71
     - 0.439 fC
     - 0.607 fC
     - −22.0 ps
     - −20.5 ps
   * - ff_n40C_1v89
     - 0.369 fC
     - 0.752 fC
     - −18.4 ps
     - −16.6 ps

The skew column is the charge over 20 µA with its sign turned, the skew at which the charge would
be zero, and it falls within 2 ps of the pfdcp bench's figure at each corner. At tt the same
comparison at 0.45 and 1.25 V gives 11.6 and −29.3 ps against 9.6 and −29.3 ps. The charge is not
a fixed charge. From step 0 to step 3 it grows 1.8 times at tt and 2.0 times at ff, nearly with
the current, and 1.4 times at ss. It also moves with vctrl, from −0.23 fC at 0.45 V through
0.46 fC at 0.886 V (the tt loop run below) to 0.59 fC at 1.25 V (tt, step 0).

Bench loop therefore measures it at the settling run's final vctrl and its own pump step, so
the step runs carry the value of the point that they repeat. Bench blocks' whole file holds one
value, at vmid and step 0, the step of the tt lock at 62.5 MHz. Where a slower band selects a
larger step, its runs carry less offset than the transistors.

Oscillator
----------

Inside the control window a band's frequency is linear in vctrl between its three tuning points
(0.45, 0.85 and 1.25 V at tt). Below the window every band follows the shape of band 15 from its
0.45 V point down to ``osc_floor_hz`` at 0 V, scaled to its own 0.45 V point, and above the window
it follows band 0 up to ``osc_top_hz`` at the supply. A band therefore never runs below its
0.45 V point scaled by the floor's step, nor above its 1.25 V point scaled by the top's step.

The loop's bandwidth and margin do not take the oscillator's gain from this curve. Bench blocks
measures the ring's slope at each lock point that the model reaches (Loop dynamics, section
"Where the loop is evaluated").

Monitor
-------

The monitor bench measures how far the reference edge can move late and early of the feedback
edge, at the detector, and still sample the locked word. The model applies the same window to
every count change. If a count change is made by the oscillator edge at t(k), the sample takes
the new count from t(k) + ``div_delay_s`` − early and keeps it until t(k) + ``div_delay_s`` +
late. In lock the feedback edge is at t(k) + ``div_delay_s``, so a reference on the feedback edge
sees the locked word with exactly the measured margins on each side. A reference edge that falls
after one count's late edge and before the next count's early edge samples the ripple still
moving, and the model gives it the first intermediate state (the locked word with its low bit
flipped). The late and early margins are interpolated linearly in the reference period between
the two references where the monitor bench ran (62.5 and 31.25 MHz) and held at the nearer one
outside them. The period is taken as 16 oscillator periods, which moves less with jitter than the
reference's own edges. At 40 MHz, for example, the tt margins of 350/408 ps and 800/902 ps give
603/686 ps.

Rank 1 closes on the rising edge of ``ref_clk`` with the sample, rank 2 copies it through the high
phase and rank 3 through the low phase. A fourth latch, open through the high phase, takes the
difference of ranks 2 and 3 once the sample is decided and holds it through the low phase, so
``mon_hit`` stays put past the falling edge on which the logic captures it, however late the
logic's clock tree makes that capture.

As in the transistor cell, ``mon_hit`` is the fourth latch anded with ``mon_en``. Gating drops
``mon_hit`` at once and stops the ranks in their low-phase state, while the fourth latch keeps its
last hit. When ``mon_en`` rises again, that old hit shows until the next high phase and rank 3
holds an old word for the first cycles, which is why the logic ignores the first two.

Assertions
----------

Each assertion prints one line that begins with ``model assertion:`` when its condition is first
broken, and again only after the condition has held in between. The model counts them in
``pll_params::assertions``.

.. list-table::
   :header-rows: 1

   * - Check
     - Where
   * - vctrl inside 0 V to ``corner_vdd``
     - ``pll_lf``, at every event and sample
   * - vctrl inside ``window_low`` to ``window_high`` while ``lock`` is high
     - ``pll_lf``
   * - up and dn never both high for longer than twice ``pfd_reset_s``, and ``pfd_reset_s`` > 0
     - ``pll_pfd`` (the second is a ``$fatal`` at time 0)
   * - The oscillator inside its band's limits as above
     - ``pll_vco``, at every edge

Runs of bench blocks
--------------------

``benches/model_runs.py`` compiles ``model/bench/blocks_tb.sv`` with the model and ``rtl/*.sv``
into the bench's folder and runs three scenarios. The reference has ideal logic edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Scenario
   * - ``lock_time_us``
     - Reset release to ``lock`` rising, search included, the worst of 31.25, 40, 50 and 62.5 MHz.
       The band, pump step and vctrl at lock go to ``model/loop.py``, with the ring's gain that
       bench blocks measures at each of them
   * - ``mon_detect_us``
     - From lock with the monitor running, ``pump_hold`` and an ``osc_error`` of +0.03 are applied
       at the same instant and the time to ``mon_flag`` is taken. The loop is then reset and
       relocked and the same is done with −0.03. The worst of both signs at 31.25 and 62.5 MHz
   * - ``mon_false_flags``
     - Rises of ``mon_flag`` during 200 µs of lock with 15 ps rms Gaussian jitter on every
       reference edge (fixed seed), summed over 31.25 and 62.5 MHz
   * - ``model_assertions``
     - ``model assertion:`` lines over every run

The quiet runs also give ``mon_quiet_hits`` (captures of ``mon_hit`` by the logic) and
``mon_quiet_lock_drops``, which are printed but hold no row.

A run given ``+trace=FILE`` also writes the model's state at each rising edge of ``ref_clk``
(time, vctrl, band, reset, preset, lock and mon_en). Bench blocks never asks for it. The trace
only reads the model, so a traced run gives the same figures, and the lock-transient plot
(``doc/plots/lock_transient.py``) stops if its traced lock time differs from bench blocks' own.

A run that stops on ``$fatal``, does not finish or lacks a figure fails the bench. On the tt file of
``tests/cases/model_params_tt.txt`` the whole set took 29 CPU seconds, 21 of them in the two quiet
runs (14 at 62.5 MHz, where the oscillator makes twice the edges). The ss and ff files of the same
afternoon's bench blocks runs took 27 and 32 CPU seconds.

.. list-table:: Model figures on the schematic's parameter files (bench blocks, 2026-12-21)
   :header-rows: 1

   * - Corner
     - lock_time_us
     - mon_detect_us
     - mon_false_flags
     - model_assertions
   * - tt_027C_1v80
     - 12.84
     - 0.144
     - 0
     - 0
   * - ss_125C_1v71
     - 12.90
     - 0.144
     - 0
     - 0
   * - ff_n40C_1v89
     - 12.87
     - 0.144
     - 0
     - 0

The worst lock time is at 31.25 MHz at every corner, and every detection takes three to five
reference cycles.

Error sweep and the gated monitor
---------------------------------

The same testbench has a fourth scenario, ``error``, and runs any scenario with the monitor gated
when given ``+monitor=0``. Gated, it writes CTRL four reference cycles after every reset release,
with the loop enabled and bit 2 (monitor enable) cleared, and logs the bit as read back. At the end
it logs how often ``mon_en`` rose, which must be never. The logic is the same in both cases, and
nothing else in the runs changes.

The error scenario locks, waits 6 µs as the detect runs do, and checks that lock is high, lol and
``mon_flag`` are low and ``mon_en`` matches the CTRL setting. It then applies ``+error`` as
``osc_error`` (a positive error makes the oscillator fast). With ``+kind=persistent`` it also holds
the pump, as a stuck control path would, and with ``+kind=stepped`` it leaves the loop running, so
that vctrl moves until the frequency is back. Over ``+observe_us`` (20 µs) it logs the first rise
of ``mon_flag`` and of lol and the first fall of lock, each from the error or as ``none``, and the
hits that the logic captured.

``benches/monitor_sweep.py`` runs the scenario on a parameter file of bench blocks, or on the one
under a run folder, two runs at a time. The sweep takes errors of 0.5 to 5 % in steps of 0.5 %,
both signs and both kinds, at 31.25 and 62.5 MHz, with the monitor running (80 runs), and writes
``build/monitor_sweep/<corner>/errors.txt``. An error counts as missed when ``mon_flag`` does not
rise within the 20 µs, which is ten times the detection row's limit. With ``--gated`` the script
instead runs the lock, 3 % detection and quiet runs of bench blocks with the monitor running and
gated, and writes ``gated.txt``. The 3 % runs there are persistent errors, so that the gated column
shows what the counting lock detector makes of them, and the quiet runs add the rises of lol
(``quiet_lol_rises``), which bench blocks leaves unread. ``make monitor-sweep`` runs bench blocks at
``CORNER`` (tt by default) and then both parts, or takes ``PARAMS=`` (a run folder or a file) in
place of the bench.

.. code-block:: sh

   make monitor-sweep PARAMS=build/signoff/tuning_extracted_tt_027C_1v80
   make monitor-sweep CORNER=ss_125C_1v71

A run that stops, lacks a line or logs a value that is neither a time nor ``none`` fails the
script, and so does a gated run that reads the bit back set or shows ``mon_en`` rising. The tables
are still written when the model raises an assertion, but the script then exits with an error.
At tt the sweep took 85 CPU seconds and the gated part 27.

Note that a stepped error which the loop pulls back moves the phase out past an edge of the
sample window and back once. It gives two hits, one each way, and when they fall 16 or more
reference cycles apart the filter passes them without a flag. This is where the small stepped
errors are missed. At tt the +0.5 % step at 31.25 MHz gives its two hits exactly 16 cycles apart
(20.128 and 20.640 µs into the run), so that case lies on the filter's limit, while the +1 % step
there gives them 35 cycles apart.

Step runs
---------

``model/bench/step_tb.sv`` places the receiver, detector, filter, oscillator and divider without
the logic, so that the model can repeat a run of bench loop from the same state. The band and pump
step are fixed, the preset is off, the filter starts from the given vctrl and C1 voltage, the
divider from a given count, and the oscillator starts at a given instant with its frequency scaled
by 1 + ``osc_error``. The reference rises at the times listed in a file. ``run_step`` in
``benches/model_runs.py`` compiles the testbench with ``step_tb`` as its only top and returns
t_fb − t_ref at the detector for each reference edge. ``pll_cp`` reads the preset's entries only
when the file holds them, which a step file does not, and stops if its preset is asserted
without them.

Bench loop measures only what its fit and comparison use, so the step runs read a step file of
their own. The plusargs ``+curve_band=C`` and ``+curve_points=K`` tell the reader that the file is
one, and it then requires exactly these names:

.. list-table::
   :header-rows: 1

   * - Names
     - Measured in bench loop by
   * - ``corner_vdd``, ``window_low``, ``window_high``
     - the corner's supply and the control window
   * - ``div_delay_s``
     - the fit's divider run
   * - ``refbuf_delay_s``
     - the receiver's run, less half of the source's 200 ps edge
   * - ``pfd_reset_s``
     - ``detector_reset`` of bench blocks
   * - ``cp_up_a_<i>``, ``cp_dn_a_<i>``
     - ``pump_currents`` of the pfdcp bench, vctrl at vmid
   * - ``cp_offset_c``
     - ``offset_charge`` at the settling run's final vctrl and the loop's pump step
   * - ``lf_r1_ohm``, ``lf_c1_f``, ``lf_c2_f``
     - the filter's ``.ac`` fit of bench blocks
   * - ``osc_band<C>_curve_v_<k>``, ``osc_band<C>_curve_hz_<k>``, k = 0 to K − 1
     - the fit's curve of the chosen band around its lock voltage, rising in both

A missing, unknown or repeated name stops the run as it does in the whole file, and so does a band
other than C. Between its points the band is linear in vctrl. Outside them the oscillator holds
the end point and raises an assertion, which fails the comparison. Without the two plusargs the
reader takes bench blocks' whole file exactly as before.

Comparison with bench loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

After its transistor run, bench loop writes one step file for each plate state
(``step_params_<state>.txt``) and repeats three runs on the model: both settling runs and the
transistor run. The model starts before the run's first feedback edge, one oscillator cycle
ahead or as many as it takes to start ahead of the first reference edge. vctrl and C1 are read
from the run at that instant, the divider is set so that its first feedback edge falls on the
run's, and the reference edges at ``ref_clk`` are the run's own. For a settling run the model's
oscillator runs on the fitted curve alone. For the transistor run the curve is scaled by the
transistors' own frequency before the first step, a line through every oscillator edge from the
first feedback edge to the first stepped reference edge (about 64 edges at 1 GHz), taken against
the curve at the mean vctrl of the same span. The model thus starts with the transistors' period
and with their vctrl and C1, and so with their vctrl slope, all from the run that it is compared
with.

For each cycle we take the magnitude of e_model − e_transistor and divide its largest value by the step. The step
is a sixteenth of the reference period for a settling run (1 ns at 62.5 MHz) and the transistor
run's phase step (125 ps at 1 GHz), not the 250 ps from early to late. ``step_err_pct`` is the
worst of the three, and ``step_err_settling_pct`` and ``step_err_transistor_pct`` are printed
beside it. ``step_agreement.csv`` in the bench's folder holds both phase errors of every cycle.
The measurements take 7 to 10 CPU seconds, 5 of them in the offset run, and the three model runs
under 1.

.. list-table:: Bench loop on the schematic (``build/signoff/offset_loop_<corner>_<fref>``)
   :header-rows: 1

   * - Run
     - tt_027C_1v80, 62.5 MHz
     - ss_125C_1v71, 62.5 MHz
     - ff_n40C_1v89, 31.25 MHz
   * - ``cp_offset_c`` at the lock
     - 0.461 fC (0.886 V, step 0)
     - 0.361 fC (0.814 V, step 0)
     - 0.765 fC (0.861 V, step 3)
   * - Settling run, bits on before
     - 15.3 % (cycle 5, the model's feedback edge 153 ps early)
     - 15.7 % (cycle 3, 157 ps early)
     - 3.4 % (cycle 21, 68 ps early)
   * - Settling run, bits off before
     - 11.4 % (cycle 5, 114 ps early)
     - 6.4 % (cycle 4, 64 ps early)
     - 3.0 % (cycle 21, 59 ps early)
   * - Transistor run
     - 19.4 % (cycle 9, 24 ps late)
     - 11.0 % (cycle 9, 14 ps late)
     - 10.2 % (cycle 8, 26 ps late)
   * - step_err_pct
     - 19.4 %, row met
     - 15.7 %, row met
     - 10.2 %, row met

The transistor run at tt is the closest to the row's 20 %. The model's feedback edge falls about
4 ps a cycle behind the transistors' over the first two cycles, holds through the early step, and
falls behind again across the late step. At ss the same drift stops after the third cycle, and at
ff the difference stays under 13 ps until the cycle after the late step, where it reaches 26 ps. Over the last 32 cycles
of the settling runs, the model's mean phase error now sits 8.6, 3.9 and 2.6 ps earlier than the
transistors' at tt, ss and ff (−29.1 against −20.5 ps at tt). Without the offset it sat 14.6 ps
later at tt. In the settling runs the transistors' pump delivers 70 to 90 % of the
model's charge for the first pulses of about 1 ns, so the model corrects faster in the first ten
cycles (charge on C1 and C2 across each cycle of the settling run). With the bits on before, the
integrator's drift after the band change also moves the feedback edge about 50 ps late in the
first 20 ns, which the model does not have.

What the model leaves out
-------------------------

The pump currents are those at vmid, so their change across the window is not modelled, and the
charge per unit of skew is taken as the DC current, although the transistors deliver a few
percent more for pulses of a few hundred picoseconds and less for pulses of a nanosecond. The
offset charge is a single value, so its change with vctrl and pump step is not modelled either
(the static phase error is the pfdcp bench's row). The oscillator
has no noise, drift after a band change or supply sensitivity, and a band change takes effect at
the next edge. The divider's ripple delays appear only through the monitor's window. Jitter
enters only on the reference edges. The preset buffer is a resistor to an ideal target, and vctrl
is not clamped at the rails, which the assertions cover instead.
