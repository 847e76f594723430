Design review
=============

The lane plan was reviewed twice against the specification by hand calculation,
before any circuit was simulated. The first review gave fifteen findings (R1 to
R15), the second two more (S1 and S2). The first transistor lane was then read
as netlists and benches (L1 to L8), and the plan for the logic, the model and
the repaired ring was worked by hand (T1 to T5). Doubled wire loads stand in
for a layout (W1 to W5), and the corners the locked ones do not reach were run
once outside CI (C1). The trained lane was then read as netlists, RTL, model
and benches, and its weak points run with separate decks (P1 to P13), and the
plan revised for them was worked again (V1 to V5). Each row names the failing
case, the fix taken into the design and the test or run that covers it. Where
that test is not built yet or misses, the row says so and the item stands in
``signoff/pending``.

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
     - built; 0 misses at tt, ss and ff at 0 and 100 °C; CI runs tt in ``make test`` and ss and ff in ``signoff run``
   * - R2
     - Without a CDR the transistor run walks out of the eye over 191 UI.
     - The ring is measured at its codes in a pre-run of the same netlist and the
       transmitter's bit time is set to a quarter of that period, failing beyond
       400 ppm. The ring starts from the pre-run's transistor state.
     - ``lane`` prints ``tx_offset_ppm``, ``ring_error_ppm`` (held within
       ±150 ppm by the project's row ``ring_model_error``), ``phase_first_ui`` and
       ``phase_last_ui``, and the ``prbs`` rows at every corner. The codes are the
       integral code of the model's lock at 0 ppm.
     - built
   * - R3
     - The planned range of 3.0 to 5.2 GHz at typical misses 4.4 GHz at slow and
       3.6 GHz at fast, and binary band capacitors space band 0 widest.
     - Design coverage 2.8 to 5.8 GHz at typical, DAC span sized on the widest band
       spacing at ``cap_scale`` 1.15, 10-bit DAC with thermometer top bits.
     - ``ring`` bench rows ``band_low``, ``band_high``, ``band_overlap`` at every
       corner and both temperatures, normal and doubled wire loads. The bench also
       prints the least overlap over 32 DAC mismatch draws from DC currents.
     - built
   * - R4
     - Four inverting stages are a non-inverting loop for common mode, so the ring
       can sit still in a common-mode pattern.
     - A differential kick while ``rst_n`` is low.
     - ``benches/ring_start.py`` from an operating point, a supply ramp and the
       common-mode pattern at the slowest and fastest codes. ``make test`` runs it
       at tt, ss and ff.
     - built; the supply-ramp case at the slowest code misses at tt and ss
       (``signoff/pending``)
   * - R5
     - A short at the CTLE output cannot null live data and hides the CTLE offset.
     - While ``trim_short`` is high, switches cut the first stage's gates off
       the pads and tie both to the termination's centre tap. Mismatch on every
       lane transistor.
     - Row ``trim_short_leak``; model rows ``busy_*`` (far end sending from
       reset); logic case ``tx_during_trim``.
     - met; 4.4e−5 of the far end's signal at most (ss); lock at 13.91 µs at
       most, 0 errors in 10\ :sup:`6` bits, 0.91 mV residual (clean-clone CI
       run of commit 5e88358)
   * - R6
     - Status and registers on a ring-derived clock go silent with a dead ring.
     - Sequencer, time-outs and registers on ``clk_ref``.
     - Logic bench cases ``ring_stopped`` and ``ring_3g3``, and the Icarus reset
       test with ``clk2g`` still.
     - passes: fault 1 at 0.31 µs, fault 2 at 2.78 µs, no unknown output
   * - R7
     - A binary DAC search on the word clock and a CDR starting 1500 ppm off miss
       50 µs.
     - Count ``clk2g``, run the DAC search as a frequency-locked loop, set Ki from
       the pull-in.
     - Model ``lock_us`` at every corner, logic cases ``cdr_700ppm`` and
       ``cdr_1500ppm``.
     - built; 1500 ppm ends in its fault at the time-out
   * - R8
     - Benches that repeat the characterisation overrun CI.
     - Characterise only what the model needs, print ``cpu_s`` per bench, aim
       faults at short benches.
     - Every bench prints ``cpu_s``, and the datasheet lists them with the CI
       time. The DAC slip is aimed at the model bench and the trim slip at the
       trim bench.
     - built; the model, lane, offset and ring benches are over their CPU
       budgets (``signoff/pending``)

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
     - Logic bench case ``band_climb`` checks the highest band and ring frequency
       visited.
     - built
   * - R10
     - Stepping every word with three words of latency dithers ±3 steps, and a
       4-4 tie biases the result.
     - Step every four words, no step on a tie, midpoint of the dither, failure
       after 16 steps at an end.
     - Logic bench cases ``trim_known``, ``trim_range_edge`` and
       ``trim_beyond_range``, the offset bench's 32 draws, and a unit test that
       drives ``rtl/offset_counter.sv`` and the offset bench's counter with the
       same votes.
     - built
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
     - Logic bench cases ``ring_3g9``, ``band_edge_plus400`` and
       ``band_edge_minus400``.
     - built
   * - R14
     - The demux's clock-to-output is close to the logic's clock insertion delay at
       the fast corner.
     - Input delays in the SDC from the demux bench: 22.9 to 38.2 ps after the
       falling edge of ``clk2g`` at the logic's port.
     - ``flow`` bench (``benches/flow.py``, ``flow/run.sh``): hold slack at the
       fast corner of the routed logic with its extracted parasitics and a 5%
       derate, row ``hold_fast``; the planted fault
       ``tests/faults/signoff_ocv_left_out.patch`` must fail ``flow_derate``.
     - met; hold slack +18.3 ps at the fast corner and +40.0 ps at the slow, extracted layout, in the clean-clone run on commit fcd9cae; the planted fault caught there
   * - R15
     - Coupling capacitors starting at a logic level put the zeros on the threshold,
       and the energy row leaves out the logic.
     - Start the coupling capacitors at their DC state, print the mean at the slicer
       input, add the flow's logic power in the datasheet.
     - ``lane`` starts the transmitter idle so the operating point charges the
       coupling capacitors to the mean of balanced data, and prints ``mean_mv``.
       The ``flow`` bench prints the routed logic's power at typical
       (``power_mw``), which the datasheet adds to the lane's energy per bit.
     - built; 2.46 mW at typical (0.154 pJ/bit) with the activity of a simulated
       locked lane, 7.44 mW vectorless, extracted layout, in the clean-clone CI
       run of commit ff2ecea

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
     - Demux bench prints the launch timing; ``flow/rx_logic.sdc`` takes its
       least and most as input delays after the falling edge, and the ``flow``
       bench's rows ``setup_slow``, ``hold_slow``, ``setup_fast`` and
       ``hold_fast`` judge the routed logic.
     - met; setup +37.5 ps and hold +40.0 ps at the slow corner, +201.7 and +18.3 ps at the fast, in the clean-clone run on commit fcd9cae

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - L1
     - The ring ran on about 30 µA, so wire load set its nodes and its kT/C
       jitter was far above what a bang-bang CDR tracks.
     - Every ring device 160 times its first size, a band unit of 8.8 fF, about
       1.4 mA of DAC current.
     - ``ring`` prints ``power_mw`` and the kT/C jitter estimate
       (``jitter_cycle_ps``, ``jitter_tracked_ps``), and the datasheet states the
       method. The model injects the largest estimate.
     - built
   * - L2
     - The ring's frequency followed the supply by several hundred ppm per mV.
     - Cascoded DAC cells and base, a stated sensitivity.
     - ``ring`` prints ``supply_ppm_mv`` at every point; see P2.
     - met through ``ring_regulator`` (P2)
   * - L3
     - A DAC cell switched off discharged its nodes and spiked at turn-on, a
       phase jump of an estimated 0.27 UI.
     - Every cell steers its current to a dump, so it draws the same current on
       or off.
     - ``benches/dac_step.py`` steps the code at the LSB, bits 1, 2 and 5 and every
       thermometer carry in both directions and prints the signed jump and the
       settling time. The model takes its jumps from the same measurement at its
       corner.
     - built; the largest jump is above the 0.02 UI design target
       (``signoff/pending``)
   * - L4
     - One- and two-fin stacks in the fine reference gave the DAC span 20 to 40%
       sigma, against a least band overlap of 15% of the span.
     - A wide, cascoded fine diode at the cells' density and degenerated cells of
       32 fins an LSB.
     - ``ring`` prints ``overlap32_mhz``, the least overlap over 32 named draws
       from DC currents of ``ring_dac``.
     - built
   * - L5
     - The lane placed the transmitter from the transistor eye, a CDR that knows
       the answer.
     - The transmitter is placed from the model's locked phase, its main-cursor
       latency and the clock delay to the sampling instant.
     - ``lane`` on the model's handover, rows ``prbs_typical`` and
       ``prbs_corners``.
     - built
   * - L6
     - The documents said every figure carries mismatch, and ``rl`` biased the CTLE
       from an ideal source with 10 fF for the second stage.
     - The README and datasheet say which benches carry a draw. ``rl`` takes its
       bias from ``rx_bias`` and its load from ``ctle_stage2`` and the slicers.
     - ``rl`` bench, rows ``return_loss`` and ``return_loss_wire2``.
     - built
   * - L7
     - Start-up was checked at typical only.
     - ``ring_start`` runs at tt, ss and ff.
     - ``make test`` runs ``benches/ring_start.py`` at the three corners.
     - built; the supply-ramp cases miss at ss and ff (``signoff/pending``)
   * - L8
     - The first CTLE tail had 14 mV over saturation at ss 100 °C.
     - A wider input pair and wider tails, load and degeneration retuned.
     - ``benches/ctle_ac.py`` prints each tail's margin at every corner (60 mV
       at least, at ss 100 °C).
     - built

