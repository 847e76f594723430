Design notes
============

Each note is a failure met while the lane was designed, with its cause and the
fix taken. Figures are from schematic runs at the corner named.

Front end
---------

CTLE peaking too high
   The first cut peaked near 26 GHz with a DC gain of −2.8 dB, because the
   degeneration zero sat too high (250 Ω with 200 fF). With 210 Ω and 360 fF the
   DC gain is −1.1 dB and the peaking at 8 GHz is 12.4 dB at typical.

Bias mirror sensitive to its output voltage
   A single 20 nm PMOS mirror moved its 20 µA output by about 14% over 0.2 to
   0.45 V at its drain. Three devices in series act as a longer channel and hold
   the output within +2/−9% at every corner.

Operating point of current-fed diodes
   A current source into an ASAP7 diode can print "singular matrix" on the first
   Newton step, and a floating mirror output (``ib1`` and ``ib2`` when the CTLE is
   cut out of a search deck) stopped the operating point altogether. The decks
   carry ``.option rshunt=1e9``, which adds under a nanoampere to any node.

First-stage tail at the edge of saturation
   At ss 100 °C the 200-fin input pair of the first stage needed 0.29 V of
   V_GS above a 0.432 V centre tap, which left 0.140 V across its tails
   against a V_DSAT of 0.127 V, a margin of 14 mV. The input pair now has 300
   fins and the tails 600 fins (with a 20-fin mirror, so still 1:30). That lowers
   V_GS by about 30 mV and V_DSAT to 0.107 V. The wider pair adds gain, which a
   150 Ω load and a 270 fF degeneration capacitor take back. The second stage's
   tails got 600 fins too. Its margin at ss had been 42 mV, and it had dropped
   further once the first stage drew a little more current.
   ``python3 benches/ctle_ac.py --corner C`` on the schematic now gives these tail
   margins over saturation (first stage, then second): 60 and 55 mV at ss 100 °C,
   61 and 68 mV at ss 0 °C, 106 and 139 mV at tt, and 148 and 215 mV at ff. The DC gain
   is −0.97 dB and the peaking at 8 GHz 12.48 dB at tt. The cost is 0.12 mW at
   tt and 0.17 dB of return loss at ss (10.00 to 9.83 dB, bench ``rl``). Two
   other fixes were tried. Wider tails alone gained only 15 mV. A centre tap at
   0.675 of the supply gained 14 mV, but it puts the tap at 0.496 V at ff, right
   at the 0.50 V the input common mode may reach.

Return loss with stand-ins for the bias and second stage
   The ``rl`` bench used to feed the first stage from an ideal 40 µA source and
   to stand 10 fF a leg in for the second stage. It now biases the CTLE from
   ``rx_bias`` with the bench's 20 µA reference, as the lane does, and loads the
   first stage with ``ctle_stage2`` driving eight unclocked slicers. With the
   old CTLE sizes the new bench gave the same figures as the old one to within
   0.01 dB (11.77, 10.00 and 13.17 dB at tt, ss and ff), so the stand-ins had
   been accurate.

Unclocked slicers in a transient
   Slicers with their clock held low make a good AC load, but a transient of
   channel, CTLE and eight such slicers stopped at ss with "timestep too small"
   after 8.1 ns, naming a branch of the slicers' bench sources. The same deck
   ran with 10 fF a leg in their place. We did not look further, because the
   ``rl`` and ``ctle_ac`` benches run AC only. A transient front end should clock
   its slicers or use the capacitors.

CTLE bench on a capacitor load
   The ``ctle_ac`` bench loaded the CTLE with 10 fF a leg whenever the slicer
   netlist was missing, so a deck without slicers still printed a gain and a
   peaking. It now always loads the CTLE with the eight slicers and stops with
   an error when the netlist defines no ``slicer``.

Peaking code from resistors in parallel
   A sweep of the degeneration resistor of both stages at typical (the
   ``ctle_ac`` deck, 0 to 1 kΩ) gave a peaking at 8 GHz close to linear in the
   resistance, 5.6 dB at 100 Ω, 12.6 dB at 210 Ω and 16.6 dB at 300 Ω, with the
   gain at 8 GHz within 0.5 dB. Binary-weighted resistors switched in parallel
   step the conductance evenly, not the resistance. With code 4 at 210 Ω and
   code 7 at 310 Ω, code 0 would have come out near 147 Ω, about 9 dB by the
   sweep, so the range could not reach down to 6 dB. The degeneration is now a
   string of resistors with a bypass switch across each, whose resistance rises
   by the same step every code. Each switch is sized to the same fraction of its
   resistor, so its on-resistance shortens the step but keeps it even.

Reset code above the fixed peaking
   The first string matched the fixed 210 Ω at code 4 in DC gain (−0.97 dB) but
   read 11.74 dB at 8 GHz against 11.62 dB, so its peaking was 12.72 dB against
   12.59 dB. The switches add capacitance at the string's nodes. The degeneration
   capacitors went from 270 and 360 fF to 262 and 352 fF, and code 4 reads
   12.61 dB at typical.

Short-reach common mode at ff
   With both stages' tails halved in short-reach mode, the CTLE's output common
   mode was 0.638 V at ff (0.592 V at tt), above the 0.45 to 0.60 V that the
   slicers' input pairs are designed for. The second stage's extra diode now has
   7 fins beside the 20 of its bias diode, which leaves its tails three quarters
   of their current. The output reads 0.595, 0.545 and 0.492 V at ff, tt and ss,
   and the front end draws 2.52 mW in short-reach mode at tt, against 2.10 mW
   with both stages halved and 3.68 mW in normal mode.

Operating points of every code
   The ``ctle_ac`` deck with an operating point for every code in both modes and
   an AC sweep for each normal code took 51 CPU s at typical, because each
   operating point ran dynamic gmin stepping for about 1.8 s. With
   ``.option noopiter gminsteps=0`` source stepping finds each in about 0.3 s,
   within a microvolt of the old solution at the outputs. The bench falls back
   to the default if source stepping fails, and takes 10 to 16 CPU s. The
   ``rl`` bench uses the same options for its three runs.

Trim short that left the far end's signal
   The trim short was a 4 + 4-fin transmission gate across the pads, about
   1.6 kΩ at typical. The pads see the far end and the termination, about 50 Ω
   differential, so closing it left 97.2, 98.0 and 96.2% of the far end's signal
   at the slicer inputs at tt, ss and ff (AC of the ``ctle_ac`` deck from 50 Ω
   sources with 200 fF pads, reset code). The model bench at tt, with one more
   run in which the far end sends PRBS7 at +400 ppm from reset (commit 8701b54,
   model), showed what that does. The trim counters settled on the far end's
   data, the trim check faulted with code 9 at 12.83 µs with every slicer in its
   mask, and the lane never locked. The codes left put slicer 2's threshold
   31.8 mV off with the far end idle, against the 12 mV residual-offset limit.
   The documents had asked the far end to hold electrical idle during trim,
   which the specification does not ask.

   No short at the pads can do better at that source impedance. The input
   pair's gates now sit behind a transmission gate on each leg (32 NMOS and 64
   PMOS fins, 120 Ω at tt and 180 Ω at ss), which opens while ``short`` is high,
   when both gates are tied to the termination's centre tap. The tap holds the
   pads' own common mode, so the pair trims at the operating point it runs at.
   The slicers then see 3e−7 of the far end's signal at tt and 4e−5 at ss. We
   first tried 48 + 48 fins and swept 16 to 96 NMOS fins with as many PMOS: the
   return loss at ss and the front end's noise trade against each other by the
   total width, from 9.91 dB and 3.08 mV rms at 16 + 16 to 9.25 dB and 2.62 mV at
   96 + 96. The switch costs 0.27 dB of return loss at ss (9.83 to 9.56 dB,
   bench ``rl``), 0.43 dB at tt and 0.58 dB at ff, and raises the front end's
   noise at the slicers from 2.28 to 2.80 mV rms at tt (model bench). The gain
   at 8 GHz moved by under 0.15 dB and the residual offset of the ``offset``
   bench at tt by under 0.1 mV (1.95 mV).

