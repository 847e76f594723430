Block interfaces
================

Every leaf block is one subcircuit in ``spice/<name>.sp``, and the levels above
them are in ``spice/levels/``. Ports are listed in order, and every subcircuit
ends with ``vdd vss``. Digital inputs and outputs swing rail to rail.

Conventions
-----------

* Transistors are ASAP7 BSIM-CMG devices, ``N<name> d g s b <model> l=20n nfin=<n>``,
  with ``nmos_slvt``, ``nmos_lvt``, ``nmos_rvt`` and the PMOS equivalents. No leaf
  sets ``delvtrand``. A bench that carries mismatch sets it from a named draw
  (the datasheet lists which benches do).
* Resistors are ideal and scale as ``{R*res_scale}``, capacitors as ``{C*cap_scale}``.
* Every net that a leaf drives (internal nodes and outputs) carries
  ``{0.15f*wire_scale}`` to ``vss``. Each clock-phase route from the ring to a
  slicer carries ``{1f*wire_clock}``, placed in ``rx_lane``.
* Two wire groups can be scaled alone for the margin sweep without touching a
  leaf. ``slicer``, ``trim_mux`` and ``trim_ladder`` take a subcircuit parameter
  ``wire`` whose default is the global ``wire_slicer``, and ``phase_buffer`` one
  whose default is ``wire_clock``, which also scales the clock-phase routes.
  Every bench sets both to ``{wire_scale}`` unless its header names them
  (``rxbench/kit.py``), so with ``wire_scale`` alone every wire follows it.
* The supply is ``{vdd}`` from the header (0.70 V typical, 0.665 V slow, 0.735 V fast).

Leaf blocks
-----------

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - function
   * - ``rx_term``
     - ``inp inn tap vdd vss``
     - 50 ohm from each pad to the centre tap ``tap``, held at 0.40 to 0.50 V by a divider, decoupled
   * - ``ctle_stage1``
     - ``inp inn cm outp outn short peak0 peak1 peak2 lowbias ib vdd vss``
     - first degenerated stage; while ``short`` is high its input pair is cut off from ``inp`` and ``inn`` and both gates are tied to ``cm``
   * - ``ctle_stage2``
     - ``inp inn outp outn peak0 peak1 peak2 lowbias ib vdd vss``
     - second degenerated stage, drives the eight slicers
   * - ``rx_bias``
     - ``iref ib1 ib2 ibdac vdd vss``
     - mirrors the bench current sunk into ``iref`` onto the consumers' bias inputs
   * - ``slicer``
     - ``inp inn clk trp trn q qb vdd vss``
     - StrongARM and SR latch, ``q`` high when ``inp`` > ``inn`` at the rising edge of ``clk``
   * - ``trim_ladder``
     - ``c0`` … ``c7 f0`` … ``f7 vdd vss``
     - one resistor string, fine taps above the coarse ones with V(f\ *j*) − V(c\ *i*) = (8\ *i* + *j* + 0.5)Δ
   * - ``trim_mux``
     - ``sign m5 m4 m3 m2 m1 m0 c0`` … ``c7 f0`` … ``f7 trp trn vdd vss``
     - NMOS pass gates pick tap ``c[m5:m3]`` and ``f[m2:m0]``, the sign swaps them onto ``trp``, ``trn``
   * - ``ring_stage``, ``ring_dac``, ``phase_buffer``
     - see ``spice/levels/ring.sp``
     - differential ring stage with band capacitors, 10-bit current DAC whose cells dump their current to ``vdd`` when off, full-swing phase buffer
   * - ``div2``, ``demux_cell``
     - see ``spice/levels/demux.sp``
     - the single divider and the 1:2 demultiplexer cells

The trim voltage V(trp) − V(trn) is +(8\ *i* + *j* + 0.5)Δ with ``sign`` high and
the negative of that with ``sign`` low. A positive trim voltage makes the slicer
more likely to decide 1. The 7-bit counter code *c* maps onto it as sign = *c*\ [6]
and magnitude = *c*\ [5:0] XOR ``{6{~c[6]}}``, so the trim voltage is (*c* − 63.5)Δ
and rises by one step a count.

Levels
------

.. list-table::
   :header-rows: 1

   * - level
     - ports
   * - ``ctle``
     - ``inp inn cm outp outn short peak0 peak1 peak2 lowbias ib1 ib2 vdd vss``
   * - ``ring``
     - ``band0 band1 band2 dac0`` … ``dac9 rst_n ibdac ck0`` … ``ck7 vdd vss``
   * - ``demux``
     - ``q0`` … ``q7 ck0`` … ``ck7 rst_n d2g0`` … ``d2g7 e2g0`` … ``e2g7 clk2g vdd vss``
   * - ``rx_lane``
     - see ``spice/levels/rx_lane.sp``

``ck``\ *k* is the full-swing clock at *k* × 45° of the 4 GHz ring. The data
slicers take ``ck0``, ``ck2``, ``ck4`` and ``ck6`` and the edge slicers the odd
phases, so slicer *k* samples on ``ck``\ *k*. Data slicer 2\ *i* feeds ``d2g``\ *i*
with the earlier of two 4-UI groups and ``d2g``\ *i+4* with the later one; edge
slicer 2\ *i*\ +1 feeds ``e2g``\ *i* and ``e2g``\ *i+4* the same way, so ``e2g``\ *i*
lies between ``d2g``\ *i* and ``d2g``\ *i+1*. Bit 0 is the earliest bit received.
The demultiplexer launches ``d2g`` and ``e2g`` on the falling edge of ``clk2g``
and the logic captures them on the rising edge.

CTLE
----

The CTLE is two source-degenerated differential stages with split tails, each
fed 40 µA from ``rx_bias`` into a 20-fin diode that the tails copy 1:30. The
degeneration of each stage is a capacitor across the sources (262 fF in the
first stage, 352 fF in the second) and a string of three resistors of 44, 88 and
176 Ω. An NMOS switch across each resistor (390, 196 and 98 fins, driven through
an inverter in the stage) bypasses it while its code bit is low, so the string
grows by one step a code. The split tails leave no DC current in the string, so
the switches drop nothing and the operating point is the same at every code.
Each switch has about 0.35 of its resistor's value when on, so a bypassed
resistor leaves 0.26 of itself and every code step is the same. The gain at 8
GHz, set by the capacitors, moves by less than 1 dB over the codes, while the DC
gain falls as the string grows, and the peaking follows.

