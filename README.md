# milwatch-adc-pll

A 500 to 1000 MHz sampling-clock PLL for a time-interleaved ADC, at transistor level in SKY130 at
1.8 V (±5 %) from −40 to 125 °C. It multiplies a 31.25 to 62.5 MHz reference by 16. Its own
feature is a mission-mode frequency-integrity monitor: the divider's count is read as a Gray word
at every reference edge and compared with the word one edge earlier, so in lock the monitor sees
a static word and a slipping oscillator shows up as a forbidden word within a few reference cycles.

```
 ref_in ──► refbuf ──ref_clk──┬──────────────► logic (pll_ctrl) ◄── div_clk ──┐               
  (50 Ω,                     │                 band, icp, preset, en,                       │
   200 ps)                   ▼                 lock, lol, mon_flag                          │
                            pfd ──up/dn──► cp ──vctrl──► vco ──ck──► obuf ──► clk_out (200 fF)
                             ▲             ▲    │         ▲  │
                             │            bias  lf      band └──► div ÷16 ───┘
                             │                                     │ q[3:0]
                             └────────── fb (retimed) ◄────────────┤
                                                                  mon ──► mon_hit
```

## Results

The oscillator is drawn (`layout/pll_vco.tcl`), and every bench that holds it simulates its
extracted netlist (Magic, capacitance only, fingers merged, `make layout`); the other blocks are
their schematics. The loop's bandwidth, margin, lock time and monitor rows come from the
real-number model around the real logic, with parameters that bench blocks measures at the same
corner. The jitter is an estimate from the ring's simulated impulse sensitivity and the devices'
`.noise`. Every figure is from CI's run, `.ci/run` in a clean clone with an empty HOME at 3f4384d
on 2026-12-22, whose `signoff run` repeats every row at tt, ss and ff. The datasheet gives every
row with the monitor running and with it gated.

