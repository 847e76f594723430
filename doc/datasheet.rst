piste-lock receive lane datasheet
=================================

piste-lock receives 16 Gb/s NRZ from a package and board channel of 14 dB loss
at 8 GHz and delivers 16 demultiplexed decisions at 2 GHz (``d2g[7:0]`` data,
``e2g[7:0]`` edges) on ASAP7 at 0.7 V. A 50 Ω termination and a two-stage CTLE
drive four data and four edge StrongARM slicers, clocked by the eight phases of
a 4 GHz four-stage differential ring on its own regulated rail. Each slicer
carries its own offset trim, an auxiliary PMOS pair driven by a sign-magnitude
voltage picked from one shared resistor ladder.

Figures come from the schematic (the hand-written transistor netlists with
estimated wire loads of 0.15 fF a local net and 1 fF a clock-phase route, and
every transistor's junctions from its fin count: 9.18e-16 m² and 68 nm of
perimeter a fin on source and drain) or,
where a table says so, from the real-number model running ``rx_logic``. Nothing
is drawn, so no figure comes from an extracted layout. Mismatch (15 mV of
threshold at one fin over the square root of the fin count) is carried only
where a bench draws it. The lane and model benches apply one draw (``lane_a``)
to each of the lane's 2370 transistors, and the offset bench applies 32 named
draws to the CTLE, slicers and trim. The ring bench applies 32 named draws to
the DAC cells for its band overlap and none for its band edges. The ``rl``,
``ctle_ac``, ``demux``, ``trim``, ``regulator``, ``dac_step`` and
``ring_start`` benches carry no mismatch. Each table names its run. The runs named "full signoff run" are
one ``.ci/run`` on a clean clone of commit 5e88358, whose signoff line was SIGNOFF
OPEN with the adapted code through 20 dB at ss and the model's AC pulse fit as
its open rows (``signoff/pending``), and whose figures CI repeats on every
landing. Tables of benches whose circuits were not changed since the runs they
name (ring, regulator, trim, demux) keep those runs' figures.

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
     - 385.2
     - 384.5
     - 296.7
     - 384.1
     - 384.6
     - 296.5
     - 40 at least
   * - eye width at the slicer input (UI)
     - 0.868
     - 0.836
     - 0.881
     - 0.869
     - 0.836
     - 0.881
     - 0.35 at least
   * - model against transistors, eye height (%)
     - 1.00
     - 7.71
     - 2.96
     - 1.26
     - 7.78
     - 3.04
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
     - −43
     - −60
     - −11
     - −29
     - −59
     - −20
     - ±150
   * - transmitter offset from 16 Gb/s (ppm)
     - −1
     - −64
     - +25
     - +34
     - −54
     - +19
     - ±400
   * - sampling phase from the eye centre, first and last compared bit (UI)
     - −0.047, −0.056
     - −0.207, −0.211
     - +0.005, −0.002
     - −0.145, −0.146
     - −0.239, −0.239
     - −0.025, −0.023
     -
   * - mean at the slicer input (mV)
     - 2.31
     - 2.03
     - 3.26
     - 2.24
     - 1.99
     - 2.84
     -
   * - band and integral DAC code from the model
     - 3, 762
     - 4, 405
     - 4, 420
     - 4, 277
     - 4, 418
     - 4, 432
     -
   * - energy per bit (pJ/bit)
     - 0.360
     - 0.326
     - 0.400
     - 0.366
     - 0.331
     - 0.407
     - 1.0 at most at tt
   * - CPU time of the bench (s)
     - 1768
     - 1003
     - 1904
     - 1079
     - 1036
     - 1221
     - 900 a point (plan)

The sampling phase moved by 0.009 UI at most over the compared bits, so the
transmitter's bit time from the pre-run matched the ring of the lane run. The
transistor ring at the handed-over codes lay within −60 to −11 ppm of the
model's table. At ff with the estimated wires the loaded clock deck found its
operating point only with the sparse solver (design notes, Front end), which
adds about 500 CPU s to that point. The same ss point with doubled wires made 7
errors on the demux as it stood before ``sel_early`` (design notes,
Demultiplexer, "Select too late for the cell that selects on ck6"); the table
is from the repaired demux.

The eye at the slicer input at typical (``doc/plots/eye_tt.png``, from the
typical point of the full signoff run, made by ``benches/plot_eye.py``):

.. image:: plots/eye_tt.png

The link budget (``doc/link_budget.rst``, written by ``make link-budget`` in the
same run) takes its eye height and width from the typical point of this table.

Energy
------

Energy per bit counts every supply of the lane over the compared bits: the CTLE,
termination divider, bias and ladder (``vdda``), ``ring_regulator`` with the
ring, DAC and phase buffers behind it (``vddc``), and the slicers, trim muxes,
divider and demux (``vddd``). The logic's power from the flow is added under
Logic implementation. Runs: bench ``lane`` in the full signoff run, schematic
with the lane's draw.

.. list-table::
   :header-rows: 1

   * - supply (pJ/bit)
     - tt
     - ss
     - ff
     - plan at typical
   * - ``vdda``: CTLE, termination divider, bias, ladder
     - 0.226
     - 0.203
     - 0.250
     - 0.300
   * - ``vddc``: ``ring_regulator``, ring, DAC, phase buffers
     - 0.110
     - 0.103
     - 0.119
     - 0.200
   * - ``vddd``: slicers, trim muxes, divider, demux
     - 0.024
     - 0.020
     - 0.031
     - 0.050
   * - total, against 1.0 pJ/bit at typical
     - 0.360
     - 0.326
     - 0.400
     - 0.55

At typical the lane draws 5.8 mW at 16 Gb/s, against the plan's 8.8 mW with
junctions. The two CTLE stages take most of it and the clock the next share.
Of the clock's 1.76 mW at typical the regulator's own current (0.61 mA from
``vddc``, ``regulator`` bench at tt in the full signoff run) takes 0.43 mW, or
0.027 pJ/bit, and the ring, DAC and phase buffers on its rail draw 2.02 mA. The
plan's column splits its 8.8 mW budget by the same supplies (CTLE, bias and
ladder 4.8 mW; clock 3.2 mW; slicers, divider and demux 0.8 mW). With the wire
loads doubled the total at typical is 0.366 pJ/bit.

Training on the model
---------------------

Runs: bench ``model`` in the full signoff run (``signoff sim signoff/lane.toml
model --corner C``). The bench characterises what the model needs on the
schematic with the lane's draw, writes the model's parameters, and runs the
logic on the model from reset with the far end idle until 20 µs. It then checks
10^6 bits of PRBS7 against the bits sent with the far end 400 ppm fast and 400
ppm slow, estimates the error rate from those two runs and searches the
jitter tolerance at 1, 10 and 50 MHz. One more run trains with the far end
sending PRBS7 at +400 ppm from reset, so the trim runs while data arrives, and
checks 10^6 bits after lock. Its lock time, errors and the residual offset of
the trim codes it leaves are held to the specification's limits (rows
``busy_lock_time``, ``busy_errors``, ``busy_bits`` and ``busy_residual``).
Every figure here comes from the model.