The trim short acts on the first stage's gates, not on the pads. The pads see
the far end and the termination, about 50 Ω differential, so no switch there
could null the far end's signal. Each input leg passes to its gate through a
transmission gate of 32 NMOS and 64 PMOS fins (120 Ω at typical, 180 Ω at ss),
which is open while ``short`` is high. Both gates are then tied to ``cm``, the
termination's centre tap, which holds the pads' own common mode, so the pair is
trimmed at the operating point it runs at. Whatever the far end sends, the
slicers then see under 10\ :sup:`−4` of it (row ``trim_short_leak``), and the
trim can run while the far end sends. The series switch costs about 0.3 dB of
return loss at ss and raises the front end's noise at the slicers from 2.28 to
2.80 mV rms at typical (benches ``rl`` and ``model`` on commit c5419b9,
schematic, design notes, Front end).

The 3-bit peaking code drives ``peak2 peak1 peak0`` (``peak0`` the LSB) of both
stages, of the ``ctle`` level and of ``rx_lane``. It is 4 out of reset, whose
string is the 210 Ω of the earlier fixed degeneration. The table gives the
string and the peaking at 8 GHz at typical (``python3 benches/ctle_ac.py
--corner tt`` on commit 35d71f5, schematic).

.. list-table::
   :header-rows: 1

   * - code
     - resistors not bypassed
     - string, about (Ω)
     - DC gain (dB)
     - peaking at 8 GHz (dB)
   * - 0
     - none
     - 80
     - 6.97
     - 4.07
   * - 1
     - 44
     - 112
     - 4.54
     - 6.59
   * - 2
     - 88
     - 145
     - 2.45
     - 8.94
   * - 3
     - 44, 88
     - 177
     - 0.63
     - 10.93
   * - 4 (reset)
     - 176
     - 210
     - −0.99
     - 12.76
   * - 5
     - 44, 176
     - 243
     - −2.43
     - 14.31
   * - 6
     - 88, 176
     - 275
     - −3.73
     - 15.76
   * - 7
     - all
     - 308
     - −4.91
     - 17.02

``lowbias`` selects short-reach mode, for short channels that need only the
lowest codes. It switches a second diode in beside each stage's bias diode, of
20 fins in the first stage and 7 in the second, so the first stage's tails carry
half their current and the second stage's three quarters. The diode's gate is
switched rather than its drain, so no switch carries bias current. The front end
then draws 2.52 mW in place of 3.68 mW at typical and gains about 2.9 dB less at
8 GHz. The second stage keeps more of its current because its load sets the
slicers' input common mode, which must stay within 0.45 to 0.60 V. It reads
0.545 V in short-reach mode at typical, against 0.503 V in normal mode. The
peaking range is not held in this mode, and code 0 reads 4.35 dB.

Logic
-----

``rx_logic`` (``rtl/``, one module a file) turns ``d2g`` and ``e2g`` into 32-bit
words and trains the lane from reset. It runs in three clock domains. The
deserialiser and a Gray-coded count of ``clk2g`` run on ``clk2g``. The offset
trim, the CDR, the CTLE peaking adaptation and the PRBS7 checker run on
``clk_word``, which is ``clk2g`` divided by four. The sequencer, its time-outs and the registers run on
``clk_ref``, so a dead or wrong ring is still reported. Commands cross into the
word domain, and status back, through toggle handshakes with two-flop
synchronisers. The trim codes and masks, and the CDR and trim settings, cross
without one, because they do not change while they are read (see Registers).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - meaning
   * - ``clk2g``, ``d2g[7:0]``, ``e2g[7:0]``
     - in
     - clk2g
     - decisions from the demultiplexer, taken on the rising edge
   * - ``clk_ref``, ``rst_n``
     - in
     - clk_ref
     - 500 MHz reference, asynchronous reset (every flop is reset)
   * - ``trim_sign[7:0]``, ``trim_coarse[7:0][2:0]``, ``trim_fine[7:0][2:0]``, ``trim_short``
     - out
     - word
     - slicer trim taps and the CTLE input short
   * - ``band[2:0]``, ``dac[9:0]``
     - out
     - word
     - ring band and DAC code
   * - ``clk_word``, ``word[31:0]``, ``word_valid``
     - out
     - word
     - received data, bit 0 earliest, valid once the CDR has seen the far end
   * - ``reg_addr[5:0]``, ``reg_wdata[15:0]``, ``reg_write``, ``reg_rdata[15:0]``
     - in, out
     - clk_ref
     - register port, read data one cycle after the address
   * - ``locked``, ``fault``
     - out
     - clk_ref
     - status
   * - ``ctle_peak[2:0]``
     - out
     - word
     - CTLE peaking code, 0 least and 7 most
   * - ``ctle_low_bias``
     - out
     - clk_ref
     - CTLE short-reach bias (register ``CTLE``)

Training
~~~~~~~~

Out of reset the ring sits in band 0 with the DAC at 0. The sequencer first
counts ``clk2g`` for 128 reference cycles, and fewer than 32 counts means that the
ring is dead. The band search then climbs from band 0 at DAC code 0, one 112-cycle
window a band, until a band starts above the 4 GHz target (a count of 448). It
then descends at code 1023 from the band below, estimates the code of the target
in each band that still reaches it by linear interpolation between its two
counts, and keeps the band whose estimate lies nearest code 512. A lower band
only moves the estimate up, so the descent stops once an estimate passes 512,
and the sequencer keeps the low counts of the last two bands climbed only. For
example, at the typical set the climb ends at band 6 and the descent picks band 5
near code 240. The climb never runs a band above the target at its top code, so
the ring stays below 4.8 GHz.

The sequencer counts ``clk2g`` through the low four bits of the Gray count,
adding each reference cycle's increment (four at 4 GHz), so a window's count
needs no start value. The DAC search is a frequency loop on the chosen band. It
counts ``clk2g`` over windows of 0.9, 1.8 and 3.6 µs, and after each it moves the
code by the count error over the band's counts per code, rounded. The last
window resolves one count in 7168 (140 ppm), so the loop stops within about one
DAC step. The trim follows with ``trim_short`` closed, and then the CDR takes
over from the DAC code and waits for the far end.