Review of the training plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - T1
     - A 50 ppm frequency loop pushes trim past the far end's start at 20 µs.
     - The loop stops within one DAC step, trim ends by 16 µs, and the CDR pulls
       in from 700 ppm.
     - The model asserts that trim ends before the far end's first bit. Logic
       bench case ``cdr_700ppm``.
     - built
   * - T2
     - A ring table through a few codes misses the 400 ppm hand-over and hides a
       DAC slip.
     - The table comes from DC currents of every DAC cell with the lane's draw and
       from the lane's own clock deck near the lock code. The model asserts that
       frequency rises with every code.
     - ``lane`` prints ``ring_error_ppm``, held by ``ring_model_error``. The
       planted DAC slip (``tests/faults/dac_thermometer_slip.patch``) must fail
       ``lock_time``.
     - built
   * - T3
     - A phase jump at a thermometer carry, repeated while the CDR dithers across
       it, acts as a drift of several hundred ppm.
     - Jumps measured in both directions and carried into the model.
     - Logic bench cases ``dac_carry_plus400`` and ``dac_carry_minus400``.
     - built
   * - T4
     - Live data during trim leaves every counter near mid-code and passes as
       trimmed.
     - After the dither each counter is held a few steps either side of its
       midpoint, and mixed decisions within a word report a fault.
     - Logic bench case ``tx_during_trim``, which checks a clean lock with
       the far end sending from reset and every code within one step of ideal.
     - built
   * - T5
     - The CPU budgets overrun with the new benches.
     - DC runs and ramps for characterisation, shorter block benches, logic bench
       parameter sets in ``tests/cases``.
     - Every bench prints ``cpu_s``; the datasheet lists them with the CI time.
     - lane and model over budget at every corner, offset and trim at ff, the
       DAC step bench and some ring points slightly over (``signoff/pending``)

