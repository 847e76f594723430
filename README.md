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
wire loads, no layout) and names the run that made it, except the lock and
±400 ppm figures, which come from the logic on the model.

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors, 127 bits, first lane with its own transistor searches | 0 at tt, ss and ff | 0 | `signoff sim signoff/lane.toml lane --corner tt`; `python3 benches/lane.py --corner ss` and `--corner ff` |
| eye at the slicer input, slow corner | 359.9 mV, 0.897 UI | 40 mV, 0.35 UI | `python3 benches/lane.py --corner ss` |
| eye at the slicer input, typical | 344.9 mV, 0.880 UI | | `signoff sim signoff/lane.toml lane --corner tt` |
| energy per bit at typical, clock buffers included | 0.250 pJ/bit | 1.0 pJ/bit | `signoff sim signoff/lane.toml lane --corner tt` |
| differential return loss to 8 GHz, worst corner | 9.83 dB at ss | 8 dB | `signoff sim signoff/lane.toml rl --corner ss` |
| trim range referred to the input, weakest corner | ±60.0 mV at ss | ±45 mV | `python3 benches/trim.py --corner ss` (bench `trim`) |
| smallest trim step over all codes | 0 mV at tt (both codes of the carry at code 7 flip in the same 0.3 mV level) | 0 mV | `python3 benches/trim.py --corner tt` (bench `trim`) |
| ring coverage at tt, ss and ff, 0 and 100 °C | lowest 3.442 GHz at most (ff 100 °C), highest 4.757 GHz at least (ss 0 °C), bands overlapping by 106 MHz at least | 3.6 to 4.4 GHz | `python3 benches/ring.py --corner C --temp T` |
| least band overlap over 32 DAC mismatch draws | 94.9 MHz (ss 100 °C) | | `python3 benches/ring.py --corner ss --temp 100` |
| ring, DAC and phase buffers near 4 GHz, typical | 1.95 mW | 1.5 to 2.5 mW (design budget) | `python3 benches/ring.py --corner tt --temp 0` |
| lock after reset, model | 21.06 µs at tt | 50 µs | `signoff sim signoff/lane.toml model --corner tt` |
| errors after lock at +400 and −400 ppm, model | 0 in 10^6 bits each at tt | 0 | `signoff sim signoff/lane.toml model --corner tt` |
| PRBS7 errors on the model's codes, 127 bits | 50 at tt, the ring drifts during the run | 0 | `signoff sim signoff/lane.toml lane --corner tt` |
| model against transistors, eye height at the slicer input | 1.5% at tt (344.9 against 339.7 mV) | 20% | `signoff sim signoff/lane.toml lane --corner tt` |
| residual offset after trim, worst of 32 mismatch draws | 3.11 mV at ff (1.35 at tt, 1.91 at ss) | 12 mV | `python3 benches/offset.py --corner ff` (bench `offset`) |
| offset before trim, worst of 32 mismatch draws | 26.2 mV at ff (24.3 at tt, 25.0 at ss) | printed only | `python3 benches/offset.py --corner C` (bench `offset`) |

Every figure is from the schematic at the corner named. The lane and model
benches carry one mismatch draw on every transistor and the offset bench 32
draws, while the `rl`, `ctle_ac`, `demux`, `trim` and `ring_start` benches and the
ring's band edges carry none. The datasheet (`doc/datasheet.rst`) has the full tables,
and `signoff/pending` lists every row not met and every part not built, with
its reason.

## Using it

Two commands do all the set-up and work on a fresh machine with the kit and
tools of this repository's CI installed:

| command | what it does |
|---|---|
| `make lane` | characterises the blocks, trains the logic on the model and runs the whole lane at the typical corner, printing its progress and figures |
| `make logic-bench` | runs the logic's self-checking bench around the model and its reset test |
| `make test` | lints the logic, builds the netlists, runs the unit tests and block benches, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs the Python packages pinned in `requirements.txt`, checks
that ngspice, Verilator, Icarus, Yosys and `signoff` are on the path, and runs
`make test`.

The project needs `signoff`, the sign-off command installed on this machine. It
judges the figures that the benches print against the limits in
`signoff/lane.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

The lane takes its codes from the logic. `benches/model.py` characterises the
blocks on transistors at the corner with the lane's mismatch draw, writes the
model's parameter file and runs `rx_logic` on the model from reset (bench
`model`). With `--lane` (bench `lane`, also `python3 benches/lane.py`) it goes
on to the whole lane on transistors with the band, integral DAC code and trim
codes of the model's lock at 0 ppm. A 1.5 ns pre-run with the far end idle
starts from the settled ring of the characterisation's loaded clock run and
measures the ring at those codes, the transmitter's bit time is set to a
quarter of that period, and the transmitter is placed so that slicer 0 samples
at the model's locked phase. `python3 benches/plot_training.py` draws the
model run's training trace at typical.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the levels above them in `spice/levels/` |
| `rtl/` | `rx_logic`, synthesisable SystemVerilog, one module a file |
| `model/` | the real-number SystemVerilog model of channel, CTLE, slicers, ring and demux |
| `tb/` | the Verilator testbench of the logic on the model and the Icarus reset test |
| `benches/` | ngspice, Verilator and Icarus benches driven by Python, one a file |
| `rxbench/` | measurement code, channel and transmitter, mismatch draw |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, inputs in `tests/cases/` |
| `doc/` | datasheet, block interfaces, design review and design notes |