The model carries this corner's noise and jitter, seeded, from reset on. The
front end's noise at the slicer input comes from a ``.noise`` run of the front
end with the slicers in reset, integrated from 1 kHz to 1 THz. The slicer's own
noise is the input pair's channel noise integrated over the time its gm charges
the integrating nodes before regeneration, with the precharge kT/C of those
nodes, referred to the input (γ = 1). The ring's period jitter is the ring
bench's kT/C estimate (Random jitter of the ring), and 5 mV rms of supply noise
on every supply, white from 100 kHz to 100 MHz, moves the ring's frequency
through the supply sensitivity that the bench reads from the ring bench's own
runs at its lock band and code.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - front-end noise at the slicer input (mV rms)
     - 2.80
     - 2.83
     - 2.65
     -
   * - slicer noise at its input (mV rms)
     - 1.73
     - 2.08
     - 1.56
     -
   * - ring period jitter (ps rms)
     - 0.044
     - 0.058
     - 0.040
     -
   * - ring supply sensitivity at the lock code (ppm/mV)
     - +2.3
     - +5.3
     - +2.6
     -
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
   * - far end sending from reset at +400 ppm: lock (µs), errors in 10^6 bits
     - 13.91, 0
     - 13.86, 0
     - 13.85, 0
     - 50 at most, 0
   * - far end sending from reset: residual offset of the trim codes left (mV)
     - 0.91
     - 0.61
     - 0.70
     - 12 at most
   * - model assertion errors, falling ring-table codes
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - band and integral DAC code at lock
     - 3, 765
     - 4, 404
     - 4, 419
     -
   * - trim codes of the eight slicers
     - 62 72 26 58 62 61 69 53
     - 62 75 18 56 60 61 71 51
     - 61 71 32 58 62 60 70 54
     -
   * - CDR phase margin over the ±400 ppm checks (UI)
     - 0.309
     - 0.314
     - 0.306
     -
   * - jitter tolerance at 1, 10 and 50 MHz (UIpp, each row's limit alone)
     - 1, 0.3, 0.3
     - 1, 0.3, 0.3
     - 1, 0.3, 0.3
     - 1.0, 0.3, 0.3 at least
   * - error rate estimate (log10)
     - −40
     - −40
     - −40
     - −12 (stretch)
   * - CPU time of the bench (s)
     - 454
     - 441
     - 525
     - 400 (plan)

The lock time is the logic's own, from the run at 0 ppm, and a bench whose
logic does not lock fails. A ring table that falls at any DAC code stops the
bench with the count of those codes (``falling_codes``) as its only figure,
which fails every other model row. The bench runs each jitter tolerance row at
its limit alone, so these figures are lower bounds; ``make jtol`` sweeps the
amplitude (Jitter tolerance on the model). The error rate is described below.
The runs also adapt the CTLE code (Adaptive CTLE), and the ±400 ppm checks end
at codes 3, 2 and 4 at tt, ss and ff. Its CPU time in the signoff run, with the machine loaded by the
flow and the lane bench, lies over the plan's 400 s (``signoff/pending``,
``cpu_model``).

The training trace at typical (``doc/plots/training_tt.png``, from the typical
point of the full signoff run, made by ``benches/plot_training.py``):

.. image:: plots/training_tt.png

Error rate on the model
-----------------------

Runs: ``make ber-estimate`` on commit 4593b0d, on the logic bench's parameter
sets (``tests/cases/model_typical.txt``, ``model_slow.txt`` and
``model_fast.txt``), which ``benches/model_cases.py`` generated from bench
``model`` at each corner with that corner's own noise. Every figure here comes
from the model.