Wire loads
----------

Nothing analog is drawn, so doubled wire loads stand in for a layout. Each item
below names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - W1
     - Before the ring's repair the ring reached only 3.91 GHz at ss 0 °C and
       4.23 GHz at tt 0 °C with doubled wires, and the ``_wire2`` rows were
       pending.
     - Ring repair (device capacitance sets the nodes); the lane bench scales
       the band the logic locks in to loaded runs next to the lock code.
     - Rows ``prbs_wire2``, ``eye_height_wire2``, ``eye_width_wire2``,
       ``energy_wire2``, ``return_loss_wire2``, ``band_low_wire2``,
       ``band_high_wire2`` and ``band_overlap_wire2`` in ``signoff run``.
     - met in the clean-clone run on commit 57cec3c at every point (0 errors in 127 bits at tt, ss and ff with doubled wires)
   * - W2
     - No document said how each margin moves when the wires double, or which
       wires move it.
     - Wire groups scaled by subcircuit parameters whose defaults follow
       ``wire_scale``, so the leaves stay as they are; a sweep of four cases.
     - ``make margins`` (``benches/margins.py``), its table in the datasheet
       under "Wire loads doubled"; ``tests/test_kit_wires.py`` for the group
       parameters.
     - built; one recorded sweep, 68 runs, 0 failed; only the trim step's design target misses
   * - W3
     - A model characterised at normal wires would drift from a lane with
       doubled wires.
     - The lane bench characterises and trains at its own wire scale.
     - Row ``model_agreement_wire2`` (``lane.agree_pct`` at doubled wires).
     - met, 0.70 to 3.52% at doubled wires in the clean-clone run on commit 57cec3c
   * - W4
     - A planted fault might pass once the wires double.
     - The trim fault is aimed at a row at doubled wires. The DAC slip shows
       in the DAC's DC currents, where no wire load enters, so both of its
       faults are aimed at rows at the normal wire loads.
     - Fault ``trim_fine_bit_order`` (row ``trim_monotonic_wire2``). The DAC
       slip is caught by the ring bench's DC currents (row
       ``ring_dac_monotonic_tt``) and by the model bench's ring table (row
       ``model_falling_codes``, ``dac_thermometer_slip_model``), and the logic
       fault runs on the model's parameter sets in ``tests/cases``.
     - the trim fault caught in the clean-clone run on commit 57cec3c; the DAC
       slip gave ``falling_codes`` = 8 in 122 CPU s at tt in a patched copy
       (``python3 benches/model.py --corner tt``), not yet run under
       ``signoff``
   * - W5
     - The CDR's phase margin had no figure.
     - The model bench prints ``phase_margin_ui`` from its ±400 ppm checks
       (``rxbench/cdrmargin.py``, tests in ``tests/test_cdrmargin.py``).
     - ``model`` in ``signoff run``; the lane in ``make margins``.
     - built; 0.214 to 0.250 UI at tt, ss and ff

