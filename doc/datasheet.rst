piste-lock receive lane datasheet
=================================

piste-lock receives 16 Gb/s NRZ from a package and board channel of 14 dB loss
at 8 GHz and delivers 16 demultiplexed decisions at 2 GHz (``d2g[7:0]`` data,
``e2g[7:0]`` edges) on ASAP7 at 0.7 V. A 50 Ω termination and a two-stage CTLE
drive four data and four edge StrongARM slicers, clocked by the eight phases of
a 4 GHz four-stage differential ring. Each slicer carries its own offset trim, an
auxiliary PMOS pair driven by a sign-magnitude voltage picked from one shared
resistor ladder.

Figures come from the schematic (the hand-written transistor netlists with
estimated wire loads of 0.15 fF a local net and 1 fF a clock-phase route) or,
where a table says so, from the real-number model running ``rx_logic``. Nothing
is drawn, so no figure comes from an extracted layout. Mismatch (15 mV of
threshold at one fin over the square root of the fin count) is carried only
where a bench draws it. The lane and model benches apply one draw (``lane_a``)
to each of the lane's 2332 transistors, and the offset bench applies 32 named
draws to the CTLE, slicers and trim. The ring bench applies 32 named draws to
the DAC cells for its band overlap and none for its band edges. The ``rl``,
``ctle_ac``, ``demux``, ``trim``, ``dac_step`` and ``ring_start`` benches carry
no mismatch. Each table names its run. The runs named "full signoff run" are
one ``.ci/run`` on a clean clone of commit fcd9cae (last line SIGNOFF PASS),
whose figures CI repeats on every landing.

Operation
---------

The lane takes its codes from the logic running on the model at the same
corner (``benches/model.py``):

1. Short transistor runs with the lane's draw characterise the blocks: the
   pulse at the slicer input from a step of the far end, the CTLE's output with
   ``trim_short`` closed, each slicer's threshold from staircases at code 64 and
   at eight other codes, the trim voltage of every code, the slicers' sampling
   instant, the DAC current of every code, the ring alone on its regulator
   (first for 6 ns, so that the regulator settles, then at three or four codes
   from that state) and the ring with every load of the lane at the code nearest
   4 GHz in the band that the band search will keep. That loaded run starts
   from the ring alone's state at the same code, lasts 2.8 ns, is read over its
   last 1.3 ns and sets the level of the model's ring table. The bench clocks of
   the slicer runs swing to the ring's rail as the ring alone measured it.
2. ``rx_logic`` trains on the model from reset with the far end idle until
   20 µs, and its lock at 0 ppm hands over the band, the integral DAC code, the
   eight trim codes and the sampling phase.
3. A 1.3 ns pre-run of the whole lane with the far end idle starts every node
   but the trim network's from the loaded run's final state and measures the
   ring at the handed-over codes, over all eight phases. The
   transmitter's bit time is a quarter of the measured period, and the bench
   fails beyond 400 ppm.
4. The lane run starts every node from the pre-run's final state and sends a
   12-bit PRBS7 preamble and 127 compared bits. The transmitter's start is set
   so that slicer 0 samples at the model's locked phase, from the pulse's main
   cursor and slicer 0's clock delay, never from the transistor eye.

The runs of the whole lane, the loaded clock run and the runs of the ring alone
take a 3 ps step limit, as do the slicer staircases and the sampling-instant
sweep. The pulse comes from a step run at 2 ps with the slicers held in reset.

The decisions are read from ``d2g`` and ``e2g`` at the rising edges of
``clk2g`` (the demux launches on the falling edge), put in time order and
compared with the bits sent.

Interface requirement: the far end must hold electrical idle (zero differential)
while trim runs, because ``trim_short`` across the CTLE inputs is a small switch
(1.6 kΩ at typical) that cannot null live data.

Whole lane
----------