Whole-lane operating point with the gates behind switches
   The first clean-clone CI run with the input isolation (commit 6158055)
   failed the lane bench at ff with the estimated wires. The loaded clock deck,
   the whole lane with KLU, found no operating point ("Timestep too small;
   initial timepoint: trouble with node padp") under either of the bench's
   option sets, while the same deck converged with the old first stage, without
   KLU, or with a ``.nodeset`` of the pads, tap and gates at the tap's voltage.
   We first took the cause for gates floating during source stepping, while
   the short's drivers are not yet valid, and added 100 kΩ from each gate to
   ``cm`` (commit a9bd363). The next clean-clone run passed ff but failed the
   same way at tt, in a clock deck at a lock code four codes away, so the
   resistors were taken out again. The whole-lane runs now try the sparse
   solver when both KLU option sets fail, and the failed tt deck converged that
   way (a copy of the deck, ngspice alone). The two failed attempts cost about
   500 CPU s where they happen.

Slicer and trim
---------------

Hysteresis from the SR latch
   With the StrongARM outputs on the top device of each NAND stack, the held
   state of the latch fed back into the integrating nodes and gave about 11 mV of
   hysteresis. Each input device now sits at the bottom of its stack.

Slicer clocked from the ring rail
   The phase buffers run from the ring regulator's rail, so every slicer clock
   swings from 0 to about 0.55 V while the slicer itself runs from vdd. With
   such a clock and the junction rule, the slicer took 64.6 ps to resolve 5 mV
   at ss (``python3 benches/slicer_char.py ss``, schematic), over the 60 ps the
   architecture allows, and 59.3 ps in the same deck with the clock at vdd.
   Half of it was the NAND latch, 22 ps from the falling StrongARM output to
   ``q``. The tail now has 10 fins in place of 6, which wins back the current
   that the lower gate drive costs, and each latch pull-up 2 fins in place of 1.
   Note that an slvt precharge device with 0.55 V on its gate and vdd on its
   source is not off. One fin leaks 0.35 µA at tt and 0.84 µA at ff, about 1% of
   its on current (DC runs of single devices). The four precharge devices are
   lvt now, which leak a seventh of that and reset as fast. The same command
   then gives 47.4 ps at ss, and the trim range moved by less than 1 mV. The
   benches clock their slicers at the rail's level from ``rxbench/kit.py``
   (0.55 V at every corner), and the resolve time runs from the clock's
   crossing of half that level.

Trim gain follows the aux-pair common mode
   The gate common mode of the trim pair jumps 7.5Δ at every coarse carry. An
   all-slvt pair gained 16% per 150 mV at fast, which makes the carry steps too
   large, and an all-lvt pair lost 10% at typical, which risks a reversed step.
   Each side now mixes slvt and lvt fins. The steps at the carries still reach
   2.4 mV at typical and 3.3 mV at ff (``python3 benches/trim.py --corner C``,
   schematic), so the largest step misses the 2 mV design target.

Source degeneration of the trim devices
   Separate degeneration for each trim device made the common-mode effect
   worse. It was tried and taken out.

Slicer dither around its threshold
   The previous decision shifts the next threshold by a fraction of a millivolt,
   so a slow input ramp sees a dither zone about 0.4 mV wide at typical and 1 mV
   at slow. Larger hold capacitors on the trim nodes did not change it, so the
   cause is inside the latch and is not found yet. The trim bench takes the middle
   of the dither zone as the threshold, which leaves about ±0.2 mV of uncertainty
   on each carry step. At ss with the 0.55 V clock a ramp often alternates over
   two or three 0.3 mV levels (``00001011111``).

Trim bench over its CPU budget
   The trim bench searched each threshold with staircases of up to 49 levels at a
   1 ps step and took 1064 CPU s at tt (``python3 benches/trim.py --corner tt``,
   on a loaded machine). The first ramp version cut that to 501 s, and the
   two-slicer decks of the next note to 166 to 257 s. With the junctions it took 201 CPU s
   at tt, against 120 s a run. Each slicer has its own mux of 46 transistors,
   which costs more than the slicer and its load (a deck whose muxes were
   replaced by sources took 3.5 s against 9.4 s), so only fewer slicer cycles
   help. Three changes were run at tt, each on top of the one before:

   1. the carries measured from mid-code outward, each window predicted from the
      codes measured before it, so no anchors are needed, with 11 levels in
      place of 15 and one lead cycle in place of two: 149 to 170 CPU s;
   2. a 4 ps step in place of 3 ps, and the prediction by a parabola through the
      three outermost codes on the same fine tap: 126 s;
   3. every operating point started by gmin stepping (``.options noopiter``),
      because a plain Newton solve of a slicer never converged here and ngspice
      only gave it up after 100 iterations. The 128 operating points of the trim
      voltage went from 15 s to 5 s.

   The bench then took 115, 125, 108 and 99 CPU s at tt, ss, ff and tt with
   doubled wires (``python3 benches/trim.py --corner C``, schematic, load 5 to 9
   on 8 cores), and 83, 87, 88 and 89 s with the load at 2 to 3. Predictions still miss by up to about 1 mV, because a parabola
   through flips read in 0.3 mV levels carries their error forward, so one or two
   carries a run take a second window.

Offset bench over its CPU budget
   The offset bench took 1850 to 2650 CPU s a corner with all 37 ramps of a
   stage in one deck. A 32-slicer deck spent 34 s of its 137 s on the operating
   point, and the cost of a time step grows faster than the number of slicers.
   Decks of two slicers cost about 0.2 s a slicer and clock cycle, where decks
   of 8 to 32 cost 0.33 to 0.39 s, so the benches run two slicers a deck, with
   windows predicted from the trim voltage. That version took 405 to 658 CPU s a
   corner in the clean-clone CI run, against 300 s. With the junctions, one lead
   cycle and a 4 ps step it took 446 CPU s at tt (``python3 benches/offset.py
   --corner tt``, load 8 to 9 on 8 cores). Further changes at tt, each on top of
   the one before unless it was taken out:

   1. the raw stages at 6 ps, and the code above the counter's final one judged
      by two decisions with the CTLE's offset held at the input instead of a
      ramp: 376 s. Held decisions inside the dither zone disagreed with the
      ramps' thresholds, so a third of the draws took another round, and this
      test was taken out again;
   2. the raw stages in 9 levels of 10 mV and 8 of 2 mV, with one clean level at
      each end of a window coarser than 1.5 mV: 333 s;
   3. a first round that ramps the planned code alone, since a third of the
      plans move by a code once it is measured: 391 s, with 10% fewer time
      points than the run before;
   4. the final windows in 7 levels of 0.8 mV: 376 s;
   5. gmin stepping for every operating point and decks that stop just after
      their last read: 351 s at tt, 316 s at ss and 484 s at ff, where 5 of the
      19 fine raw decks stopped at 6 ps and ran again at 3 ps;
   6. the raw offset from a tracking loop of the bench in place of the two
      ramp stages (below): 309 s at tt, where one loop deck stopped at 6 ps and
      ran again, 201 s at ss and 341 s at ff. With the load at 2 to 3 the bench
      took 239 s at tt and 284 s at ff.

   The CPU time of the same work moved by about 15% from run to run with the
   machine's load, so the third change is judged by its time points.

Raw offset from a tracking loop
   A ramp needs a coarse and a fine stage to find an offset anywhere in ±40 mV.
   The offset bench now finds the raw offset with a loop in the bench instead.
   A 1 pF capacitor holds the slicer's differential input, and after every
   decision a current steps it toward the threshold, by 12 mV first and 0.65
   of the step before every cycle after, so it reaches 34 mV either side of
   its start and ends on steps of 0.07 mV after 12 cycles. The threshold is the
   middle of the last levels decided 0 and 1. Over the 32 draws at ff the loop
   and the 2 mV ramps differed by 0.9 mV rms (``python3 benches/offset.py
   --corner ff`` before and after), and a deck of two loops has about 720 time
   points at tt against 1116 for the two ramp stages. A loop that does not
   settle is measured by the ramps. At ff the loops run at 4 ps, since 5 and
   6 ps stopped one deck in three near the threshold.

Ramp windows that bounced
   A missed window moved by nearly its whole span, so a flip with dither on the
   border bounced between two windows until the retries ran out (draw 15 at
   code 80 at tt, and code 23 at ss, whose dither spread over four levels). A
   missed window now moves by half the span. Predicting the group ends between
   anchors missed by up to ±1.65 mV at tt, in a sawtooth that follows the coarse
   carries, which is why the trim bench now predicts each carry from the codes
   measured before it.

Carry steps from separate windows
   The first ramp version measured every group end in a window of its own and gave
   a step of −0.22 mV at code 7 at tt, where the staircases had found +0.08 mV.
   Two separate level grids cannot resolve a step that small. Both codes of a carry
   now share one window, so their difference carries no error from the grid, and
   the step at code 7 reads 0 (both flips in the same 0.3 mV level). At ff a
   carry step can be wider than the window, and a pair that still disagrees
   after its window has moved once is measured alone.

Reversed carry step at ss 0 °C
   The crossed corners (``make crossings``) ran the trim bench at ss and 0 °C,
   a crossing the specification's temperature range allows but the locked ss
   corner (100 °C) does not reach. The step at the coarse carry of code 7 read
   −1.2 mV (−0.9 mV at code 119 with doubled wires), where every locked corner
   reads 0.30 mV or more; both carries lie near the top of the ladder
   (magnitude 56 of 63). Four changes to the trim pair were run at that crossing
   (``signoff sim signoff/lane.toml trim --corner ss --at temp=0``), each in a
   copy of the project:

   1. three slvt fins and one lvt fin a side in place of two and two:
      −0.6 mV at code 119 (−0.3 mV with doubled wires);
   2. three slvt and two lvt fins a side: −1.2 mV at code 119 (−0.6 mV);
   3. the trim tail at four lvt fins in place of two: −1.2 mV at code 7
      (−0.6 mV);
   4. the trim tail as two slvt fins: −1.2 mV at code 119 (−0.9 mV).

   None turned the step positive, so neither the flavour mix of the pair nor the
   tail current sets it, and the design stays as it was. The reading moves in
   0.3 mV levels, and the slicer's dither zone is widest at slow, so part of it
   may come from the threshold measurement; that is not shown yet.

   With the slicer for the 0.55 V clock the same command reads −0.6 mV at
   code 119 (−0.6 mV at code 7 with doubled wires). A fifth change, the coarse
   tree and the four polarity switches of ``trim_mux`` at 2 fins to halve their
   resistance, read −0.6 mV at code 119 again (``python3 benches/trim.py
   --corner ss --temp 0`` in a copy), so the mux's resistance does not set it
   either. The miss stood in ``signoff/pending`` (``trim_monotonic_ss_cold``)
   until the ladder's fine taps moved above the coarse ones ("Carry steps from
   the trim gates' common mode", below), which reads +0.51 mV there.

Largest time step and threshold accuracy
   With a 4 ps or 10 ps largest step, a deck of four slicers on 10 ps staircase
   edges stopped with "timestep too small" at ladder node ``c7``. ngspice names
   the first node of the deck there, and the stop comes during a decision.
   Over the 18 decks of a trim run at tt, steps of 2, 3 and 4 ps moved the
   flips of the outer codes by up to 0.6 mV and each carry step by one 0.3 mV
   level at most, and 6 ps moved the outer flips by up to 1.5 mV. At code 64,
   where the trim voltage is near zero, 6 ps moved a raw offset by one 1.5 mV
   level at most against 4 ps, but 8 ps stopped 6 of 19 raw decks and 10 ps all
   of them. The trim bench and the final ramps of the offset bench therefore run
   at 4 ps, and the raw offsets at 6 ps (4 ps at ff). A deck that stops runs
   again at 4, 3, 2 and 1 ps and says so in the bench's output.

Ramp corners on a rising clock edge
   The ramp sources held their first level until the first measured clock edge
   and stopped at the last one, so both corners of each PWL sat on rising clock
   edges, where ngspice breaks its time step. At tt the last level of a ramp
   then came out 0 although it lay 0.75 mV above the flip (codes 111 and 112 of
   the trim bench, both slicers of the deck). The corners now sit half a period
   before the first and after the last measured edge, on falling clock edges.

Bench loads outside the mismatch draw
   The slicer bench put its stand-in for the next stage (two small gates on each
   output) at the top level of its decks, where ``alter`` cannot set
   ``delvtrand``, so its mismatch option could not have passed the check that
   every transistor carries its draw. The loads now sit in a bench subcircuit.

Carry steps from the trim gates' common mode
   At a fixed trim voltage the threshold moves with the common mode of ``trp``
   and ``trn``. With ideal sources on both gates at ff, 186 mV of trim read
   −41.2, −43.6, −45.1 and −45.7 mV at a common mode of 100, 135, 170 and
   205 mV. An ideal 72 µA source in place of ``Ntrim_tail`` (its current while
   deciding at ff) gave a steeper slope, so the tail is not the cause. At ss
   0 °C the same sweep stayed within 0.3 mV up to 170 mV and fell by 3 mV
   between 170 and 240 mV. With the fine taps at the bottom of the ladder every
   coarse carry lifts the common mode by 7.5Δ (35 mV at ff) at nearly the same
   trim voltage, which makes the large mid-range carries at ff and the reversed
   top carry at ss 0 °C.

   We tried the fine string at the top of the ladder and the coarse string
   below it (``Rtop`` to f7, f0 to c0 through ``Rhalf``, ``Rbottom`` under c7),
   with the four polarity switches of ``trim_mux`` swapped so that the sign
   still follows the code. The common mode then falls at every carry and stays
   between about 0.19 and 0.31 V at ff. Both netlists were run in a copy of the
   project (``python3 benches/trim.py --corner C``, schematic, ss 0 °C with
   ``--temp 0`` and doubled wires with ``--wire-scale 2``).

   ===================  =========  ==========  ==================  =================
   corner               fine taps  range (mV)  smallest step (mV)  largest step (mV)
   ===================  =========  ==========  ==================  =================
   tt                   bottom     59.1        0.63                2.4 (code 95)
   tt                   top        59.0        0.60                1.8 (code 47)
   ss                   bottom     51.2        0.60                1.5 (code 15)
   ss                   top        51.2        0.60                1.2 (code 103)
   ff                   bottom     65.1        0.63                3.3 (code 23)
   ff                   top        65.1        0.30                2.1 (code 55)
   ss 0 °C              bottom     55.7        −0.60 (code 119)    1.8 (code 47)
   ss 0 °C              top        55.5        0.51                2.1 (code 23)
   tt, doubled wires    bottom     58.5        0.60                2.4 (code 95)
   tt, doubled wires    top        58.6        0.60                1.8 (code 31)
   ===================  =========  ==========  ==================  =================

   The largest step at ff still misses 2 mV by one 0.3 mV level, at the first
   three carries on either side of mid-code. There the common mode lies near
   0.3 V, where the trim gain at ff now falls as it rises. The top carries at
   ff read 0.3 mV, so moving the whole string down would trade one end for the
   other. The planted fault ``trim_fine_bit_order`` still reads −5.1 mV at tt
   with doubled wires. We kept the change, because it clears the reversed step
   at ss 0 °C and brings ff from 3.3 to 2.1 mV with the range held, although it
   misses the 2 mV target. In the netlists the offset bench then read 1.43 mV
   of residual over its 32 draws at tt (``python3 benches/offset.py --corner
   tt``) and the trim bench the same 2.1 mV at ff.

Clock
-----

Corner spread of the ring
   Fixed node capacitors made the frequency spread −20%/+23% over corners. They
   were removed, so the node capacitance now comes from the transistors, which
   track the process.

Super-binary band capacitors
   One capacitor a band bit with a shared plate wire load made bit 2 weigh 4.8
   times bit 0. Each bit then switched one, two or four unit cells, each with its
   own plate. Since the ring was scaled up (below) a unit is 8.8 fF and the
   0.15 fF plate wire no longer counts, so each bit is again one capacitor of one,
   two or four units with one switch.

DAC step and its slow fine reference
   The first DAC stepped 159 ppm with a 20 nA LSB. The LSB is now about 4.6 nA
   from a separate fine reference. That reference sits deep in subthreshold and
   settles in about 15 ns, and tail steps reached it through the cells, so the
   frequency drifted 3.5% in 3 ns. A cascode on every cell keeps the tail off it.
   The drift is not gone: in a lane run at typical the ring period grew from
   250.09 ps to 250.25 ps over 12 ns, which walks the sampling phase by about
   0.1 UI over the compared bits. The lane's figures ``phase_first_ui`` and
   ``phase_last_ui`` show it. The DAC was later rebuilt around a wide fine
   reference (below).
   In a trial the fine mirror used single devices instead of three-high stacks
   and 1.07 µA instead of 0.36 µA, which cuts its gate load by a factor of about
   2.7 and triples its transconductance. A charge kick on the fine node of the DAC
   alone at tt 0 °C then decayed to 10% in 2.4 ns, against 19 ns for the present
   DAC.

Operating point of the ring at the fast corner
   The operating point fails to converge at some band points at ff, both at 0 °C
   and at 100 °C ("trouble with node ibdac", then every node NaN). Note that
   ngspice names ``ibdac`` only because it is the first free node once the
   solution is NaN, so the node itself is not the cause. Two causes were found.
   An off DAC cell leaves its cascode drain and the inner nodes of its switch
   network with no DC path, and with every cascode drain left floating the DAC
   alone failed with the same message. A trial DAC with a PMOS dump to vdd on
   every cell and one switch a thermometer unit, driven by decoded enables,
   converged alone by plain gmin stepping at ff 100 °C. The reset kick's 2-fin
   pull-up on stage 0 fights the main pull-down, which carries the whole DAC
   current. With 8 fins the pull-up holds the node near vdd, and two points that
   had failed converged by plain gmin stepping. Single points at ff 0 °C still
   failed after both changes. Such a point still failed with the DAC replaced by
   an ideal current source and passed with the phase buffers removed. An rvt
   restore latch in the phase buffer cured one point and broke another at
   typical, so the phase buffer is still to be looked at. The rebuilt DAC has a
   DC path on every node, and the ring bench now converges at ff (below).

Range with doubled wire loads
   With wire_scale 2 the highest frequency is 3.91 GHz at ss 0 °C, against the
   4.4 GHz needed. The ring nodes carry little besides their wire load, and every
   removed band capacitor still loads its node through its plate wire. A trial
   with a 38 µA base current and a 0.38 fF band unit reached 4.54 GHz at ss 0 °C
   and 4.50 GHz at ss 100 °C with wire_scale 2, and kept band 0 at DAC code 0 near
   3.45 GHz at ff 0 °C and 3.48 GHz at ff 100 °C. It was not kept, because with
   wire_scale 1 the top bands no longer overlapped. Bands 6 and 7 were 37 MHz
   apart at tt 0 °C and 127 MHz apart at ss 100 °C. A DAC span 18% wider turned
   the gap at tt 0 °C into an overlap of 57 MHz, which is not enough at ss 100 °C.
   The band steps grow toward the top band, where a unit capacitor is a larger
   share of the node. A fix must narrow the top band steps, for example with a
   smaller unit on bit 0 or with band bits that also switch part of the base
   current.

Phase buffer input
   The ring's low level is the tail voltage, 0.35 to 0.5 V over corners, because
   the ring current returns through the shared tail node. An slvt input device
   would not turn off there, so the phase buffer's input NMOS is rvt.

Phase buffer on the ring's rail
   The phase buffers now run from ``vring`` (0.55 V), and the ring swings from
   the rail down to about 0.28 V below it. With the earlier sizes the 6-fin
   restore latch held each front node until the input had nearly reached its
   peak. The buffer took 77.3 to 78.6 ps at tt and 94.1 to 95.0 ps at ss 0 °C from
   the ring's crossing to its clock, and the eight buffers drew 551 µA and 515 µA
   from ``vring`` (demux bench with the earlier sizes, ``python3 benches/demux.py
   --corner tt`` and ``--corner ss --temp 0``, schematic). The latch is now 2 fins,
   which still makes both halves switch together, and the input pull-downs are
   4 fins instead of 6, so the input inverters switch near the middle of the
   ring's swing. The delay is 50.4 to 52.5 ps at tt and 59.0 to 61.3 ps at
   ss 0 °C, with 235 µA and 203 µA from ``vring`` (same runs with the new sizes).

Start-up from initial conditions
   The ring bench first set the ring nodes with ``.ic``, which failed to converge
   at DAC codes of 512 and up. It now starts with the reset kick released at
   50 ps. The lane bench still starts its search decks from ``.ic`` and has met
   no failure at typical.

Ring on 30 µA
   The first ring ran on about 30 µA, so each ring node was about 2.9 fF, most of
   it wire, and its estimated kT/C jitter was far above what the CDR tracks. Every
   ring device is now 160 times its first size (640 fins in a main pull-down), a
   band unit is 8.8 fF, and the DAC gives about 1.4 mA at code 0. A node is then
   about 160 fF of devices and band capacitors (the charge of a period over eight
   swings), and ring, DAC and phase buffers draw 1.95 mW near 4 GHz at typical
   (``python3 benches/ring.py --corner tt --temp 0``, schematic).

Swing of the scaled ring
   With slvt pull-downs at 1.3 mA the ring swung only 0.19 V at ff 100 °C in a
   trial deck, and with rvt pull-downs the tail fell to 0.29 V at ss 0 °C, too low
   for a cascoded DAC cell. We use lvt pull-downs, which hold the tail between
   0.365 and 0.508 V over the ring runs at every corner.

Span of the DAC over corners
   A plain fine diode sat at 75 mV of drain voltage at ff 100 °C against about
   0.2 V on the cells, and DIBL of the 20 nm devices moved the span from 9.1% to
   12.9% of the base current between ss 0 °C and ff 100 °C (DC runs of
   ``ring_dac`` alone). The fine diode is now cascoded like the cells, the feed
   mirrors are three high, and the base is a cell of its own diode at the cells'
   density, so the span was 13.7% of the base at every corner (see below for the
   denser base that replaced it).

Base current that followed the cascode gate
   A three-high base mirror from ``ibdac`` under the cells' shared cascode sat in
   triode. Its current moved 1.6% per 100 mV of tail voltage and by 85 µA for a
   30 mV kick on the cascode gate (DC and kick runs of ``ring_dac`` alone at tt).
   The base is now the degenerated cell described above.

Leaking switches at the carries
   With lvt switches the dumped units leaked into the tail through their off NMOS
   networks, and the step from code 63 to 64 read 1.36 LSB at ff 100 °C. The NMOS
   switches are now slvt, whose gate sits below the source when off, and the PMOS
   dumps are rvt. A unit's dump has 8 fins, because with 2 fins a dumped unit sat
   at 0.5 V, too close to the tail to tell it from an on unit.

Slow recovery after a start or a code step
   Cascodes as wide as their cells coupled each switching cell into a cascode gate
   held by a 2-fin diode, which took about 12 ns to recover, and the ring period
   stayed off by about 2000 ppm for nanoseconds after each step. The cascodes are
   now one fin an LSB, the cascode bias carries the feed current, and 2 pF on the
   cascode gate and 5 pF on the base gate keep the kicks small. A charge of 2 fC
   put on the fine node of the DAC alone at tt now decays to 10% within 0.7 ns of
   its peak.

Drift of the ring after a start
   The bias nodes then settled slowly after a start from ``.ic``. The running
   ring kicks the cascode gate and the base gate through the gate-drain
   capacitance of the wide base and its cascode, so both gates move from their
   operating point to a running level, and with 2 pF and 5 pF on them they took
   more than 10 ns to get there. In the lane at tt the period grew from 238 to
   251 ps over the 3 ns pre-run and from 253 to 269 ps over the lane run, so
   the first lane on the model's codes made 50 errors in 127 bits
   (``signoff sim signoff/lane.toml lane --corner tt``). A 10 ns run of the lane's
   ring deck (band 4, code 478, ``lane_a`` draw) showed the period growing from
   255 to 261 ps while the cascode gate fell by 5 mV and the base gate by 3 mV.
   The base diode now takes a quarter of the base's density instead of a
   sixteenth and the cascode bias four times the feed, so both diodes are four
   times as strong, and the capacitors are a tenth as large. In the same deck
   the period then settled within about 2 ns to 261.3 ps and moved by less than
   0.1% over the next 7 ns. The two diodes add about 0.3 mW at typical.
   At ss the base gate still fell by 20 mV over 6 ns, because the base was
   drawn at the cells' density (236544 fins) and its gate alone was several
   picofarads. The lane at ss then set its transmitter from a ring still 2%
   fast at the end of its pre-run and slipped two cycles (36 errors in 127
   bits, ``lane`` bench at ss in a full signoff run). The base and its diode
   now run at sixteen times the cells' density (14784 and 3696 fins), which
   cuts that gate sixteenfold. In the lane's ring deck the period then settles
   within about 2 ns at ss and tt and moves by under 300 ppm after 3.5 ns. The
   denser pair loses some headroom, so the base is 1.4 to 4% below its ratio
   and the span is 13.8 to 14.3% of the base over corners (DC runs of
   ``ring_dac`` alone, five corner points), where it was 13.7% at every corner.

Mismatch of the cells
   With 16 fins an LSB and 60 mV of degeneration the smallest step over 32 draws
   was −0.2 LSB, so the DAC was not monotonic in every draw. With 32 fins an LSB
   and 80 mV the steps over the 32 draws of the ring bench lie between 26.6 and
   186.1 ppm at ss 0 °C (95.7 to 110.5 ppm without mismatch), so the DAC stays
   monotonic in every draw but its largest step passes 150 ppm in some of them.

Ring bench over its CPU budget
   The ring bench took 860 to 1020 CPU s a corner point. Each of its runs spent
   about a third of its time on a cold operating point (about 1000 Newton
   iterations, most of them in the DAC) and simulated 3 ns at 2 ps, and the eight
   slicers and ``div2`` as loads cost about half of every time step. The runs now
   last 1.05 ns at 3 ps from ``.ic``, the DAC's nodes start from a ``.nodeset`` of
   the DAC's own operating point, and the period comes from both clock edges. The
   bench takes 290 to 371 CPU s a point with three runs sharing the machine, still
   over its 2-minute budget, because the loads stay.
   About three quarters of each run then still went into its operating point,
   where gmin stepping failed twice and source stepping took about 3800 Newton
   iterations, because the nodeset held only the DAC's nodes. Every run now
   takes a full nodeset from an earlier run's starting solution, with the DAC's
   nodes at the run's own code and the band and plate nodes set from the band
   bits. All eight bands run at code 0, but at full code only bands 0 and 7 and
   the edge nearest 4 GHz run, and the other full-code edges come from the span,
   linear in the band number. Against runs at all 16 edges at tt 25 °C these
   were within 0.015%. A 4 ps step moved the frequency by 0.05 to 0.11% and a
   5 ps step stopped with "timestep too small", so the step stays at 3 ps. The
   bench then took 99 to 117 CPU s at tt 25 °C, ss 100 °C with doubled wires and
   ff at 0 and 100 °C (``python3 benches/ring.py``, load about 4.6 on 8 cores),
   against 296 to 529 s before.

Ring bench read low from its start kick
   The ``.ic`` put the ring's low nodes 0.35 V under the supply and left the tail
   free, so the operating point held the tail about 70 mV below its running
   level. At release the tail jumped and kicked the DAC's cascode and fine bias
   through the wide devices, which took 1 to 2 ns to recover, and the
   0.25 to 1.05 ns window read up to 0.3% low at tt (band 0, code 0: 2.9273
   against 2.9356 GHz settled) and up to 0.57% at ff 0 °C. The low nodes and
   the tail now start at the running tail voltage, which a short first run
   finds, and a point whose tail ends more than 3 mV away runs again. A start
   30 mV off still leaves 0.15% for about 1 ns, and at ss 100 °C with doubled
   wires the fast bands drift about 0.15% over 2 ns (band 7 at full code reads
   4.7201 GHz against 4.7274 GHz over 1.5 to 2.5 ns). The supply sensitivity
   there now reads −67 ppm/mV, as 2.5 ns runs give (−66), where the old bench
   read −94.

DAC step bench measuring drift
   The DAC step bench started its ring the same way, and the period was still
   falling by 0.6 ps across the step from 63 to 64, which by itself should move
   it by about 0.02 ps. From the running tail it moved by 0.022 ps, and the
   longest settling went from 0.176 to 0.153 ns (``python3 benches/dac_step.py
   --corner tt``). A first step 0.2 ns after the start added 50 ps to the first
   carry's settling, so the first step stays 0.85 ns in. A 3 ps step changed the
   jumps by 0.0004 UI but the settling times by up to 100 ps, so the bench keeps
   2 ps and takes 321 CPU s at tt.

Supply sensitivity
   The ring's high level is the supply and the tail floats below it, so the
   frequency should not follow the supply. It still moves by −268 to +267 ppm per mV
   over corners (ring bench, ±10 mV at the band edge nearest 4 GHz). The sign
   changes between 0 °C and 100 °C at ff, so at least two effects compete. They
   are not separated yet.

Phase jump at the carries
   The DAC step bench at tt reads jumps within ±0.012 UI at every thermometer
   carry and LSB step except two down steps, −0.038 UI at 512 to 511 and −0.020 UI
   at 256 to 255 (``python3 benches/dac_step.py --corner tt``). Both are down steps
   at the carries of bits 8 and 9, where three or four thermometer bits and all six
   binary bits change at once, so many switch networks pass through half-on states
   together while each NMOS switch and its PMOS dump share a gate. That cause is
   not confirmed. A thermometer decode retimed in the logic, or separate gates for
   switch and dump, would be the next things to try. Note that the ring drifts
   slowly during these runs (see the slow recovery above), which leaves about
   ±0.003 UI of uncertainty on each jump.

Ring slowed by the junctions and the kick's dead load
   With junction geometry on every fin the ring read 2.02 to 2.80 GHz at tt
   (``signoff sim signoff/lane.toml ring --corner tt``). Each ring output carried
   3200 drain fins, and 1280 of them were the kick's pull-up, which stages 1 to 3
   carried without using it. The kick is now a leaf of its own, ``ring_kick``,
   on stage 0 only, with a 160-fin pull-up and an 80-fin pull-down. The stages
   were then re-sized for the 0.55 V rail (below).

Gate drive and DAC compliance on a 0.55 V rail
   The lvt pull-downs left the running tail 0.30 V below the rail at ss 0 °C and
   the DAC held its current only above about 0.30 V of tail, which does not fit
   in 0.55 V. Sandbox decks of the ring on an ideal current showed that at a
   given frequency the tail sits at the same level whatever the device sizes
   (about 0.28 V at 4.5 GHz, ss 0 °C), so the gate drive is set by the
   frequency and the pull-down flavour. The pull-downs are now slvt (480 fins,
   pull-ups 560, cross-coupled pair 100 fins each, where 160 slowed the ring by
   14% at the same current). Each DAC current device is an rvt device under a
   narrow slvt cascode and 40 mV of degeneration in place of 80 mV. In the ring
   bench at ss 0 °C band 7, code 1023 runs on 0.275 V of gate drive and a
   0.272 V tail, and the DAC holds its current to 0.1% of its straight line down
   to 0.226 V (0.318 V and 0.264 V at ss 100 °C), which leaves 46 and 54 mV
   (``python3 benches/ring.py --corner ss --temp T`` and a DC sweep of
   ``ring_dac`` alone, schematic).

Fixed band capacitors against the swing
   With ideal band capacitors the fast corner ran away from the slow one: at the
   same current band 0 was 23% faster at ff 100 °C than at ss 0 °C, because the
   swing is smallest there and the capacitors are at −15%. The coverage then
   needed a DAC span near 14%, whose step could not stay within 150 ppm under
   mismatch. The band units are now lvt gate capacitors with their channels on
   a plate that the band bit drives to ground or to the rail. Their capacitance
   grows at the fast corner, and band 0 at ff 100 °C then runs within 1% of
   ss 0 °C (sandbox decks at 1.2 mA). A removed unit keeps about a third of its
   capacitance, so the unit is 170 fins.

Ring frequency that rose with temperature
   At a fixed DAC current the ring ran 7% faster at 100 °C than at 0 °C at ss
   and 11% at ff, so ss 0 °C missed 4.532 GHz at the top while ss 100 °C missed
   3.492 GHz at the bottom (4.454 and 3.575 GHz, ring bench on an ideal rail).
   About a third of the base current now comes from an lvt device on the base
   diode's rvt gate, whose current falls by 25% from 0 to 100 °C, and the base
   diode is degenerated 5 mV more than the base, which keeps the base within
   1.3% between ss, tt and ff at each temperature. The base falls from 1.32 to
   1.22 mA between 0 and 100 °C (DC runs of ``ring_dac`` alone at six corner
   points).

Fine diode without headroom at ff 100 °C
   At 2 nA a fin the fine diode's gate sits only 65 mV above its degeneration at
   ff 100 °C, too little for a cascode in its drain, and the cells' current ran
   6% above its ratio there. The cascode bias is now an slvt diode that stands on
   the fine diode's own lower drain, and the cells' cascodes copy it, so every
   cell's lower drain follows the diode's. The cells are within 2.2% of their
   ratio at ff 100 °C and within 0.6% at the other corners (DC runs of
   ``ring_dac`` alone).

Mirror error onto the rail
   With three-high lvt mirrors from the feed diode onto the rail the fine and
   base diode currents were 7% higher at ff 100 °C than at ss 0 °C, because the
   feed diode sat 0.2 V from its copies' drain voltage there. Each mirror is now
   two rvt devices under an slvt cascode on the same gate, and the fine diode's
   current differs by 1.3% between those corners (DC runs of ``ring_dac``
   alone).

Phase jumps at the carries
   Cascodes as wide as 24 fins an LSB sharing the cells' gate put 52 fF on every
   unit's switched node, and a carry moved the ring by −0.03 to −0.17 UI (DAC
   step bench at tt, first run). Narrow cascodes (2 fins an LSB) brought 512 to
   511 to −0.10 UI, and slvt dumps of 4 fins, which stay off because the code
   bits swing to vddd, and 4-fin unit switches to −0.041 UI. The remaining jump
   is the charge of the switch gates coupled into the tail: at 512 to 511 nine
   code bits rise and one falls, so the charge does not cancel. Every jump is now
   within −0.043 to +0.003 UI, the LSB steps within ±0.002 UI, and each step
   settles within 150 ps (``python3 benches/dac_step.py --corner tt``). Switches
   below the cascodes, where the gate charge stays off the tail, would be the
   next step.