.. list-table::
   :header-rows: 1

   * - state
     - budget
     - typical run (model)
     - time-out
     - fault code
   * - ring check
     -
     - 0.3 µs
     - 1 µs
     - 1
   * - band search
     - 4 µs
     - ends at 2.60 µs
     - 5 µs
     - 2
   * - DAC search
     - 7 µs
     - 6.57 µs, ends at 9.18 µs
     - 8 µs
     - 3, 4, 5
   * - trim and its check
     - ends by 16 µs
     - 3.68 µs, ends at 12.86 µs
     - 6 µs
     - 7, 8, 9
   * - CDR until lock
     - 10 µs after the far end starts
     - lock at 21.05 µs
     - 32 µs
     - 10
   * - CDR and locked
     -
     -
     - watchdog 0.5 µs, ring monitor 4.1 µs
     - 11, 12

The typical column is the case ``lock_typical`` of the logic bench
(``python3 benches/logic.py``) on ``tests/cases/model_typical.txt``, so it comes
from the model. With every slicer 3 steps inside an end of its range the trim
takes 4.45 µs and ends at 13.63 µs (``trim_range_edge_slow_noise``), and the
time-out of 6 µs leaves room above that. The trim's typical 3.68 µs lies over the
plan's 3 µs line because the mean of the dither takes 32 steps a slicer, one at
a time, while the trim still ends well before the far end starts at 20 µs. One watchdog covers the crossings. A command handshake that is
not answered within 0.5 µs, waiting to send included, gives fault 6 in any state,
and in trim, CDR and lock a status snapshot must arrive within 0.5 µs or the
sequencer reports fault 11.

.. list-table::
   :header-rows: 1

   * - fault code
     - meaning
   * - 0
     - none
   * - 1
     - the ring never counts
   * - 2
     - no band reaches the target, or the band search timed out
   * - 3, 4
     - the DAC search ended at code 0 or at code 1023
   * - 5
     - the DAC search timed out
   * - 6
     - the word domain did not answer a command handshake within 0.5 µs
   * - 7
     - an offset counter was held at an end of its range for 16 steps
   * - 8
     - the trim timed out before every slicer had dithered
   * - 9
     - the trim check found a slicer whose decisions still mix
   * - 10
     - the CDR did not lock within its time-out
   * - 11
     - no status snapshot for 0.5 µs in trim, CDR or lock, as when the ring stops
   * - 12
     - in CDR or lock, the ring ran 17 or more counts in 8192 (2075 ppm) away from
       eight times ``clk_ref``, as when it drifts further than the integral's
       bound can follow
   * - 13
     - the CTLE adaptation neither settled nor pinned at an end within 32 windows

Restart
~~~~~~~

Writing ``CONTROL``\ [1] restarts training from any state. For 16 reference
cycles the sequencer holds the word domain in reset (``flush``) and returns the
reference side of both crossings to its reset state, so no handshake is left
half done, and then trains again with the fault cleared. Only the trim control
keeps its state. If the last trim passed, the restart keeps its codes, trains
band and DAC again and goes straight to the CDR, since the far end may be
sending by then. ``CONTROL``\ [2] asks for a full retrain, which runs the trim
again, also with data on the inputs. With the ring stopped a restart ends in
fault 1 within 0.4 µs.

In the logic bench (``python3 benches/logic.py`` on commit 35d71f5, model) a
restart from lock at 30 µs relocks at 40.26 µs with the same eight codes
(``restart_locked_30us``), and a full retrain at 30 µs with the far end sending
trims again and relocks at 43.91 µs (``full_retrain_30us``).

Offset counters
~~~~~~~~~~~~~~~

One ``offset_counter`` (``rtl/offset_counter.sv``) on the word clock trims the
slicers in turn. Data slicer 2\ *i* owns the data bits *n* of a word with *n* mod
4 = *i*, and edge slicer 2\ *i*\ +1 the edge bits with *n* mod 4 = *i*, so the
counter votes on eight decisions a word of the slicer it serves.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``clk``, ``rst_n``
     - in
     - word clock, asynchronous reset to the cleared state
   * - ``clear``
     - in
     - back to the cleared state on the next clock
   * - ``step``
     - in
     - one step on this clock (every word until the first turn, then every fourth word)
   * - ``decisions[7:0]``
     - in
     - the slicer's eight decisions in the last word
   * - ``code[6:0]``
     - out
     - the counting code, 64 when cleared
   * - ``midpoint[6:0]``
     - out
     - mean of the 32 codes after the fourth turn, rounded to nearest with a tie going down
   * - ``turned``
     - out
     - at least one reversal seen
   * - ``dithered``
     - out
     - the mean is taken, after which the counter holds
   * - ``rail_fault``
     - out
     - 16 steps held at an end, after which the counter freezes

When cleared, ``code`` is 64 and the reversal, rail and mean counts are zero. On a step with no rail fault, let *ones* be the number of ones
in ``decisions``. More than four ones is a vote down, fewer than four a vote up,
and four is a tie that does not move the code. A vote moves ``code`` by one
unless it is at 0 (down) or 127 (up). A step is held at an end when ``code`` is 0
and the vote is not up, or 127 and the vote is not down. The rail count rises on
every held step, returns to zero on any other step, and ``rail_fault`` is set at
16. A vote down after the last non-tie vote was up, or a vote up after a vote
down, counts one reversal. From the step after the fourth, every step adds the
present code to a sum, and after 32 such steps ``midpoint`` is (sum + 15) / 32
and the counter holds. A single pair of turning points lies up to two steps off
at the lane's own noise (about 3 mV against steps of 0.7 mV and more), where the
mean of 32 codes lies within one step. The code is then decoded as ``trim_sign``
= *c*\ [6] and {``trim_coarse``, ``trim_fine``} = *c*\ [5:0] XOR ``{6{~c[6]}}``.

The trim control (``rtl/trim_control.sv``) has one counter and trims the slicers
one at a time, from slicer 0 to 7, with ``trim_short`` closed throughout. The
counter is cleared for each slicer and steps every word until its first turn,
so that a slicer far from mid-range is reached quickly. It overshoots by the
two or three words the decisions lag the code, and the dither that follows, at a
step every four words, takes that back. Once the mean is taken the slicer keeps
it while the others wait at theirs or at 64. A rail fault ends the
trim at once with the railed code applied. The check then takes the slicers in
turn again. Each is held a number of steps (the hold-off) above its midpoint and
then below it, and after 8 words of settling its eight decisions in each of 16
words are counted on the wrong side, 0 above and 1 below. More than the limit in
either half sets the slicer's bit in the check mask and gives fault 9. A slicer
whose midpoint lies within seven steps of an end is held to the side with room
in both halves, since on the other side the code would stop at the end, where a
trimmed slicer near the edge of the range still sees its own noise. The check
takes 0.77 µs.