Runs: bench ``lane`` in the full signoff run, at tt, ss and ff with the
estimated wire loads and with them doubled (``signoff sim signoff/lane.toml lane
--corner C`` runs both wire loads of a corner), schematic with the lane's draw.
Every point took its band, DAC code, trim codes and sampling phase from the logic
on the model at the same corner and wire load.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - tt, wires doubled
     - ss, wires doubled
     - ff, wires doubled
     - limit
   * - PRBS7 errors in the compared bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bits compared
     - 127
     - 127
     - 127
     - 127
     - 127
     - 127
     - 127 at least
   * - eye height at the slicer input (mV)
     - 338.2
     - 356.0
     - 283.7
     - 337.8
     - 356.1
     - 283.5
     - 40 at least
   * - eye width at the slicer input (UI)
     - 0.873
     - 0.879
     - 0.879
     - 0.873
     - 0.879
     - 0.879
     - 0.35 at least
   * - model against transistors, eye height (%)
     - 2.17
     - 0.78
     - 3.57
     - 2.06
     - 0.70
     - 3.52
     - 20 at most
   * - edge decisions against equal data neighbours, wrong of checked
     - 0 of 63
     - 0 of 63
     - 0 of 63
     - 0 of 63
     - 0 of 63
     - 0 of 63
     - 0
   * - transistor ring against the model at the handed-over codes (ppm)
     - −11
     - −19
     - −6
     - −3
     - +108
     - −7
     - ±150
   * - transmitter offset from 16 Gb/s (ppm)
     - −42
     - −19
     - +14
     - +6
     - +144
     - −45
     - ±400
   * - sampling phase from the eye centre, first and last compared bit (UI)
     - −0.012, −0.014
     - −0.065, −0.085
     - +0.028, +0.025
     - −0.071, −0.068
     - −0.130, −0.144
     - +0.071, +0.068
     - 
   * - mean at the slicer input (mV)
     - 3.04
     - 2.12
     - 3.05
     - 2.86
     - 2.54
     - 3.11
     - 
   * - band and integral DAC code from the model
     - 5, 470
     - 5, 834
     - 4, 643
     - 5, 500
     - 5, 867
     - 4, 661
     - 
   * - energy per bit (pJ/bit)
     - 0.387
     - 0.342
     - 0.454
     - 0.394
     - 0.348
     - 0.461
     - 1.0 at most at tt
   * - CPU time of the bench (s)
     - 1622
     - 1703
     - 1837
     - 1473
     - 1963
     - 1742
     - 

The sampling phase moved by 0.019 UI at most over the compared bits, so the
transmitter's bit time from the 1.5 ns pre-run matched the ring of the lane run.
The transistor ring at the handed-over codes lay within −19 to
+108 ppm of the model's table.

The eye at the slicer input at typical (``doc/plots/eye_tt.png``, from the
typical point of the full signoff run, made by ``benches/plot_eye.py``):

.. image:: plots/eye_tt.png

Energy
------

Energy per bit counts every supply of the lane over the compared bits: the CTLE,
termination divider, bias and ladder (``vdda``), the ring, DAC and phase buffers
(``vddc``), and the slicers, trim muxes, divider and demux (``vddd``). The logic's
power from the flow is added under Logic implementation. Runs: bench ``lane``
in the full signoff run.

.. list-table::
   :header-rows: 1

   * - supply (pJ/bit)
     - tt
     - ss
     - ff
   * - ``vdda``: CTLE, termination divider, bias, ladder
     - 0.225
     - 0.203
     - 0.249
   * - ``vddc``: ring, DAC, phase buffers
     - 0.141
     - 0.122
     - 0.175
   * - ``vddd``: slicers, trim muxes, divider, demux
     - 0.022
     - 0.017
     - 0.029
   * - total, against 1.0 pJ/bit at typical
     - 0.387
     - 0.342
     - 0.454

At typical the lane draws 6.2 mW at 16 Gb/s. The two CTLE stages take
most of it and the ring with its DAC and buffers the next share. With the wire
loads doubled the total at typical is 0.394 pJ/bit.

Training on the model
---------------------

Runs: bench ``model`` in the full signoff run (``signoff sim signoff/lane.toml
model --corner C``). The logic trains on the model from reset with the far end
idle until 20 µs, then checks 10^6 bits of PRBS7 with the far end 400 ppm fast
and 400 ppm slow. The model's noise (1.0 mV) and the ring's random jitter
(0.048 ps a period) are stated estimates, seeded.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - lock after reset (µs)
     - 21.05
     - 21.05
     - 21.05
     - 50 at most
   * - errors in 10^6 bits at +400 ppm
     - 0
     - 0
     - 0
     - 0
   * - errors in 10^6 bits at −400 ppm
     - 0
     - 0
     - 0
     - 0
   * - model assertion errors
     - 0
     - 0
     - 0
     - 
   * - band and integral DAC code at lock
     - 5, 470
     - 5, 834
     - 4, 643
     - 
   * - trim codes of the eight slicers
     - 62 73 26 57 62 58 75 54
     - 62 75 18 57 62 57 77 52
     - 62 72 29 58 62 58 77 54
     - 
   * - CDR phase margin at +-400 ppm (UI)
     - 0.226
     - 0.250
     - 0.214
     - 
   * - error rate estimate at the locked phase (log10)
     - -7.9
     - -40.0
     - -6.8
     - −12 (stretch)
   * - CPU time of the bench (s)
     - 729
     - 831
     - 749
     - 600 (budget)