The model carries the lane's noise, seeded, from reset on. Each decision sees
the front end's noise at the slicer input, integrated from the corner's
``.noise`` run (``noise_mv``), and the slicer's own noise from its input pair
(``slicer_noise_mv``), both Gaussian and drawn afresh. The ring's period jitter
(``jitter_ps``, the ring bench's estimate at the corner) accumulates as a
random walk in its phase. Every supply carries 5 mV rms of noise, white between
first-order corners at 100 kHz and 100 MHz at the density of 5 mV spread over
that band (6.27 mV rms in all), which moves the ring's frequency through the
supply sensitivity of the parameter set. The logic trains, locks and checks
10^6 bits at +400 and at −400 ppm, and the model logs the phase of data slicer
0 once a word.

At each phase the voltage noise gives every bit of the 127-bit pattern
Q(distance / σ) against its data slicer's threshold, on the levels of the
model's pulse. The estimate is the mean over the bits and the four data
slicers, weighted by the histogram of the phases logged after lock. Since the
runs carried the ring's jitter and the supply noise, the histogram holds them
as the CDR tracked them, together with the CDR's own dither, and no further
jitter is added. The bathtub (``doc/plots/bathtub_C.csv``) shifts the whole
histogram by each offset. The histogram ends where the runs' 62,605 words
ended, so the table gives the fewest sigmas between any bit and its threshold
over the logged span as well.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - front end and slicer noise at the slicer input (mV rms)
     - 2.28 and 1.73
     - 2.33 and 2.08
     - 2.19 and 1.56
   * - voltage noise in all (mV rms)
     - 2.86
     - 3.13
     - 2.69
   * - ring period jitter (ps rms)
     - 0.044
     - 0.058
     - 0.040
   * - ring supply sensitivity (ppm/mV)
     - +2.3
     - +5.3
     - +2.6
   * - logged phase of data slicer 0, rms (UI)
     - 0.035
     - 0.031
     - 0.043
   * - logged phase span (UI)
     - −0.116 to +0.134
     - −0.124 to +0.122
     - −0.090 to +0.122
   * - nearest bit over the span (σ)
     - 46.7
     - 42.8
     - 43.2
   * - bathtub width at 10^−12 (UI)
     - 0.58
     - 0.57
     - 0.62
   * - error rate estimate (log10)
     - −40
     - −40
     - −40

The estimate reaches the method's floor of 10^−40 at every corner, since the
nearest bit lies more than 40 σ from its threshold over every phase the CDR
visited. The histogram is mostly the CDR's own dither. The model bench makes the
same estimate at each corner from its own characterisation (``ber_log10``,
Training on the model). The bathtub (``doc/plots/bathtub.png``, made by
``benches/plot_bathtub.py`` from the same runs):

.. image:: plots/bathtub.png

Jitter tolerance on the model
-----------------------------

Runs: ``make jtol`` on commit 4593b0d, on the same parameter sets with every
noise on from reset, seed 1. Every figure here comes from the model.

The far end adds sinusoidal jitter of a given amplitude and frequency to its
bit times from reset on. The logic trains and locks with it, and a point
passes when the lane holds its lock and carries 10^6 bits after lock with no
error in the testbench's own comparison or the logic's checker. For each
frequency a bisection over a fixed list of amplitudes (0.05 to 50 UIpp) finds
the largest that passes, in four or five runs of about 4 CPU s each. The
search assumes that a lane carrying an amplitude carries every smaller one.

.. list-table::
   :header-rows: 1

   * - frequency (MHz)
     - tt (UIpp)
     - ss (UIpp)
     - ff (UIpp)
     - project row (UIpp)
   * - 0.1
     - 30
     - 30
     - 50 or more
     -
   * - 0.2
     - 20
     - 20
     - 20
     -
   * - 0.5
     - 7
     - 7
     - 7
     -
   * - 1
     - 3
     - 3
     - 3
     - 1.0 at least
   * - 2
     - 2
     - 2
     - 2
     -
   * - 5
     - 1
     - 1
     - 1
     -
   * - 10
     - 0.6
     - 0.6
     - 0.6
     - 0.3 at least
   * - 20
     - 0.5
     - 0.5
     - 0.5
     -
   * - 50
     - 0.5
     - 0.5
     - 0.6
     - 0.3 at least
   * - 80
     - 0.6
     - 0.6
     - 0.6
     -
   * - CPU time of the sweep (s)
     - 140
     - 198
     - 197
     -

Each figure is the largest amplitude of the list that passed, so the next one
up (for example 0.7 UIpp at 10 MHz) failed. Up to 5 MHz the limit is the
frequency swing that the CDR can follow. Jitter of A UIpp at f swings the far
end's bit rate by π·A·f over 16 Gb/s at its peak, and the points that passed
swing it by 589 to 982 ppm. From 10 MHz the CDR no longer follows and the lane
carries what its eye leaves, 0.5 to 0.6 UIpp. The jitter runs from reset, so a
point also needs the lock, and a lane that met the jitter only after lock might
carry more at 1 to 5 MHz. The three corners differ by at most one step of the
list. The model bench holds the 1, 10 and 50 MHz points at every corner under
project rows (Training on the model). The curves (``doc/plots/jtol.png``, made
by ``benches/plot_jtol.py`` from ``doc/plots/jtol_C.csv``):

.. image:: plots/jtol.png

Front end
---------

Runs: benches ``rl`` (with the estimated and doubled wire loads) and ``ctle``
in the full signoff run (``python3 benches/rl.py --corner C``, ``python3
benches/ctle_ac.py --corner C``), schematic. Both benches bias the CTLE from
``rx_bias`` with the bench's 20 µA reference and load it with the eight slicers.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - differential return loss to 8 GHz (dB)
     - 11.16
     - 9.56
     - 12.45
     - 8 at least
   * - the same with wire loads doubled (dB)
     - 11.15
     - 9.55
     - 12.44
     - 8 at least
   * - CTLE DC gain (dB)
     - −0.99
     - −1.58
     - −0.92
     -
   * - CTLE gain at 8 GHz (dB)
     - 11.77
     - 10.91
     - 10.28
     -
   * - CTLE peaking at 8 GHz (dB)
     - 12.76
     - 12.49
     - 11.19
     -
   * - first-stage tail, V_DS − V_DSAT (mV)
     - 106
     - 60
     - 148
     - 0 at least
   * - second-stage tail, V_DS − V_DSAT (mV)
     - 139
     - 56
     - 215
     - 0 at least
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
   * - front-end power (mW)
     - 3.68
     - 3.32
     - 4.12
     -
   * - far end's signal left at the slicer inputs with the trim short closed (%)
     - 3.0e−5
     - 4.4e−3
     - 2.2e−6
     - 1 at most

Both tails of a stage sit at the same operating point, since the bench applies
no mismatch. The figures at ss 0 °C (61 and 68 mV of tail margin, 13.59 dB of
peaking) are from an earlier run of the same bench before the junctions
(``python3 benches/ctle_ac.py --corner ss --temp 0``) and were not repeated.

The worst return loss lies at 8 GHz at every corner. The channel model loses
14.00 dB at 8 GHz between the bumps and 14.46 dB with the 200 fF pads at each
end (``python3 benches/channel_check.py``, ``benches/plot_channel.py``):

.. image:: plots/channel_loss.png

For the loss scan and the CTLE's adaptation the board section is made shorter
or longer, with its loss, resistance and delay in proportion, so that the
channel loses 8.00, 20.00 or 24.00 dB at 8 GHz; the package stays. The same
bench checks every variant's transient pulse against the inverse FFT of its own
S21, and the largest difference is 2.3% of the pulse's peak (8 dB).

CTLE peaking codes
------------------

Runs: bench ``ctle`` in the full signoff run (``python3 benches/ctle_ac.py
--corner C``), schematic, 10.6, 9.4 and 19.0 CPU s at tt, ss and ff. One deck sets the peaking code and the
short-reach pin by ``alter`` and runs an operating point for every code in both
modes and an AC sweep for every code in normal mode and for codes 0 and 1 in
short-reach mode. Gains run from the CTLE's input pins to the slicer inputs, in
dB, with peaking as the gain at 8 GHz over the DC gain.

.. list-table::
   :header-rows: 1

   * - code
     - DC gain tt
     - DC gain ss
     - DC gain ff
     - gain at 8 GHz tt
     - gain at 8 GHz ss
     - gain at 8 GHz ff
     - peaking tt
     - peaking ss
     - peaking ff
   * - 0
     - 6.97
     - 5.07
     - 7.37
     - 11.04
     - 10.16
     - 10.24
     - 4.07
     - 5.09
     - 2.87
   * - 1
     - 4.54
     - 3.05
     - 4.83
     - 11.13
     - 10.38
     - 9.92
     - 6.59
     - 7.33
     - 5.09
   * - 2
     - 2.45
     - 1.30
     - 2.65
     - 11.39
     - 10.61
     - 10.00
     - 8.94
     - 9.31
     - 7.35
   * - 3
     - 0.63
     - −0.22
     - 0.76
     - 11.56
     - 10.76
     - 10.08
     - 10.93
     - 10.98
     - 9.32
   * - 4 (reset)
     - −0.99
     - −1.58
     - −0.92
     - 11.77
     - 10.91
     - 10.28
     - 12.76
     - 12.49
     - 11.19
   * - 5
     - −2.43
     - −2.79
     - −2.41
     - 11.88
     - 11.00
     - 10.37
     - 14.31
     - 13.79
     - 12.78
   * - 6
     - −3.73
     - −3.89
     - −3.77
     - 12.03
     - 11.10
     - 10.54
     - 15.76
     - 14.98
     - 14.31
   * - 7
     - −4.91
     - −4.88
     - −5.00
     - 12.11
     - 11.15
     - 10.62
     - 17.02
     - 16.03
     - 15.62

The peaking rises by at least 1.05 dB a code at every corner. The gain at
8 GHz moves by less than 1 dB over the codes, so the code trades DC gain for
peaking. The operating point does not depend on the code, so the tail margins
and common modes of the Front end table hold at every code.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit (project row)
   * - least peaking step between neighbouring codes (dB)
     - 1.26
     - 1.05
     - 1.31
     - 0.3 at least
   * - peaking at code 0 (dB)
     - 4.07
     - 5.09
     - 2.87
     - 6 at most, tt
   * - peaking at code 7 (dB)
     - 17.02
     - 16.03
     - 15.62
     - 16 at least, tt
   * - least tail margin, every code and both modes (mV)
     - 106
     - 56
     - 148
     - 0 at least

Short-reach mode (``lowbias`` high) halves the first stage's tail current and
takes the second stage's to three quarters. It is meant for the lowest codes on
short channels, so the peaking range is not a requirement there.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - DC gain at code 0 (dB)
     - 3.74
     - 1.80
     - 4.03
   * - gain at 8 GHz at code 0 (dB)
     - 8.09
     - 7.18
     - 7.23
   * - peaking at 8 GHz at code 0 (dB)
     - 4.35
     - 5.38
     - 3.20
   * - DC gain at code 1 (dB)
     - 1.72
     - 0.05
     - 1.96
   * - gain at 8 GHz at code 1 (dB)
     - 8.20
     - 7.35
     - 7.06
   * - peaking at 8 GHz at code 1 (dB)
     - 6.47
     - 7.30
     - 5.10
   * - front-end power (mW)
     - 2.52
     - 2.30
     - 2.84
   * - front-end power in normal mode (mW)
     - 3.68
     - 3.32
     - 4.12
   * - first-stage output common mode (V)
     - 0.605
     - 0.557
     - 0.651
   * - CTLE output common mode (V)
     - 0.545
     - 0.492
     - 0.595

The return loss is the least over codes 0 and 7 and short-reach mode at code 0
(``python3 benches/rl.py --corner C`` on the same commit): 11.58, 9.82 and
12.96 dB at tt, ss and ff, lowest at code 7 at tt and ss and at code 0 at ff.

Adaptive CTLE
-------------

The logic sets the CTLE's peaking code (CTLE peaking codes) from the received
data. Training starts from the code in register ``CTLE`` (reset 4), and once the
lane locks, or once the CDR has run 8.2 µs without a lock, ``ctle_adapt``
steps the code by the balance of late and early crossings on the CDR's own
votes: after a run of two equal bits a late crossing asks for more peaking,
and after a single bit an early one does. The code settles on the mean of its
dither and is held from then on. ``CTLE``\ [3] holds the start code instead,
and ``CTLE``\ [4] selects short-reach mode. ``CTLE_STATUS`` reads the code,
done and the time-out (Block interfaces).

On the model
~~~~~~~~~~~~

Runs: bench ``model`` in the full signoff run, model. The
bench builds every code's pulse through 8, 14 and 20 dB from AC runs of the
front end at this corner, trains the logic from reset through each channel,
checks 10\ :sup:`6` bits after the adaptation, and runs ``model/eye_tb.sv`` at
every code for the code with the largest eye height. The 14 dB checks are
those at ±400 ppm.

.. list-table::
   :header-rows: 1

   * - channel
     - corner
     - adapted code
     - largest eye at code
     - eye at the adapted code (mV)
     - largest eye (mV)
     - errors after adaptation
   * - 8 dB
     - tt
     - 1
     - 0
     - 727.3
     - 729.5
     - 0 in 10\ :sup:`6` bits
   * - 8 dB
     - ss
     - 0
     - 0
     - 727.9
     - 727.9
     - 0 in 10\ :sup:`6` bits
   * - 8 dB
     - ff
     - 2
     - 1
     - 541.8
     - 630.3
     - 0 in 10\ :sup:`6` bits
   * - 14 dB
     - tt
     - 3
     - 3
     - 389.0
     - 389.0
     - 0 and 0 in 10\ :sup:`6` bits at ±400 ppm
   * - 14 dB
     - ss
     - 2
     - 3
     - 354.9
     - 379.1
     - 0 and 0 in 10\ :sup:`6` bits at ±400 ppm
   * - 14 dB
     - ff
     - 4
     - 4
     - 305.5
     - 305.5
     - 0 and 0 in 10\ :sup:`6` bits at ±400 ppm
   * - 20 dB
     - tt
     - 4
     - 5
     - 190.6
     - 207.7
     - 0 in 10\ :sup:`6` bits
   * - 20 dB
     - ss
     - 3
     - 5
     - 154.5
     - 182.3
     - 0 in 10\ :sup:`6` bits
   * - 20 dB
     - ff
     - 5
     - 6
     - 150.7
     - 167.1
     - 0 in 10\ :sup:`6` bits

The AC pulses leave out the CTLE's compression under the far end's 0.6 V
swing. They are held to the transistor step's pulse at the reset code through
14 dB by adding the difference, which is 16.4, 22.4 and 10.6% of the main cursor at tt, ss
and ff against the row's 10% (``signoff/pending``), so the model is optimistic
on short channels and pessimistic on long ones (Loss scan below).

The logic bench runs the adaptation on the generated parameter sets from codes
0 and 7 at typical and from the reset code at slow and fast (``python3
benches/logic.py`` on commit ac0dada, model, 327 CPU s for all 72 cases on a
busy machine). The lane stayed locked in every case, and each ended within one
code of the largest eye except at slow through 20 dB, which is a listed miss.

.. list-table::
   :header-rows: 1

   * - set
     - start code
     - adapted code
     - largest eye at code
     - finished (µs after reset)
   * - typical, 8 dB
     - 0 / 7
     - 1 / 1
     - 1
     - 24.54 / 26.28
   * - typical, 14 dB
     - 0 / 7
     - 3 / 3
     - 3
     - 24.83 / 25.41
   * - typical, 20 dB
     - 0 / 7
     - 4 / 4
     - 5
     - 25.12 / 25.12
   * - slow, 8 / 14 / 20 dB
     - 4
     - 0 / 3 / 3
     - 0 / 3 / 5
     - 25.07 / 24.49 / 24.49
   * - fast, 8 / 14 / 20 dB
     - 4
     - 2 / 4 / 5
     - 1 / 4 / 6
     - 25.02 / 24.15 / 24.15

From code 0 through 20 dB the eye is closed and the lane first locks at 22.70
µs, once the adaptation has started without a lock. At +700 ppm, beyond the
specification's ±400 ppm, the CDR slips a cycle while the adaptation steps the
code in most seeds (``cdr_700ppm`` is a listed miss of the logic bench).

Loss scan
~~~~~~~~~

Runs: ``make loss-scan`` (``python3 benches/loss_scan.py --corner ss``), the
lane bench at ss through each channel with the model characterised, trained
and adapted through the same channel and the transistor lane run at the code
the logic chose. The adapted points and short-reach mode ran on commit
ff2ecea and the held points (reset code 4) on commit 436f160 (14 dB on
d81cc18), whose circuits and logic with a held code are the same; the adapted
14 dB point is the lane bench at ss of the clean-clone CI run of ff2ecea. All
of them ran before the input isolation of the first stage (Front end). Schematic, 127
bits a point.

.. list-table::
   :header-rows: 1

   * - channel
     - CTLE
     - code
     - errors in 127 bits
     - eye height (mV)
     - eye width (UI)
     - energy (pJ/bit)
     - CPU s
   * - 8 dB
     - adapted
     - 1
     - 0
     - 534.6
     - 0.916
     - 0.325
     - 989
   * - 14 dB
     - adapted
     - 3
     - 0
     - 381.5
     - 0.877
     - 0.326
     - 1072
   * - 20 dB
     - adapted
     - 3
     - 0
     - 178.7
     - 0.741
     - 0.326
     - 1046
   * - 24 dB
     - adapted
     - 5
     - 0
     - 125.6
     - 0.795
     - 0.326
     - 1066
   * - 8 dB
     - reset code 4 held
     - 4
     - 0
     - 393.6
     - 0.875
     - 0.325
     - 1036
   * - 14 dB
     - reset code 4 held
     - 4
     - 0
     - 356.2
     - 0.873
     - 0.326
     - 1007
   * - 20 dB
     - reset code 4 held
     - 4
     - 0
     - 211.8
     - 0.819
     - 0.326
     - 1122
   * - 24 dB
     - reset code 4 held
     - 4
     - no run
     - no run
     - no run
     - no run
     - model: no lock
   * - 8 dB
     - short-reach mode, adapted
     - 0
     - 0
     - 382.8
     - 0.894
     - 0.258
     - 1255

.. image:: plots/loss_scan.png

The held code fails through 24 dB before the transistor lane runs, since the
logic finds no lock on the model there. With the code it adapted (5) the
transistor lane carries the data at 125.6 mV and 0.795 UI. Through 8 dB the
adapted code 1 opens the eye from 393.6 to 534.6 mV against the held code.
Through 20 dB the adapted code 3 gives less eye than the held code 4 (178.7
against 211.8 mV and 0.741 against 0.819 UI), the miss that the model's row
at ss also shows (``signoff/pending``). The model's eye against the
transistors' at the adapted code is 21.4% optimistic through 8 dB (33.3% in
short-reach mode) and 13.3% and 52.3% pessimistic through 20 and 24 dB, while
rows hold it to 20% through 14 dB only, because the per-code pulses leave out
the CTLE's compression.

