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

Slicer and trim
---------------

Hysteresis from the SR latch
   With the StrongARM outputs on the top device of each NAND stack, the held
   state of the latch fed back into the integrating nodes and gave about 11 mV of
   hysteresis. Each input device now sits at the bottom of its stack.

Trim gain follows the aux-pair common mode
   The gate common mode of the trim pair jumps 7.5Δ at every coarse carry. An
   all-slvt pair gained 16% per 150 mV at fast, which makes the carry steps too
   large, and an all-lvt pair lost 10% at typical, which risks a reversed step.
   Each side now mixes slvt and lvt fins. The steps at the carries still spread
   from 0.18 to 2.88 mV at typical (``benches/trim.py --corner tt``), so the
   largest step misses the 2 mV design target.

Source degeneration of the trim devices
   Separate degeneration for each trim device made the common-mode effect
   worse. It was tried and taken out.

Slicer dither around its threshold
   The previous decision shifts the next threshold by a fraction of a millivolt,
   so a slow input ramp sees a dither zone about 0.4 mV wide at typical and 1 mV
   at slow. Larger hold capacitors on the trim nodes did not change it, so the
   cause is inside the latch and is not found yet. The trim bench takes the middle
   of the dither zone as the threshold, which leaves about ±0.2 mV of uncertainty
   on each carry step.

Clock
-----

Corner spread of the ring
   Fixed node capacitors made the frequency spread −20%/+23% over corners. They
   were removed, so the node capacitance now comes from the transistors, which
   track the process.

Super-binary band capacitors
   One capacitor a band bit with a shared plate wire load made bit 2 weigh 4.8
   times bit 0. Each bit now switches one, two or four unit cells, each with its
   own plate.

DAC step and its slow fine reference
   The first DAC stepped 159 ppm with a 20 nA LSB. The LSB is now about 4.6 nA
   from a separate fine reference. That reference sits deep in subthreshold and
   settles in about 15 ns, and tail steps reached it through the cells, so the
   frequency drifted 3.5% in 3 ns. A cascode on every cell keeps the tail off it.
   The drift is not gone: in a lane run at typical the ring period grew from
   250.09 ps to 250.25 ps over 12 ns, which walks the sampling phase by about
   0.1 UI over the compared bits. The lane's figures ``phase_first_ui`` and
   ``phase_last_ui`` show it. A faster fine reference is the fix still to make.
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
   typical, so the phase buffer is still to be looked at. The ``ring`` rows at ff
   stay pending.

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
   The ring's low level is about 0.39 V because the ring current returns through
   the shared tail node. An slvt input device would not turn off there, so the
   phase buffer's input NMOS is rvt.

Start-up from initial conditions
   The ring bench first set the ring nodes with ``.ic``, which failed to converge
   at DAC codes of 512 and up. It now starts with the reset kick released at
   50 ps. The lane bench still starts its search decks from ``.ic`` and has met
   no failure at typical.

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