DAC step under mismatch
   With 32 fins an LSB the largest step over the ring bench's 32 draws reached
   207 ppm. The cells now have 96 fins an LSB, and the span is 7% instead of
   14%, so the steps lie between 7.4 and 132.9 ppm over every corner and both
   wire loads (ring bench).

Reference mirrors that moved with a mismatch draw
   The reference and feed mirrors at 64 and 128 fins put the whole DAC 23% high
   in the lane's ``lane_a`` draw at tt (DC runs of ``ring_dac`` alone with that
   draw), which moves the ring by 16%. They now have 512 and 1024 fins over 70 mV
   of degeneration, and the PMOS mirrors onto the rail 1024 fins per 40 µA over
   40 mV, and the same draw moves the base by 2.5%.

Operating point with reset held
   With ``rst_n`` low stage 0 fights the kick, and no operating point was found,
   even from a nodeset of the settled held state. The start-up bench therefore
   finds the operating point with reset released, where the ring stands exactly
   balanced, and pulses reset from 0.05 to 0.25 ns.

Start after a supply ramp
   With reset released 0.3 ns after a 0.5 ns ramp, the period still drifted by
   9% over 2 ns, because the DAC's reference through ``rx_bias`` settles for
   about 5 ns. Reset is now held for 6 ns after the ramp, which runs at a 20 ps
   step since the held ring stands still, and a second run takes up that state
   and releases reset. Every case then starts within 0.24 ns at tt, ss and ff
   (``python3 benches/ring_start.py --corner C``).