Short-reach mode at 8 dB, where the adaptation chose code 0, takes the lane
from 0.325 to 0.258 pJ/bit at ss, the logic's power left out, with an eye of
382.8 mV and 0.894 UI, so a host
that reads code 0 or 1 through ``CTLE_STATUS`` can set ``CTLE``\ [4] and
retrain. The energies come from the loss scan's transistor runs at ss, the
scan's corner.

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
     - 59.2
     - 51.2
     - 64.9
     - 45 at least
   * - smallest step over the 127 steps (mV)
     - 0.60 (code 119)
     - 0.60 (code 119)
     - 0 (code 7)
     - 0 at least
   * - largest step (mV)
     - 1.8 (code 47)
     - 1.2 (code 71)
     - 2.1 (code 55)
     - 2 by design, not a limit
   * - lane trim codes of the eight slicers
     - 61 72 26 57 62 61 69 54
     - 61 74 17 56 60 60 71 51
     - 61 70 31 58 62 61 70 53
     -

With doubled wire loads at tt the range is 58.7 mV, the smallest step 0.60 mV
and the largest 1.8 mV (``trim_monotonic_wire2`` and its neighbours in the full
signoff run). The ladder has its fine taps above the coarse ones, so the trim
gates' common mode falls at every coarse carry (design notes, Slicer and trim,
"Carry steps from the trim gates' common mode").