The training trace at typical (``doc/plots/training_tt.png``, from the typical
point of the full signoff run, made by ``benches/plot_training.py``):

.. image:: plots/training_tt.png

Front end
---------

Runs: ``python3 benches/rl.py --corner C`` with and without ``--wire-scale 2``,
``python3 benches/ctle_ac.py --corner C``. Both benches bias the CTLE from
``rx_bias`` with the bench's 20 µA reference and load it with the eight slicers.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - differential return loss to 8 GHz (dB)
     - 11.61
     - 9.83
     - 13.05
     - 8 at least
   * - the same with wire loads doubled (dB)
     - 11.60
     - 9.82
     - 13.05
     - 8 at least
   * - CTLE DC gain (dB)
     - −0.97
     - −1.41
     - −0.93
     -
   * - CTLE peaking at 8 GHz (dB)
     - 12.48
     - 12.28
     - 10.76
     -
   * - first-stage tail, V_DS − V_DSAT (mV)
     - 106
     - 60
     - 148
     -
   * - second-stage tail, V_DS − V_DSAT (mV)
     - 139
     - 55
     - 215
     -
   * - CTLE output common mode (V)
     - 0.503
     - 0.451
     - 0.558
     -
   * - termination centre tap (V)
     - 0.455
     - 0.432
     - 0.478
     -

At ss 0 °C (``--temp 0``) the tail margins are 61 and 68 mV and the peaking is
13.59 dB. Both tails of a stage sit at the same operating point, since the
bench applies no mismatch.

The worst return loss lies at 8 GHz at every corner. The channel model loses
14.00 dB at 8 GHz between the bumps and 14.46 dB with the 200 fF pads at each
end (``python3 benches/channel_check.py``, ``benches/plot_channel.py``):

.. image:: plots/channel_loss.png

Offset trim
-----------

Runs: bench ``trim`` in the full signoff run (``python3 benches/trim.py --corner C``), one nominal
slicer on the ladder and its mux, for the range and steps, and the full signoff
run (``lane``) for the lane's codes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - trim range referred to the input, smaller side (mV)
     - 69.4
     - 60.9
     - 74.7
     - 45 at least
   * - smallest step over the 127 steps (mV)
     - 0.30 (code 7)
     - 0.70 (code 126)
     - 0.66 (code 125)
     - 0 at least
   * - largest step (mV)
     - 3.0 (code 95)
     - 2.1 (code 95)
     - 4.2 (code 31)
     - 2 by design, not a limit
   * - lane trim codes of the eight slicers
     - 62 73 26 57 62 58 75 54
     - 62 75 18 57 62 57 77 52
     - 62 72 29 58 62 58 77 54
     -

The bench measures the threshold by rising ramps at both codes of every coarse
carry, which share one grid of 0.3 mV levels in one deck, and takes it as linear
in the trim voltage inside a group. Its windows are predicted from anchors at
seven codes, found in 1 mV levels, and every ramp runs with a 3 ps step limit. A step reads 0 when both codes of a carry flip in
the same level. At code 7 at tt the earlier staircase version found 0.08 mV,
the first ramp version 0 and the present one 0.30 mV, all within a level of
each other. The step Δ of the ladder is 4.495 mV at 0.70 V and every step of the trim
voltage lies between 4.49 and 4.51 mV. The largest steps sit at the coarse
carries, where the aux pair's gate common mode jumps 7.5Δ, and miss the 2 mV
design target. Mid-code is 63.5, so the lane's trim codes show how far each
slicer with the CTLE sat off before trim in this draw. Slicer 2 took the most,
about 38 steps (roughly 41 mV) at typical.

Offset before and after trim
----------------------------

Runs: bench ``offset`` in the full signoff run (``python3 benches/offset.py
--corner C``), on the schematic.