Ring bench over its CPU budget
   With the regulator, ``rx_bias`` and 22 DC runs for the decode the re-centred
   ring bench took 110 CPU s at tt 0 °C. Three changes were tried. KLU and a
   decode read from one transient that steps the code brought it to 66 to
   81 s. A window of 1.15 periods in place of 1.6 left some runs without one
   whole period on either edge, so it was not kept. Only bands 0 and 7 now run
   at codes 0 and 1023, and the middle bands at code 0 follow from a period
   linear in the band number, which matched runs of all eight bands within
   0.05% at tt 0 °C. The bench then took 47 to 59 CPU s at each of its twelve
   points, run two at a time with other work on the machine.

Decode read against a lower dump level
   On the 0.55 V rail a dumped unit sits near 0.45 V, less than 0.15 V above the
   tail held at 0.3 V, so the first stepped decode called it neither on nor
   dumped. An on cell sits just below the tail, since its current comes from it,
   so the decode now reads 30 mV above the tail as on and 80 mV as dumped.

Regulator amplifier in triode at the slow corner
   The first ``ring_regulator`` fed the rail itself to a 16-fin input pair, so
   the pair's inputs sat at 0.55 V. At ss 100 °C the pass gate had to sit at
   0.42 V, 78 mV above the pair's tail, the output device was in triode and vddc
   reached the rail at −18 dB (an AC run of the regulator alone with an ideal
   0.55 V reference and a 3.5 mA current load, not kept). A divider now feeds
   0.818 of the rail to a 300-fin pair in weak inversion, so the inputs sit near
   0.45 V, and 8000 lvt pass fins need less gate drive and keep the gate high.
   The same run then read −40 dB at ss 100 °C.

Reference that followed vddc
   The reference's amplifier drives a PMOS source from vddc, and its output
   followed vddc only about halfway, so vddc reached ``tap_a`` at −40 dB and the
   rail at −33 dB at DC (ss 100 °C, same kind of run). NMOS cascodes on the
   reference pair, gated from ``tap_a``, and a three-high source bring ``tap_a``
   to −49 dB at ss 100 °C and −56 dB at tt.

Phase margin with a cascoded error amplifier
   Cascodes on the error amplifier added 2 to 4 dB of loop gain but left 24 to
   37 degrees of phase margin with 1 nF on the rail (loop-gain runs with the loop
   broken at the amplifier input, tt, ss and ff). Without them, and with 1 Ω in
   series with three quarters of the decoupling, the margin is 56 to 84 degrees
   and the crossover 60 to 240 MHz over 1.5 to 5 mA of load at tt, ss and ff, at
   0 and 100 °C. Plain decoupling needed 2 nF and twice the amplifier current for
   about the same margin.

Reference filter that carried vddc
   A 100 kΩ and 0.25 pF filter between the reference and the amplifier let the
   gate-drain capacitance of the amplifier's reference input, whose drain is the
   pass gate and follows vddc, set the filtered node. The rejection fell to 33 dB
   at 20 MHz at ss 100 °C. The filter is now 4 kΩ and 5 pF, which gives the same
   8 MHz corner from a low impedance.

Slow start of the rail
   With a 400 kHz reference filter the rail needed about 2 µs to settle after a
   supply ramp, and simulating that start alone took 63 CPU s. With the 8 MHz
   filter the rail is within 5 mV 67 to 135 ns after a 20 ns ramp
   (``python3 benches/regulator.py --corner C``, every corner).

Rail rejection at ss 100 °C
   With 8000 pass fins and 300 µA in the error amplifier the rail rejected vddc
   by 40.7 dB at DC at ss 100 °C, where the pass device has 0.11 V across it
   and its gain is about 3. With the old ring, whose DAC alone moves by
   +525 ppm/mV of its rail there, every supply moving together then moved the
   ring by +7.4 ppm/mV (+5.7 ppm/mV from vddc, +1.6 ppm/mV from vdda, runs of
   the regulator bench's netlist at vdd ± 10 mV). 12000 pass fins and 450 µA
   give 43.4 dB (``python3 benches/regulator.py --corner ss``), and the
   reference ratio was lowered by 0.9% so that the pass device keeps 112 mV at
   ss 100 °C. The rest has to come from the DAC's mirrors on the rail.

DAC reference current that followed vdda
   The ring DAC's 20 µA came from a three-high PMOS mirror on ``vdda`` into the
   DAC's diode. Its current moved by 200 to 324 ppm/mV of ``vdda`` (DC runs of
   ``rx_bias`` with that diode as load at tt, ss 0 and 100 °C and ff 0 °C), which
   is most of the ring's 197 ppm/mV from ``vdda``. The top two devices now copy
   the reference stack's top two, and an amplifier holds the node below them
   (``dac2``) on the reference's (``ref2``) through a cascode, so both pairs see
   the same gate, source and drain. A first amplifier left 17 to 38 ppm/mV,
   because its output had to follow ``vdda`` one for one while its tail current
   rose with the common mode. A cascoded tail, three-high input and four-high
   load stacks and a four-high cascode bring it to 1.2 to 3.1 ppm/mV over those
   points, and 1.49 ppm/mV at tt in the regulator bench.

No operating point for the ring as an AC load
   With ``rst_n`` low the kick's pull-down fights the held stage's pull-up, and
   the ring draws 11.1 mA from the rail at tt against 2.33 mA while it runs. With
   ``rst_n`` high the operating point does not converge. The regulator bench
   therefore runs the ring at band 7, code 1023 after releasing reset and loads
   its AC run with the ring's average current as a sink. The ring's own
   conductance, 2.4 mS at tt from two runs at 0.538 and 0.558 V, would only add
   to the rejection. Releasing reset stepped the regulator's load by about
   8.7 mA with that ring, and steps it by about 2 mA with the re-centred one.

Supply ramp stopped with "timestep too small"
   Ramping every supply from zero with the ring in reset stopped 4 to 18 ns
   after a 20 ns ramp, with ngspice naming node ``iref``. Two things caused it.
   The bench's ideal reference current, ramped together with ``vdda``, drove
   ``iref`` several volts below ground while the supply could not carry it yet,
   so the reference current now ramps after the supplies. The ramp still stopped
   at tt, ss and ff when the odd phase buffers' restore latches passed their
   midpoint at about 0.25 V of rail. The same ramp ran without the latches or
   without the buffers, and no step limit, integration method or tolerance cured
   it at every corner. The ramp deck therefore runs the ring without its phase
   buffers, with 2 fF on each ring node for their inputs, and reset is released
   with the buffers in place from the ramp's final state. With slicers and
   ``div2`` on the phases the release run took twice as long, so every phase
   carries a slicer's 1 fF clock pin instead. With the re-centred ring the ramp
   stopped again at tt 0 °C, ss 0 °C and ff while the rail rose through 0.2 to
   0.3 V, with the reference current ramping over 20 ns after the supplies.
   The current now steps up in 1 ns, and the ramp integrates by backward Euler
   (``method=gear maxord=1``), which ran at tt, ss and ff at 0, 25 and 100 °C.
   At ss 100 °C the rail settled 1 ns later than with the trapezoidal rule.
   After the next change to the DAC the same ramp stopped at ss 100 °C under
   backward Euler and ran with ``trtol=1``, so the point where Newton fails moves
   with every design change. The bench now tries backward Euler, then
   ``trtol=1``, then ``method=gear trtol=1 reltol=1e-4``, and prints each retry.

Rail that moved with a mismatch draw
   In the lane's own decks at tt the rail sat at 0.522 V, where the regulator
   bench read 0.546 V. The lane carries the ``lane_a`` draw on every transistor,
   and the reference's 128-fin pair and mirror reach the rail about four times
   over, so an operating point of the regulator alone with a 269 Ω load moved
   from −23 to +15 mV over eight draws at tt (``lane_a``, ``lane_b``,
   ``lane_c`` and ``ring_overlap_00`` to ``_04``). That is about 13 mV of sigma,
   so at ss one sigma up would leave the pass device under its 0.10 V. A
   2048-fin pair and mirror at 130 µA cut the spread to −8 to +3 mV but lost
   4 dB of rejection at ss 100 °C (39.7 dB), and the ring's supply sensitivity
   there rose to 9.0 ppm/mV with doubled wires. A 512-fin pair, cascodes and
   mirror at 130 µA with ``Rref_ab`` at 13.2 kΩ kept 45 dB but lowered the rail
   by 10 mV, and the ring's highest frequency at ss 0 °C with doubled wires fell
   to 4.526 GHz, under the 4.532 GHz that keeps 3% of margin over 4.4 GHz. We kept those sizes
   with ``Rref_ab`` at 13.0 kΩ. Over nine draws at ss 100 °C the rail then moves
   from −13 to +7 mV around 0.542 V, the regulator bench reads 44.1 dB, 123 mV
   across the pass device and 50 mV of DAC margin at ss 100 °C, and 53.2 dB,
   128 mV and 42 mV at ss 0 °C (``python3 benches/regulator.py --corner ss``,
   with ``--temp 0``), and the ring reaches 4.538 GHz at ss 0 °C with doubled
   wires (``signoff sim signoff/lane.toml ring --corner ss``).

Demultiplexer
-------------

No retime edge for sixteen staggered lines
   With the same split phase in every cell, the sixteen lines change every
   31.25 ps around the whole 500 ps cycle, so no ``clk2g`` edge has 25 ps on each
   side. Cells 0 to 3 now split on ck(k+2) and cells 4 to 7 on ck(k−1), which puts
   all early lines in one 125 ps window and all late lines in another. ``clk2g``
   falls inside one of the two gaps.

Divider reset glitch
   A flop that resets through a NAND in its master would glitch its output if
   ``rst_n`` rose while the clock is high. The master now resets through a NOR
   and the slave through a NAND, so both halves agree during reset.

Demux bench over its CPU budget
   The bench ran four cases (5 mV and full-swing inputs, each with both divider
   start states), each a 4 ns transient limited to 1 ps steps. One case took
   365 CPU s at tt on a busy machine. About 1650 BSIM-CMG devices switch all the
   time, and each Newton iteration costs some 30 ms. The bench now runs one case
   for each start state. Each data slicer swaps between 5 mV and full-swing bits
   every two ring periods, so every ``d2g`` line carries both amplitudes in both
   cases. The slicers run the pattern 0110 from different starting points, so
   every line toggles from word to word. Reset is released 25 ps into the run for
   state0 and one period later for state1, and each case ends after its third
   checked word. Steps are limited to 3 ps. The ring nodes are now sine waves,
   which in a 1.2 ns trial needed 2550 iterations where trapezoids needed 3663,
   because their corners forced short steps. KLU takes about 15% less CPU time
   than the default solver, with the same iterations. Since it checks fewer
   words, the bench now also fails when a line is not checked in every word or
   never carries both a 0 and a 1, or when a data line never sees both
   amplitudes. ``python3 benches/demux.py --corner C`` now takes 222 CPU s at tt,
   200 at ss and 258 at ff on a shared machine (load 8 to 10 on 8 threads). The
   margins at tt moved by 0.6 ps at most against the state0 case run with
   trapezoids, the default solver and a 1 ps step limit.

Start-up sensitive to the first steps
   A 1 ns trial of the old deck stopped at 5 ps with "timestep too small" at
   ``ring0`` when the step limit was 1 ps or 6 ps, and ran with 3 ps. The same
   deck had run to 4 ns with a 1 ps limit. We did not find the cause, so a change
   of the bench's stop time or step limit must be run at every corner.

