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
CTLE's inputs shorted behind switches that cut them off from the pads, so it
cancels the CTLE's offset together with each slicer's whatever the far end sends.

Beyond the specification, the CTLE's peaking is a 3-bit code (4 to 17 dB at
8 GHz at typical) that the logic adapts once the CDR runs, from the balance of
late and early crossings after runs and after single bits. With it the lane
carried 8 to 24 dB channels at ss in the loss scan. A short-reach bit lowers
the CTLE's bias on short channels.

```
 bench TX ─ pads ─ package+board ─┬ rx_term ─ gate short ─ ctle_stage1 ─ ctle_stage2 ─┬ 4 data slicers ─┐
 0.6 Vppd  200 fF  (14 dB at 8 GHz)│ 50 Ω a leg                                          ├ 4 edge slicers ─┤
                                   200 fF a leg                 trim_mux x8 ◄─ trim_ladder                │
     ring: 4 x ring_stage + ring_kick + ring_dac ─ 8 x phase_buffer ─ 1 fF routes ─► slicer clocks        │
     (on vring from ring_regulator)                                                                       │
                      └─► div2 ─► demux_cell x8 ◄────────────────────────────────────────────────────────┘
 rx_bias ◄─ iref (bench)              └─► d2g[7:0] e2g[7:0] clk2g
```

## Results