The hold-off and the limit are in ``TRIM_CHECK``, and the defaults follow from
the front end's noise. The weakest step is about 0.71 mV, and the front end's
``.noise`` gives 3.12 mV at the slicer input. After the dither the mean lies
within a step of the best code, so a hold-off of 7 steps puts a trimmed slicer
at least 6 steps (4.3 mV, 1.37 σ) from its threshold, and 8.6% of its decisions
fall on the wrong side: 11 of 128 on average, with a standard deviation of 3.2.
Live data on the inputs swings far beyond the hold-off and gives about half, 64
of 128 with a deviation of 5.7. The limit of 32 lies more than 5 σ from both.

CDR
~~~

The CDR is a second-order bang-bang loop on the DAC code. An Alexander detector
looks at the 16 transitions of a word between bits 2\ *m* and 2\ *m* + 1, with
the edge sample between them. An edge sample equal to the earlier bit is a vote
early, and equal to the later bit a vote late. Half the transitions give the
same sign on average with half the logic. The sign of late minus early steps an
integral code with 8 fractional bits by *K*\ :sub:`i`, and the DAC is the integral
code plus *K*\ :sub:`p` in the direction of the vote.

While the far end is idle the votes are random, so the integral holds its start
code until the far end is seen. That is when the last eight bits of either the
data or the edge decisions obey the PRBS7 recursion, with a one among their last
15 bits, in four words in a row. One of the two streams samples inside the eye
whatever the phase, and random decisions pass one such test in 2\ :sup:`8`.

The integral is bounded by the ring's frequency against ``clk_ref``. While the
CDR runs, the sequencer counts ``clk2g`` over two windows of 1024 reference
cycles, 8192 counts in all, so one count is 122 ppm, and it reads the error from
8192 every 2.05 µs (register ``RING_ERROR``). At 6 counts (732 ppm) fast, no vote
moves the DAC further up, neither the integral nor the proportional step, and at
6 counts slow none moves it down. Because this measurement lags by microseconds
while the integral can move 15 codes a microsecond, the integral also stays
within 7 codes (about 700 ppm at the model's 92 to 108 ppm steps) of an anchor
that starts at the frequency loop's code. Each 2.05 µs the anchor moves one code
down while the ring is fast and up while it is slow, and while locked it follows
an integral that presses on either edge. It follows only while locked, because a
slipping loop votes mostly one way and its proportional step then biases the
measured frequency. While locked the anchor follows at one code (about 100 ppm)
each 2.05 µs, about 50 ppm/µs, where a ring drifting 2000 ppm over 100 µs needs
20 ppm/µs.
A lock lost less than 14.3 µs after it was gained does not restart the CDR's
time-out, so a loop that locks and slips in turn still ends in fault 10.

The lock and phase figures below come from the logic bench run
``python3 benches/logic.py`` on commit 4593b0d, on the generated parameter sets
(cases named), so they are model figures.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - *K*\ :sub:`p`
     - 10 DAC codes (register ``CDR_GAIN``)
   * - *K*\ :sub:`i`
     - 2\ :sup:`−5` code a word (register ``CDR_GAIN``, shift 5)
   * - update
     - every word (2 ns)
   * - latency in the logic
     - 7 ``clk2g`` cycles (3.5 ns) from the capture of a word's last group to the
       DAC, by count of the registers on the path
   * - pull-in
     - +700 ppm locks 1.07 µs after the far end starts (``cdr_700ppm``), ±400 ppm
       1.05 to 1.06 µs (``band_edge_plus400``, ``dac_carry_minus400``)
   * - beyond the range
     - ±1500 ppm, fixed or stepped after lock, gives fault 10 at 44.86 µs
       with the integral within 7 codes of the frequency loop's code (``cdr_1500ppm``,
       ``cdr_minus1500ppm``, ``step_plus1500``, ``step_minus1500``)
   * - tracking
     - the ring drifting +2000 ppm over 100 µs after lock at ±400 ppm, 0 errors in
       1.7 · 10\ :sup:`6` bits, the integral moved from the frequency loop's 763 to
       742 and 730
       (``drift_plus400``, ``drift_minus400``)
   * - phase of data slicer 0 in lock
     - −0.11 to +0.13 UI over 2 · 10\ :sup:`5` bits at ±400 ppm (``band_edge`` and
       ``dac_carry`` cases), −0.13 to +0.13 UI over the drift

The PRBS7 checker hunts by checking every bit against the bits seven and six
places back in the received words, and a word must also hold a one, because all
zeros obey the recursion too. After four clean words it runs its own register and
counts every differing bit. Four words with more than eight errors send it back
to hunting. The lane reports ``locked`` after 512 clean words in a row (1 µs).

CTLE adaptation
~~~~~~~~~~~~~~~

Once the lane reports ``locked``, ``ctle_adapt`` (``rtl/ctle_adapt.sv``) sets the
CTLE's peaking code from the received data. A start code can leave a long
channel's eye closed (code 0 through 20 dB), and then the lane never locks, so
the adaptation also starts once the CDR has run 4,095 words (8.2 µs) without a
lock. It looks at the edge sample between *d*\ [*n*\ −1] and *d*\ [*n*] of
each transition and at the bit before it. After a run of two equal bits
(*d*\ [*n*\ −2] = *d*\ [*n*\ −1] ≠ *d*\ [*n*]) an under-equalised channel still
carries the run's level into the transition, so the crossing comes late and
the edge sample equals *d*\ [*n*\ −1]. After a single bit (*d*\ [*n*\ −2] ≠
*d*\ [*n*\ −1]) the same channel makes the crossing come early. With too much
peaking both turn round. We take the CDR's own Alexander votes (see CDR) on
four of its sixteen pairs, those starting at bits 2, 10, 18 and 26, and count
late less early after a run and early less late after a single bit. The CDR
balances early and late over all of its pairs, which use two edge slicers,
while these four pairs read only edge slicer 5. Counting both kinds of
transition with opposite signs cancels, to first order, that slicer's own skew
against the CDR's mean phase, which would otherwise read as a peaking error.