The ``trim`` bench carries no mismatch. The ``offset`` bench does, with 32 named
draws (``offset_00`` to ``offset_31``). Each draw covers one slicer with its mux
and load, and a front end of ``rx_term``, ``rx_bias`` and both CTLE stages. With
``trim_short`` closed, an operating point gives the CTLE's output offset in each
draw. Rising ramps at the slicer input find the slicer's threshold at the
counter's reset code 64, first in 8 mV and then in 1.5 mV levels, and the offset
before trim is that threshold less the CTLE's offset. A Python copy of the
logic's offset counter, which matches ``rtl/offset_counter.sv`` cycle for cycle
in Icarus, then trims each draw. It votes on decisions predicted from the trim
voltage at all 128 codes (operating points) and from nominal thresholds at five
codes, moved to the draw's own measured thresholds. Both codes of the final
dither are measured by ramps in 0.6 mV levels, and the search is repeated until
its final code stays put. Every ramp deck holds two slicers and runs with a
3 ps step limit, which moves a flip by up to 0.2 mV near mid-code and 0.4 mV at
the end codes against 1 ps. The residual is the threshold measured
at that code, less the CTLE's offset.

.. list-table::
   :header-rows: 1

   * - figure, 32 draws
     - tt
     - ss
     - ff
     - limit
   * - residual offset after trim, worst draw (mV)
     - 1.60
     - 1.81
     - 1.66
     - 12 at most
   * - offset before trim, worst draw (mV)
     - 25.5
     - 24.7
     - 26.9
     - printed only
   * - offset before trim, one sigma over the draws (mV)
     - 10.0
     - 9.7
     - 10.6
     - 12 by design
   * - CTLE output offset, worst draw (mV)
     - 6.3
     - 5.6
     - 6.4
     -
   * - counters ending at a rail
     - 0
     - 0
     - 0
     - 0

The counter leaves the lower code of its dither, so every residual is positive
and smaller than the step above it. The offset before trim comes from ramps in
1.5 mV levels, so it is good to about 1 mV. Next to a carry the steps reach
4.2 mV at ff, so a draw whose counter ends one code further would show a
residual of that size.

Clock
-----

Runs: bench ``ring`` in the full signoff run (``python3 benches/ring.py
--corner C --temp T --wire-scale W``), schematic, slicers and ``div2`` as
loads. Each run starts with the ring's low nodes and the tail at the running
tail voltage and with a nodeset from an earlier run's operating point, runs at a
3 ps step limit for 0.2 ns plus 1.6 periods of a slower point, and measures the
period from both clock edges. The overlap over 32
draws comes from DC currents of ``ring_dac`` with each named draw and the
measured frequency of each band at codes 0 and 1023, not from ring transients.
The supply sensitivity is measured with ±10 mV on the ring's supply at the band
edge nearest 4 GHz.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest (GHz)
     - highest (GHz)
     - least overlap (MHz)
     - least overlap, 32 DAC draws (MHz)
     - supply (ppm/mV)
     - wire loads doubled: lowest / highest (GHz) / overlap (MHz)
   * - tt 0 °C
     - 2.883
     - 4.756
     - 181
     - 161
     - +276
     - 2.881 / 4.735 / 180
   * - tt 100 °C
     - 3.004
     - 4.846
     - 184
     - 170
     - −78
     - 3.002 / 4.823 / 186
   * - ss 0 °C
     - 2.643
     - 4.681
     - 113
     - 101
     - +236
     - 2.640 / 4.658 / 118
   * - ss 100 °C
     - 2.740
     - 4.741
     - 112
     - 102
     - −77
     - 2.738 / 4.720 / 118
   * - ff 0 °C
     - 3.130
     - 4.819
     - 228
     - 205
     - +310
     - 3.127 / 4.798 / 225
   * - ff 100 °C
     - 3.266
     - 4.930
     - 238
     - 218
     - −166
     - 3.264 / 4.912 / 240

The ring covers 3.6 to 4.4 GHz at every corner and both temperatures, with the
estimated wire loads and with them doubled. Band code 0 is the slowest band and
a higher DAC code is faster. The DAC span of one band is 1.35 to 2.20 times the
widest band spacing, least at ss, where the band capacitors are largest. Without
mismatch a DAC step is 94 to 114 ppm of the frequency. Over the 32 draws every
step stays positive (12.2 ppm at least) but the largest reaches 207 ppm at ff
0 °C, above the 150 ppm of the design target. The band edges at full code other
than bands 0 and 7 and the one nearest 4 GHz are interpolated in the band
number from the measured spans (within 0.015% of measured edges at tt 25 °C).