Every figure below names the run that made it and says whether it comes from
the schematic (transistor netlists with estimated wire loads and the junctions
of every transistor; no analog block is drawn), from the logic on the
real-number model, or, for the logic's own timing and power, from its routed and
extracted layout. The full signoff run is one `.ci/run` on a clean clone of
commit 5e88358, whose signoff line was `SIGNOFF OPEN` with the adapted code
through 20 dB at ss and the model's AC pulse fit as its open rows
(`signoff/pending`), and which CI repeats on every landing.

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors in 127 bits on the model's codes, schematic | 0 at tt, ss, ff, tt with doubled wires, ss with doubled wires, ff with doubled wires | 0 | the full signoff run (`lane`) |
| eye at the slicer input, schematic, worst point | 296.5 mV (ff with doubled wires), 0.836 UI (ss) | 40 mV, 0.35 UI | the full signoff run (`lane`) |
| energy per bit at typical, regulator and clock buffers included, schematic | 0.360 pJ/bit (0.366 with doubled wires) | 1.0 pJ/bit (0.55 in the plan) | the full signoff run (`lane`) |
| model against transistors, eye height at the slicer input | 7.78% at most (ss with doubled wires), at the code the logic adapted | 20% | the full signoff run (`lane`) |
| transistor ring at the handed-over codes against the model's table | −60 to −11 ppm | ±150 ppm | the full signoff run (`lane`) |
| lock after reset, model, with the corner's noise and jitter | 21.05 µs at most over tt, ss and ff | 50 µs | the full signoff run (`model`) |
| errors after lock at +400 and −400 ppm against the bits sent, model | 0 in 10^6 bits each at tt, ss and ff | 0 | the full signoff run (`model`) |
| CDR phase margin over the ±400 ppm checks, model | 0.306 UI at least over tt, ss and ff |  | the full signoff run (`model`) |
| jitter tolerance at 1, 10 and 50 MHz, 0 errors in 10^6 bits after lock, model | 1, 0.3 and 0.3 UIpp at tt, ss and ff (the bench runs each row's limit alone, so these are lower bounds; `make jtol` sweeps) | 1.0, 0.3 and 0.3 UIpp (project rows) | the full signoff run (`model`) |
| error-rate estimate, the corner's voltage noise over the CDR's logged phases, model | 10^−40 (the method's floor) at tt, ss and ff | 10^−12 (stretch) | the full signoff run (`model`) |
| least CTLE tail margin over saturation, every peaking code and both bias modes, schematic | 55.9 mV (ss) | 0 mV | the full signoff run (`ctle`) |
| far end's signal left at the slicer inputs with the trim short closed, 50 MHz to 8 GHz, schematic | 0.0044% at most (ss) | 1% (project row) | the full signoff run (`ctle`) |
| training with the far end sending PRBS7 from reset at +400 ppm, model | lock at 13.91 µs at most, 0 errors in 10^6 bits, residual offset of the codes left 0.91 mV at most, at tt, ss and ff | 50 µs, 0, 12 mV (project rows) | the full signoff run (`model`) |
| logic bench around the model, and reset test in Icarus | 0 failures in 72 tests; of the 2 listed misses (both in `signoff/pending`) `adapt_slow_20db_from4` missed and `cdr_700ppm` passed at its seed; 0 unknown outputs after reset | 0 failures, 0 unknowns | the full signoff run (`logic`) |
| logic through the stock OpenROAD flow, routed, extracted layout: setup and hold slack with a 5% derate | setup +24.8 ps and hold +37.6 ps at the slow corner, setup +198.0 ps and hold +15.2 ps at the fast corner | 0 ps | the full signoff run (`flow`) |
| logic cells after the flow's synthesis | 6,861 (951 flops) | 7000 (project row) | the full signoff run (`flow`) |
| routing violations, and the derate read back from sign-off timing, extracted layout | 0 violations, 5.0% derate | 0, 5% at least | the full signoff run (`flow`) |
| logic power at typical, 2 GHz, extracted layout, switching activity of a simulated locked lane | 2.459 mW (0.154 pJ/bit, added to the lane's 0.360 pJ/bit: 0.514); 7.443 mW with vectorless activity | 3.5 mW (project row); 1.0 pJ/bit with the lane | the full signoff run (`flow`) |
| residual offset after trim, worst of 32 mismatch draws, schematic | 1.95 mV at tt | 12 mV | the full signoff run (`offset`) |
| offset before trim, worst of 32 mismatch draws, schematic | 19.9 mV at ff | printed only | the full signoff run (`offset`) |
| trim range referred to the input, weakest corner, schematic | ±51.2 mV at ss | ±45 mV | the full signoff run (`trim`) |
| smallest and largest trim step over all codes, schematic | 0 mV (ff, code 7) and 2.1 mV (ff, code 55) | 0 mV at least; 2 mV by design | the full signoff run (`trim`) |
| differential return loss to 8 GHz, worst point, schematic | 9.55 dB (ss with doubled wires) | 8 dB | the full signoff run (`rl`) |
| ring coverage at tt, ss and ff, 0 and 100 °C, both wire loads, schematic | lowest 3.448 GHz at most, highest 4.547 GHz at least, bands overlapping by 88 MHz at least | 3.6 to 4.4 GHz with 3% of margin | the full signoff run (`ring`) |
| least band overlap and largest DAC step over 32 DAC mismatch draws, schematic | 86 MHz, 133.5 ppm | above 0; 150 ppm by design | the full signoff run (`ring`) |
| ring supply sensitivity, every supply ±5 mV through `rx_bias` and the regulator, schematic | +1.3 to +7.6 ppm/mV | ±10 ppm/mV | the full signoff run (`ring`) |
| ring regulator: least rejection from `vddc` to 20 MHz, schematic | 44.1 dB (ss 100 °C) | 30 dB | the full signoff run (`regulator`) |
| ring regulator: voltage across its pass device at ss, band 7, code 1023, schematic | 123 mV (100 °C), 128 mV (0 °C) | 100 mV | the full signoff run (`regulator`) |
| demux launch after the falling edge of `clk2g`, ss and ff, schematic | 26.5 to 45.2 ps | inside the logic's 26.0 to 46.0 ps | the full signoff run (`demux`) |
| CTLE peaking at 8 GHz over its eight codes, schematic | 4.07 to 17.02 dB at tt, at least 1.05 dB a code at every corner | at most 6 and at least 16 dB at tt, rising with the code (project rows) | the full signoff run (`ctle`) |
| adapted CTLE code against the code of the model's largest eye, through 8, 14 and 20 dB | within one code at every corner but ss through 20 dB (code 3 against 5, open) | one code (project rows) | the full signoff run (`model`) |
| errors after adaptation through 8 and 20 dB against the bits sent, model | 0 in 10^6 bits each at tt, ss and ff | 0 | the full signoff run (`model`) |
| transistor lane at ss through 8, 14, 20 and 24 dB with the adapted code, schematic | 0 errors in 127 bits each; eye 534.6, 381.5, 178.7 and 125.6 mV; the reset code held fails to lock on the model through 24 dB | outside CI | `make loss-scan` on commit ff2ecea (14 dB from the clean-clone CI run of ff2ecea), all before the input isolation |
| energy per bit through 8 dB at ss, normal and short-reach CTLE bias, schematic | 0.325 and 0.258 pJ/bit | outside CI | `make loss-scan` on commit ff2ecea |
| ring, DAC and phase buffers near 4 GHz, schematic | 1.04 to 1.11 mW over corners, with the regulator's own 0.58 to 0.63 mA from `vddc` | 3.2 mW with the regulator (plan) | the full signoff run (`ring`, `regulator`) |

The lane and model benches carry one mismatch draw on every transistor and the
offset bench 32 draws, while the `rl`, `ctle_ac`, `demux`, `trim`,
`regulator`, `dac_step` and `ring_start` benches and the ring's band edges
carry none. The lane's band, DAC
and trim codes and its sampling phase come from the logic trained on the model
at the same corner, never from a search on transistors. The datasheet
(`doc/datasheet.rst`) has the full tables, and `signoff/pending` lists every row
not met and every part not built, with its reason.

## Using it

Two commands do all the set-up and work on a fresh machine with the kit and
tools of this repository's CI installed:

| command | what it does |
|---|---|
| `make lane` | characterises the blocks, trains the logic on the model and runs the whole lane at the typical corner, printing its progress and figures |
| `make logic-bench` | runs the logic's self-checking bench around the model and its reset test |
| `make crossings` | outside CI: runs the `rl`, `ctle`, `trim` and `ring` benches at four crossed corners (slow and cold, fast and hot at low supply, slow transistors with fast passives and the reverse) against the same rows; results in the datasheet under "Crossed corners" |
| `make flow` | takes `rx_logic` through the stock OpenROAD flow on asap7 (`flow/run.sh`, into `build/flow`) and prints its slack at the slow and fast corners, routing violations, derate and power. The power at typical takes its switching activity from a simulation of the routed netlist against the model in a locked lane (`flow/activity.py`), and the vectorless figure is printed beside it. While the files the implementation reads, the tools and the core count stay the same, it only times the kept routed design again |
| `make margins` | outside CI: runs the margin sweep over four wire-load cases (about 7 CPU hours) and writes the datasheet's margin table and plot |
| `make ber-estimate` | outside CI: the error-rate estimate on the model at tt, ss and ff on the logic bench's parameter sets, which `benches/model_cases.py` generates from the model bench at each corner (about 15 CPU s a corner after one Verilator build), with its bathtub CSVs and plot in `doc/plots` |
| `make jtol` | outside CI: the jitter tolerance of the model from 100 kHz to 80 MHz at tt, ss and ff from the same files (about 190 CPU s a corner), with its CSVs and plot in `doc/plots` |
| `make loss-scan` | outside CI: the whole lane at ss through 8, 20 and 24 dB of channel loss with the adapted CTLE code, through 8, 14, 20 and 24 dB with the reset code held, and at 8 dB in short-reach mode (eight lane bench runs, four at a time, each in its own folder under `build/loss_scan`), into `doc/loss_scan.csv` and `doc/plots/loss_scan.png`; the adapted 14 dB point is the signoff run's lane bench at ss, added with `LOSS_SCAN_NOMINAL=LOG` |
| `make test` | lints the logic, builds the netlists, runs the unit tests and block benches, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Every target that runs Python first installs the packages pinned in
`requirements.txt` with `python3 -m pip`, and again whenever that file changes
(`build/requirements.stamp` records the install).

`.ci/run` installs make and rsync, checks
that ngspice, Verilator, Icarus, Yosys, OpenROAD and `signoff` are on the path
and that `FLOW_HOME` (default `/opt/orfs/flow`) holds the OpenROAD flow scripts
with the asap7 platform, and runs `make test`.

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
codes of the model's lock at 0 ppm. A 1.3 ns pre-run with the far end idle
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
| `flow/` | the script, `config.mk`, constraints, on-chip variation and hooks that take `rx_logic` through the stock OpenROAD flow, and its sign-off timing |
| `model/` | the real-number SystemVerilog model of channel, CTLE, slicers, ring and demux |
| `tb/` | the Verilator testbench of the logic on the model and the Icarus reset test |
| `benches/` | ngspice, Verilator and Icarus benches driven by Python, one a file |
| `rxbench/` | measurement code, channel and transmitter, mismatch draw |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, inputs in `tests/cases/` |
| `doc/` | datasheet, block interfaces, design review and design notes |