The bench measures the threshold by rising ramps at both codes of every coarse
carry, which share one grid of 0.3 mV levels in one deck, and takes it as linear
in the trim voltage inside a group. Its windows are predicted from anchors at
seven codes, found in 1 mV levels, and every ramp runs with a 3 ps step limit.
A step reads 0 when both codes of a carry flip in the same level, as at code 7
at ff, where a run in a copy before this landing read 0.30 mV. The step Δ of
the ladder is 4.495 mV at 0.70 V and every step of the trim voltage lies
between 4.49 and 4.51 mV. The largest steps sit at the coarse carries and miss
the 2 mV design target at ff by one level (``signoff/pending``). Mid-code is
63.5, so the lane's trim codes show how far each slicer with the CTLE sat off
before trim in this draw. Slicer 2 took the most, about 37 steps (roughly
35 mV) at typical.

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
     - 1.95
     - 1.27
     - 1.66
     - 12 at most
   * - offset before trim, worst draw (mV)
     - 18.8
     - 19.0
     - 19.9
     - printed only
   * - offset before trim, one sigma over the draws (mV)
     - 8.8
     - 8.5
     - 9.0
     - 12 by design
   * - CTLE output offset, worst draw (mV)
     - 6.4
     - 5.6
     - 6.4
     -
   * - counters ending at a rail
     - 0
     - 0
     - 0
     - 0
   * - CPU time of the bench (s)
     - 240
     - 200
     - 255
     - 300 (plan)

The counter leaves the lower code of its dither, so every residual is positive
and smaller than the step above it. The offset before trim comes from ramps in
1.5 mV levels, so it is good to about 1 mV. Next to a carry the steps reach
2.1 mV at ff, so a draw whose counter ends one code further would show a
residual of that size.

Clock
-----