| Row of the specification | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low: lowest band at 0.45 V | ≤ 500 MHz | 237.1 MHz | 191.2 MHz | 290.9 MHz | blocks |
| range_high: highest band at 1.25 V | ≥ 1000 MHz | 1438.0 MHz | 1208.4 MHz | 1720.8 MHz | blocks |
| band_overlap | ≥ 8 % | 21.8 % | 17.6 % | 26.8 % | blocks |
| range_high_drawn (`signoff/vco.toml`, oscillator alone at the bias block's nominal 10 µA) | ≥ 1000 MHz | 1440.3 MHz | 1201.9 MHz | 1727.8 MHz | osc, SIGNOFF PASS |
| band_drift (the plan's aim, 0.45 / 1.25 V) | ≤ 300 ppm | 31.8 / 16.8 ppm | 113.7 / 78.0 ppm | | drift |
| bandwidth_low / bandwidth_high | 0.6 to 3.0 MHz | 1.24 / 1.58 MHz | 1.08 / 1.72 MHz | 1.14 / 1.43 MHz | blocks, model |
| phase_margin | ≥ 50° | 60.7° | 59.2° | 58.9° | blocks, model |
| lock_time | ≤ 40 µs | 21.3 µs | 21.4 µs | 21.3 µs | blocks, model with the real logic |
| monitor_detect | ≤ 2 µs | 0.144 µs | 0.144 µs | 0.144 µs | blocks, model |
| monitor_quiet_model | 0 | 0 | 0 | 0 | blocks, model |
| lock: worst phase error, 62.5 / 31.25 MHz | ≤ 150 ps | 38.4 / 20.2 ps | 47.5 / 67.9 ps | 9.8 / 26.1 ps | loop, settling run |
| lock_count, lock_correction, monitor_quiet | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | loop, transistor run |
| spur at 1 GHz | ≤ −32 dBc | −65.4 dBc | −67.3 dBc | −65.8 dBc | loop, transistor run |
| power / monitor_power | ≤ 12 / 0.6 mW | 3.95 / 0.085 mW | | | loop, transistor run |
| model_agreement, 31.25 / 62.5 MHz | ≤ 20 % | 9.4 / 8.0 % | 7.5 / 13.9 % | 11.1 / 6.2 % | loop |
| static_phase_error | ≤ 150 ps | 29.4 ps | 36.6 ps | 20.0 ps | pfdcp |
| static_phase_error_mismatch, 8 samples | ≤ 150 ps | 17.8 to 75.7 ps | | | pfdcp |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic (108 cases) |
| jitter, 10 kHz to 15 MHz at 1 GHz (stretch ≤ 12 ps) | ≤ 15 ps | 61.5 ps, not met | | | noise, estimate |
| flow_setup / flow_hold, slow and fast, 5 % derate | ≥ 0 ns | 1.87 / 0.19 ns | | | flow (stock OpenROAD flow, sky130hd) |
| flow_route | 0 | 0 | | | flow |

The project's own rows hold the plan's aims that the specification leaves implicit. Among them,
window_taps (bench blocks) holds the preset's window taps vlo and vhi within 20 mV of 0.45 and
1.25 V over 1.71 to 1.89 V: 5.7, 5.5 and 3.7 mV at tt, ss and ff in the same run, on the bias
cell's schematic.

That run took 12.4 minutes and 71.4 CPU minutes on 8 cores, of which bench flow took 370 s and
bench noise 211 s. `signoff/vco.toml` ended SIGNOFF PASS (drc 0 in the kit's KLayout deck and
Magic's rules, LVS match, area 14494 µm², both layout faults caught). `signoff/pll.toml` ended
SIGNOFF OPEN: every row is met but jitter, which stays open with its three recorded attempts, and
both of its faults were caught. The bias cell gained the bandgap for the window taps before this run,
so the seeded samples of the mismatch row draw other values than before. How the loop's figures
moved against CI's run at 4f3d5ed, before the loop bench gave the taps a first guess at its
operating point, is in the datasheet's closed-loop section. CI's run at 75ecb38, after a refactor of two benches' code,
gave every figure of 3f4384d again to the last digit printed. The same bench gives the same figures
with the extracted capacitors in either order (the loop's failure notes). Rows not met and parts not built are listed with their reasons in
`signoff/pending`, which CI prints. Among them, a seeded mismatch run of the bias cell's schematic by hand
spreads vhi by 49 mV rms, beyond the taps' 20 mV, and stays open with its recorded attempts.

The table above is of the oscillator before its quiet bias path. The oscillator has since been
redrawn with its floor filtered at the last mirror gate behind a bypass on cp_en, 1.2 µm diodes and
0.6 µm starving devices at 1:2 (area 18157 µm², `signoff/vco.toml` SIGNOFF PASS). CI's clean-clone
run at 40a4a27 (2026-12-22) gives a jitter estimate of 8.3 ps at tt, and every row of bench blocks
is met at tt, ss and ff but band_overlap at ss (4.2 %). Bench loop and bench drift do not yet
handle the floor filter's slow node: model_agreement reads 26.6 to 48.5 %, band_drift reads up to
76704 ppm, and bench loop stops at ss and 31.25 MHz. `signoff/pll.toml` ended SIGNOFF FAIL in that
run; those rows are now listed in `signoff/pending` with their figures, and the README's table is
to be redone once they are met. CI's clean-clone run at ec1a79e (2026-12-23) gave the same figures
and ended `signoff/pll.toml` SIGNOFF OPEN and `signoff/vco.toml` SIGNOFF PASS. At ff, −40 °C and
1.89 V with high-resistance passives the current oscillator fails (light bands fall with vctrl,
bench blocks stops), which is listed under the crossings in `signoff/pending`. The datasheet's jitter section gives the share of each source.

## Running it

```
make check                                             # netlists from the schematics, then the tests
make logic                                             # the logic bench: Verilator around the model, Icarus reset test
make loop                                              # the whole transistor loop, tt, 62.5 MHz, monitor gated
make loop-full CORNER=ss_125C_1v71 FREF=62.5e6         # the same with the monitor running, any corner
make gated                                             # bench loop with the monitor gated, tt, ss and ff, both reference ends
make noise                                             # the jitter estimate at tt and 1 GHz, and the phase-noise plot
make flow                                              # pll_ctrl through the kit's stock OpenROAD flow
make monitor-sweep CORNER=tt_027C_1v80                 # the model's sweep of frequency errors, and its rows with the monitor gated
make crossings                                         # block benches at the crossings of the corners
make blocks                                            # bench blocks at tt
make layout                                            # the oscillator's layout and its extraction, in build/layout
make tuning                                            # bench blocks at each corner, extracted and schematic
make plots                                             # the layout, tuning and lock-transient plots in doc/, from make tuning's and make gated's runs
```

The whole loop takes about 40 minutes of CPU a point (2462 s at tt and 62.5 MHz, 2510 s at ss and
31.25 MHz, on the drawn oscillator) and prints its progress, in simulated time against the run's
end, while it runs. `make crossings` takes a few CPU hours and four cores.

CI (`.ci/run`) installs the Python packages of `requirements.txt`, runs `make check` and
`make layout`, and then `signoff run` on every configuration in `signoff/`. It prints each bench's CPU seconds, its wall
time, and the CPU time of everything it ran.

The project needs these tools on the machine: ngspice, xschem, Magic, Netgen, KLayout (and the
klayout Python module under `$PYTHON_EXE` for the layout plot), Icarus Verilog (iverilog, vvp),
Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command, which runs the benches at the corners and holds each figure
to the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off. While rows
are open, the last line is SIGNOFF OPEN.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block to a schematic, edited as schematics |
| `layout/` | The oscillator's layout, a Magic script (`pll_vco.tcl`), and its extraction with the fingers merged (`pll_vco_pex.tcl`) |
| `spice/pll_core.spice` | Analog top with wire loads between blocks and supply decoupling |
| `spice/behavioural/` | The settling run's phase integrator, and the stand-ins used to close the first loop |
| `benches/pll_bench.py` | The benches blocks, drift, loop, pfdcp and osc, and the crossings' temperature case |
| `rtl/` | The control logic `pll_ctrl` in SystemVerilog: sequencer and band search, frequency counter, lock detector, watchdog, monitor filter, registers |
| `model/` | Real-number SystemVerilog model of every analog block (`pll_model` around the real `pll_ctrl`), its testbenches, the parameter file's reader and writer (`params.py`) and the loop's bandwidth and margin (`loop.py`) |
| `benches/model_params.py`, `benches/model_runs.py` | The model's parameters measured in bench blocks, and the model's runs in Icarus |
| `benches/logic.py`, `benches/logic/`, `benches/logic_reset.py` | Bench logic: the Verilator bench around the model, and the Icarus reset test |
| `benches/measure.py`, `benches/drift.py` | Waveform measurements, tested in `tests/` |
| `benches/noise.py`, `benches/isf.py`, `model/noise_budget.py` | Bench noise: the ring's impulse sensitivity, the devices' `.noise`, and the budget that shapes each source by the loop |
| `benches/monitor_sweep.py` | The model's sweep of frequency errors and its runs with the monitor gated |
| `flow/`, `benches/flow.py` | pll_ctrl through the kit's stock OpenROAD flow, and bench flow, which reads the flow's reports |
| `benches/whole_loop.toml`, `benches/loop_gated.toml`, `crossings/` | Configurations for the whole loop, bench loop with the monitor gated and the crossings, kept outside `signoff/` |
| `signoff/` | Sign-off configurations (`pll.toml`, `vco.toml`), the locked rows and the open items |
| `doc/` | Datasheet, design review, the logic, the model and the loop's dynamics, crossings, floorplan and design notes (`doc/failures/`) |
| `tests/cases/` | Inputs the tests write themselves: the typical parameter file from bench blocks, the faults' patches |
| `doc/plots/` | Generators of the committed plots (`doc/*.png`) and of the datasheet's table of extracted against schematic band ends |