Near 4 GHz at typical (tt 0 °C) the ring, DAC and phase buffers draw 2.23 mW,
and 1.83 to 3.14 mW over the other corners and temperatures. The supply
sensitivity is large and changes sign with temperature, from −166 ppm/mV at
ff 100 °C to +310 ppm/mV at ff 0 °C.

Random jitter of the ring
~~~~~~~~~~~~~~~~~~~~~~~~~

Transient runs are noiseless, so the ring's random jitter is an estimate from
its kT/C noise, computed by the ring bench at the band edge nearest 4 GHz. The
node capacitance C is the charge that the DAC current delivers in a period,
spread over the eight node swings of a period. Each of the eight stage delays
of a period sees sqrt(kT/C) on both halves of the stage against twice the
single-ended slew S at the crossing, so the period jitter is
sqrt(8) · sqrt(kT/C) / (sqrt(2) · S). A bang-bang CDR tracks the resulting random
walk like a first-order loop, which leaves an rms phase error of the period
jitter times sqrt(f / (4π · f_bw)). We take f_bw = 4 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - node C (fF)
     - swing (V)
     - slew (mV/ps)
     - a period (ps rms)
     - under a 4 MHz CDR (ps rms)
   * - tt 0 °C
     - 143
     - 0.295
     - 10.0
     - 0.032
     - 0.29
   * - tt 100 °C
     - 195
     - 0.252
     - 7.4
     - 0.044
     - 0.40
   * - ss 0 °C
     - 148
     - 0.315
     - 10.2
     - 0.031
     - 0.28
   * - ss 100 °C
     - 162
     - 0.264
     - 7.5
     - 0.048
     - 0.42
   * - ff 0 °C
     - 176
     - 0.284
     - 9.4
     - 0.031
     - 0.28
   * - ff 100 °C
     - 196
     - 0.229
     - 6.8
     - 0.048
     - 0.43

These are estimates from the schematic, from the ring bench in the full signoff
run. The slew weighs rising and falling crossings alike. The first ring's
estimate was 0.34 to 0.57 ps a period and 2 to 3 ps under the CDR. Supply noise adds to them through
the sensitivity above, at several hundred ppm a millivolt.

DAC code steps
~~~~~~~~~~~~~~

Runs: ``python3 benches/dac_step.py --corner tt`` in the full signoff run's
``make test``, schematic, band 3, ring and
DAC with 4 fF on each phase, codes driven through 1 kΩ with 20 ps edges. Each
step is measured against the phase the ring would have had if its frequency had
changed ideally at the step, from the edges of ``ck0`` and ``ck4`` over 0.6 ns
before the step and over 0.6 ns from 0.25 ns after it. A positive jump is a phase
advance. The bench steps at an LSB, at bit 1, 2 and 5 and at every thermometer
carry, both ways. The table gives the largest jump of each highest changed bit.

.. list-table::
   :header-rows: 1

   * - highest changed bit
     - jump up (UI)
     - jump down (UI)
   * - 0
     - −0.0009
     - +0.0003
   * - 1
     - −0.0007
     - −0.0004
   * - 2
     - −0.0008
     - −0.0014
   * - 5
     - −0.0013
     - −0.0063
   * - 6
     - −0.0149
     - −0.0044
   * - 7
     - −0.0097
     - −0.0100
   * - 8
     - +0.0016
     - −0.0213
   * - 9
     - +0.0074
     - −0.0410

Every step settled within 0.16 ns of the code edge. Bits 3 and 4 are not
stepped. The bench starts the ring with its tail at the running level, so the
period no longer drifts across the first steps, and it took 331 CPU s at tt in
the full signoff run, over its 300 s budget. The largest jump, −0.041 UI at 512
to 511, is twice the 0.02 UI design target.

Demultiplexer
-------------

Runs: ``python3 benches/demux.py --corner C`` with ``--temp`` for the other
temperature, which is also bench ``demux`` of the signoff run at ss and ff. The
bench drives the eight phase buffers from ring nodes that are 4 GHz sine waves
between ``vring`` and 0.28 V below it, with ``vring`` from a bench supply at
0.55 V, and the buffers clock eight real slicers, ``div2`` and the demux. Every
output drives a logic input. One case runs for each divider start state. Every
data slicer swaps between 5 mV and full-swing inputs every two ring periods, and
the edge slicers see 0.5 mV. Every ``d2g`` and ``e2g`` bit (32 a case, every line
in two words) matched its slicer's decision in all 10 cases. Figures are from
the schematic, and the worst margins are in ps.

