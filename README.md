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

The transistor figures below are from the schematic (xschem netlists with junction areas and
estimated wire loads); nothing is extracted from a layout yet. The loop's bandwidth, margin, lock
time and monitor rows come from the real-number model around the real logic, with parameters that
bench blocks measures on that schematic at the same corner. Every figure is from CI's run,
`.ci/run` in a clean clone with an empty HOME on 2026-12-21, whose `signoff run` repeats every row
at tt, ss and ff (its table is `build/signoff/pll/spec/table.md`). The datasheet gives the block
figures behind them.

| Row of the specification | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| range_low: lowest band at 0.45 V | ≤ 500 MHz | 242.9 MHz | 198.0 MHz | 291.2 MHz | blocks |
| range_high: highest band at 1.25 V | ≥ 1000 MHz | 1704.6 MHz | 1450.5 MHz | 2001.9 MHz | blocks |
| band_overlap: least overlap of adjacent bands | ≥ 8 % | 20.0 % | 16.0 % | 26.3 % | blocks |
| range_high_drawn (`signoff/vco.toml`) | ≥ 1000 MHz, drawn | 1704.7 MHz | 1450.6 MHz | 2001.8 MHz | osc, on the schematic until the oscillator is drawn (open) |
| band_drift: drift after a band change, 50 ns to 2 µs (the plan's aim, a row of `signoff/pll.toml` only) | ≤ 300 ppm | 17.9 ppm | 70.1 ppm | 8.0 ppm (not in CI's rows) | drift |
| bandwidth_low, bandwidth_high: closed loop, 31.25 / 62.5 MHz | 0.6 to 3.0 MHz | 1.29 / 1.70 MHz | 1.10 / 1.92 MHz | 1.23 / 1.61 MHz | blocks, model |
| phase_margin, 31.25 / 62.5 MHz | ≥ 50° | 60.6 / 61.5° | 61.1 / 57.7° | 59.2 / 62.1° | blocks, model |
| lock_time: reset to lock, worst of 31.25, 40, 50, 62.5 MHz | ≤ 40 µs | 12.8 µs | 12.9 µs | 12.8 µs | blocks, model with the real logic |
| monitor_detect: flag after a 3 % error, both signs and references | ≤ 2 µs | 0.144 µs | 0.144 µs | 0.144 µs | blocks, model |
| monitor_quiet_model: flags in 200 µs of lock, 15 ps rms jitter, both references | 0 | 0 | 0 | 0 | blocks, model |
| lock_typical, lock: worst phase error, last 32 cycles, 62.5 / 31.25 MHz | ≤ 150 ps | 20.2 / 42.8 ps | 23.6 / 60.0 ps | 27.7 / 30.5 ps | loop, settling run |
| lock_count, lock_correction, monitor_quiet | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | loop, transistor run, both references |
| spur at 1 GHz | ≤ −32 dBc | −73.6 dBc | −60.0 dBc | −58.8 dBc | loop, transistor run |
| power at 1 GHz, monitor running | ≤ 12 mW | 3.85 mW | | | loop, transistor run |
| monitor_power | ≤ 0.6 mW | 0.088 mW | | | loop, transistor run |
| model_agreement: model against transistors on the phase steps, 31.25 / 62.5 MHz | ≤ 20 % | 17.1 / **21.7 %** | 13.4 / 17.0 % | 6.0 / **31.8 %** | loop, model against the settling and transistor runs (open) |
| static_phase_error | ≤ 150 ps | 29.2 ps | 36.6 ps | 20.0 ps | pfdcp |
| static_phase_error_mismatch, 8 samples | ≤ 150 ps | 14.6 to 58.8 ps | | | pfdcp |
| logic_bench: failed checks of the logic bench around the model | 0 | 0 | | | logic (28 cases) |
| logic_reset: unknown output bits after reset, Icarus | 0 | 0 | | | logic |
| jitter, 10 kHz to 15 MHz (estimate) | ≤ 15 ps (12 ps stretch) | not computed | | | the bench noise is not built yet |
| flow slack and routing | slack ≥ 0, 0 violations | not computed | | | the flow is not built yet |