Bench over its budget again with junctions
   With junctions on every device and the clocks on ``vring`` the bench took
   233 CPU s at tt with the machine nearly idle (``python3 benches/demux.py
   --corner tt``), against 120 s. Most of it was the time step. The PWL edges of
   the sixteen slicer inputs put sixteen breakpoints into every ring period, and
   ngspice cuts its step after each one, so half of the 1186 time points of a
   case were shorter than 1.5 ps. The inputs are now tanh steps of behavioural
   sources, which set no breakpoints, and the same case took 766 time points.
   Each case now checks two words instead of three, which still gives every line
   both bit values and every data line both amplitudes. The step limit went from
   3 to 4 ps, which moved the margins by 1.2 ps at most and the launch delays by
   0.6 ps against a 1 ps limit (tt, state0). Gmin stepping then still took 300
   to 470 of the 2500 or so iterations of each case, because plain Newton never
   converges on the unreset latches. An operating point run now finds it once,
   and both cases start from it as nodesets in a few iterations. The state1 case
   runs the slicers' pattern one period on instead of holding reset for a
   period, so both cases last 1.75 ns. The three runs at tt now take 4454 Newton
   iterations against about 10000, and the bench took 105 to 114 CPU s at tt, ss
   and ff with the machine at a load of about 9 (``python3 benches/demux.py``).

Launch outside the logic's window
   With junctions the retime flops launch later. At ss 100 °C ``d2g`` and ``e2g``
   change 42.9 to 45.3 ps after the falling edge of ``clk2g``, beyond the 38.2 ps
   that the logic's constraints allow, while ff 0 °C gives 26.7 to 27.9 ps, above
   the 22.9 ps floor (``python3 benches/demux.py --corner ss`` and ``--corner ff``,
   schematic). Faster retime flops cannot bring both ends inside, because the
   slow corner's delay is 1.70 times the fast corner's and the window spans only
   1.67 times. The flow's input delays have to be set from the measured window
   instead, 26.7 to 45.3 ps, and the rows ``demux_launch_min`` and
   ``demux_launch_max`` then follow them.

Select too late for the cell that selects on ck6
   The first clean-clone CI run with the regulated ring failed ``prbs_wire2``
   at ss: 7 errors in 127 bits (``signoff run signoff/lane.toml``), with a
   359 mV, 0.87 UI eye and the sampling phase 0.014 UI from its centre. The
   same point run alone (``python3 benches/model.py --lane --corner ss
   --wire-scale 2``, schematic with draw ``lane_a``) gave the same 7. Every
   error sat on ``d2g0`` or ``d2g4``, the two lines of demux cell 0: ``d2g4``
   stayed low and ``d2g0`` carried the bits meant for ``d2g4``, so that cell's
   pick never changed. Cell 0 samples ``sel`` on ck6, 3/8 of a ring period
   after the ck3 edge that resamples the divider into ``sel``, and the demux
   bench at ss with doubled wires gave that select flop 12.3 ps of setup (30.2
   ps with the estimated wires); the lane's mismatch draw and its real ring took
   the rest. Cause: the select path from ck3 through the resample flop and two
   inverters to ck6 is the demux's shortest window. Fix: ``div2`` gives the
   divider's own state, buffered, as ``sel_early``, which equals ``sel`` from
   ck3 to the next ck0 and settles about 70 ps after ck0, and the cells that
   select on ck6 and ck7 (0, 1 and 4) take it. The demux bench's least select
   setup rose to 93.3 ps at ss and 76.4 ps at ss with doubled wires, with
   hold at 89.2 and 104.7 ps. The bench's capture span also grew from 4.4 to
   4.6 periods, since with doubled wires the last word's ``clk2g`` edge fell
   outside the run and the bench checked one word a line instead of two.

Channel
-------

Board loss on every second section
   With loss branches on every second ladder section, the ladder lost 0.31 dB
   more than the distributed line at 8 GHz and 0.62 dB more at 10 GHz. Loss on
   every board section brings this to 0.1 dB and 0.23 dB.

Ladder impedance drift
   The dielectric branches add about 3.3 pF against the ladder's own 2.4 pF, so
   the ladder's impedance drifts at low and middle frequencies. Lowering the
   ladder capacitance to compensate made the pulse response worse, so it was
   kept. The pulse response differs from the distributed line by about 2% of its
   peak.

Longer boards past the ladder's accuracy
   The first channel variants scaled only the board's loss, resistance and
   delay and kept its 24 ladder sections. Through 24 dB the ladder then lost
   0.65 dB more than the distributed line at 10 GHz, over the 0.5 dB the
   channel tests allow, because each section carried 1.8 times the loss. Each
   variant now has its own count of sections (12, 24, 36 and 44 for 8, 14, 20
   and 24 dB), each 5 ps long as in the 14 dB leg, and the ladder stays within
   0.25 to 0.39 dB of the line. The 14 dB leg is written exactly as before.

Lane bench
----------

Floating ground of the lane
   The first search decks left the lane's ``vss`` port on a net of its own, so
   the DAC reference sat at the supply and the ring never ran. The bench now ties
   ``vss`` to ground.

Mismatch that was not applied
   ngspice's ``alter`` on a device that does not exist is silent, and its device
   listing cuts names at 21 characters. Every run now reads each device's
   ``delvtrand`` back by name and counts the devices listed, and fails on any
   difference from the drawn table.

Search deck lighter than the lane
   The band and DAC search runs on the ring, DAC, phase buffers and bias with
   3 fF on each phase, where the lane carries slicers, demux flops and routes.
   The lane then ran 290 to 570 ppm slower than the search found, against the
   400 ppm the transmitter may be set from 16 Gb/s. The bench now takes one
   secant step on the DAC when its pre-run is more than 150 ppm off and repeats
   the pre-run. The step uses the slope between the search's outermost codes, so
   at fast with doubled wire loads it overshot to +374 ppm. A slope from the two
   codes nearest the result would land closer.

DAC current falling at a carry under the lane's draw
   With draw ``lane_a`` on the DAC as it stood before the ring repair, the six
   binary cells together drew 314.7 nA and the first thermometer unit 300.0 nA
   (DAC operating points in ``python3 benches/model.py --corner tt``), because
   bit 3 alone drew 49.4 nA against its 36.8 nA share. The tail current fell by
   15 nA from code 63 to 64, so no ring table could rise with every code and the
   model bench stopped, as it must. The repaired DAC degenerates every cell.
   With the DAC as it stood for ``signoff sim signoff/lane.toml lane --corner
   tt`` the six binary cells drew 9.88 µA together and each thermometer unit
   9.96 to 10.12 µA under the same draw, so the tail current rose at every carry.

Whole-lane state in an ASCII raw file
   The pre-run wrote every vector of the whole lane as ASCII to keep its last
   point, 486 MB for 3 ns at typical. It now writes a binary raw file, reads
   only the last point and deletes the file.

Front-end deck with staggered clocks
   A 5.7 ns step run of channel, CTLE and eight slicers on their own ring phases
   took 186 CPU s at typical on a busy machine, because some slicer switches every
   31 ps and the steps never grow. A ramp for the slicer offsets on that deck
   would have taken most of the model bench's budget. The offsets are therefore
   taken from staircases on the lane's eight slicers, each with its own input
   through the CTLE's 160 Ω output resistance and all on one clock phase, and
   the CTLE's share from an operating point of the front end with ``trim_short``
   closed (2.74 mV at typical with draw ``lane_a``).

Ring period still growing after the pre-run
   In the first lane run on the model's codes (``signoff sim signoff/lane.toml
   lane --corner tt``, band 4, DAC code 478) the ring period grew from 238 to
   251 ps over the 3 ns pre-run and from 253 to 269 ps over the 13.4 ns lane run,
   against the 250.0 ps the pre-run measured at its end. The sampling phase
   slipped by several UI and 50 of 127 bits were wrong, although the model's ring
   table met the transistor ring within 1.7 ppm at the end of the pre-run. An
   8 ns run of the ring alone at the same codes drifts from 250 to 260 ps whether
   it starts from ``.ic`` on the ring nodes or from the reset kick, while
   ``ibdac`` and the tail hold steady. The slow node is not found yet, so the
   ring must settle within its 2 ns start-up budget, or the benches must start it
   from its running state, before the lane can hold the handed-over phase.

Transmitter set from a ring still settling
   With the dense DAC base the lane passed at ss (0 errors, ``signoff sim
   signoff/lane.toml lane --corner ss``), but its sampling phase still walked
   from −0.15 to −0.30 UI over the 127 compared bits. The 3 ns pre-run started
   the ring from ``.ic`` on its eight nodes only, so the DAC's cascode nodes and
   the tail settled from their operating point for about 2 ns, and the period
   was still falling by 0.1 ps a cycle when the pre-run measured it over its
   second half. The transmitter was then about 1000 ppm slow against the ring
   of the lane run. The last run of the ring alone in the model bench now
   starts with its tail at the running level the earlier runs measured and
   saves its final state. The loaded clock run starts from that state and the
   pre-run from the loaded run's state, each for 1.5 ns. In a trial the loaded
   ring then ran at 249.89 ps from its first cycle. Only the ring's own nodes
   take the saved state. When the bias and front-end nodes of the ring-alone
   deck were applied too, the loaded ring restarted from a disturbed state and
   ran 1.2% fast after 1.5 ns. At tt the phase then moved from −0.011 to
   −0.014 UI over the compared bits.

Ring table slope between the loaded code and the lock
   With the loaded clock run settled, the first clean-clone run at ss measured
   the pre-run 152 ppm above the model's table (``ring_model_error``, limit
   150 ppm). The runs of the ring alone still started with the tail far from
   its running level and read the ring about 900 ppm slow, so the table scaled
   to the loaded run put the lock nine codes below the loaded code (837 against
   846), and there the table's slope, taken as a power of the DAC current with an
   exponent fitted to runs that had not settled alike, was off by a quarter
   (72 ppm a code on transistors against 96 in the table). Every run of the ring
   alone now starts its tail at the running level that a first run finds, and
   when the lock code in the scaled table lies more than two codes from the
   loaded run's code, the loaded run is repeated at that code from its own
   final state.

Lock in a band the loaded runs had not scaled
   In the second clean-clone run at ss with doubled wire loads the loaded clock
   runs scaled the table in band 6 (codes 153 and 149), but the logic on the
   model locked in band 5 at code 864, because both bands put 4 GHz about as far
   from mid-range (352 and 362 codes). Band 5's row rested on a ring-alone run
   at code 512 only, so the pre-run read the ring 700 ppm below the model and
   the bench refused a transmitter 734 ppm off. When the logic locks in a band
   without a loaded run, the lane bench now runs the ring alone and then the
   loaded clock deck at the lock code in that band, scales that band's row to
   it, trains the logic again and starts the pre-run from that band's loaded
   state. In ``signoff sim signoff/lane.toml lane --corner ss --at wire_scale=2.0`` the logic then locked in band 5 at code 868, the pre-run
   read the ring +151 ppm from the model four codes from the loaded run,
   and the lane made 0 errors in 127 bits with an eye of 356.3 mV and 0.879 UI.
   The margin sweep's first run with every wire doubled read the same +151 ppm
   at ss. As in the first band, when the second training locks more than two
   codes from the loaded run, a loaded run at the new lock code joins the first,
   the row's level is taken as linear in code between them, and the logic
   trains once more. In the sweep's run of that case again
   (``python3 benches/margins.py run --case all --bench lane --corner ss``) the
   loaded runs sat at codes 864 and 868, the logic locked at 867, and the
   pre-run read the ring +108 ppm from the model, with 0 errors in 127 bits.

Lane bench over its CPU budget
   The lane bench took 2548 CPU s at ss (3 ns loaded clock run and 3 ns
   pre-run at 1 ps, a 13.4 ns lane run with a 32-bit preamble), against its
   25-minute budget. The whole-lane runs held their 1 ps step limit for 99% of
   the time, so they now run at 2 ps. Their ring reads about 500 ppm slower
   than at 1 ps, so the loaded run that sets the model's table, the pre-run and
   the lane run all take that step. The preamble is 12 bits, because the pulse
   falls under 1 mV about 10 UI after its main cursor, and the run ends 1.7 ns
   after the last compared bit reaches the slicer, where it reached its clk2g
   sample after 1.03 ns at typical. The coarse staircases of the slicer runs
   take a 3 ps step limit. Against the 1 ps runs at tt the eye moved from 338.7
   to 338.2 mV and 0.883 to 0.873 UI and the energy from 0.389 to 0.387 pJ/bit
   (``signoff sim signoff/lane.toml lane --corner tt``, 1747 CPU s with a 2 ns
   demultiplexer allowance on a machine with a load of 4 to 8).

Slicer kickback in the pulse
   The step response at the slicer input carried ripple at the ring period from
   the eight clocked slicers, so the differentiated pulse showed bumps of 0.1 to
   0.5 mV every fourth post-cursor (step run at typical), which the model summed
   as inter-symbol interference. The step run now holds every clock low, so the
   slicers sit in reset. Against the clocked run at 1 ps the pulse moved by
   1.1 mV at most and the model's eye height by 0.13% (345.03 against 345.47 mV,
   typical on the ring before junctions).

Lane bench over the plan's 900 CPU s, first attempt
   On the commit before junctions (dee9779) the lane bench took 2006 CPU s at tt
   on a machine shared with five other benches (load 7 to 10), of which the
   characterisation took 909 s, the two Verilator builds 125 s, the pre-run
   190 s and the 11.9 ns lane run 844 s. The first attempt ran every
   whole-lane deck at 3 ps with source stepping for its operating point (both
   below), the slicer staircases and the sampling-instant sweep at 3 ps, the
   step run at 2 ps, the DAC steps as four steps around one carry from one
   start, the pre-run and loaded clock run for 1.3 ns, and the first bit
   0.05 ns into the lane run. It took 1410 CPU s (``python3 benches/lane.py
   --corner tt`` on that commit, load 4 to 6), with 0 errors, 338.8 mV and
   0.870 UI.

Operating point of the whole lane
   From a state that fixes only the ring's nodes, the first Newton pass on the
   lane met a singular matrix at the devices' internal nodes and fell back to
   gmin stepping, which took 777 iterations and 54 CPU s of a 64 s clock run at
   tt. Source stepping alone found the same point in about 20 CPU s, so the
   whole-lane decks now ask for it (``noopiter gminsteps=0``) and run again with
   the defaults if it fails. Even from a full state the operating point costs
   about 20 CPU s, because the devices' internal nodes cannot take ``.ic``.

