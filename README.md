# piste-lock

piste-lock is the receive half of a 16 Gb/s NRZ lane on the ASAP7 predictive
FinFET kit, from the pad to a 32-bit word at 500 MHz, on one 0.7 V supply over
0 to 100 °C. A 50 Ω termination and a two-stage CTLE feed four data and four
edge StrongARM slicers, clocked at quarter rate by the eight phases of a 4 GHz
differential ring. A transistor 1:2 demultiplexer brings the decisions to
2 GHz for the logic.

What sets the lane apart is its foreground slicer offset trim. Each slicer has
an auxiliary PMOS pair driven by a sign-magnitude voltage that a per-slicer
7-bit up/down counter picks from one shared resistor ladder. Trim runs with the
CTLE inputs shorted and the far end idle, so it cancels the CTLE's offset
together with each slicer's.

```
 bench TX ─ pads ─ package+board ─┬ rx_term ─ trim short ─ ctle_stage1 ─ ctle_stage2 ─┬ 4 data slicers ─┐
 0.6 Vppd  200 fF  (14 dB at 8 GHz)│ 50 Ω a leg                                          ├ 4 edge slicers ─┤
                                   200 fF a leg                 trim_mux x8 ◄─ trim_ladder                │
     ring: 4 x ring_stage + ring_dac ─ 8 x phase_buffer ─ 1 fF routes ─► slicer clocks                    │
                      └─► div2 ─► demux_cell x8 ◄────────────────────────────────────────────────────────┘
 rx_bias ◄─ iref (bench)              └─► d2g[7:0] e2g[7:0] clk2g
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated
wire loads, no layout) and names the run that made it. The logic and the
real-number model are not built yet, so nothing here comes from the model.

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors, 127 bits through the channel | 0 at tt, ss and ff | 0 | `signoff sim signoff/lane.toml lane --corner tt`; `python3 benches/lane.py --corner ss` and `--corner ff` |
| eye at the slicer input, slow corner | 359.9 mV, 0.897 UI | 40 mV, 0.35 UI | `python3 benches/lane.py --corner ss` |
| eye at the slicer input, typical | 344.9 mV, 0.880 UI | | `signoff sim signoff/lane.toml lane --corner tt` |
| energy per bit at typical, clock buffers included | 0.250 pJ/bit | 1.0 pJ/bit | `signoff sim signoff/lane.toml lane --corner tt` |
| differential return loss to 8 GHz, worst corner | 10.0 dB at ss | 8 dB | `signoff run signoff/lane.toml` (bench `rl`) |
| trim range referred to the input, weakest corner | ±60.1 mV at ss | ±45 mV | `signoff run signoff/lane.toml` (bench `trim`) |
| smallest trim step over all codes | 0.08 mV at tt | 0 mV | `signoff run signoff/lane.toml` (bench `trim`) |
| ring coverage at tt and ss, 0 and 100 °C | 2.46 to 4.93 GHz at its narrowest (ss 0 °C) | 3.6 to 4.4 GHz | `signoff run signoff/lane.toml` (bench `ring`) |
| ring coverage at ff | no result, the bench does not converge | 3.6 to 4.4 GHz | `signoff run signoff/lane.toml` (bench `ring`) |
| residual offset after trim, lock time, ±400 ppm runs, model agreement | not measured yet | | the offset bench, the model and the logic are not built |

Every figure is from the schematic at the corner named, with one mismatch draw
on every transistor. The datasheet (`doc/datasheet.rst`) has the full tables,
and `signoff/pending` lists every row not met and every part not built, with
its reason.

## Using it

Two commands do all the set-up and work on a fresh machine with the kit and
tools of this repository's CI installed:

| command | what it does |
|---|---|
| `make lane` | runs the whole lane at the typical corner and prints its figures |
| `make test` | builds the netlists, runs the unit tests and block benches, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs the Python packages pinned in `requirements.txt` and runs
`make test`.

The project needs `signoff`, the sign-off command installed on this machine. It
judges the figures that the benches print against the limits in
`signoff/lane.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

Until the logic and its model exist, the lane bench finds its own codes with
searches on transistor decks at the same corner: the band and DAC code for
4 GHz, then the trim codes with an up/down search that steps like the logic's
counters. The logic running on the model replaces these searches next.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the levels above them in `spice/levels/` |
| `benches/` | ngspice benches driven by Python, one a file |
| `rxbench/` | measurement code, channel and transmitter, mismatch draw |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, inputs in `tests/cases/` |
| `doc/` | datasheet, block interfaces, design review and design notes |