Adaptation runs in windows. Each waits 16 words for the CDR to settle on the
code and then sums the votes over 128 words, about 250 at PRBS7.
At the end of a window the code steps by one in the sign of the sum, up when
the channel reads under-equalised. A window whose votes cancel exactly holds the code and counts as a
turn, since the code sits on the null, while a window without a single vote
only holds it. After the code has turned twice it dithers about the best code, and the mean of the codes in the next eight
windows, rounded with a tie going up, becomes the final code. A channel that
needs less than code 0 or more than code 7 presses the code against the end,
and four windows in a row pressing there end the adaptation at that code. If
neither happens within 32 windows (9.3 µs), as when no vote arrives at all,
the adaptation stops with its code held, and the sequencer reports fault 13 and drops ``locked``. In the logic bench a
run reaches its final code in 11 to 18 windows and finishes 24.2 to 26.3 µs
after reset (``adapt_*`` cases of ``python3 benches/logic.py`` on commit
a2cd5db, model, on the parameter sets at 8, 14 and 20 dB that
``benches/model_cases.py`` generated from the model bench at every corner).
Through 20 dB at the slow corner it settles on code 3, two below the largest
eye (see the design notes).

The adaptation starts from the code in ``CTLE``\ [2:0], which ``ctle_peak``
follows until the adaptation starts. With ``CTLE``\ [3] set, that code is
held and no adaptation runs. If the lock drops during the adaptation the
current window is abandoned and the code is kept, and the adaptation goes on
once the lane locks again. It runs once from each training, and a restart
starts it afresh from the start code. Once finished, its inputs are held at
zero so that its counters no longer toggle.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - votes
     - CDR pairs 1, 5, 9 and 13 of each word, late counted up after a run of
       two bits and down after a single bit
   * - window
     - 16 words of settling and 128 counted (0.29 µs)
   * - step
     - one code in the sign of the sum, none on a tie, which counts as
       a turn if there were votes
   * - final code
     - mean of 8 window codes after the second turn, or an end code pressed
       for 4 windows
   * - time-out
     - 32 windows, fault 13
   * - reset code
     - 4

In the logic bench the adaptation is checked against the model's eye. For each
parameter file the bench runs ``model/eye_tb.sv`` at every peaking code, and an
adapted code must lie within one code of the code with the largest eye height,
with ``locked`` never dropping. The bench's cases start from codes 0 and 7 at 8,
14 and 20 dB of channel loss on the typical sets and from the reset code on the
slow and fast sets, and one case holds code 6. The module alone runs in
Icarus under ``tests/test_ctle_adapt_rtl.py`` against a channel whose votes
follow the code, which covers the pinned ends, the time-out and a lock lost
during the adaptation.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - bits
   * - 0x00
     - ``CONTROL``
     - read, write
     - [0] hold the sequencer idle, [1] restart training, keeping a passed trim
       (write 1), [2] restart with a full retrain (write 1)
   * - 0x01
     - ``CDR_GAIN``
     - read, write
     - [3:0] *K*\ :sub:`p` (10), [7:4] *K*\ :sub:`i` shift (5)
   * - 0x02
     - ``TRIM_CHECK``
     - read, write
     - [2:0] hold-off in steps (7), [15:8] limit of wrong-side decisions of 128 (32)
   * - 0x03
     - ``CTLE``
     - read, write
     - [2:0] start code of the peaking adaptation and the code held (4), [3] hold
       the start code with no adaptation, [4] CTLE low bias (drives
       ``ctle_low_bias``)
   * - 0x04
     - ``STATUS``
     - read
     - [0] locked, [1] fault, [2] trim done, [3] checker synchronised, [4] far end
       seen by the CDR, [5] 512 clean words, [11:8] state
   * - 0x05
     - ``FAULT``
     - read
     - [3:0] fault code
   * - 0x06
     - ``BAND``
     - read
     - [2:0] band, [6:4] highest band visited
   * - 0x07
     - ``DAC_FLL``
     - read
     - [9:0] code the frequency loop handed over
   * - 0x08
     - ``DAC_INTEGRAL``
     - read
     - [9:0] integral code of the CDR
   * - 0x09
     - ``CTLE_STATUS``
     - read
     - [2:0] peaking code, [3] adaptation done, [4] adaptation timed out
   * - 0x0a
     - ``ERRORS``
     - read
     - PRBS errors since the CDR started, saturating
   * - 0x0f
     - ``RING_ERROR``
     - read
     - ring count less 8192 over the last two monitor windows (122 ppm a count),
       signed, while the CDR runs
   * - 0x10 to 0x17
     - ``TRIM0`` to ``TRIM7``
     - read
     - [6:0] trim code of slicer *k*, 0 until a trim has finished
   * - 0x18
     - ``TRIM_RAIL``
     - read
     - [7:0] slicers with a rail fault, 0 until a trim has finished
   * - 0x19
     - ``TRIM_CHECK_MASK``
     - read
     - [7:0] slicers that failed the trim check, 0 until a trim has finished

The trim codes and masks are read straight from the word domain once the
sequencer has seen the trim finish, since they do not change after that. The
word domain reads ``CDR_GAIN``, ``TRIM_CHECK`` and ``CTLE``\ [3:0] straight from
the registers as well, so they may be written only while the sequencer is held
idle, or for ``CTLE`` before the lane locks. ``CTLE_STATUS`` comes through the
status snapshot, so it is at most one snapshot (0.5 µs) old. The
sequencer states read in ``STATUS`` are 0 idle, 1 restart, 2 ring check, 3 band
climb, 4 band descent, 5 band estimate, 6 DAC window, 7 DAC update, 8 trim, 9
CDR, 10 locked and 11 fault. The flow times the logic at ``clk2g`` 2.4 GHz and a
word clock of 600 MHz (``flow/rx_logic.sdc``). The word is handed from ``clk2g`` to ``clk_word`` two ``clk2g``
cycles after it is complete, which leaves two ``clk2g`` cycles of setup and of
hold.

Logic bench
~~~~~~~~~~~

