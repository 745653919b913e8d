# milwatch-adc-pll

A 500 to 1000 MHz sampling-clock PLL for a time-interleaved ADC, at transistor level in SKY130 at
1.8 V (±5 %) from −40 to 125 °C. It multiplies a 31.25 to 62.5 MHz reference by 16. Its own
feature is a mission-mode frequency-integrity monitor: the divider's count is read as a Gray word
at every reference edge and compared with the word one edge earlier, so in lock the monitor sees
a static word and a slipping oscillator shows up as a forbidden word within a few reference cycles.

```
 ref_in ──► refbuf ──ref_clk──┬──────────────► logic (pll_ctrl, not built yet) ◄── div_clk ──┐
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

Every figure below is from the schematic (xschem netlists with junction areas and estimated wire
loads); nothing is extracted from a layout yet. They come from CI's run, `.ci/run` in a clean clone
with an empty HOME on 2026-12-21, whose `signoff run` repeats every row at tt, ss and ff (its table
is `build/signoff/pll/spec/table.md`). The datasheet gives the block figures behind them.

| Row of the specification | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| range_low: lowest band at 0.45 V | ≤ 500 MHz | 242.8 MHz | 198.2 MHz | 291.0 MHz | blocks |
| range_high: highest band at 1.25 V | ≥ 1000 MHz | 1704.7 MHz | 1450.1 MHz | 2002.9 MHz | blocks |
| band_overlap: least overlap of adjacent bands | ≥ 8 % | 20.0 % | 15.9 % | 26.3 % | blocks |
| range_high_drawn (`signoff/vco.toml`) | ≥ 1000 MHz, drawn | 1704.7 MHz | 1450.6 MHz | 2001.8 MHz | osc, on the schematic until the oscillator is drawn (open) |
| band_drift: drift after a band change, 50 ns to 2 µs (the plan's aim, a row of `signoff/pll.toml` only) | ≤ 300 ppm | 18.1 ppm | 70.1 ppm | 8.0 ppm (not in CI's rows) | drift |
| lock_typical, lock: worst phase error, last 32 cycles, 62.5 / 31.25 MHz | ≤ 150 ps | 31.2 / 42.5 ps | 23.7 / 52.6 ps | 27.3 / 31.8 ps | loop, settling run |
| lock_count, lock_correction, monitor_quiet | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | loop, transistor run, both references |
| spur at 1 GHz | ≤ −32 dBc | −60.5 dBc | −62.0 dBc | −54.9 dBc | loop, transistor run |
| power at 1 GHz, monitor running | ≤ 12 mW | 3.85 mW | | | loop, transistor run |
| monitor_power | ≤ 0.6 mW | 0.084 mW | | | loop, transistor run |
| static_phase_error | ≤ 150 ps | 29.3 ps | 37.4 ps | 20.7 ps | pfdcp |
| static_phase_error_mismatch, 8 samples | ≤ 150 ps | 20.9 to 63.0 ps | | | pfdcp |
| bandwidth_low, bandwidth_high, phase_margin | 0.6 to 3.0 MHz, ≥ 50° | not computed | | | the model is not built yet |
| lock_time | ≤ 40 µs | not computed | | | the logic and the model are not built yet |
| monitor_detect, monitor_quiet_model | ≤ 2 µs, 0 flags | not computed | | | the logic and the model are not built yet |
| model_agreement | ≤ 20 % | not computed | | | the model is not built yet |
| jitter, 10 kHz to 15 MHz (estimate) | ≤ 15 ps (12 ps stretch) | not computed | | | the bench noise is not built yet |
| logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, slack ≥ 0, 0 violations | not computed | | | the logic is not built yet |

Rows that are not met, and every part of the specification not built yet, are listed with their
reasons in `signoff/pending`, which CI prints. The open items that concern the circuit as it
stands are the temperature case (a band chosen at one temperature extreme misses its target at
the other) and the oscillator's range and drift at ss, −40 °C and 1.71 V, both from
`make crossings` (see the notes on the crossings), and the loop bench's CPU time, whose fit takes
four to five minutes a point against the plan's one.

CI's run above (`.ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-21) took 18.9 minutes
from start to end and 117 CPU minutes in all (bash's `times` for all that it ran, printed at its
end). Its benches took, in CPU seconds: blocks 230 to 273 a corner, drift 361 to 457 for each
end of the control window at tt and ss, loop 603 to 854 a point, pfdcp 24 to 29 a run (eleven
runs with the mismatch samples), and osc 19 to 21 a corner. A second clean-clone run of this
release the same afternoon gave the same figures in 24.3 minutes and 146 CPU minutes, every bench
25 to 35 % slower on a busier host, so CI's 150 CPU minutes hold with little margin. Both
configurations end SIGNOFF OPEN, with only the items of `signoff/pending` failing. The ff figure
of the drift row comes from an earlier clean-clone run of the same day that still held the row at
ff. That run took 36 minutes and 155 CPU minutes, over CI's budget, so the row now holds at tt and
ss in CI.

## Running it

```
make check                                             # netlists from the schematics, then the tests
make loop                                              # the whole transistor loop, tt, 62.5 MHz, monitor gated
make loop-full CORNER=ss_125C_1v71 FREF=62.5e6         # the same with the monitor running, any corner
make crossings                                         # block benches at the crossings of the corners
make blocks                                            # bench blocks at tt
```

The whole loop takes about an hour of CPU a point and prints its progress, in simulated time
against the run's end, while it runs. `make crossings` takes a few CPU hours and four cores.

CI (`.ci/run`) installs the Python packages of `requirements.txt`, runs `make check`, and then
`signoff run` on every configuration in `signoff/`. It prints each bench's CPU seconds, its wall
time, and the CPU time of everything it ran.

The project needs these tools on the machine: ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command, which runs the benches at the corners and holds each figure
to the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off. While rows
are open, the last line is SIGNOFF OPEN.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block to a schematic, edited as schematics |
| `spice/pll_core.spice` | Analog top with wire loads between blocks and supply decoupling |
| `spice/behavioural/` | The settling run's phase integrator, and the stand-ins used to close the first loop |
| `benches/pll_bench.py` | The benches blocks, drift, loop, pfdcp and osc, and the crossings' temperature case |
| `benches/measure.py`, `benches/drift.py` | Waveform measurements, tested in `tests/` |
| `benches/whole_loop.toml`, `crossings/` | Configurations for the whole loop and the crossings, kept outside `signoff/` |
| `signoff/` | Sign-off configurations (`pll.toml`, `vco.toml`), the locked rows and the open items |
| `doc/` | Datasheet, design review, crossings, floorplan and design notes (`doc/failures/`) |