.. list-table::
   :header-rows: 1

   * - corner
     - capture setup/hold
     - select setup/hold
     - retime setup/hold
     - ``clk2g`` fall to output
     - power (mW)
   * - tt
     - 87.1/144.8
     - 43.6/77.5
     - 79.7/44.9
     - 32.7 to 33.9
     - 0.234
   * - ss 100 °C
     - 74.6/150.1
     - 30.2/89.8
     - 84.7/40.2
     - 42.9 to 45.3
     - 0.207
   * - ss 0 °C
     - 80.1/148.1
     - 35.9/85.3
     - 82.6/42.3
     - 39.5 to 41.2
     - 0.187
   * - ff 0 °C
     - 94.0/141.6
     - 51.9/70.7
     - 76.9/47.7
     - 26.7 to 27.9
     - 0.288
   * - ff 100 °C
     - 89.5/143.1
     - 47.8/74.4
     - 78.4/46.2
     - 29.0 to 30.2
     - 0.333

The logic is timed with ``d2g`` and ``e2g`` arriving 22.9 to 38.2 ps after the
falling edge of ``clk2g``, and the rows ``demux_launch_min`` and
``demux_launch_max`` hold the demux to that window at ss and ff. At ss 100 °C
the demux launches up to 45.3 ps after the edge, so ``demux_launch_max`` fails
there until the flow's input delays are set from the measured window of 26.7 to
45.3 ps (``signoff/pending``).

The same runs measure the phase buffers, from the zero crossing of their ring
nodes to their clock at half of ``vring``, and the current the eight of them draw
from ``vring`` while they drive the slicers, ``div2`` and the demux.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ps)
     - duty cycle (%)
     - ``vring`` current (µA)
   * - tt
     - 50.4 to 52.5
     - 49.42 to 49.53
     - 235
   * - ss 100 °C
     - 52.3 to 53.9
     - 50.26 to 50.36
     - 225
   * - ss 0 °C
     - 59.0 to 61.3
     - 49.32 to 49.44
     - 203
   * - ff 0 °C
     - 46.9 to 49.5
     - 49.18 to 49.30
     - 268
   * - ff 100 °C
     - 41.5 to 42.5
     - 49.84 to 49.93
     - 310

The ring start-up bench (``python3 benches/ring_start.py --corner C``) starts the
ring from an operating point, a supply ramp and the common-mode pattern at the
slowest and fastest codes. In the full signoff run's ``make test`` the
operating-point and common-mode cases started within 0.55 ns of reset at tt, ss
and ff, and the kick held the ring still in every case. The supply-ramp case at
the slowest code missed at tt and ss, where the periods still scattered (341 to
454 ps at one corner, 366 to 490 ps at the other) 2 ns after a reset released
0.3 ns after the ramp. At ff every case passed. The bench took 222 to 236 CPU s
a corner.
CI runs the demux bench at typical in ``make test`` and at ss and ff in the
signoff run, and the start-up bench at all three corners.

Logic implementation
--------------------