Crossed corners
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - C1
     - The three locked corners pair slow transistors with hot, low supply and
       slow passives, and fast with cold, high supply and fast passives. A block
       could fail at a crossing the ranges allow (slow and cold, fast and hot at
       low supply, passives against transistors) and no row would see it.
     - Each block's shortest bench runs once at four crossings against the same
       rows; a miss is mended or listed.
     - ``make crossings`` (``rl``, ``ctle``, ``trim``, ``ring``); the whole lane
       at the two passive crossings by ``signoff sim`` (datasheet, "Crossed
       corners").
     - run on the circuits of commit fcd9cae; the trim's step at one carry
       reverses at ss 0 °C (−1.2 mV), listed in ``signoff/pending``

Review of the trained lane and of the revised plan
--------------------------------------------------

The rows below are those of this review that the clock, the junctions, the
repaired logic and the model bench answer. The logic's rows name cases of the
logic bench (``python3 benches/logic.py``), which runs the logic on the model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - P1
     - No transistor carried junction geometry, since BSIM-CMG defaults it to
       zero and the kit's card has none, so every drain carried only its gate
       overlap. With the junctions the ring at ss 0 °C, band 7, code 1023 fell
       from 4.586 to 2.508 GHz, and each ring output carried 1280 fins of a
       kick device that stages 1 to 3 never used.
     - Every transistor takes ``asej``, ``adej``, ``psej`` and ``pdej`` from its
       fin count (9.18e-16 m² and 68 nm a fin). The kick moved into its own cell
       on stage 0 (``ring_kick``), and ring and DAC were re-centred on the
       regulated rail with slvt pull-downs and MOS band capacitors.
     - The netlist check of ``make build`` (``benches/check_netlists.py``,
       tests in ``tests/test_check_netlists.py``) fails any transistor off the
       rule. Every locked row in ``signoff run``.
     - met; every locked row at every corner and both wire loads in one
       clean-clone CI run of commit c5a9880 (datasheet)
   * - P2
     - The ring rejected its supplies by about 11 dB: +232 ppm/mV from
       ``vddc`` and +197 from ``vdda`` at ss 0 °C, so a 10 mV step moved it six
       times the CDR's pull-in. The ``ring`` bench stepped ``vddc`` alone on an
       ideal bias.
     - ``ring_regulator`` supplies ring, DAC and phase buffers from ``vddc`` on
       a threshold-step reference, and ``rx_bias`` holds the DAC branch's
       cascode against ``vdda``.
     - ``regulator`` bench, row ``regulator_rejection`` (30 dB from DC to
       20 MHz at every corner); ``ring`` bench steps every supply by ±5 mV
       through ``rx_bias`` and the regulator, row ``ring_supply_sensitivity``
       (±10 ppm/mV at every corner and temperature).
     - met; 44.1 dB least rejection (ss 100 °C), +1.3 to +7.6 ppm/mV
       (``regulator`` and ``ring`` benches in the clean-clone CI run of commit
       c5a9880, schematic)
   * - P3
     - The trim check counted a word as bad unless all eight decisions agreed,
       with a hold-off of 4 steps, so a trimmed slicer at the front end's own
       noise failed it (fault 9 at 2.0 mV, every slicer at 3.3 mV).
     - The check holds each slicer 7 steps to either side of its midpoint and
       counts its decisions on the wrong side, at most 32 of 128 a side, sized from
       3.12 mV of noise and a 0.71 mV step (block interfaces, Offset counters).
     - Cases ``lock_typical_noise``, ``lock_slow_noise``, ``lock_fast_noise``
       (2.9 mV), ``lock_stress_noise`` (3.3 mV) and ``tx_during_trim`` (far end
       sending from reset, a clean lock with codes within one step of ideal).
     - built; all pass with codes within one step of ideal on the generated
       parameter sets, which carry each corner's own noise (front end 2.65 to
       2.83 mV, slicers 1.56 to 2.08 mV); the ``_noise`` cases put 2.9 mV of
       front-end noise in place of the set's own (logic bench on commit
       5c3eed2, model)
   * - P4
     - A ring that died after lock left ``locked`` high with no fault.
     - A watchdog on the status snapshots (fault 11 after 0.5 µs) and a ring
       monitor against ``clk_ref`` in CDR and lock (fault 12 beyond 2075 ppm).
     - Cases ``ring_stop_after_lock`` and ``ring_wander_after_lock`` (+8000 ppm
       over 1 µs).
     - built; the stopped ring is reported 0.20 µs after it stops (fault 12,
       the monitor's window ending before the watchdog's 0.5 µs), fault 12
       1.9 µs after the drift ends (logic bench on commit 4593b0d, model)
   * - P5
     - Waiting to send a command had no timer, and a restart cleared the fault
       and could hang with the handshake busy.
     - One watchdog times every handshake wait, waiting to send included, and a
       restart flushes both crossings and holds the word domain in reset for 16
       reference cycles before training again.
     - Cases ``restart_S_running`` and ``restart_S_stopped`` for every state
       *S* from 0 to 11, and ``restart``.
     - built; all 24 pass, a restart with the ring stopped ends in fault 1
       within 0.34 µs
   * - P6
     - The error-rate estimate turned jitter into voltage through the eye's
       slope at the sampling instant, near zero at eye centre, took one phase
       of a ±0.2 UI dither and typed in the supply sensitivity, so it read
       10\ :sup:`−7.9` beside −1.6 UI of horizontal margin.
     - The model injects this corner's measured noise and jitter (front end
       from ``.noise``, slicer, ring kT/C jitter, supply noise through the
       ring bench's sensitivity). The estimate convolves the voltage noise over
       the CDR's phase histogram logged in the ±400 ppm checks.
     - ``tests/test_ber.py`` (the method on cases with a closed-form answer),
       ``tests/test_characterise.py`` (slicer noise), and ``ber_log10`` with
       every assumption beside it in the model bench at every corner (row
       ``ber_estimate``).
     - built; see the datasheet for the figures of the sign-off run
   * - P7
     - With a falling ring table the model bench printed ``lock_us`` = 60
       without running the logic, and any model assertion error did the same,
       so the planted DAC slip was caught by a constant.
     - ``lock_us`` is always the logic's own lock. A falling table prints
       ``falling_codes`` alone and every other model row fails for want of a
       figure. ``lock_time_wire2`` no longer carries a fault.
     - Fault ``dac_thermometer_slip_model`` on row ``model_falling_codes`` at
       every corner, row ``model_assertions``, and
       ``tests/test_model_bench.py`` (a falling table prints its count alone,
       a run without a lock fails the bench).
     - built; with the DAC slip patched in, the model bench at tt printed
       ``falling_codes`` = 8 and ``cpu_s`` alone (122 CPU s)
   * - P8
     - The integral started on the checker's sync and had no bound, so beyond
       about 1.3 kppm it ran the wrong way (fault 10 at +1500 ppm, 2308 errors
       after a −1500 ppm step).
     - The integral starts when the data or edge decisions obey PRBS7 in four
       words in a row, and is bounded by the ring's frequency against
       ``clk_ref`` (block interfaces, CDR).
     - Cases ``cdr_1500ppm``, ``cdr_minus1500ppm``, ``step_plus1500``,
       ``step_minus1500``.
     - built; each ends in fault 10 at 44.86 µs with the integral within
       7 codes of the frequency loop's code (logic bench on commit 4593b0d,
       model)
   * - P9
     - The ±400 ppm error rows read the logic's own 16-bit count, which
       saturates and stops while the checker hunts again.
     - The rows read ``sent_errors``, ``tb_lane``'s comparison of every
       received word with the sequence sent. A check that loses its lock or
       prints no such figure fails the bench.
     - ``tests/test_model_bench.py`` (the sent comparison is read, a lost lock,
       a missing and a garbled figure fail), rows ``ppm_plus`` and
       ``ppm_minus``.
     - built
   * - P10
     - The flow's input delays rested on demux runs that CI never repeated.
     - The demux bench runs at ss and ff in ``signoff run``, and
       ``flow/rx_logic.sdc`` takes its window from it.
     - Rows ``demux_bits``, ``demux_launch_min`` and ``demux_launch_max`` hold
       every bit and the launch inside the SDC's 26.0 to 46.0 ps.
     - met; 26.5 ps at ff 0 °C to 45.2 ps at ss 100 °C (``demux`` bench in
       the clean-clone CI run of commit c5a9880, schematic); with every wire
       doubled the launch reaches 60.1 ps, outside the window
       (``signoff/pending``)
   * - P11
     - The ring rows ran on an ideal 20.32 µA bias, where ``rx_bias`` gives
       19.74 µA, so the top band edge showed 6.4% of margin where 4.2% was real.
     - The ``ring``, DAC-table and DAC-step benches take their bias from
       ``rx_bias`` with the bench's 20 µA reference.
     - ``ring``, ``ring_start`` and ``dac_step`` benches.
     - built
   * - P12
     - The logic bench's parameter sets in ``tests/cases`` described older
       circuits (no ring at ff, unmeasured DAC jumps, 0.34 ps of jitter).
     - ``benches/model_cases.py`` writes ``model_typical.txt``,
       ``model_slow.txt`` and ``model_fast.txt`` from the model bench's
       parameter file at each corner, with a header naming the run. Stress
       cases say in their first line that they are not from a
       characterisation.
     - ``tests/test_model_cases.py`` (the sets read back, carry their noise
       keys and a rising ring table, and name their generator and run; a
       missing, garbled or foreign run fails).
     - built
   * - P13
     - Silent passes: ``ring_start.py`` exited 0 whatever it measured,
       ``ctle_ac.py`` put 10 fF in place of a missing slicer netlist, and the
       flow's reuse key left out ``run.sh``, the flow's scripts and the core
       count.
     - ``ring_start.py`` fails on a miss that ``signoff/pending`` does not list,
       ``ctle_ac.py`` fails without the slicer, and the key hashes ``run.sh``,
       the stock flow's makefiles, scripts and asap7 platform by content, the
       tools' versions and the core count.
     - ``tests/test_ring_benches.py``, ``tests/test_ctle_bench.py``,
       ``tests/test_flow.py``.
     - built
   * - V1
     - At ss 0.665 V the ring's gate drive and the DAC's compliance left a
       regulator's pass device 50 to 65 mV.
     - slvt pull-downs, a DAC at 40 mV of degeneration and a 0.55 V rail.
     - ``regulator`` bench prints the pass device's voltage and the DAC's margin
       over its compliance at band 7, code 1023; row ``regulator_headroom``
       (0.10 V at ss, 0 and 100 °C).
     - met; 123 mV at ss 100 °C and 128 mV at ss 0 °C, DAC margin 41.6 mV
       at ss 0 °C (``regulator`` bench in the clean-clone CI run of commit
       c5a9880, schematic)
   * - V2
     - The benches' budgets summed past what two cores finish in 120 minutes.
     - One CPU table in the plan, faults and ``make test`` included, each fault
       aimed at the shortest run that catches it.
     - Every bench prints ``cpu_s``; the datasheet's CPU table against the plan's.
     - open; the clean-clone CI run of commit 5e88358 took 17883 CPU s
       against 13080, with the flow at 3966 CPU s against 2400
       (``signoff/pending``, ``ci_budget``)
   * - V3
     - A restart after the far end started retrained the trim, which must fail
       with live data, so a lane that lost lock could only fault.
     - A restart after a passed trim keeps its codes and retrains band, DAC and
       CDR. ``CONTROL``\ [2] asks for a full retrain, which runs the trim again
       behind the input isolation.
     - Cases ``restart_locked_30us`` and ``full_retrain_30us``, which checks
       that a full retrain with the far end sending trims again and relocks
       within the budgets from the restart.
     - built; relock at 40.26 µs with the same codes, and the full retrain
       relocks at 43.91 µs (logic bench on commit 35d71f5, model)
   * - V4
     - A bound of ±700 ppm around the frequency loop's code pinned the integral
       when the ring drifted with temperature after lock.
     - The bound follows the ring's frequency against ``clk_ref`` (732 ppm, one
       count of 122 ppm), with the integral within seven codes of an anchor
       that follows it while locked.
     - Cases ``drift_plus400`` and ``drift_minus400`` (+2000 ppm over 100 µs after
       lock at ±400 ppm), and the four ±1500 ppm cases.
     - built; 0 errors in 1.7 · 10\ :sup:`6` bits each
   * - V5
     - The trim check failed a slicer trimmed a few steps inside the range's
       ends, where its held code stopped at 0 or 127.
     - A slicer within seven steps of an end is held to the side with room in
       both halves.
     - Cases ``trim_range_edge_typical_noise``, ``trim_range_edge_slow_noise``
       and ``trim_range_edge_fast_noise`` (offsets 3 steps inside each end, 2.9 mV).
     - built; all pass (logic bench on commit 4593b0d, model)


