piste-lock receive lane datasheet
=================================

piste-lock receives 16 Gb/s NRZ from a package and board channel of 14 dB loss
at 8 GHz and delivers 16 demultiplexed decisions at 2 GHz (``d2g[7:0]`` data,
``e2g[7:0]`` edges) on ASAP7 at 0.7 V. A 50 Ω termination and a two-stage CTLE
drive four data and four edge StrongARM slicers, clocked by the eight phases of
a 4 GHz four-stage differential ring. Each slicer carries its own offset trim, an
auxiliary PMOS pair driven by a sign-magnitude voltage picked from one shared
resistor ladder.

Every figure on this page comes from the schematic: the hand-written transistor
netlists with estimated wire loads (0.15 fF a local net, 1 fF a clock-phase
route), on one mismatch draw (``lane_a``, 15 mV at one fin over the square root
of the fin count) on each of the lane's 2277 transistors. Nothing is drawn, and
the logic and the real-number model are not built yet, so no figure comes from
an extracted layout or from the model. Each table names its run. The runs named
"full signoff run" are one ``signoff run signoff/lane.toml`` made while this
page was written, whose figures CI repeats on every landing.

Operation
---------

The lane bench does what the logic will do, with searches on transistor decks at
the same corner:

1. It picks the band whose DAC result for 4 GHz lies nearest mid-range and finds
   the DAC code by secant steps, on a deck of ring, DAC, phase buffers and bias.
2. It trims all eight slicers at once with ``trim_short`` closed and the far end
   idle. Each 7-bit counter starts at mid-code and steps once a run against the
   majority of its slicer's last decisions, with no step on a tie, and takes the
   midpoint once it has dithered.
3. A 4 ns pre-run of the whole lane with the far end idle measures the ring at
   those codes. If the ring is more than 150 ppm from 4 GHz the DAC takes one
   secant step and the pre-run is repeated. The transmitter's bit time is a
   quarter of the measured period, and the bench fails beyond 400 ppm.
4. The lane run starts every node from the pre-run's final state and sends a
   64-bit PRBS7 preamble and 127 compared bits. The transmitter's start is set
   so that ``ck0`` rises at the centre of a bit at the slicer input.

The decisions are read from ``d2g`` and ``e2g`` at the rising edges of
``clk2g`` (the demux launches on the falling edge), put in time order and
compared with the bits sent.

Interface requirement: the far end must hold electrical idle (zero differential)
while trim runs, because ``trim_short`` across the CTLE inputs is a small switch
(1.6 kΩ at typical) that cannot null live data.

Whole lane
----------

Runs: ``signoff sim signoff/lane.toml lane --corner tt`` (typical, both wire
loads), ``python3 benches/lane.py --corner ss`` and ``--corner ff``. The
``make test`` run on a clean clone of these circuits repeated every figure below
to the last printed digit, and added the fast corner with doubled wire loads.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - tt, wire loads doubled
     - ff, wire loads doubled
     - limit
   * - PRBS7 errors in the compared bits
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
     - 127 at least
   * - eye height at the slicer input (mV)
     - 344.9
     - 359.9
     - 296.9
     - 344.9
     - 298.4
     - 40 at least
   * - eye width at the slicer input (UI)
     - 0.880
     - 0.897
     - 0.892
     - 0.880
     - 0.893
     - 0.35 at least
   * - edge decisions against equal data neighbours, wrong of checked
     - 0 of 62
     - 0 of 62
     - 0 of 62
     - 0 of 62
     - 0 of 62
     - 0
   * - mean at the slicer input (mV)
     - 4.07
     - 3.48
     - 4.14
     - 4.41
     - 4.07
     -
   * - transmitter offset from 16 Gb/s (ppm)
     - −230
     - −90
     - −86
     - +25
     - +374
     - ±400
   * - sampling phase from the eye centre, first and last compared bit (UI)
     - 0.055, 0.169
     - 0.047, 0.158
     - 0.033, 0.171
     - 0.061, 0.204
     - 0.012, 0.148
     -
   * - band and DAC code
     - 5, 240
     - 6, 236
     - 3, 542
     - 7, 651
     - 6, 393
     -

