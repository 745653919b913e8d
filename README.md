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
| range_low: lowest frequency of the lowest band | ≤ 500 MHz | 250 / 226 / 296 MHz | tt / ss / ff | schematic | bench blocks, run by hand (note 1) |
| range_high: highest frequency of the highest band | ≥ 1000 MHz | 1685 / 1496 / 2033 MHz | tt / ss / ff | schematic | same runs |
| band_overlap: least overlap of adjacent bands | ≥ 8 % | 23.2 / 13.6 / 35.0 % | tt / ss / ff | schematic | same runs |
| bandwidth_low, bandwidth_high, phase_margin | 0.6 to 3.0 MHz, ≥ 50° | not computed | all | model | the model is not built yet |
| lock_time | ≤ 40 µs | not computed | all | model | the logic and the model are not built yet |
| monitor_detect, monitor_quiet_model | ≤ 2 µs, 0 flags | not computed | all | model | the logic and the model are not built yet |
| lock_typical, lock: worst phase error, last 32 cycles, at 62.5 / 31.25 MHz | ≤ 150 ps | LOOP_LOCK | tt / ss / ff | schematic | bench loop, run by hand (note 2) |
| monitor_quiet: monitor hits in lock, last 64 cycles | 0 | LOOP_HITS | tt / ss / ff, both references | schematic | same runs |
| spur at 1 GHz | ≤ −32 dBc | LOOP_SPUR | tt / ss / ff | schematic | same runs |
| power at 1 GHz, monitor running | ≤ 12 mW | LOOP_POWER | tt | schematic | same run |
| monitor_power | ≤ 0.6 mW | LOOP_MON | tt | schematic | same run |
| model_agreement | ≤ 20 % | not computed | all | model and schematic | the model is not built yet |
| static_phase_error, with mismatch | ≤ 150 ps | not computed | all | schematic | the bench pfdcp is not built yet |
| jitter, 10 kHz to 15 MHz (estimate) | ≤ 15 ps (12 ps stretch) | not computed | tt | estimate | the bench noise is not built yet |
| logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, slack ≥ 0, 0 violations | not computed | — | RTL | the logic is not built yet |

Note 1. `benches/pll_bench.py blocks` run by hand on 2026-12-20 at tt_027C_1v80, ss_125C_1v71 and
ff_n40C_1v89, with the corner headers and cell netlists that signoff gives it, outside CI. The
same runs gave the block figures of the datasheet.

Note 2. `benches/pll_bench.py loop` run by hand on 2026-12-20 at each corner and reference end,
in the same way. NOTE2_TAIL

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
