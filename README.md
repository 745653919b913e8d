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

RESULTS_TABLE

Every figure is from the schematic (xschem netlists with junction areas and estimated wire
loads); nothing is extracted from a layout yet. Rows that are not met, and every part of the
specification not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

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