Adaptive CTLE
-------------

The CTLE's peaking became a 3-bit code that the logic adapts while the lane
runs, the first mode beyond the specification. Each new case below names the
bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - A1
     - A fixed peaking of about 12.5 dB over-equalises a short channel and
       under-equalises a long one.
     - Switched degeneration in both stages (``peak0`` to ``peak2``), 4.05 to
       16.85 dB at 8 GHz at tt in steps of at least 1.04 dB at every corner,
       with the operating point the same at every code.
     - Rows ``ctle_peaking_monotonic``, ``ctle_peaking_low``,
       ``ctle_peaking_high`` and ``ctle_tail_margin`` (least over every code
       and both bias modes) of bench ``ctle``; ``rl`` takes the worst of codes
       0 and 7.
     - met; 4.05 to 16.85 dB at tt, at least 1.04 dB a code, 55.9 mV of tail
       margin at ss (clean-clone CI run of commit ff2ecea, schematic)
   * - A2
     - Nothing set the code for the channel at hand.
     - ``ctle_adapt`` steps the code once a window of 145 words by the sign of
       late less early crossings after runs of two equal bits, less the same
       after single bits, and keeps the mean of eight window codes once the code
       has turned twice.
     - Cases ``adapt_8db_from0``, ``adapt_8db_from7``, ``adapt_14db_from0``,
       ``adapt_14db_from7``, ``adapt_20db_from0`` and ``adapt_20db_from7``:
       the adapted code within one code of the model's largest eye height, the
       lane locked throughout; the same from the reset code on the slow and
       fast sets (``adapt_slow_*`` and ``adapt_fast_*``). Model rows ``adapt_code_miss_8db``,
       ``adapt_code_miss_14db`` and ``adapt_code_miss_20db`` at every corner.
     - open at ss through 20 dB (code 3, largest eye at 5; ``signoff/pending``);
       every other case and set within one code (logic bench on commit
       ac0dada, model); in the clean-clone CI run of commit ff2ecea the model
       rows read a miss of 0 or 1 everywhere else
   * - A3
     - From code 0 through 20 dB the model's eye is closed (−126 mV), the lane
       never locked, and the adaptation, which started at lock, never ran
       (fault 10).
     - The adaptation also starts once the CDR has run 4,095 words (8.2 µs)
       without a lock.
     - Case ``adapt_20db_from0``, and ``test_starts_without_a_lock_after_4095_cdr_words``
       in ``tests/test_ctle_adapt_rtl.py`` (the module alone in Icarus).
     - built; lock at 22.70 µs, code 4 at 25.12 µs (logic bench on commit
       f7fcbac, model)
   * - A4
     - With late and early swapped the code runs to the wrong end of its range.
     - Planted patch ``tests/faults/adapt_sign_swapped.patch`` (a deliberate
       test bug on a copy).
     - The patch must fail row ``logic_failures`` in ``signoff run``.
     - met; the patch fails ``logic_failures`` (clean-clone CI run of commit
       ff2ecea, faults 6 of 6)
   * - A5
     - An adaptation that neither settles nor pins would move the code for
       ever.
     - After 32 windows (9.3 µs) the code is held and the sequencer reports
       fault 13 and drops ``locked``.
     - ``test_no_votes_time_out_after_32_windows`` in
       ``tests/test_ctle_adapt_rtl.py``. No logic-bench case: PRBS7 through a
       locked CDR always gives votes, so no honest case on the model reaches the
       time-out.
     - built in the module's test only
   * - A6
     - A host that knows its channel needs a fixed code.
     - ``CTLE``\ [3] holds the code in ``CTLE``\ [2:0].
     - Case ``adapt_held_6``, which also sets the short-reach pin.
     - built; code 6 after 0 windows (logic bench on commit f7fcbac, model)
   * - A7
     - The model had one pulse, that of the fixed CTLE through 14 dB, and
       needs one for every code and channel.
     - AC runs of the front end at every code through each channel, with the
       difference between the transistor step's pulse and the AC pulse at the
       reset code through 14 dB added to all.
     - Row ``peak_pulse_fit`` (AC pulse against the transistor pulse at the
       reset code, 10%) and ``model_agreement`` at the code the lane adapted.
     - open; 16.0, 21.8 and 10.3% at tt, ss and ff (clean-clone CI run of
       commit ff2ecea); agreement at the adapted code through 14 dB 2.9% at
       most
   * - A8
     - The adapted lane must carry data at every loss it adapts to.
     - Checks of 10\ :sup:`6` bits after adaptation through 8 and 20 dB, and
       the ±400 ppm checks through 14 dB after adaptation.
     - Rows ``adapt_errors_8db``, ``adapt_bits_8db``, ``adapt_errors_20db``,
       ``adapt_bits_20db``, ``ppm_plus`` and ``ppm_minus`` at every corner.
     - met; 0 errors in 10\ :sup:`6` bits each at tt, ss and ff (clean-clone CI
       run of commit ff2ecea, model)
   * - A9
     - The transistor lane's margins against loss were unknown.
     - Loss scan at ss through 8, 20 and 24 dB with the adapted code and with
       the reset code held, and at 8 dB in short-reach mode.
     - ``make loss-scan`` (outside CI).
     - built; 0 errors in 127 bits at 8 to 24 dB with the adapted code; the
       held code fails to lock on the model through 24 dB (``make loss-scan``
       on commit ff2ecea, schematic)
   * - A10
     - At +700 ppm, beyond the specification's ±400 ppm, the CDR slips a cycle
       while the adaptation steps the code.
     - None yet. Codes held from the start did not slip in the two seeds run.
     - Case ``cdr_700ppm``, kept as a listed miss of the logic bench, and the
       design note 'Adaptation at +700 ppm' (seeds 1 to 12).
     - open; slips in 7 of 12 seeds with the criterion on runs alone and in 9
       with the kept one
