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

| Row of the specification | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| range_low: lowest frequency of the lowest band | ≤ 500 MHz | 290 / 234 / 349 MHz | tt / ss / ff | schematic | bench blocks in `.ci/run` (note 1) |
| range_high: highest frequency of the highest band | ≥ 1000 MHz | 1743 / 1474 / 2036 MHz | tt / ss / ff | schematic | same run |
| band_overlap: least overlap of adjacent bands | ≥ 8 % | 15.4 / 11.4 / 22.7 % | tt / ss / ff | schematic | same run |
| bandwidth_low, bandwidth_high, phase_margin | 0.6 to 3.0 MHz, ≥ 50° | not computed | all | model | the model is not built yet |
| lock_time | ≤ 40 µs | not computed | all | model | the logic and the model are not built yet |
| monitor_detect, monitor_quiet_model | ≤ 2 µs, 0 flags | not computed | all | model | the logic and the model are not built yet |
| lock_typical, lock: worst phase error, last 32 cycles, at 62.5 / 31.25 MHz | ≤ 150 ps | 146 / 36 ps at tt, 306 / 89 ps at ss (not met at 62.5 MHz), 42 / 35 ps at ff | tt / ss / ff | schematic | bench loop in `.ci/run` (note 1) |
| monitor_quiet: monitor hits in lock, last 64 cycles | 0 | 0 at tt and ff; 0 at ss and 31.25 MHz, 1 at ss and 62.5 MHz (not met) | tt / ss / ff, both references | schematic | same run |
| spur at 1 GHz | ≤ −32 dBc | −52.5 / −46.6 / −55.4 dBc | tt / ss / ff | schematic | same run |
| power at 1 GHz, monitor running | ≤ 12 mW | 3.84 mW | tt | schematic | same run |
| monitor_power | ≤ 0.6 mW | 0.083 mW | tt | schematic | same run |
| model_agreement | ≤ 20 % | not computed | all | model and schematic | the model is not built yet |
| static_phase_error, with mismatch | ≤ 150 ps | not computed | all | schematic | the bench pfdcp is not built yet |
| jitter, 10 kHz to 15 MHz (estimate) | ≤ 15 ps (12 ps stretch) | not computed | tt | estimate | the bench noise is not built yet |
| logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, slack ≥ 0, 0 violations | not computed | — | RTL | the logic is not built yet |

Note 1. `.ci/run` in a clean clone of this repository with an empty HOME, on 2026-12-20, which
ran `signoff run signoff/pll.toml` (benches blocks and loop at tt_027C_1v80, ss_125C_1v71 and
ff_n40C_1v89, both reference ends); the figures are from that run's bench logs. The same run gave
the block figures of the datasheet. Its sign-off verdict was SIGNOFF FAIL only because the
monitor row at ss and 62.5 MHz was not yet on the pending list. A second clean-clone `.ci/run`
with that row listed gave the same figures and ended with SIGNOFF OPEN. Each run took about 50 to
56 minutes on 8 cores, with each loop point using 1720 to 2640 s of CPU for its loop run.

The loop at ss and 62.5 MHz misses its lock and monitor rows because the oscillator keeps
drifting while the off bands' floating MIM plates settle, so the loop settles 10.5 mV from the
preset its dry run read and the error on C1 decays too slowly for the window; see the design
review (L1, L2) and `signoff/pending`.

CI's `signoff run` repeats every row at tt, ss and ff, and its table
(`build/signoff/pll/spec/table.md`) is the reference; where it and this table differ, CI's run is
the later one. Every figure is from the schematic (xschem netlists with junction areas and
estimated wire loads); nothing is extracted from a layout yet. Rows that are not met, and every
part of the specification not built yet, are listed with their reasons in `signoff/pending`,
which CI prints.

## Running it

```
make loop     # the transistor loop at the typical corner, both reference ends
make check    # netlists from the schematics, then the tests
```

`make blocks` runs the block benches at the typical corner. CI (`.ci/run`) installs the Python
packages of `requirements.txt`, runs `make check`, and then `signoff run` on every configuration
in `signoff/`.

The project needs these tools on the machine: ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command, which runs the benches at the corners and holds each figure
to the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off. While rows
are open, the last line is SIGNOFF OPEN.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block to a schematic |
| `xschem/generate/` | The scripts that write those schematics (`make schematics`); a test checks that they match |
| `spice/pll_core.spice` | Analog top with wire loads between blocks and supply decoupling |
| `spice/behavioural/` | Behavioural stand-ins used to close the loop before the transistors |
| `benches/pll_bench.py` | Benches blocks and loop |
| `benches/measure.py` | Waveform measurements, tested in `tests/` |
| `signoff/` | Sign-off configuration, the locked rows and the open items |
| `doc/` | Datasheet, design review and design notes |