``benches/logic.py`` (bench ``logic``) builds ``tb/tb_lane.sv`` with Verilator once
a run and trains the logic on the model's parameter sets in ``tests/cases``, with
the override files ``tests/cases/logic_*.txt`` or ring tables and offsets that it
derives from the typical set. Every case that misses its rule counts as one
failure, and a case that cannot run counts as a failure too. The bench runs two
simulations at a time, and the cases that need a state's entry time take it from
``lock_typical``, whose run is the same up to that time. It also runs
``tb/tb_reset.sv`` in Icarus, which releases reset with ``clk2g`` held still and
counts the output ports that hold an X or Z bit.

The adaptation cases read their parameter files from ``ADAPT_FOLDER`` in the
bench (``tests/cases``), and ``--adapt-folder`` points them elsewhere for a run.
Their files must carry ``peak_pulse_mv``. Before any case runs, the bench
builds ``model/eye_tb.sv`` at ``-O1`` and measures the eye of each of these
files at all eight codes.

``tb_lane`` checks the received words itself. It aligns the PRBS7 sequence sent
once, on the first word after lock, and then compares every bit without
resynchronising, so a slip of the CDR counts as errors from there on
(``sent_errors``). It also prints the logic checker's count (``errors``), a
self-synchronised comparison (``word_mismatches``), ``locked_after`` at the end of
the check, and the ends of the band search, DAC search and trim from the
sequencer's state. A clean lock must meet the budgets (band search ends by 4 µs,
DAC search within 7 µs, trim ends by 16 µs, lock by 30 µs), raise no model
assertion, check its bits with no error in any of the three counts and stay
locked. Each parameter set carries its corner's front-end and slicer noise,
and the noise cases raise the front-end noise to 2.9 mV, above every corner's
2.65 to 2.83 mV, or to 3.3 mV as a stress case.

.. list-table::
   :header-rows: 1

   * - case
     - set up
     - passes when
   * - ``lock_typical``, ``lock_slow``, ``lock_fast``
     - each parameter set, 2 · 10\ :sup:`4` bits
     - clean lock, every trim code within one step of the code that best cancels its offset
   * - ``lock_typical_noise``, ``lock_slow_noise``, ``lock_fast_noise``
     - each set at 2.9 mV of front-end noise (review P3)
     - the same
   * - ``lock_stress_noise``
     - typical at 3.3 mV, a stress case (review P3)
     - the same
   * - ``trim_range_edge_typical_noise``, ``trim_range_edge_slow_noise``,
       ``trim_range_edge_fast_noise``
     - offsets 3 steps inside either end of the range, 2.9 mV (review V5)
     - no fault, every trim code within one step of its ideal code
   * - ``band_climb``
     - typical
     - highest band visited at most two above the chosen one, ring below 4.8 GHz throughout (from the trace)
   * - ``ring_stopped``, ``ring_3g3``, ``ring_3g9``
     - ring held still, capped at 3.3 or 3.9 GHz
     - fault 1 within 1 µs, fault 2 within 6 µs of reset, read over the register port
   * - ``band_edge_plus400``, ``band_edge_minus400``
     - ring table scaled to put 4 GHz on the top (bottom) code of a band, far end at +400 (−400) ppm, 2 · 10\ :sup:`5` bits
     - clean lock
   * - ``dac_carry_plus400``, ``dac_carry_minus400``
     - 4 GHz at code 512 of a band, ±400 ppm, 2 · 10\ :sup:`5` bits
     - clean lock with the integral code within 8 of 512
   * - ``cdr_700ppm``
     - far end at +700 ppm, 5 · 10\ :sup:`4` bits
     - clean lock
   * - ``cdr_1500ppm``, ``cdr_minus1500ppm``
     - far end at ±1500 ppm (review P8, V4)
     - clean lock, or fault 10 within the CDR time-out plus one lock hold of the
       trim's end, and the integral code within 1000 ppm of 4 GHz in the ring table
   * - ``step_plus1500``, ``step_minus1500``
     - far end steps by ±1500 ppm at 25 µs, after lock (review P8, V4)
     - the same, counted from 26 µs
   * - ``drift_plus400``, ``drift_minus400``
     - ring drifts +2000 ppm from 22 µs over 100 µs, far end at ±400 ppm, 1.7 · 10\ :sup:`6` bits (review V4)
     - clean lock through the drift, integral within 3 codes of the drifted ring's code for the far end
   * - ``ring_stop_after_lock``
     - ring stops at 25 µs (review P4)
     - fault 11 within 0.55 µs, ``locked`` low
   * - ``ring_wander_after_lock``
     - ring drifts +8000 ppm from 25 µs over 1 µs (review P4)
     - fault 12 within two monitor windows (4.1 µs) of the drift's end, ``locked`` low
   * - ``trim_known``, ``trim_range_edge``
     - known offsets, or offsets 3 steps inside either end of the range, noise off
     - every trim code within one step of its ideal code, no fault
   * - ``trim_beyond_range``
     - slicer 3 offset 90 mV
     - fault 7 with slicer 3 in ``TRIM_RAIL``
   * - ``tx_during_trim``
     - far end sending from reset, 2 · 10\ :sup:`4` bits (review P3)
     - clean lock, every trim code within one step of its ideal code
   * - ``restart``
     - restart written to ``CONTROL`` at 5 µs
     - clean lock, its budgets counted from the restart
   * - ``restart_locked_30us``
     - restart at 30 µs with the far end sending (review V3)
     - clean lock within the budgets from the restart, the same eight trim codes
   * - ``full_retrain_30us``
     - full retrain at 30 µs with the far end sending, 2 · 10\ :sup:`4` bits (review V3)
     - the trim runs again, clean lock within the budgets from the restart, every
       trim code within one step of its ideal code
   * - ``restart_S_running``, *S* = 0 to 11
     - restart from state *S* with the ring running, the far end idle for 20 µs
       after it unless the trim is kept (review P5)
     - clean lock from the restart, codes within one step of ideal or, from CDR and
       lock, the codes kept; from the fault state (slicer 3 offset 90 mV, as in
       ``trim_beyond_range``) fault 7 again within 17 µs of the restart
   * - ``restart_S_stopped``, *S* = 0 to 11
     - the ring stops 4 ns into state *S*, restart 10 ns into it (review P5)
     - restart written in state *S*, fault 1 within 1 µs of it
   * - ``reset_ring_fault``
     - the Icarus reset test, 2 µs after release with ``clk2g`` still
     - ``fault`` high and fault code 1 in ``FAULT``
   * - ``adapt_L_fromK``, *L* = 8, 14, 20 dB, *K* = 0, 7
     - the typical set at *L* dB with a pulse for every peaking code, adaptation
       from code *K*, 2 · 10\ :sup:`4` bits after it
     - clean lock, ``locked`` never dropping, adaptation done, code within one of
       the code with the model's largest eye height (``eye_tb`` at every code)
   * - ``adapt_C_L_from4``, *C* = slow, fast, *L* = 8, 14, 20 dB
     - the set of corner *C* at *L* dB, adaptation from the reset code
     - as ``adapt_L_fromK``
   * - ``adapt_held_6``
     - 14 dB, ``CTLE`` holding code 6 with the low bias set
     - clean lock, code 6 with no window run, ``ctle_low_bias`` high