Runs: bench ``ring`` in the full signoff run (``python3 benches/ring.py
--corner C --temp T --wire-scale W``), schematic, slicers and ``div2`` as
loads, the ring on ``ring_regulator`` and the DAC and regulator biased from
``rx_bias`` with the bench's 20 µA reference. Each run starts with the ring's
low nodes and the tail at the running tail voltage and with a nodeset from an
earlier run's operating point, runs at a 3 ps step limit for 0.2 ns plus 1.6
periods of a slower point, and measures the period from both clock edges. The
overlap and the DAC steps over 32 draws come from DC currents of ``ring_dac``
with each named draw and the measured frequency of each band at codes 0 and
1023, not from ring transients. The supply sensitivity is measured with every
supply (``vddc``, ``vdda``, ``vddd``) 5 mV up and then down at the code nearest
4 GHz, through ``rx_bias`` and the regulator.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest (GHz)
     - highest (GHz)
     - least overlap (MHz)
     - least overlap, 32 DAC draws (MHz)
     - DAC step over 32 draws (ppm)
     - supply (ppm/mV)
     - power (mW)
     - wire loads doubled: lowest / highest (GHz) / overlap (MHz) / supply (ppm/mV)
   * - tt 0 °C
     - 3.403
     - 4.667
     - 128
     - 125
     - 19.5 to 125.1
     - +1.3
     - 1.07
     - 3.400 / 4.662 / 128 / +2.7
   * - tt 100 °C
     - 3.442
     - 4.731
     - 137
     - 135
     - 16.1 to 122.4
     - +5.4
     - 1.07
     - 3.439 / 4.726 / 137 / +4.5
   * - ss 0 °C
     - 3.448
     - 4.552
     - 153
     - 151
     - 23.4 to 119.9
     - +1.6
     - 1.06
     - 3.444 / 4.547 / 153 / +2.1
   * - ss 100 °C
     - 3.445
     - 4.567
     - 152
     - 150
     - 22.2 to 115.2
     - +4.7
     - 1.04
     - 3.442 / 4.562 / 152 / +4.3
   * - ff 0 °C
     - 3.278
     - 4.741
     - 90
     - 87
     - 14.8 to 132.8
     - +3.0
     - 1.09
     - 3.276 / 4.735 / 88 / +2.0
   * - ff 100 °C
     - 3.354
     - 4.854
     - 109
     - 106
     - 6.3 to 133.5
     - +7.6
     - 1.11
     - 3.352 / 4.849 / 109 / +3.5
   * - limit
     - 3.6 at most
     - 4.4 at least
     - 0 at least
     - 0 at least
     - above 0 (150 by design)
     - ±10
     - 
     - as without doubling

The ring covers 3.6 to 4.4 GHz at every corner and both temperatures, with the
estimated wire loads and with them doubled. The worst margin is at ss 0 °C with
doubled wires, where the highest frequency is 4.547 GHz, 3.3% above 4.4 GHz;
the lowest frequency is at most 3.448 GHz, 4.2% below 3.6 GHz. Band code 0 is
the slowest band and a higher DAC code is faster. The DAC span of one band is
1.75 times the widest band spacing at tt 0 °C (``ring`` bench log). Over the 32
draws every DAC step stays positive, and the largest is 133.5 ppm, within the
150 ppm of the design target. The band edges at full code other than bands 0
and 7 are interpolated in the band number from the measured spans.

The ring, its DAC and the phase buffers draw 1.04 to 1.11 mW from the
regulated rail near 4 GHz (``power_mw``), under the plan's 1.5 to 2.5 mW: the
ring nodes are 151 to 208 fF, dominated by the devices' own junctions and gates,
which is what the plan's range was for. The supply sensitivity stays within
+1.3 to +7.6 ppm/mV over corners, temperatures and both wire loads, against
−166 to +310 ppm/mV with ``vddc`` alone stepped before the regulator.

Ring regulator
~~~~~~~~~~~~~~

``ring_regulator`` makes the ring's rail ``vring`` from ``vddc``: a PMOS pass
device of 12000 lvt fins, driven by a differential error amplifier at
450 µA, with a 5k/22.5k feedback divider. Its reference is the threshold step
between an rvt and an slvt device of 512 fins each at the same current (126 to
129 mV at every corner), multiplied by a resistor ratio and filtered at 8 MHz,
so the rail follows neither the resistors' spread nor a single gate voltage.
The DAC's reference current is mirrored onto the rail through cascoded devices
in ``rx_bias``. The rail carries 1 nF, three quarters of it behind 1 Ω.

Runs: bench ``regulator`` in the full signoff run (``python3
benches/regulator.py --corner C --temp T``), schematic, with the ring, DAC and
phase buffers as its load, biased from ``rx_bias`` with the bench's 20 µA
reference. Rejection is from ``vddc`` to the rail, with ``vdda`` moving too in
the "every supply" column. The pass device's voltage and the DAC's margin over
its compliance are read at band 7, code 1023. Start-up is the time for the rail
to come within 5 mV after a 20 ns ramp of every supply.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss 0 °C
     - ss 100 °C
     - ff 0 °C
     - limit
   * - rail (V)
     - 0.536
     - 0.537
     - 0.542
     - 0.532
     -
   * - rejection at 1, 10, 20 MHz (dB)
     - 50.4, 51.0, 51.2
     - 53.3, 54.5, 54.9
     - 44.2, 48.1, 49.7
     - 48.8, 48.5, 48.3
     -
   * - least rejection, 1 kHz to 20 MHz (dB)
     - 50.4
     - 53.2
     - 44.1
     - 48.3
     - 30 at least
   * - least rejection with every supply moving (dB)
     - 48.9
     - 52.8
     - 44.1
     - 46.0
     -
   * - voltage across the pass device (mV)
     - 164
     - 128
     - 123
     - 203
     - 100 at least at ss
   * - DAC margin over its compliance (mV)
     - 57.0
     - 41.6
     - 50.0
     - 65.6
     -
   * - ring current / regulator's own current (mA)
     - 2.02 / 0.61
     - 2.00 / 0.58
     - 1.95 / 0.61
     - 2.08 / 0.63
     -
   * - load regulation (mV/mA)
     - −0.80
     - −0.68
     - −1.45
     - −0.71
     -
   * - DAC reference against ``vdda`` (ppm/mV)
     - +1.5
     - +1.2
     - +2.2
     - +1.7
     -
   * - start-up after the ramp, rail within 5 mV (ns)
     - 98
     - 131
     - 136
     - 70
     -
   * - CPU time of the bench (s)
     - 24
     - 23
     - 57
     - 22
     - 60 (plan)