Runs: bench ``flow`` in the full signoff run (``python3 benches/flow.py``, or
``make flow``), which runs ``flow/run.sh``: ``rx_logic`` from the RTL in ``rtl/``
through the kit's stock OpenROAD flow scripts on the asap7 platform (synthesis
with read_slang, floorplan, placement, clock tree, routing, extraction), with
regular- and low-VT cells. The flow repairs timing at the slow and fast corners
together. Sign-off timing then takes each corner alone (one OpenROAD session a
corner, the corner's Liberty, the routed design and its extracted parasitics),
with every cell and net delay 5% late on the late path and 5% early on the early
path, clock and data alike (``flow/ocv.sdc``). Figures are from the extracted
layout of the logic.

Constraints (``flow/rx_logic.sdc``): ``clk2g`` is timed at 2.4 GHz and the word
clock (``clk2g`` divided by four in the deserialiser) at 600 MHz, above the 2 GHz
and 500 MHz they run at, since the band search can take the ring above 4 GHz;
``clk_ref`` at 500 MHz. ``d2g`` and ``e2g`` arrive 22.9 to 38.2 ps after the
falling edge of ``clk2g`` at the logic's port, the least and most of the demux
bench over ff 0 °C to ss 100 °C (Demultiplexer, above), at both corners. Every
code to the analog blocks (band, DAC, trims) settles within one ``clk2g`` cycle of
the word clock's edge, so the CDR's loop latency grows by less than a cycle. The
crossings are those the design makes: the Gray count into its synchroniser
within one ``clk2g`` cycle, the handshakes and their held words within one word
clock period, with no hold check; ``rst_n`` is released through a two-flop
synchroniser in each domain.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - setup slack, slow corner (ns)
     - +0.037
     - 0 at least
   * - hold slack, slow corner (ns)
     - +0.040
     - 0 at least
   * - setup slack, fast corner (ns)
     - +0.202
     - 0 at least
   * - hold slack, fast corner (ns)
     - +0.018
     - 0 at least
   * - routing violations after detailed routing
     - 0
     - 0
   * - on-chip variation derate read back from each corner's timing session (%)
     - 5.0
     - 5 at least
   * - standard cells (fill and tap included), cell area
     - 12322, 1581 µm² in a core of 2922 µm²
     -
   * - power at typical, ``clk2g`` at 2 GHz, decisions toggling half the cycles (mW)
     - 5.501
     -
   * - CPU time of the bench (s)
     - 5578
     -

The logic's power at typical adds 0.344 pJ/bit at 16 Gb/s to the
lane's energy per bit (Energy, above), which counts the analog and mixed-signal
blocks alone; together they make 0.731 pJ/bit at typical.

Crossed corners
---------------

Runs: ``make crossings`` (outside CI) on the circuits of commit fcd9cae, which
runs the ``rl``, ``ctle``, ``trim`` and ``ring`` benches, the shortest bench of
each block, at four crossings that the specification's ranges allow and the
locked corners do not reach, against the same rows; schematic, with the
estimated wire loads and with them doubled. Each crossing keeps the named
corner's other settings (ss: 0.665 V, 100 °C, R and C +15%; ff: 0.735 V, 0 °C,
R and C −15%). The ring runs at 0 and 100 °C where the crossing names no
temperature.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 0 °C
     - ff, 100 °C, 0.665 V
     - ss, R and C −15%
     - ff, R and C +15%
     - limit
   * - return loss to 8 GHz, worst (dB)
     - 9.79
     - 13.05
     - 13.12
     - 9.66
     - 8 at least
   * - CTLE gain at 8 GHz, peaking (dB)
     - 13.4, 13.6
     - 7.4, 9.8
     - 4.6, 8.6
     - 16.8, 15.8
     -
   * - least CTLE tail margin (mV)
     - 60.9
     - 106.4
     - 61.6
     - 146.6
     - 0 at least
   * - trim range referred to the input (mV)
     - ±62.3
     - ±63.3
     - ±58.4
     - ±70.9
     - ±45 at least
   * - smallest trim step (mV)
     - **−1.2** (code 7; −0.9 at code 119 with doubled wires)
     - 0.67
     - 0.67
     - 0.60
     - 0 at least
   * - ring's lowest and highest frequency, worst of its runs (GHz)
     - 2.64 to 4.66
     - 3.20 to 4.82
     - 3.04 to 4.68
     - 2.96 to 4.78
     - 3.6 at most, 4.4 at least
   * - least band overlap, and over 32 DAC draws (MHz)
     - 113, 101
     - 235, 216
     - 197, 177
     - 161, 142
     - 0 at least