The run of ``python3 benches/logic.py`` on the RTL of commit 9048bb9 gave
``failures = 0`` of ``tests = 59`` and ``reset_unknowns = 0`` in 145 CPU s, and
the figures in this section come from it.


Model
-----

The logic trains against a real-number model of the lane (``model/``), one
module a part under the top ``lane_model``, which has the ports of ``rx_lane``
that the logic drives and reads. Every block figure the model uses comes from
one parameter file (``+params=FILE``), and the model prints the injected noise
and jitter, the seed and the file each figure came from when it starts.

The far end sends PRBS7 (x\ :sup:`7` + x\ :sup:`6` + 1 from all ones, as the
transistor benches send it). Bit *n* starts at *t*\ :sub:`n` = *t*\ :sub:`0` +
*n T*\ :sub:`b` with *T*\ :sub:`b` = ``ui_ps`` / (1 + ``tx_ppm`` · 10\ :sup:`−6`), and
*a*\ :sub:`n` = ±1 for a one or a zero. Before *t*\ :sub:`0` the far end idles at
differential zero, so *a*\ :sub:`n` = 0 there. The channel, pads, termination and
CTLE are one pulse response *p*, interpolated linearly on its grid, and the
slicer input is

   *v*\ (*t*) = *g* · (``dc_mv`` + Σ\ :sub:`n` *a*\ :sub:`n` *p*\ (*t* − *t*\ :sub:`n`))

with *g* = ``short_leak`` while ``trim_short`` is high and 1 otherwise. Slicer
*k* decides

   *d*\ :sub:`k` = *v*\ (*t*\ :sub:`k`) + ``offset_mv``\ [*k*] + ``trim_mv``\ [*c*\ :sub:`k`] + ``noise_mv`` · *N* > 0

where *N* is a fresh standard normal number, and *c*\ :sub:`k` is the 7-bit code
rebuilt from ``trim_sign``, ``trim_coarse`` and ``trim_fine`` as the trim section
above describes.

The ring is a phase accumulator. Its frequency *f* relaxes toward
``ring_hz``\ [1024 · band + dac] with the time constant ``dac_settle_ns``, capped
at ``ring_max_hz`` when that is not zero. A band change moves *f* at once, since
it only switches capacitors. A DAC code change also shifts the next ``ck0`` edge
earlier by ``ui_ps`` times the jump of the highest changed bit, from
``dac_jump_up_ui`` for a rising code and ``dac_jump_down_ui`` for a falling one.
Each period is 1/*f* plus ``jitter_ps`` · *N*, so the jitter accumulates as it
does in a free-running ring. Slicer *k* samples at *t*\ :sub:`k` = *t*\ :sub:`ck0` +
*k T*/8 + ``clock_delay_ps``\ [*k*] after each ``ck0`` edge. While ``rst_n`` is low
the ring and the divider stand still, and ``ring_stopped`` holds the ring still
for good.

``clk2g`` rises ``clk2g_delay_ps`` after the first ``ck0`` edge that follows reset
and toggles on every ``ck0`` edge after that. On a falling edge of ``clk2g`` after
``ck0`` edge *c*, ``d2g`` and ``e2g`` take ring cycle *c* − 3 as the earlier group
(bits 0 to 3) and cycle *c* − 2 as the later one (bits 4 to 7). This is the
latency of the transistor demux, whose word starts with the ``ck0`` sample 2.5 to
3.5 ring periods before its launch edge.

The model also keeps ``phase_ui``, the sampling instant of data slicer 0 after
the main cursor of *p*, in UI of the far end and wrapped to [−0.5, 0.5). The
main cursor is the peak of *p*, placed between grid points by a parabola. For
example, ``phase_ui`` = 0.08 means that slicer 0 samples 5 ps after the peak of
the bit it decides.

Plusargs
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - plusarg
     - default
     - meaning
   * - ``+params=FILE``
     - required
     - parameter file
   * - ``+override=FILE``
     - none
     - read after ``+params``, each line replaces the same key and index
   * - ``+tx_ppm=R``
     - 0
     - far-end bit rate offset from 16 Gb/s
   * - ``+tx_idle_us=R``
     - 20
     - far end idle until this time
   * - ``+tx_during_trim``
     - off
     - far end sends from time 0
   * - ``+seed=N``
     - 1
     - seed of the noise and the jitter

Checks
~~~~~~

A missing or garbled parameter file stops the model with ``$fatal``, and so does
an unknown key, a missing entry, a value that is not a finite number, a gap in
``pulse_mv``, a pulse shorter than four unit intervals, or a value out of range.
The ring table must rise with every DAC code in every band. A code where it
falls or holds is a circuit fault, such as a DAC slip, so the model prints the
first one, counts them and runs on. ``tb_lane`` reports the count as
``model_errors``, which the row ``model_assertions`` holds at zero. The far end
may send at any time, also while ``trim_short`` is high, and the slicers then
see its signal times ``short_leak``. The model bench counts the codes where its
own ring table falls or holds before the logic runs. With any such code it
prints that count (``falling_codes``, row ``model_falling_codes``) and no other
figure, so a DAC slip fails that row and every other model row fails for want of
a figure. ``lock_us`` is always the time at which the logic locked, the latest
of the lock run and the ±400 ppm checks, and a run that does not lock fails the
bench.