At slow with doubled wire loads the ring cannot reach 4 GHz, so the lane does not
run there (``signoff/pending``). At fast with doubled wire loads the DAC's secant
step after the pre-run overshot to +374 ppm, close to the 400 ppm the bench
allows.

The eye at the slicer input at typical (``doc/plots/eye_tt.png``, from the typical
run above, made by ``benches/plot_eye.py``):

.. image:: plots/eye_tt.png

The sampling phase walks by about 0.1 UI over the compared bits because the
ring period drifts during the run (see the design notes on the DAC's fine
reference). At typical the ring period grew from 250.09 ps to 250.25 ps.

Energy
------

Energy per bit counts every supply of the lane over the compared bits: the CTLE,
termination divider, bias and ladder (``vdda``), the ring, DAC and phase buffers
(``vddc``), and the slicers, trim muxes, divider and demux (``vddd``). The logic
is not built, so its power from the flow is not added yet.

.. list-table::
   :header-rows: 1

   * - supply (pJ/bit)
     - tt
     - ss
     - ff
   * - ``vdda``: CTLE, termination divider, bias, ladder
     - 0.217
     - 0.191
     - 0.242
   * - ``vddc``: ring, DAC, phase buffers
     - 0.012
     - 0.009
     - 0.018
   * - ``vddd``: slicers, trim muxes, divider, demux
     - 0.022
     - 0.017
     - 0.029
   * - total, against 1.0 pJ/bit at typical
     - 0.250
     - 0.217
     - 0.288

At typical the lane draws 4.0 mW at 16 Gb/s, of which the two CTLE stages take
most. With the wire loads doubled the total at typical is 0.257 pJ/bit.

Front end
---------

Runs: full signoff run (``rl``), ``python3 benches/ctle_ac.py --corner C``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - differential return loss to 8 GHz (dB)
     - 11.77
     - 10.00
     - 13.17
     - 8 at least
   * - the same with wire loads doubled (dB)
     - 11.77
     - 10.00
     - 13.17
     - 8 at least
   * - CTLE DC gain (dB)
     - −1.13
     - −1.36
     - −1.16
     -
   * - CTLE peaking at 8 GHz (dB)
     - 12.44
     - 11.40
     - 11.31
     -
   * - CTLE output common mode (V)
     - 0.508
     - 0.458
     - 0.563
     -
   * - termination centre tap (V)
     - 0.455
     - 0.432
     - 0.478
     -

The worst return loss lies at 8 GHz at every corner. The channel model loses
14.00 dB at 8 GHz between the bumps and 14.46 dB with the 200 fF pads at each
end (``python3 benches/channel_check.py``, ``benches/plot_channel.py``):

.. image:: plots/channel_loss.png

Offset trim
-----------

Runs: full signoff run (``trim``), one slicer on the ladder and its mux.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - trim range referred to the input, smaller side (mV)
     - 69.0
     - 60.1
     - 75.1
     - 45 at least
   * - smallest step over the 127 steps (mV)
     - 0.08
     - 0.68
     - 0.70
     - 0 at least
   * - largest step (mV)
     - 2.93
     - 2.17
     - 4.35
     - 2 by design, not a limit
   * - lane trim codes of the eight slicers
     - 62 73 29 57 62 58 77 54
     - 63 76 23 56 62 58 79 53
     - 62 73 31 58 62 57 80 55
     -

The step Δ of the ladder is 4.495 mV at 0.70 V and every step of the trim
voltage lies between 4.49 and 4.51 mV. The largest steps sit at the coarse
carries, where the aux pair's gate common mode jumps 7.5Δ, and miss the 2 mV
design target. Mid-code is 63.5, so the lane's trim codes show how far each
slicer with the CTLE sat off before trim in this draw. Slicer 2 took the most,
about 35 steps (roughly 37 mV) at typical. The offset bench over 32 mismatch draws is not built, so the
residual offset after trim and the offset before trim are not measured yet.