Whole lane at 4 ps
   With a 4 ps step limit the lane run stopped with "timestep too small" at
   ``padp`` within 0.5 ns, with trapezoidal and with gear integration, and with
   10 ps within 10 ps. The whole-lane runs take 3 ps. Over 3.2 ns of the lane
   run at tt the slicer input then moved by 7.8 mV at most (1.6 mV rms) against
   1 ps, where 2 ps gave 3.0 mV, and the ring read 421 ppm slow, where 2 ps gave
   137 ppm. The runs of the ring alone, the loaded clock run, the pre-run and
   the lane run all take this step, so the model's table carries the same
   offset as the lane.

Lane bench over the plan's 900 CPU s, second attempt
   The runs of the ring alone were cut from 3 ns to 1.5 ns. They then read the
   ring about 0.13% slow, the table put 4 GHz 13 codes too high, and the loaded
   run there read 1137 ppm above the table, so a second loaded run was needed,
   which cost more than the shorter runs saved (1430 CPU s, same command and
   commit, load 4 to 6). The runs went back to 3 ns until the ring's supply
   was settled first (below).

Slicers without the trim network
   The wide staircases, which only centre the narrow ones, the sampling-instant
   sweep and the step run now drive the slicers' trim inputs from the levels of
   the trim operating points through 20 kΩ and 2 fF, in place of the ladder and
   muxes, which hold 368 of the slicer deck's 560 transistors. The sampling
   instant moved by 0.00001 ps (typical). The narrow staircases stay on the
   full deck, because on the bare slicers 4 of 16 thresholds moved by 1 mV, one
   level of the narrow stage.

Lane bench over the plan's 900 CPU s, third attempt
   With the bare slicers, the pre-run started from every node of the loaded
   clock run but the trim network's, and the lane run ended 1.3 ns after the
   last compared bit reached the slicer (its word reached clk2g 0.62 ns after
   it at typical, and a word boundary adds up to 0.5 ns), the bench took
   1091 CPU s (same command and commit, load 2 to 4): characterisation 439 s,
   pre-run 92 s, lane run 448 s. It made 0 errors with 338.6 mV and 0.870 UI,
   and the ring lay 17 ppm from the model.

Ring supply settling after an operating point
   On the regulated rail, a run of the ring alone that starts from an operating
   point drifts for about 5 ns, because with the ring's nodes held the regulator
   carries less current than with the ring running. Its pass device's gate slewed
   from 0.571 to 0.493 V, vring fell from 0.5258 to 0.5213 V and the period moved
   by 0.3% (band 4, code 512, tt). In reset the kick draws about 2 mA more and
   the slew is larger. The first run of the ring alone now lasts 6 ns at a 5 ps
   step with reset released, and every later run starts from its regulator's
   nodes, rail and tail, and lasts 1.7 ns. From that start the period at band 2,
   code 713 held within 0.01 ps after 0.75 ns.

Lock in a band the characterisation had not measured
   On the re-centred ring the band guess chose band 3, where 4 GHz lay at code
   290, and the logic then locked in band 2 at code 730, which is nearer
   mid-range. The lane bench had to run the ring alone and loaded in band 2 and
   train again, twice. The characterisation now picks the band the way the
   band search does, from the table of the ring alone.

Second loaded run from another code's state
   A second loaded run that started from the first one's state 4 codes away
   read 4.00379 GHz at code 717, where the first had read 3.99897 GHz at 713.
   The pre-run at 714 then read 3.99882 GHz, 341 ppm below the table
   (``ring_error_ppm``, limit ±150 ppm), while the lane run's ck0 averaged
   within 27 ppm of the pre-run, so the second loaded run was wrong. Its DAC
   and tail had started at the other code's levels. A second loaded run now
   starts from a run of the ring alone at its own code.

Reading the ring's period on a 3 ps grid
   Read on ck0 alone, with a straight line between time points, successive
   periods of a steady ring scattered by about ±0.07 ps (±300 ppm) at a 3 ps
   step. Every ring frequency is now the mean over the eight phases, each edge
   read off a cubic through the four time points around it.

Loaded clock run still settling
   At the same code (band 3, 755) the pre-run read the ring 166 ppm below the
   loaded clock run that set the table's level (``python3 benches/lane.py
   --corner tt``, 658 CPU s at load 2, 0 errors). Over a 3 ns loaded run from
   the ring alone's state the period rose by 275 ppm and levelled off after
   about 2.5 ns, while vring, the tail and the DAC's bias held within 0.1 mV.
   The loaded run now lasts 2.8 ns and is read after 1.5 ns.

Lane bench over the plan's 900 CPU s, fourth attempt
   On the regulated ring (``python3 benches/lane.py --corner tt`` after
   85e7af5) the bench took 918 CPU s with a second loaded
   run and the pre-run 341 ppm off the table, then 658 CPU s with one loaded
   run of 1.3 ns and the pre-run 166 ppm off (both fail ``ring_error_ppm``),
   then 1015 CPU s with the 2.8 ns loaded run and the pre-run 73 ppm off. The
   same decks took between 22 and 45 ms a Newton iteration from one run to the
   next, with other benches running on the machine, so these figures carry the
   load as much as the bench. The lane run costs about 19000
   iterations, the loaded clock run about 4200 and the pre-run about 2100.

Model
-----

Model bench over the plan's 400 CPU s
   The model bench took 729 to 831 CPU s a corner in the clean-clone CI run of
   commit fcd9cae. It repeats the lane bench's characterisation at each corner,
   since benches share no results. With the loaded clock run left to the lane
   bench, the slicer clocks taken at the ring alone's settled rail and the
   ring's supply sensitivity measured by two short runs, it took 591, 468 and
   636 CPU s at tt, ss and ff in the clean-clone CI run of commit c5a9880 (8
   cores, load up to about 10), of which the characterisation took 503, 374
   and 544 s and the logic's Verilator build and training the rest. One
   attempt is recorded; the bench stays over the plan's 400 s
   (``signoff/pending``).

Model bench over the plan's 400 CPU s, second attempt
   The model bench now leaves the lane's loaded clock run to the lane bench. It
   took 235 s of wall time of the 521 CPU s of characterisation at tt in the
   clean-clone CI run of commit c5a9880. The model bench takes the ring table's
   level, the phase skews and the ``clk2g`` delay from a 1.7 ns run of the ring
   alone with the ring bench's clock loads at the 4 GHz code instead. That run
   lies 71 to 97 ppm above the ring-alone table at tt, ss and ff, where the
   lane's loaded run lay 8 to 89 ppm above it in the same CI run, within one
   DAC step. The bench also leaves out the ring alone's last run at the 4 GHz
   code, from which only the lane's loaded run starts, and takes the supply
   sensitivity from the ring bench's three short runs in place of its own two
   longer ones. Against that it adds ``.noise`` of the front end (about 5 s),
   one slicer for 0.75 ns (under 1 s), the error-rate estimate from the
   checks' phase logs, and the jitter tolerance, searched from each row's limit
   over amplitudes up to three times it, three or four runs of 10\ :sup:`6`
   bits a frequency. Before the jitter tolerance was added the bench took
   355 CPU s at tt, 260 of them in the characterisation, with the machine at a
   load of about 3 on 8 cores. With it, it took 450, 504 and 551 CPU s at tt,
   ss and ff at a load of 4 to 6 (``python3 benches/model.py --corner CORNER``,
   two threads). The characterisation took 313, 351 and 381 s of that, the
   jitter tolerance 58 to 74 s and the Verilator build of ``tb_lane`` about
   80 s. Under that load each run of the logic took 6 to 10 CPU s, where the
   same run takes about 4 s on a quiet machine.

Model bench over the plan's 400 CPU s, third attempt
   Verilator's C++ for ``tb_lane`` is now compiled at ``-O1``. Built alone, it
   took 50 CPU s against 77 s at ``-O2``, and a check of 10\ :sup:`6` bits ran
   in 4.3 s against 4.8 s. The bench then took 482 CPU s at tt with the
   machine at a load of 2.5 to 4, and between runs of the same decks the
   staircases alone moved by more than the cut (``trim_narrow`` 33 s of wall
   time in one run and 51 s in another). Run again on the same characterisation
   once the machine was quieter (load 1 to 5), with the logic merged from main,
   it took 339, 280 and 289 CPU s at tt, ss and ff, of which the
   characterisation took 245, 190 and 198 s and the jitter tolerance 56 to
   59 s (``python3 benches/model.py --corner CORNER``, two threads). The
   staircases on the full slicer deck and the settling run of the ring alone
   remain the largest items if the budget is missed under CI's load.

Level under the pulses
   The first typical parameter set took ``dc_mv`` as the level under a long
   stream of −1 bits plus the sum of their pulses, which gave −16 mV at typical.
   The 5 ns pulse leaves out a slow tail of the step response, and that missing
   tail landed in ``dc_mv``. In the run with ``trim_short`` closed, the stream's
   level still moved from −199.7 mV to −205.8 mV between 2 and 6 ns. The generator now takes the level while the
   far end idles, which is 0.001 mV at typical, since balanced data rides on it.

Parameter file read as empty
   Verilator's ``$sscanf`` returns −1 instead of the number of conversions when
   a line ends before the last one, so a check on the count refused every line.
   The model now splits each line into fields itself and checks there are
   exactly three.

DAC slip that stopped the bench instead of failing its row
   The planted DAC slip (unit 9 decoded from ``dac9``) made the ring table fall
   by 63 codes' worth from code 575 to 576, and the characterisation refused
   the table, so the model bench exited without a lock time. The sign-off run
   then saw no value for ``lock_time`` rather than a failing one, and did not
   count the fault as caught. The table now keeps what the circuit gives, the
   model counts every code where the ring falls or holds as an assertion error
   and runs on, and the model bench refuses a lock from a run with model errors
   and prints the run's end (60 µs) as its lock time. With the ring table of the
   typical corner dented at code 576 the logic still locked at 21.06 µs, the
   model reported one assertion error, and the lock did not count.

Static variables in procedural blocks
   A variable declared with an initial value inside an ``initial`` block is
   static and takes that value once at time zero. In the eye bench the walk to
   the eye's edges therefore started from the first scan point, and the width
   came out as 1.0 UI instead of 0.92 UI. Such variables are now declared
   ``automatic``.

Supply sensitivity typed in
   The error-rate estimate took the ring's supply sensitivity from a typed
   table of an older ring bench run (+276, −77 and +310 ppm/mV) and 1 mV rms on
   ``vddc`` alone. The model bench now runs the ring alone at its 4 GHz code
   with every supply 5 mV up and then down, the bias through ``rx_bias`` and the
   ring on its regulator, each run starting from the settled ring's own nodes
   with the bias and regulator at their operating points. The estimate takes
   5 mV rms on every supply, white from 100 kHz to 100 MHz, through the 4 MHz
   tracking loop. At tt the first run on the regulated ring read +5.5 ppm/mV,
   which gives 0.27 ps rms (``python3 benches/model.py --corner tt``).

Supply sensitivity read while the DAC settled
   The model bench read +8.2, +11.8 and +10.9 ppm/mV at tt, ss and ff, where
   the ring bench reads +1.3 to +7.6 ppm/mV. Its two supply runs started every
   node of the ring instance from the settled ring at the corner's supply (191
   ``.ic`` cards, 125 of them on the DAC's bias, cascode and cell nodes), while
   ``rx_bias`` and the regulator took their operating points at the moved
   supply. The DAC then settled towards the moved supply inside the 0.25 to
   1 ns read window. Rerun 4 ns long from the typical decks of the clean-clone
   CI run of commit c5a9880, the figure fell from 8.2 ppm/mV over the first
   nanosecond to 7.9, 5.8 and 5.0 over the next three. With the DAC's nodes
   left free it read 5.8, 5.1 and 4.7 over the first three, and holding the
   code pins at the nominal supply changed it by 0.02 ppm/mV. Both benches read
   inside the drift that follows a start from an operating point (about
   +300 ppm over 3 ns in these decks), so the figure also depends on how the
   runs start. The ring bench's own runs at the model's typical point (band 4,
   code 263) read −2.5 ppm/mV when both supply runs started from a tail of
   0.2775 V and −8.2 ppm/mV when they started from 0.2914 V. Two runs from one
   common state, with every supply stepped by ±5 mV within 50 ps, showed how
   slowly the ring settles after a supply step: 800, 1230, 695 and 143 ppm/mV
   over the four nanoseconds after the step. The model bench now takes the
   figure from the ring bench's runs at its own lock band and code, after a run
   at the corner's supply that sets the start of both, and the ring's jitter
   from the ring bench's kT/C estimate on the same runs. Neither bench's short
   runs settle, so the figure is uncertain by several ppm/mV
   (``signoff/pending``, ``model_supply_sensitivity``).

Slicer noise from the first phase alone
   The first estimate of the slicer's own noise ended the integration when a
   latch output had fallen 50 mV, 9.4 ps after the clock edge at tt, and took
   the gain from the integrating nodes' difference there (1.92 from ±2 mV of
   input). That left out the second phase, in which the input pair goes on
   integrating onto the outputs, and gave 3.88 mV rms at tt. The input devices'
   *g*\ :sub:`m` is now saved through the run and integrated until an output
   has fallen by the threshold of its PMOS load (0.109 V for ``pmos_slvt`` at
   100 nA a fin at tt), where regeneration starts. The pair's channel noise
   refers to 4\ *kT*\ γ over that integral, which gives 1.73 mV rms at tt
   with γ = 1 (``python3 benches/model.py --corner tt``).

Lock time that was a constant
   With a ring table that fell, the model bench printed ``lock_us`` = 60 µs
   without running the logic, and it printed the same for any lock from a run
   with a model assertion error, so the planted DAC slip was caught by a
   constant (Design review, Review of the trained lane, P7). ``lock_us`` is now
   the latest lock the logic made in the bench's runs, and a run that does not
   lock fails the bench. A falling table prints ``falling_codes`` alone, which
   the row ``model_falling_codes`` holds at zero, and the row
   ``model_assertions`` holds ``model_errors`` at zero.

