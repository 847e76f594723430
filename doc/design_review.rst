Design review
=============

The lane plan was reviewed twice against the specification by hand calculation,
before any circuit was simulated. The first review gave fifteen findings (R1 to
R15), the second two more (S1 and S2). Each row names the failing case, the fix
taken into the design and the test or run that covers it. Where that test is not
built yet, the row says so and the item stands in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - R1
     - One 2 GHz clock edge cannot sample eight slicer outputs that change over
       219 ps of each 250 ps cycle, and separate dividers wake in different states.
     - One ``div2`` reset by ``rst_n``. Each ``demux_cell`` captures on the opposite
       ring phase, splits with a select resampled along the ring phases and retimes
       to ``clk2g``.
     - ``benches/demux.py``: slicers, divider and demux on transistors, 5 mV and
       full-swing inputs, both divider start states, every ``d2g`` and ``e2g`` bit
       checked, worst setup and hold printed. ``make test`` runs it at typical.
     - built; 0 misses at tt, ss and ff at 0 and 100 °C, CI runs tt
   * - R2
     - Without a CDR the transistor run walks out of the eye over 191 UI.
     - The ring is measured at its codes in a pre-run of the same netlist and the
       transmitter's bit time is set to a quarter of that period, failing beyond
       400 ppm. The ring starts from the pre-run's transistor state.
     - ``lane`` prints ``tx_offset_ppm``, ``phase_first_ui`` and ``phase_last_ui``
       and retunes the DAC by one secant step when its pre-run is more than
       150 ppm off. The phase still walks about 0.1 UI because the DAC's fine
       reference settles slowly (see the design notes).
     - built; the model's locked phase and ``ring_error_ppm`` wait for the model
   * - R3
     - The planned range of 3.0 to 5.2 GHz at typical misses 4.4 GHz at slow and
       3.6 GHz at fast, and binary band capacitors space band 0 widest.
     - Design coverage 2.8 to 5.8 GHz at typical, DAC span sized on the widest band
       spacing at ``cap_scale`` 1.15, 10-bit DAC with thermometer top bits.
     - ``ring`` bench rows ``band_low``, ``band_high``, ``band_overlap`` at every
       corner and both temperatures. The DAC mismatch bench is not built.
     - rows met at tt and ss; ff does not converge and doubled wire loads miss
       4.4 GHz; DAC bench pending
   * - R4
     - Four inverting stages are a non-inverting loop for common mode, so the ring
       can sit still in a common-mode pattern.
     - A differential kick while ``rst_n`` is low.
     - ``benches/ring_start.py`` from an operating point, a supply ramp and the
       common-mode pattern at the slowest and fastest codes. ``make test`` runs it
       at typical.
     - built; 0 misses at tt, CI runs tt
   * - R5
     - A short at the CTLE output cannot null live data and hides the CTLE offset.
     - ``trim_short`` across the CTLE inputs, with the far end in electrical idle
       during trim. Mismatch on every lane transistor.
     - ``lane`` trims with the short closed and the transmitter idle, on one
       mismatch draw over every transistor. The model bench and the logic case
       with the far end sending during trim wait for the model and logic.
     - partly built
   * - R6
     - Status and registers on a ring-derived clock go silent with a dead ring.
     - Sequencer, time-outs and registers on ``clk_ref``.
     - Logic bench cases with the ring stopped and capped at 3.3 GHz, and the
       Icarus reset test with ``clk2g`` still.
     - logic not built
   * - R7
     - A binary DAC search on the word clock and a CDR starting 1500 ppm off miss
       50 µs.
     - Count ``clk2g``, run the DAC search as a frequency-locked loop, set Ki from
       the pull-in.
     - Model ``lock_us`` at every corner, logic case starting 1500 ppm off.
     - logic and model not built
   * - R8
     - Benches that repeat the characterisation overrun CI.
     - Characterise only what the model needs, print ``cpu_s`` per bench, aim
       faults at short benches.
     - ``lane`` prints ``cpu_s``. CI time is recorded in the datasheet.
     - partly built

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - R9
     - Trim before the band search runs the slicers at the wrong clock.
     - Band and DAC first, then trim.
     - ``lane`` searches band and DAC before trim. Logic bench check of the
       highest band visited is not built.
     - partly built
   * - R10
     - Stepping every word with three words of latency dithers ±3 steps, and a
       4-4 tie biases the result.
     - Step every four words, no step on a tie, midpoint of the dither, failure
       after 16 steps at an end.
     - ``lane``'s trim search follows the same rules on transistors. Logic bench
       cases with known offsets are not built.
     - partly built
   * - R11
     - The aux-pair gate common mode jumps at each coarse carry.
     - Print the smallest and largest step over all 127 codes.
     - ``trim`` bench, row ``trim_monotonic``, and the planted fault that reverses
       the fine tap bits, which must fail that row.
     - met at every corner; largest step over the 2 mV design target
   * - R12
     - Seeded random numbers inside ngspice depend on deck order.
     - Draw outside ngspice per named seed and device path, one table per seed.
     - ``rxbench/mismatch.py`` and its tests. Every run lists each device's
       ``delvtrand`` back and fails if one differs from the table.
     - built
   * - R13
     - A target on a band edge, or a DAC search that ends at a rail, goes unreported.
     - Keep the band whose DAC result is nearest mid-range, design overlap at least
       twice 400 ppm plus drift, report out of range.
     - ``lane``'s band search keeps the band nearest mid-range and fails when no
       band brackets 4 GHz. Logic cases not built.
     - partly built
   * - R14
     - The demux's clock-to-output is close to the logic's clock insertion delay at
       the fast corner.
     - Input delays in the SDC from the demux bench.
     - Flow hold slack at the fast corner.
     - flow not built
   * - R15
     - Coupling capacitors starting at a logic level put the zeros on the threshold,
       and the energy row leaves out the logic.
     - Start the coupling capacitors at their DC state, print the mean at the slicer
       input, add the flow's logic power in the datasheet.
     - ``lane`` starts the transmitter idle so the operating point charges the
       coupling capacitors to the mean of balanced data, and prints ``mean_mv``.
     - built; logic power waits for the flow

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - S1
     - No bench checks the transistor edge decisions. A one-cycle slip of the edge
       select swaps ``e2g[3:0]`` and ``e2g[7:4]``, every row still passes and the
       CDR can never lock.
     - Record ``e2g`` in the lane run and count every edge decision between two
       equal data bits that differs from them.
     - ``lane`` prints ``edge_errors`` and the project's own row
       ``edge_decisions`` holds it at zero. The demux bench checks every ``e2g``
       bit against its slicer.
     - built
   * - S2
     - ``d2g`` and ``e2g`` launched and captured on the same ``clk2g`` edge race the
       logic's clock tree at the fast corner, and an assumed input delay hides it.
     - The demux launches on the falling edge of ``clk2g`` and the logic captures on
       the rising edge. The SDC takes minimum and maximum input delays from the
       demux bench at each corner.
     - Demux bench prints the launch timing. The SDC and flow are not built.
     - partly built