The ss corner of the sign-off run is 100 °C, so its ``ss`` point and the
``ss 100 °C`` point are the same run. Load regulation is over the ring's
current range of 1.0 to 4.25 mA. The ring is steady 0.14 ns after reset is
released in every start-up run. Over 9 mismatch draws at ss 100 °C the rail
spread from −13 to +7 mV in an earlier run (design notes, Clock, "Rail that
moved with a mismatch draw"). The benches that clock slicers from a bench
supply take the rail of this table (``RING_RAIL`` in ``rxbench/kit.py``).

Random jitter of the ring
~~~~~~~~~~~~~~~~~~~~~~~~~

Transient runs are noiseless, so the ring's random jitter is an estimate from
its kT/C noise, computed by the ring bench at the code nearest 4 GHz. The node
capacitance C is the charge that the DAC current delivers in a period, spread
over the eight node swings of a period. Each of the eight stage delays of a
period sees sqrt(kT/C) on both halves of the stage against twice the
single-ended slew S at the crossing, so the period jitter is
sqrt(8) · sqrt(kT/C) / (sqrt(2) · S). A bang-bang CDR tracks the resulting random
walk like a first-order loop, which leaves an rms phase error of the period
jitter times sqrt(f / (4π · f_bw)). We take f_bw = 4 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - a period (ps rms)
     - under a 4 MHz CDR (ps rms)
   * - tt 0 °C
     - 0.038
     - 0.34
   * - tt 100 °C
     - 0.059
     - 0.53
   * - ss 0 °C
     - 0.038
     - 0.33
   * - ss 100 °C
     - 0.059
     - 0.52
   * - ff 0 °C
     - 0.040
     - 0.35
   * - ff 100 °C
     - 0.064
     - 0.57

These are estimates from the schematic, from the ring bench in the full signoff
run, with the estimated wire loads (doubled wires read within 0.03 ps). At tt
0 °C the bench read a node of 167 fF, a swing of 0.271 V and a slew of 7.8 mV/ps
at the crossing. Supply noise adds to them through the sensitivity above: 5 mV
rms at 10 ppm/mV gives about 0.4 ps under the same loop.

DAC code steps
~~~~~~~~~~~~~~

Runs: ``python3 benches/dac_step.py --corner tt`` in the full signoff run's
``make test``, schematic, band 3, ring and DAC on the regulator with 4 fF on
each phase, codes driven through 1 kΩ with 20 ps edges. Each step is measured
against the phase the ring would have had if its frequency had changed ideally
at the step, from the edges of ``ck0`` and ``ck4`` before the step and after
it. A positive jump is a phase advance. The bench steps at every thermometer
carry (unit *k* between codes 64\ *k* − 1 and 64\ *k*), both ways, and at an LSB.

.. list-table::
   :header-rows: 1

   * - step
     - jump up (UI)
     - jump down (UI)
   * - LSB, 958 and 959
     - −0.0011
     - +0.0008
   * - units 1 to 7 and 9 to 15, worst
     - −0.0110
     - −0.0260
   * - unit 4 (255 and 256)
     - −0.0010
     - −0.0253
   * - unit 8 (511 and 512)
     - +0.0029
     - −0.0426
   * - unit 12 (767 and 768)
     - −0.0029
     - −0.0260

Every step settled within 0.15 ns of the code edge. The bench took 122 CPU s.
The largest jump, −0.043 UI at 512 to 511, is twice the 0.02 UI design target
(``signoff/pending``): there nine code bits rise and one falls, and the charge
of the switch gates does not cancel.

Start-up
~~~~~~~~

The ring start-up bench (``python3 benches/ring_start.py --corner C``, in the
full signoff run's ``make test`` at tt, ss and ff) starts the ring on its
regulator from an operating point, a supply ramp and the common-mode pattern at
the slowest and fastest codes. Every case at every corner ran cleanly from
0.18 to 0.24 ns after reset (0 misses). The bench took 77 to 89 CPU s a corner.

Demultiplexer
-------------

Runs: bench ``demux`` of the full signoff run at ss (100 °C) and ff (0 °C), and
``python3 benches/demux.py --corner tt`` in its ``make test``; ss 0 °C, ff
100 °C and ss with doubled wire loads (``--temp``, ``--wire-scale 2``) from
single runs of the same bench on the circuits of the full signoff run. The
bench drives the eight phase buffers from ring nodes that are 4 GHz sine waves
between ``vring`` and 0.28 V below it, with ``vring`` from a bench supply at the
corner's regulated rail (Ring regulator), and the buffers clock eight real
slicers, ``div2`` and the demux. Every output drives a logic input through a
0.5 fF route. One case runs for each divider start state. Every data slicer
swaps between 5 mV and full-swing inputs every two ring periods, and the edge
slicers see 0.5 mV. Every ``d2g`` and ``e2g`` bit (32 a case, every line in two
words) matched its slicer's decision in all 12 cases. Figures are from the
schematic, and the worst margins are in ps.

.. list-table::
   :header-rows: 1

   * - corner
     - capture setup/hold
     - select setup/hold
     - split setup/hold
     - retime setup/hold
     - ``clk2g`` fall to output
     - power (mW)
   * - tt
     - 86.5/145.2
     - 106.9/77.7
     - 51.5/103.1
     - 80.5/44.3
     - 32.7 to 34.3
     - 0.238
   * - ss 100 °C
     - 74.3/150.4
     - 93.3/89.2
     - 39.8/114.1
     - 85.5/39.3
     - 42.9 to 45.2
     - 0.210
   * - ss 0 °C
     - 79.8/148.4
     - 98.7/84.5
     - 44.4/109.8
     - 83.1/41.7
     - 39.4 to 41.5
     - 0.188
   * - ff 0 °C
     - 93.3/142.1
     - 114.5/70.8
     - 58.1/96.6
     - 77.8/47.2
     - 26.5 to 27.9
     - 0.297
   * - ff 100 °C
     - 88.7/143.7
     - 110.2/74.5
     - 54.7/99.8
     - 79.3/45.4
     - 28.8 to 30.0
     - 0.349
   * - ss 100 °C, wires doubled
     - 65.5/155.4
     - 76.4/104.7
     - 22.8/130.4
     - 84.6/36.3
     - 57.0 to 60.1
     - 0.274

The cells that select on ck6 and ck7 take the divider's own state
(``sel_early``) and the others the divider resampled on ck3 (``sel``). Before
that split, cell 0 selected on ``sel`` with 12.3 ps of setup at ss with doubled
wires, and the lane lost ``d2g4`` there (design notes, Demultiplexer).

The logic is timed with ``d2g`` and ``e2g`` arriving 26.0 to 46.0 ps after the
falling edge of ``clk2g`` (``flow/rx_logic.sdc``), and the rows
``demux_launch_min`` and ``demux_launch_max`` hold the demux bench at ss and ff
inside that window: 26.5 ps at ff 0 °C and 45.2 ps at ss 100 °C. With every
wire load doubled the demux launches up to 60.1 ps after the edge, 14.1 ps past
the window; the logic's slow-corner setup slack (+37.5 ps) is larger, but the
flow does not time that case (``signoff/pending``, ``demux_launch_wire2``).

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
     - 52.5 to 53.8
     - 49.72 to 49.84
     - 219
   * - ss 100 °C
     - 52.8 to 55.0
     - 50.48 to 50.59
     - 217
   * - ss 0 °C
     - 60.4 to 62.2
     - 49.51 to 49.63
     - 196
   * - ff 0 °C
     - 49.5 to 51.3
     - 49.50 to 49.64
     - 243
   * - ff 100 °C
     - 42.8 to 44.2
     - 50.24 to 50.35
     - 280
   * - ss 100 °C, wires doubled
     - 59.0 to 62.0
     - 50.84 to 50.95
     - 248

The demux bench took 58 and 69 CPU s at ss and ff in the full signoff run and
70 s at tt in its ``make test``; the single runs took 82 to 104 CPU s.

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
``clk_ref`` at 500 MHz. ``d2g`` and ``e2g`` arrive 26.0 to 46.0 ps after the
falling edge of ``clk2g`` at the logic's port, around the least and most of the
demux bench over ff 0 °C to ss 100 °C (Demultiplexer, above), at both corners. Every
code to the analog blocks (band, DAC, trims) settles within one ``clk2g`` cycle of
the word clock's edge, so the CDR's loop latency grows by less than a cycle. The
crossings are those the design makes: the Gray count into its synchroniser
within one ``clk2g`` cycle, the handshakes and their held words within one word
clock period, with no hold check; ``rst_n`` is released through a two-flop
synchroniser in each domain. The gains and trim-check settings, written only
while the sequencer is held idle, and the trim codes, read by the registers only
once the trim has finished, cross within one word clock period with no hold
check, as do the ring monitor's bound bits into their synchroniser and the
restart's flush into the word domain's reset synchroniser.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - setup slack, slow corner (ns)
     - +0.025
     - 0 at least
   * - hold slack, slow corner (ns)
     - +0.038
     - 0 at least
   * - setup slack, fast corner (ns)
     - +0.198
     - 0 at least
   * - hold slack, fast corner (ns)
     - +0.015
     - 0 at least
   * - routing violations after detailed routing
     - 0
     - 0
   * - on-chip variation derate read back from each corner's timing session (%)
     - 5.0
     - 5 at least
   * - standard cells after synthesis (flops), their area
     - 6,861 (951), 944 µm²
     - 7000 cells (project row)
   * - power at typical, ``clk2g`` at 2 GHz, activity of a simulated locked lane (mW)
     - 2.459
     - 3.5 (project row)
   * - the same with vectorless activity, decisions toggling half the cycles (mW)
     - 7.443
     -
   * - CPU time of the bench (s)
     - 3851
     - 2400 (plan)

The power analysis takes every net's switching activity from a simulation of
the routed netlist (``6_final.v``) against the lane model on the typical
parameter set with the corner's noise (``flow/activity.py``): after lock and the
end of the CTLE adaptation it records 2 µs of a locked lane, in which the
decisions toggle 0.48 to 0.54 times a ``clk2g`` cycle, and the flow bench fails
if fewer than 99% of the nets are annotated or if a decision's rate lies more
than 10% from 0.5. The simulation has no delays, so glitches are not counted.
Of the 2.46 mW, 1.13 mW is sequential, 1.03 mW the clock tree and 0.30 mW
combinational, so the logic is now dominated by its clocking, most of it the
deserialiser's flops on ``clk2g``. The vectorless analysis of the same layout,
which carries the decisions' density through the XOR trees of the CDR's vote
and the PRBS checker although their outputs sit still in lock, reads 7.44 mW
(5.20 mW combinational). The logic's power adds 0.154 pJ/bit at 16 Gb/s to the
lane's energy per bit (Energy, above), which counts the analog and
mixed-signal blocks alone; together they make 0.514 pJ/bit at typical, within
the specification's 1.0 pJ/bit. Global placement runs without its timing mode,
which aborts inside the timing search on this netlist (design notes, Logic
through the OpenROAD flow).

Crossed corners
---------------

The figures in this section come from circuits of commit fcd9cae, before every
transistor carried its junctions and before ``ring_regulator``; they were not
repeated on the present circuits, and they stand here as a record of that
design, not of this one. At ss 0 °C the present trim's smallest step reads
+0.51 mV where this table reads −1.2 mV (``python3 benches/trim.py --corner ss
--temp 0`` in a copy with the present ladder; design notes, Slicer and trim,
"Carry steps from the trim gates' common mode"), and the ring bench now runs at
0 and 100 °C at every locked corner (Clock).

The front end's benches ran again at the four crossings on commit 6158055
(``signoff sim signoff/lane.toml rl ctle`` with the crossing's settings,
schematic, both wire loads). The worst return loss to 8 GHz reads 9.51, 12.49,
12.64 and 9.30 dB in the order of the table, against 8 dB, and the least CTLE
tail margin 60.9, 106.9, 61.8 and 146.6 mV. The closed trim short leaves at
most 0.0044% of the far end's signal at the slicer inputs.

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
step at ss 0 °C"); the ladder with its fine taps on top mended it later. The CTLE's gain at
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

The margin sweep (``make margins``, ``benches/margins.py``, outside CI; its
table below is from circuits before the junctions and the regulator, and was
not repeated on the present circuits) runs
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

The full signoff run is one ``.ci/run`` on a clean clone of commit 5e88358
with an empty home folder, on 8 cores, where up to eight benches and their
ngspice runs share the cores, with nothing else running on the machine. The
plan's column is its CPU table for a quiet machine.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU s
     - plan (s)
   * - ``lane`` at tt, ss, ff
     - 1768, 1003, 1904
     - 900 a point
   * - ``lane`` at tt, ss, ff with doubled wire loads
     - 1079, 1036, 1221
     - 900 a point
   * - ``model`` at tt, ss, ff
     - 454, 441, 525
     - 400 a corner
   * - ``offset`` at tt, ss, ff
     - 240, 200, 255
     - 300 a corner
   * - ``trim`` at tt, ss, ff and tt with doubled wires
     - 67, 62, 79, 88
     - 120 a point
   * - ``ring``, twelve points, and ``regulator``, five points
     - 57 to 69 (748 together), 26 to 81 (242 together)
     - 60 a point, 900 together
   * - ``demux`` at ss and ff
     - 86, 105
     - 150 a corner
   * - ``rl``, six points, and ``ctle``, three
     - 1 to 3, and 9 to 19
     -
   * - ``logic``
     - 241
     - 300
   * - ``flow`` (rx_logic through OpenROAD, four threads, the activity simulation and its sign-off timing)
     - 3966
     - 2400
   * - ``make test`` block benches: ``demux`` at tt, ``ring_start`` at tt, ss, ff, ``dac_step`` at tt
     - 75; 84, 87, 91; 112 (449 together)
     - 600 together
   * - planted faults, six
     - 297 s of wall time
     - 600
   * - whole ``.ci/run``
     - 17883 (4.97 h)
     - 13080 (3.63 h)

The whole ``.ci/run`` took 48.2 minutes and 17883 CPU s, user and system time
of all its processes as ``.ci/run`` prints it. The flow (3966 CPU s against
2400), the lane bench (8012 against 5400, with about 500 s at ff for the two
option sets that found no operating point before the sparse solver did) and
the model bench (1419 against 1200) keep it over the plan's table. On two cores
4.97 CPU hours would take at least 149 minutes, past the 120 minutes in which
CI must land (``signoff/pending``, ``ci_budget``). Longer sweeps (``make
margins``, ``make crossings``, ``make loss-scan``) stay outside CI, with their
results recorded above, failures included.