One more run of the model bench trains with the far end sending PRBS7 at
+400 ppm from reset (``+tx_during_trim``) and checks 10\ :sup:`6` bits after
the adaptation. It may fault or never lock without failing the bench. It
prints ``busy_lock_us`` only when the logic locked, ``busy_errors`` and
``busy_bits`` from its check (0 and 0 when no check ran), and
``busy_residual_mv``, the largest magnitude of ``dc_mv`` +
``offset_mv``\ [*k*] + ``trim_mv``\ [*c*\ :sub:`k`] over the slicers at the
codes *c*\ :sub:`k` the run left. That is each slicer's threshold error with
the far end idle and the short open, which the row ``busy_residual`` holds to
12 mV.

Parameter file
~~~~~~~~~~~~~~

One entry a line, ``key index value``, index 0 for a scalar, and ``#`` starts a
comment. ``benches/model.py`` writes it at each corner from block runs on
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with the lane's mismatch table
where matching matters.

.. list-table::
   :header-rows: 1

   * - key
     - index
     - meaning
     - source
   * - ``ui_ps``
     - 0
     - nominal unit interval, 62.5
     - 16 Gb/s
   * - ``pulse_step_ps``
     - 0
     - grid of the pulse response
     - chosen
   * - ``pulse_mv``
     - *i*
     - slicer-input response to one +1 bit in a stream of −1 bits, less the
       stream alone, halved, at *i* · ``pulse_step_ps`` after the bit starts at
       the far end (latency included)
     - channel, pads, ``rx_term``, CTLE and the eight clocked slicers
   * - ``dc_mv``
     - 0
     - level that balanced data rides on
     - the same front end with the far end idle
   * - ``short_leak``
     - 0
     - share of the far end's signal left with ``trim_short`` closed
     - AC of the front end through 14 dB at the reset code with the short open
       and closed, largest ratio from 50 MHz to 8 GHz
   * - ``offset_mv``
     - *k*
     - input-referred offset of slicer *k*, CTLE offset included
     - front end and slicers with the lane's mismatch table
   * - ``trim_mv``
     - *c*
     - input-referred trim of code *c*, rising with *c*
     - slicer, ``trim_mux`` and ``trim_ladder``
   * - ``noise_mv``
     - 0
     - rms noise of the front end at the slicer input, drawn at each decision
     - ``.noise`` of the front end with the far end idle and the slicers in
       reset, integrated from 1 kHz to 1 THz
   * - ``slicer_noise_mv``
     - 0
     - rms input-referred noise of each slicer, drawn at each of its decisions
     - one slicer at the corner with balanced inputs: the input pair's channel
       noise, 4\ *kT*\ γ/*G* with γ = 1 and *G* the integral of its *g*\ :sub:`m`
       up to the onset of regeneration, and the integrating nodes' precharge,
       2\ *kT* *C*/*G*\ :sup:`2`
   * - ``supply_ppm_per_mv``
     - 0
     - ring frequency against every supply moving together
     - the ring bench's runs at the lock band and code, every supply ±5 mV
   * - ``supply_noise_mv``, ``supply_noise_low_hz``, ``supply_noise_high_hz``
     - 0
     - supply noise on every supply, white between the two corners
     - stated: 5 mV rms from 100 kHz to 100 MHz
   * - ``clock_delay_ps``
     - *k*
     - delay from ideal phase *k* to the sampling instant of slicer *k*, from
       the 50% rising edge of ``ck0`` at the slicer clock pin
     - skew of the ring phases and aperture of the slicer
   * - ``ring_hz``
     - 1024 · band + code
     - ring frequency (8192 entries)
     - DC currents of every DAC cell and runs of the ring alone, scaled to the
       lane clock deck near the lock code (lane bench) or to the ring alone with
       the ring bench's clock loads at the 4 GHz code (model bench)
   * - ``dac_jump_up_ui``, ``dac_jump_down_ui``
     - *b*
     - phase jump of a code step whose highest changed bit is *b*, positive
       for an advance
     - DAC code steps at the carries and at an LSB
   * - ``dac_settle_ns``
     - 0
     - time constant of the frequency after a code step
     - the same code steps
   * - ``jitter_ps``
     - 0
     - rms random jitter of each ring period
     - the ring bench's kT/C estimate from its run at the lock band and code
   * - ``ring_max_hz``, ``ring_stopped``
     - 0
     - stress cases of the logic bench, 0 in a corner's file
     -
   * - ``clk2g_delay_ps``
     - 0
     - delay from a ``ck0`` rising edge to the ``clk2g`` rising edge
     - lane clock deck (lane bench), the ring bench's divider (model bench)
   * - ``ref_hz``
     - 0
     - ``clk_ref`` frequency, 500 MHz
     - bench

The logic bench has no corner of its own, so it runs on
``tests/cases/model_typical.txt``, ``model_slow.txt`` and ``model_fast.txt``.
``benches/model_cases.py`` copies them from the parameter files of model bench
runs at tt, ss and ff (``python3 benches/model.py --corner CORNER``, then
``python3 benches/model_cases.py``). Their first lines name the generator, the
run and the commit, and the run's own header follows with the source of every
entry. Stress cases of the logic bench override single entries and say in their
first line that they are not from a characterisation.

Model eye
~~~~~~~~~

``model/eye_tb.sv`` measures the eye of the model the way the lane bench
measures the transistor eye. It sends a 64-bit preamble and 127 compared bits
with no noise or jitter, and scans the sampling instant in 0.5 ps steps over one
UI either side of the main cursor. The eye height is the least one minus the
greatest zero at the best instant, and the eye width is the span around it where
the eye is open, interpolated to the crossings. We run it with
``python3 rxbench/modeleye.py FILE``, which builds it with Verilator and prints
``eye_mv``, ``eye_ui``, the best instant and both ends of the eye, and ``cpu_s``.

.. list-table::
   :header-rows: 1

   * - parameter set
     - eye height (mV)
     - eye width (UI)
     - run
   * - ``tests/cases/model_typical.txt``
     - 348.5
     - 0.904
     - ``python3 rxbench/modeleye.py tests/cases/model_typical.txt``, model
   * - ``tests/cases/model_slow.txt``
     - 356.7
     - 0.889
     - the same with ``model_slow.txt``, model
   * - ``tests/cases/model_fast.txt``
     - 302.0
     - 0.918
     - the same with ``model_fast.txt``, model

The sets come from the model bench's characterisation on the schematic. The
lane bench at typical (``python3 benches/model.py --corner tt --lane``, same
tree) measured 341.5 mV and 0.866 UI on transistors against 348.5 mV on its own
model, 2.06% apart.