Check errors from the logic's own counter
   The ±400 ppm rows read the logic's 16-bit error count, which saturates and
   stops while the checker hunts again, so a slipping lane could read few
   errors (Design review, Review of the trained lane, P9). The rows now read
   ``sent_errors``, the testbench's comparison of every received word with the
   sequence sent, over the bits it compared. A check run that prints no
   ``sent_errors``, phase span or ``locked_after``, or whose ``locked_after`` is
   not 1, fails the bench.
Trim check refusing the lane at its own noise
   With the model carrying the front end's noise from ``.noise`` and 1 mV for
   each slicer (2.41 to 2.54 mV together), the logic faults with code 9 at
   9.76 to 9.91 µs at tt, ss and ff on the parameters recorded in the
   clean-clone CI run of commit b400b77, with five to eight slicers failing the
   check. At tt it locks with 1.5 mV alone and faults with 1.5 mV and the
   slicer's 1 mV (1.80 mV). This is the trim check of the design review
   (Review of the trained lane, P3), which the logic does not answer yet. Until
   it does, the error-rate and jitter-tolerance runs start the front-end and
   slicer noise at 20 µs, when the far end starts (``+voltage_noise_from_us``),
   so every bit counted after lock carries the whole noise. Once the logic
   judged the check on its share of wrong-side decisions, the lane locked with
   every noise on from reset, and that plusarg was taken out of the model.

Error-rate histogram short of its tails
   A first test of the estimate drew 40,000 phases from a Gaussian and expected
   the closed form of a linear edge, but read 10^−16.2 against 10^−9.4. The
   rate there came from phases about six sigma out, which 40,000 draws do not
   reach. The estimate from logged phases counts only the span the runs
   visited, so it states that span and the fewest sigmas between any bit and
   its threshold over it, and the closed-form tests use histograms whose answer
   lies in their body.

AC pulse offset by the coupling capacitors
   The first AC pulses of the peaking codes sat 0.8 mV below zero before the
   bit arrived. ngspice gives the far end's coupling capacitors their true
   open circuit at 0 Hz, so the inverse FFT folds their microseconds of droop
   into the 20 ns period of a 50 MHz grid, as the pulse's area spread over the
   period (0.67 mV at tt). The 0 Hz point now takes the first step's value,
   since the capacitors' corner lies near 30 kHz. A 100 MHz grid folds the
   front end's own nanosecond tails into 10 ns (0.5 mV before the bit), so the
   grid stays at 50 MHz, up to 30 GHz, where the response is still 5% of its
   peak.

AC pulse against the transistor pulse at the reset code
   Each peaking code's pulse in the model comes from AC runs of the front end,
   held to the transistor pulse at the reset code through 14 dB by adding
   their difference. At tt the AC pulse's main cursor is 246.1 mV against
   214.4 mV from the transistor step, so the largest difference is 16.0% of
   the main cursor, over the 10% of the row ``peak_pulse_fit``
   (``python3 benches/model.py --corner tt``, schematic). AC linearises the
   CTLE at the idle point, while the step swings the far end by 0.6 V and the
   CTLE compresses at the slicer input's 200 mV. Scaled by the ratio of the
   main cursors (0.871) the AC pulse lies within 5.3% of the transistor pulse,
   so the AC gets the shape and misses the gain. The added difference is the
   same in millivolts for every code and channel, so through 8 dB, where the
   signal is larger, the model still leaves out part of the compression and
   its eye is optimistic. The lane bench through 8 dB at tt (``python3
   benches/loss_scan.py --corner tt --point 8:adapted``, schematic) saw an eye
   of 557.2 mV at the adapted code 1 on transistors against 701.9 mV on the
   model, 26% apart, where the rows hold the model to 20% at 14 dB only. The
   row stays at 10% and is listed in ``signoff/pending``.

Model bench over the plan's 400 CPU s, fourth attempt
   The peaking codes add AC runs of the front end, two checks of
   10\ :sup:`6` bits through 8 and 20 dB, and the model's eye at all eight
   codes through each of the three channels. As first built, with every code
   run through each channel (about 15 CPU s a channel), the eyes at ``-O0``
   (2 s each, most of it reading the parameter file, which the codes' pulses
   make four times longer) and the jitter tolerance searched as before, the
   bench took 636 CPU s at tt with the machine at a load of about 5. Three
   changes bring it down without touching a row. The 8 and 20 dB channels run
   the reset code alone and take every other code's response through the
   ratio of the channels at the reset code; this holds because the pads'
   voltage moves by at most 0.28% between codes up to 20 GHz, which the bench
   checks against 1%. The eyes run on ``eye_tb`` built at ``-O1`` (0.7 s an
   eye, 19 s to build against 14 s). The jitter tolerance runs each row's
   limit alone (21 CPU s against 73 s), and ``make jtol`` still sweeps the
   whole curve. The bench then took 345 CPU s at tt at a load of 1.4 to 2.7,
   of which the characterisation took 280 s, with the Verilator build of
   ``tb_lane`` kept from the run before. With a fresh build, on the tree with
   the adaptation's tie rule, it took 402 CPU s at tt at a load of 1.7 to 3.4
   (characterisation 261 s, builds and training 117 s, jitter tolerance 22 s).

Logic bench on the parameter sets with every code's pulse
   With ``tests/cases/model_typical.txt`` and its 8 and 20 dB sets generated
   from the model bench at tt, where every code now has its own pulse, the
   logic bench (``python3 benches/logic.py``) failed 3 of 66 cases on the
   adaptation before its tie rule: at +700 ppm through 14 dB the logic adapted
   to code 2 and lost its lock once (``cdr_700ppm``), and through 8 dB from
   code 7 it settled two codes from the model's largest eye
   (``adapt_8db_from7``). With the tie rule both pass. Through 20 dB from
   code 0 the model's eye is closed (−126 mV at code 0), so the logic never
   locks and faults with code 10 (``adapt_20db_from0``), and the adaptation,
   which started only after lock, never ran. Starting it as soon as the CDR
   runs did not help: the CDR's phase acquisition biased the first windows,
   and every case settled on code 2 or 6 whatever its channel. The adaptation
   now starts at lock, or once the CDR has run 4,095 words (8.2 µs) without
   one. The case then locks at 22.70 µs and adapts to code 4 at 25.12 µs, and
   the logic bench passes its 66 cases (``python3 benches/logic.py``, model).
   The model bench's own runs start at the reset code and adapted to within
   one code of the largest eye at 8, 14 and 20 dB.

Logic
-----

Trim codes two steps off at the lane's own noise
   With the parameter sets generated from the model bench, which carry each
   corner's own noise (front end 2.19 to 2.33 mV, slicers 1.56 to 2.08 mV), 7 of
   the logic bench's 59 cases ended with one or two slicers two trim steps from
   the ideal code (``lock_fast``, the three ``trim_range_edge`` cases and two
   restarts). The counter kept the midpoint of its last two turning points,
   and at 3 mV of noise against steps of 0.7 to 2 mV each turning point lands a
   step or two from the threshold. The counter now takes the mean of 32 codes
   after its fourth turn, which averages the dither's random walk about the
   threshold instead of reading two of its extremes. The 32 steps cost 1 µs over the eight
   slicers, so the counter now steps every word until its first turn, which
   took the trim with every slicer near an end of its range from 5.33 to
   4.45 µs. All 59 cases pass (``python3 benches/logic.py``, model).

First DAC window read the band search's count
   The DAC loop started its first update on the same clock on which the window
   result was latched, so it used the last count of the band search (a 0.22 µs
   window against a 0.9 µs target). The code jumped to 1023 and the typical run
   ended in fault 4. The loop now waits until the window is over and its count
   is stored. Found with ``tb/tb_lane.sv`` on the model's typical set.

PRBS7 checker synchronised on an idle input
   All zeros obey the PRBS7 recursion. After trim, some slicers sat just below
   their threshold while the far end idled, the checker saw four clean words of
   zeros, and the lane reported lock at 11.9 µs, before the far end started. A
   hunting word must now also hold a one, and any 32 bits of PRBS7 do.

Band search over its 4 µs budget
   Climbing with two windows a band (code 0, then code 1023) took 4.24 µs when
   the target sat at the top of band 6 (logic bench case ``band_edge_plus400``).
   The climb now takes one window a band at code 0 until a band starts above the
   target, and the descent measures code 1023 only in the bands that can reach
   it. The same case ends its search at 3.15 µs and the typical set at 2.82 µs.

CDR slips beyond its proportional range
   With the far end 1500 ppm off the CDR slips cycles, and the loop delay
   (about 3.5 ns in the logic, the model's demultiplexer and its 5 ns DAC
   settling) makes the average vote of a slip point the wrong way, so the
   integral walks down and the sequencer reports fault 10. A proportional step
   of 15 codes locked this case in a trial run on the model, but widened the
   phase dither in lock from about ±0.22 to ±0.28 UI, so it was not kept. The default
   step is 10 codes, 950 ppm at the typical DAC step, against the 700 ppm that
   the lock budget needs.

CDR locked and slipped in turn beyond its range
   With the far end at +1500 ppm and the integral bounded, the loop still
   gained lock for a few microseconds at a time, carried by the proportional
   step while the ring monitor lagged, and each lock restarted the CDR's 32 µs
   time-out, so the lane never reported fault 10 (logic bench case
   ``step_plus1500``, state 9 at 60 µs). Two changes fixed it. While the monitor
   reads the ring fast, the proportional step no longer moves the DAC up
   either, and a lock lost less than seven monitor windows (14.3 µs) after it
   was gained no longer restarts the time-out. All four ±1500 ppm cases now end
   in fault 10 at 43.5 to 44.3 µs.

Integral overshot its bound by the monitor's lag
   The first bound blocked the integral only while the monitor, a 4.1 µs
   window, read the ring more than 732 ppm away. The integral can move 15 codes
   a microsecond, so at +1500 ppm it reached code 254, 14 codes (1330 ppm)
   above the frequency loop's 240, before the flag came. The integral now also
   stays within seven codes of an anchor that moves one code a monitor window.

Integral walked the wrong way while slipping
   The anchor first followed the integral whenever the monitor read the ring
   inside its bound. After a −1500 ppm step the slipping loop voted mostly
   down, so the proportional step pulled the measured frequency down while the
   integral climbed to code 251 (+1043 ppm, case ``step_minus1500``). The
   anchor now follows the integral only while locked, when the votes balance.

Integral ran away after a fault
   On fault 10 the sequencer stopped its ring monitor but left the CDR
   running, so the integral had no bound and reached code 203 (−3508 ppm) by the
   end of ``step_plus1500``. The monitor now runs whenever the CDR is commanded,
   fault state included.

Frequency fault that a lost lock always pre-empted
   Fault 12 first applied only in lock. A ring pulled off frequency slips
   within nanoseconds, so the checker lost sync and the sequencer left the
   locked state long before a monitor window closed, and the fault could never
   be reported. It now applies in the CDR state too. The ±1500 ppm cases stay
   below its limit of 17 counts there and still end in fault 10, and a ring
   pulled 8000 ppm off after lock gives fault 12 1.9 µs after the pull ends
   (case ``ring_wander_after_lock``).