Clock
-----

Runs: full signoff run (``ring``), slicers and ``div2`` as loads, each ring node
from the reset kick.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest (GHz)
     - highest (GHz)
     - least band overlap (MHz)
     - highest, wire loads doubled (GHz)
   * - tt 0 °C
     - 2.829
     - 5.205
     - 191.5
     - 4.230
   * - tt 100 °C
     - 2.891
     - 5.296
     - 218.9
     - 4.322
   * - ss 0 °C
     - 2.462
     - 4.926
     - 71.1
     - 3.913
   * - ss 100 °C
     - 2.482
     - 4.935
     - 98.4
     - 3.939
   * - ff 0 °C and 100 °C
     - no result
     - no result
     - no result
     - no result

The ring covers 3.6 to 4.4 GHz at typical and slow with the estimated wire
loads. At fast the bench's operating point does not converge. With the wire
loads doubled the ring misses 4.4 GHz at typical and slow, because the ring
nodes carry almost no capacitance beyond the transistors and the wires. Band
code 0 is the slowest band and a higher DAC code is faster.

Demultiplexer
-------------

Runs: ``python3 benches/demux.py --corner C`` with ``--temp`` for the other
temperature, eight real slicers on phase-buffered clocks, 5 mV and full-swing
inputs, both divider start states. Every ``d2g`` and ``e2g`` bit matched its
slicer's decision in all 20 cases. The worst margins are in ps.

.. list-table::
   :header-rows: 1

   * - corner
     - capture setup/hold
     - retime setup/hold
     - ``clk2g`` fall to output
     - power (mW)
   * - tt
     - 92.9/141.7
     - 77.2/47.5
     - 27.5 to 28.7
     - 0.173
   * - ss 100 °C
     - 83.1/146.6
     - 81.2/43.5
     - 36.0 to 37.8
     - 0.154
   * - ss 0 °C
     - 87.8/144.4
     - 79.3/45.5
     - 32.9 to 34.4
     - 0.139
   * - ff 0 °C
     - 98.0/139.0
     - 75.2/49.6
     - 22.6 to 23.3
     - 0.211
   * - ff 100 °C
     - 94.1/140.6
     - 76.5/48.2
     - 24.7 to 25.5
     - 0.237

The ring start-up bench (``python3 benches/ring_start.py --corner tt``) starts the
ring from an operating point, a supply ramp and the common-mode pattern at the
slowest and fastest codes, and every case oscillated differentially within
0.7 ns of reset (0 misses). CI runs both benches at typical only.

Wire loads doubled
------------------

With every estimated wire load doubled (0.30 fF a local net, 2 fF a clock-phase
route), at typical the eye height moved from 344.9 mV to 344.9 mV and the width from 0.880 UI to 0.880 UI, the energy per bit from
0.250 to 0.257 pJ/bit, and the return loss by under 0.01 dB. The slicers' and clock phases'
loads matter most through the ring: its highest frequency falls by about 19% and
the lane cannot find 4 GHz at slow.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - run
     - CPU s
   * - ``lane`` at tt (band and DAC search, trim search, two pre-runs, latency run, 191-bit lane run)
     - 1236
   * - ``lane`` at ss
     - 1160
   * - ``lane`` at ff
     - 1257
   * - ``trim`` at one corner
     - 241 to 243
   * - ``ring`` at one corner and temperature
     - 191 to 225
   * - ``demux`` bench at one corner, four cases
     - 337 to 372
   * - ``ring_start`` bench at tt
     - 156

The lane figures are from the clean-clone ``make test`` run, where six lane runs
share the machine with the other benches, which inflates their CPU time. An
earlier typical run on a quieter machine, with one pre-run, took 885 s. The
whole ``make test`` took 40 minutes on 8 cores, of which ``signoff run`` took 31.