Rows that are not met, and every part of the specification not built yet, are listed with their
reasons in `signoff/pending`, which CI prints. The open items that concern the circuit as it
stands are the model's agreement with the transistors on the phase steps at 62.5 MHz (21.7 % at
tt and 31.8 % at ff against 20 %, with the attempts so far in the pending row), the temperature
case (a band chosen at one temperature extreme misses its target at the other), and the
oscillator's range and drift at ss, −40 °C and 1.71 V, both from `make crossings` (see the notes
on the crossings). The project's own rows `model_assertions` (no model assertion in bench blocks'
runs), `preset_settle` (62.7, 78.9 and 51.8 ns against 128 ns) and `phase_margin_typical` are met.
The three faults of `signoff/pll.toml` and `signoff/vco.toml` (R1 drawn with half its squares, the
band search stepping the wrong way, the MSB band switches tied high) are each caught in CI's run.

CI's run above (`.ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-21) took 21.8
minutes from start to end and 115.7 CPU minutes in all (bash's `times` for all that it ran,
printed at its end). Its benches took, in CPU seconds: blocks 279 to 319 a corner, drift 299 to
378 for each end of the control window at tt and ss, loop 552 to 729 a point, pfdcp 32 to 46 a
run (eleven runs with the mismatch samples), logic 52, and osc 16 to 19 a corner. The faults took
250 s (bench blocks at tt for the fault on R1), 48 s (bench logic) and 38 s (bench osc at three
corners). A second clean-clone run of the final release the same evening gave the same figures to the
digit in 26.4 minutes and 141.3 CPU minutes, every bench 20 to 30 % slower on a busier host, so
CI's 150 CPU minutes hold with little margin. Both configurations end SIGNOFF OPEN, with only the
items of `signoff/pending` failing. The ff figure of the drift row comes from an earlier clean-clone run of the same day that still
held the row at ff, which took 36 minutes and 155 CPU minutes, so the row now holds at tt and ss
in CI.

## Running it

```
make check                                             # netlists from the schematics, then the tests
make logic                                             # the logic bench: Verilator around the model, Icarus reset test
make loop                                              # the whole transistor loop, tt, 62.5 MHz, monitor gated
make loop-full CORNER=ss_125C_1v71 FREF=62.5e6         # the same with the monitor running, any corner
make crossings                                         # block benches at the crossings of the corners
make blocks                                            # bench blocks at tt
make layout                                            # the oscillator's layout and its extraction, in build/layout
make tuning                                            # bench blocks at each corner, extracted and schematic
make plots                                             # the layout and tuning plots in doc/, from make tuning's runs
```

The whole loop takes about an hour of CPU a point and prints its progress, in simulated time
against the run's end, while it runs. `make crossings` takes a few CPU hours and four cores.

CI (`.ci/run`) installs the Python packages of `requirements.txt`, runs `make check` and
`make layout`, and then `signoff run` on every configuration in `signoff/`. It prints each bench's CPU seconds, its wall
time, and the CPU time of everything it ran.

The project needs these tools on the machine: ngspice, xschem, Magic, Netgen, KLayout (and the
klayout Python module under `$PYTHON_EXE` for the layout plot), Icarus Verilog (iverilog, vvp),
Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command, which runs the benches at the corners and holds each figure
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
| `benches/whole_loop.toml`, `crossings/` | Configurations for the whole loop and the crossings, kept outside `signoff/` |
| `signoff/` | Sign-off configurations (`pll.toml`, `vco.toml`), the locked rows and the open items |
| `doc/` | Datasheet, design review, the logic, the model and the loop's dynamics, crossings, floorplan and design notes (`doc/failures/`) |
| `tests/cases/` | Inputs the tests write themselves: the typical parameter file from bench blocks, the faults' patches |
| `doc/plots/` | Generators of the committed plots (`doc/*.png`) and of the datasheet's table of extracted against schematic band ends |