rx_logic over its cell budget
   With the repairs of the design review's P3 to P5, P8 and V3 to V5 added,
   ``rx_logic`` synthesised to 10,558 cells against the 7000 it must end at
   (the flow's own synthesis in a scratch work folder, not the flow bench). The
   cuts in the sequencer, trim control, CDR and crossings brought it to 6394
   cells and 872 flops:
   two low counts in place of the band table, divider operands taken from held
   state, counts of 14 bits, ring counts from the count's increment each
   reference cycle, no timing registers (the testbench times the steps from the
   sequencer's state), a status snapshot of 32 bits with the trim codes and
   masks read across once they are steady, a command crossing without its
   copy, far-end activity on eight bits a word, the integral window as one
   anchor, one watchdog for handshakes and snapshots, no ``FLL_ERROR``
   register, and above all the trim through one offset counter, one slicer at
   a time (7799 to 6373 cells). That costs time: the trim takes 2.06 µs at the
   typical set and 5.33 µs with every slicer 3 steps inside an end of its range,
   which then ends at 15.06 µs, against 16 µs. The deserialiser, checker, offset
   counter and divider are cut separately.

CDR vote on half the transitions
   The two 32-bit popcounts of the Alexander detector were the largest block of
   the CDR and the largest share of the logic's estimated power. Voting on the
   16 transitions that end at the word's odd bits took the CDR from 926 to 711
   gates (yosys generic count). Every logic bench case still passes, and the
   phase of data slicer 0 at ±400 ppm spans −0.24 to +0.27 UI over
   2 · 10\ :sup:`5` bits against −0.24 to +0.24 UI before (cases
   ``band_edge_plus400``, ``band_edge_minus400``, ``dac_carry_plus400``,
   ``dac_carry_minus400``, model).

Icarus and variable indexes into arrays of nets
   Icarus 13 refuses a variable index into a packed array that is driven by
   continuous assignments (``decisions[checked][0]``). The trim control now
   gathers the decisions it checks into plain vectors first, which every tool
   reads.

CTLE adaptation over the cell limit
   The first ``ctle_adapt`` summed late less early on all 16 of the CDR's pairs
   each word, with two 16-bit popcounts and a 12-bit sum. The flow's synthesis
   (quick run to ``1_2_yosys.v``) then gave rx_logic 7249 cells, over its 7000.
   ASAP7's flow offers no XOR cell, so each adder bit costs several gates. The
   adaptation now votes on four pairs a word (pairs 1, 5, 9 and 13) into an
   11-bit sum, about 130 votes a window instead of 500, which gave 6746 cells,
   and 6829 once a window whose votes cancel counted as a turn.
   The code still settles within one code of the largest eye from both ends at
   8, 14 and 20 dB (``adapt_*`` cases of ``python3 benches/logic.py``, model,
   on provisional parameter sets derived from ``tests/cases/model_typical.txt``
   with a first-order CTLE zero for each code and a skin-effect channel length).

Adapted code one below the largest eye through 20 dB
   Through 20 dB at ss the logic adapted to code 3, and the transistor lane
   there read an eye of 178.7 mV and 0.741 UI, against 211.8 mV and 0.819 UI
   with the reset code 4 held (``python3 benches/loss_scan.py --corner ss``,
   schematic, points 20:adapted and 20:fixed). The model agrees on the order
   (155.1 against 179.1 mV), and the logic bench's 20 dB cases end on code 4
   where the model's eye is largest at code 5. The loop balances late against
   early crossings after runs of two bits, which levels the first post-cursor's
   pull on the crossing, while the eye's height still gains from more peaking
   on the longer channels. The model bench's rows at every corner then missed
   by two codes through 20 dB at ss and through 8 dB at ff (clean-clone CI run
   of commit b96a11f, model), and the next note records the attempt on them.

Adaptation criterion at every corner
   The model bench's run at every corner found the adapted code two from the
   model's largest eye through 20 dB at ss (code 3, largest eye at 5) and
   through 8 dB at ff (code 3, largest at 1). The logic bench now runs the
   adaptation on the slow and fast sets too, from the reset code, and gave the
   same codes. We tried six criteria on the nine sets (three corners at 8, 14
   and 20 dB), each from the reset code with ``tb_lane`` seeds 1 to 3 or from
   the bench's own starts. The table gives the adapted codes, with the code of
   the largest eye in the header, and the sets missed by two or more.

   .. list-table::
      :header-rows: 1

      * - votes counted
        - tt 8/14/20 (1/3/5)
        - ss 8/14/20 (0/3/5)
        - ff 8/14/20 (1/4/6)
        - misses
      * - after a run of two (before)
        - 1-2 / 3 / 4
        - 1 / 3 / 3
        - 3 / 4 / 6
        - ss 20, ff 8
      * - after a run of three
        - 2 / 3-4 / 4-5
        - 1 / 3 / 3
        - 4 / 5 / 6
        - ss 20, ff 8
      * - alternating −1, *x x y* +1, run of four +2
        - 2 / 3-4 / 4
        - 0-1 / 3-4 / 5-6
        - 3-4 / 3-5 / 5-6
        - ff 8
      * - after a run of two and before one
        - 1 / 3 / 3
        - 0-1 / 3 / 4-5
        - 3 / 4 / 5
        - tt 20, ff 8
      * - weights on *d*\ [*n*\ −3] to *d*\ [*n*\ +1] fitted to pulses
        - 1-2 / 3 / 3
        - 1 / 2-3 / 3
        - 3 / 3-4 / 5
        - tt 20, ss 20, ff 8
      * - after a run of three +2, after a single bit −1
        - 1-2 / 3 / 4
        - 1 / 3 / 3-4
        - 2-3 / 4 / 6
        - ss 20, ff 8
      * - after a run +1, after a single bit −1 (kept)
        - 1 / 3 / 4
        - 0-1 / 2-3 / 3
        - 2 / 4 / 5
        - ss 20

   Only the last one helped. The CDR centres its edge over two edge slicers,
   while the adaptation reads one of them, so that slicer's skew added a
   constant to the old count. Counting votes after a single bit with the
   opposite sign cancels it, and through 8 dB at ff the code moved from 3 to 2.
   Through 20 dB at ss it stays at 3, where the eye is 155 mV against 184 mV at
   code 5. A sign-only estimate from the sets' pulses (edge at the CDR's
   balance point, the dither's 0.18 UI spread and 3 mV of noise) explains why.
   Every criterion built from the edge votes and the bits around them nulls
   the pulse near 1.5 UI in some form, and the code that does so lies at most
   about 0.9 code further up at ss 20 dB than at ff 8 dB, while the largest
   eyes lie four codes apart. The long channel wants over-equalisation at the
   edge, and the short one wants less peaking because the peaking costs main
   cursor. A fixed offset in the count moves both ends the same way, so it
   cannot help either. With the kept criterion rx_logic synthesises to 6861
   cells (quick synthesis to ``1_2_yosys.v``), and the logic bench
   (``python3 benches/logic.py``, model, commit a2cd5db) failed 2 of 72 cases,
   ``adapt_slow_20db_from4`` on the code and ``cdr_700ppm`` on a slip. Both
   stay in the bench as listed misses, printed and counted apart from its
   failures, and the model bench's row at ss 20 dB stays in
   ``signoff/pending``. This is the first recorded attempt.

Adaptation at +700 ppm
   At +700 ppm through 14 dB the CDR slips a cycle while the adaptation steps
   the code, and the checker, aligned once at lock, then counts errors to the
   end. Over ``tb_lane`` seeds 1 to 12 on ``tests/cases/model_typical.txt`` it
   slipped in 7 runs with the criterion on runs alone (code 2) and in 9 with
   the kept one (code 3). With code 2 or 3 held from the start it never
   slipped in seeds 1 and 2. The bench's seed 1 slips with the kept criterion,
   so ``cdr_700ppm`` fails. We suspect the CDR's response to a code step at a
   large frequency offset, which has not been looked into yet.

Start code written into a register block still in reset
   ``tb_lane`` wrote ``CTLE`` on the first clock edge after releasing ``rst_n``,
   while the reset synchroniser still held the register block, so the write
   was lost and every run started from code 4 whatever ``+peak_start`` said.
   The testbench now waits four ``clk_ref`` cycles before the write.

Logic through the OpenROAD flow
-------------------------------

Ripple count in the ``clk2g`` domain
   Synthesised flat, ABC worked to the slowest paths (the ``clk_ref`` and word
   domains) and left the deserialiser's 16-bit ``clk2g`` count a ripple chain,
   170 ps short of its 416.7 ps cycle once the clock tree was in. The
   deserialiser is now kept as its own module (``SYNTH_KEEP_MODULES``), so ABC
   maps it for its own critical path, and the platform's half-adder map, which
   builds the same ripple, is left out.

Generated clock on the divider's register
   A generated clock for the word clock on the output of the deserialiser's
   phase register crashed the clock tree builder. It now sits on the inverter
   behind that register, which the pre-tree hook sizes to x4 (synthesis left it
   at x1 driving the root of the word clock's tree) and marks don't-touch, so
   that the repair of clock inverters does not clone it away.

Forwarded word clock before the tree
   A second generated clock on the ``clk_word`` port shares its net with the
   word clock before the tree, and the builder stopped (CTS-0114). The port's
   own clock is created only once the tree is built and one corner is loaded;
   before that the word port is timed against the word clock, which has the
   same edge.

Hold repair on a mixed-corner latency
   With the slow and fast corners loaded in one session, the word port saw hold
   misses of up to 150 ps that the one-corner sessions do not show, and the flow
   put some 490 hold buffers onto it. The forwarded clock is therefore judged
   with one corner loaded, as the sign-off timing does.

Enable path of the one async-reset flop
   The kit's only flop with an asynchronous reset comes in one size. With
   regular-VT cells alone its enable path in the ``clk2g`` domain missed by
   0.3 ps at the slow corner; low-VT cells are now offered to synthesis and
   repair as well.

Power analysis without the word clock
   The typical power of 5.50 mW left out every register on the word clock. That
   clock comes out of the deserialiser's phase register, whose loop the activity
   propagation never sees toggle, so 668 of the 1,570 register clock pins had no
   activity and the CDR, trim and PRBS checker drew almost nothing. The same
   analysis also gave ``d2g`` and ``e2g`` an unbounded toggle rate, because
   ``set_power_activity -activity`` divides by the least clock period, which is
   still zero for the generated clocks when the script sets it. The script now
   gives the decisions 0.5 toggles per ``clk2g`` cycle and the word clock's root
   its own rate as densities, and prints how many register clock pins have no
   activity, which the flow bench requires to be none. The routed design of
   commit d8940e6, at 5.50 mW before, reads 10.87 mW now, with about 4.0 mW in
   the CDR's votes and 2.0 mW in the PRBS checker (instance powers summed by
   the registers each gate feeds).

Activity dump without most of the nets
   Verilator leaves a signal whose name begins with an underscore out of its
   trace unless it is built with ``--trace-underscore``, and the netlist names
   most of its nets that way, so the first dump of the routed logic of commit
   bbe3ee4 held 1,760 of its 7,061 nets. The same build at ``-O1`` took about
   eight CPU minutes to compile. The activity's build is now unoptimised, which
   takes about 2.5 CPU minutes to compile and about a minute to simulate the
   lane to lock and through its window.

Netlist simulation that never reset
   The first simulation of the routed logic with the CTLE adaptation faulted
   at 12.99 µs with code 13, before the far end sent, where the same
   testbench on the RTL trains. The cell models that Yosys writes from the
   Liberty take an asynchronous reset on its edge and keep the flop's inverted
   state, which starts at zero, so every flop started at one and ``rst_n``,
   held low from time zero, never reset any of them. The adaptation's fault
   flag thus stood from the start. A reset that fell a nanosecond after time
   zero still left the word domain alone, because its reset is gated by the
   sequencer's ``flush`` flop, which stood at one until the reference domain
   was reset. The testbench now pulses ``rst_n`` once before the reset proper,
   and the netlist then locks at 21.06 µs and ends its adaptation at 23.40 µs,
   as the RTL does at 21.05 and 23.39 µs.

Logic over its 3.5 mW at typical
   With the word clock in the analysis the logic read 10.87 mW against the
   plan's 3.5 mW. First attempt: the deserialiser's capture and shift registers
   lost their reset, the PRBS checker hunts on an OR of its mismatches and the
   offset counters' limit flags come from the top bit of their counts, which
   gave 10.58 mW and 10,318 cells (flow bench on commit 6243107). Second
   attempt: one offset counter serves the eight slicers in turn, the CDR votes on
   16 of a word's 32 transitions, the sequencer keeps two low counts in place of
   its per-band table with counts at 14 bits, and the command crossing and the
   timing registers went, which gave 6.42 mW and 6,355 cells with 872 flops
   (flow bench on commit bbe3ee4). Of the 6.42 mW, 4.37 mW is combinational,
   1.19 mW sequential and 0.86 mW the clock tree. The analysis gives every
   decision 0.5 toggles a ``clk2g`` cycle and carries that density through the
   XOR trees of the CDR's vote and the PRBS checker, whose mismatch bits in fact
   sit at zero while the lane is locked. The row stays open.

   Third attempt: the analysis now takes its switching activity from a
   simulation of the routed netlist in a locked lane. ``flow/activity.py``
   builds models of the kit's cells from the typical Liberty with Yosys, and
   Verilator runs ``6_final.v`` against the lane model at the typical set with
   the corner noise, as in the logic bench's case ``lock_typical_noise``. Once
   ``locked`` has risen (21.06 µs) and the CTLE adaptation has ended (23.40
   µs), it waits a microsecond and dumps every net of the logic for 2 µs, and
   the typical session gives each net's driver the density and duty it saw
   there. All 7,577 nets with a driver are annotated, and the decisions toggle
   at 0.48 to 0.54 a ``clk2g`` cycle, as the PRBS7 decisions of a locked lane
   do. The flow bench fails if fewer than 99% of
   the nets are annotated or if a decision's rate strays more than 10% from
   0.5 a cycle. The routed logic of commit ab7a7a6, with the CTLE adaptation
   (6,829 cells, 939 flops), then draws 2.40 mW at typical (flow bench,
   extracted layout, analysed on commit eb8ded4 with the same implementation
   key), of which 1.13 mW is in the flops, 0.98 mW in the clock tree and 0.29
   mW in combinational logic. The vectorless analysis of the same design,
   still printed beside it (``power_vectorless_mw``), reads 6.88 mW. Most of
   what the simulation leaves is clocking: 0.98 mW in the clock tree and 0.58
   mW in the deserialiser's flops on ``clk2g``, against 0.08 mW for the CDR's
   vote and 0.06 mW for the PRBS checker (instance powers summed by the
   registers each gate feeds). The simulation has no delays, so it leaves out
   glitches in the vote's adder trees, and it covers the locked lane after its
   adaptation, where the logic spends its time. The row is met with this
   figure.

   On the way we fed the checker's hunt and the CDR's far-end checks zeros
   once the checker is synced and the integral runs (commit cfbb2cb). With the
   simulated activity the checker and the CDR's combinational logic still drew
   about 0.07 mW each, so the change could save a few microwatts at most,
   while it cost 28 cells and raised the vectorless figure to 6.49 mW (6.21 mW
   without it in the clean-clone CI run of commit 62e174e). It was taken out
   again.

Global placement aborted in the timing search
   With the adaptation's start on an unlocked CDR in the logic, the flow of
   the clean-clone CI run of commit b96a11f aborted in timing-driven global
   placement (``3_3_place_gp``, signal 6 in
   ``sta::RequiredCmp::requiredsSave`` under the resizer's slack estimate). The
   same step aborted again on two threads, and ran through with
   ``GPL_TIMING_DRIVEN = 0`` (``make`` of the flow to ``3_3_place_gp.odb`` in
   separate work folders, commit b96a11f). The logic of commit ab7a7a6,
   without that start, had placed with timing. Placement now runs without the
   timing mode, and the repair after placement and after the clock tree is as
   before. The flow bench on commit b96a11f with that setting (``python3
   benches/flow.py``, extracted layout, 3889 CPU s) met every timing row: setup
   +25.3 ps and hold +44.3 ps at the slow corner, setup +194.8 ps and hold
   +18.4 ps at the fast corner, against +31.9, +40.1, +198.9 and +21.1 ps with
   timing-driven placement on commit ab7a7a6.

Detailed routing over an hour of CPU
   The routed logic (about 12,300 cells with fill and taps, 1,573 of them tie
   cells for the set pins of the async-reset flops) took 62 CPU minutes of
   detailed routing on two threads: 2,804 violations after the first pass, 0
   after the fourth. A core at 40% utilisation and 0.55 placement density in
   place of 50% and 0.65 left 2,522 violations after the first pass and took
   about the same time a pass. The flow now runs on four threads, and keeps the
   routed design with a key of every file its implementation reads, so that a
   fault planted in the sign-off timing takes it up again instead of routing
   anew.