Every row held at every crossing but the trim's monotonicity at ss and 0 °C,
where the coarse carry near the top of the ladder steps back by 0.9 to 1.2 mV.
Four changes to the trim pair did not mend it (design notes, "Reversed carry
step at ss 0 °C"), and it is listed in ``signoff/pending``. The CTLE's gain at
8 GHz falls to 4.6 dB with slow transistors and fast passives, against 10.9 dB
at the locked ss corner. The whole lane with its training on the model ran at the two
passive crossings (``signoff sim signoff/lane.toml lane --corner ss --at
res_scale=0.85 --at cap_scale=0.85 --at wire_scale=1.0``, and ff with 1.15),
schematic with the lane's draw:

.. list-table::
   :header-rows: 1

   * - figure
     - ss, R and C −15%
     - ff, R and C +15%
     - limit
   * - PRBS7 errors in 127 compared bits
     - 0
     - 0
     - 0
   * - eye height at the slicer input (mV)
     - 173.9
     - 470.1
     - 40 at least
   * - eye width at the slicer input (UI)
     - 0.853
     - 0.845
     - 0.35 at least
   * - model against transistors, eye height (%)
     - 3.41
     - 2.41
     - 20 at most
   * - transistor ring against the model's table (ppm)
     - +29
     - +12
     - ±150
   * - lock after reset on the model (µs)
     - 21.06
     - 21.05
     - 50 at most
   * - energy per bit (pJ/bit)
     - 0.349
     - 0.447
     -
   * - CPU time of the bench (s)
     - 1318
     - 1694
     -

The eye at ss with fast passives is the smallest of any lane run (173.9 mV
against 283.5 mV at the locked corners), from the CTLE's lower gain there, and
still far above its limit.

Wire loads doubled
------------------

Nothing analog is drawn, so doubled wire loads stand in for a layout. Every
``_wire2`` row of the specification runs in CI with every estimated wire load
at twice its estimate (0.30 fF a local net, 2 fF a clock-phase route); its
figures are in the tables above under "doubled wires". The lane bench there
characterises the blocks and trains the model at the same wire scale, so the
model follows the wires and ``agree_pct`` is judged there too
(``model_agreement_wire2``).

The margin sweep (``make margins``, ``benches/margins.py``, outside CI) runs
each margin in four cases: normal wire loads; the slicer group's wires doubled
alone (slicer, trim mux, trim ladder); the clock-phase routes and phase buffers
doubled alone; every wire doubled. The leaf netlists are the same in every case:
each group's leaves take a subcircuit parameter ``wire`` whose default is the
group's global ``wire_slicer`` or ``wire_clock``, which the benches set to
``wire_scale`` unless a case names it. Each bench runs at the corner where its
margin was least at normal wire loads in the full signoff run, and the lane with
its training and its ±400 ppm checks on the model at tt (energy) and ss (eye).
The CDR's phase margin is the least distance, over the compared bits of the
±400 ppm checks and the four data slicers, from a sampling instant to the edge
of the model's noise-free eye at the slicer input. Figures are from the
schematic and, for lock time, phase margin and agreement, from the model
characterised in the same run. The table is generated from the sweep's
results, failures and gaps included.

.. include:: margins.rst

.. image:: plots/margins.png

CPU time
--------

The full signoff run is one ``.ci/run`` on a clean clone with an empty home
folder, on 8 cores shared with nothing else, where up to eight benches and
their ngspice runs share the cores (a load of 9 to 13), which inflates each
bench's CPU time against a quiet machine.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU s
     - budget (s)
   * - ``lane`` at tt, ss, ff
     - 1622, 1703, 1837
     - 1500 a point
   * - ``lane`` at tt, ss, ff with doubled wire loads
     - 1473, 1963, 1742
     - 1500 a point
   * - ``model`` at tt, ss, ff
     - 729, 831, 749
     - 600 a corner
   * - ``offset`` at tt, ss, ff
     - 411, 405, 658
     - 600 a corner
   * - ``trim`` at tt, ss, ff
     - 167, 183, 263
     - 180 a corner
   * - ``ring``, twelve points
     - 78 to 123
     - 120 a point
   * - ``rl``, six points
     - 1 to 1
     -
   * - ``logic``
     - 87
     -
   * - ``flow`` (rx_logic through OpenROAD, four threads, and its sign-off timing)
     - 5578
     -
   * - ``ctle`` at tt, ss, ff
     - 1, 1, 1
     -
   * - ``demux`` at tt (``make test``)
     - 214
     - 300
   * - ``ring_start`` at tt, ss and ff (``make test``)
     - 226 to 257
     - 300 a corner
   * - ``dac_step`` at tt (``make test``)
     - 378
     - 300

The whole ``.ci/run`` took 70 min 14 s and 6.85 CPU hours
(user time of all its processes), of which ``signoff run`` took 53 minutes
for its table and 10 for the planted faults.

CI aims at 30 minutes on 8 cores with its benches at 5 CPU hours or less. Two
benches keep it over. The ``lane`` bench's six points run side by side on one
thread each and took 25 to 33 CPU minutes apiece, 2.9 CPU hours together; they
ended 51 minutes into the table. The ``flow`` bench started 13 minutes into the
table, when the queue reached it, and took 40 minutes on four threads (1.5 CPU
hours, most of it in detailed routing); it ended the table at 53 minutes. The
other benches had ended by 34 minutes. The ``model`` bench adds 0.6 CPU hours,
repeating the lane's characterisation at each corner. The planted faults then
took 10 minutes; the flow's fault takes up the routed design and reruns only
its sign-off timing. Longer sweeps (``make margins``) stay outside CI, with
their results recorded in the margin table, failures included.
