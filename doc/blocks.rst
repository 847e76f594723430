Block interfaces
================

Every leaf block is one subcircuit in ``spice/<name>.sp``, and the levels above
them are in ``spice/levels/``. Ports are listed in order, and every subcircuit
ends with ``vdd vss``. Digital inputs and outputs swing rail to rail.

Conventions
-----------

* Transistors are ASAP7 BSIM-CMG devices, ``N<name> d g s b <model> l=20n nfin=<n>``,
  with ``nmos_slvt``, ``nmos_lvt``, ``nmos_rvt`` and the PMOS equivalents. No leaf
  sets ``delvtrand``. The benches apply one mismatch draw to every transistor.
* Resistors are ideal and scale as ``{R*res_scale}``, capacitors as ``{C*cap_scale}``.
* Every net that a leaf drives (internal nodes and outputs) carries
  ``{0.15f*wire_scale}`` to ``vss``. Each clock-phase route from the ring to a
  slicer carries ``{1f*wire_scale}``, placed in ``rx_lane``.
* The supply is ``{vdd}`` from the header (0.70 V typical, 0.665 V slow, 0.735 V fast).

Leaf blocks
-----------

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - function
   * - ``rx_term``
     - ``inp inn vdd vss``
     - 50 ohm from each pad to a centre tap held at 0.40 to 0.50 V by a divider, decoupled
   * - ``ctle_stage1``
     - ``inp inn outp outn short ib vdd vss``
     - first degenerated stage, with the trim short across ``inp`` and ``inn`` while ``short`` is high
   * - ``ctle_stage2``
     - ``inp inn outp outn ib vdd vss``
     - second degenerated stage, drives the eight slicers
   * - ``rx_bias``
     - ``iref ib1 ib2 ibdac vdd vss``
     - mirrors the bench current sunk into ``iref`` onto the consumers' bias inputs
   * - ``slicer``
     - ``inp inn clk trp trn q qb vdd vss``
     - StrongARM and SR latch, ``q`` high when ``inp`` > ``inn`` at the rising edge of ``clk``
   * - ``trim_ladder``
     - ``c0`` … ``c7 f0`` … ``f7 vdd vss``
     - one resistor string, coarse and fine taps with V(c\ *i*) − V(f\ *j*) = (8\ *i* + *j* + 0.5)Δ
   * - ``trim_mux``
     - ``sign m5 m4 m3 m2 m1 m0 c0`` … ``c7 f0`` … ``f7 trp trn vdd vss``
     - NMOS pass gates pick tap ``c[m5:m3]`` and ``f[m2:m0]``, the sign swaps them onto ``trp``, ``trn``
   * - ``ring_stage``, ``ring_dac``, ``phase_buffer``
     - see ``spice/levels/ring.sp``
     - differential ring stage with band capacitors, 10-bit current DAC, full-swing phase buffer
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
     - ``inp inn outp outn short ib1 ib2 vdd vss``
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
