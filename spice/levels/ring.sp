* Ring oscillator with DAC and phase buffers
.subckt ring band0 band1 band2 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 rst_n ibdac ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* four stages, crossed at the wrap
Xstage0 n3 p3 p0 n0 band0 band1 band2 tail vdd vss ring_stage
Xstage1 p0 n0 p1 n1 band0 band1 band2 tail vdd vss ring_stage
Xstage2 p1 n1 p2 n2 band0 band1 band2 tail vdd vss ring_stage
Xstage3 p2 n2 p3 n3 band0 band1 band2 tail vdd vss ring_stage

* While rst_n is low stage 0 is kicked (p0 high, n0 low) and the ring stands still.
Xkick p0 n0 rst_n vdd vss ring_kick

* tail current
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ibdac tail vdd vss ring_dac

* phases, p0 at 0 degrees, n1 at 45, p2 at 90 and n3 at 135
Xbuffer0 p0 n0 ck0 vdd vss phase_buffer
Xbuffer1 n1 p1 ck1 vdd vss phase_buffer
Xbuffer2 p2 n2 ck2 vdd vss phase_buffer
Xbuffer3 n3 p3 ck3 vdd vss phase_buffer
Xbuffer4 n0 p0 ck4 vdd vss phase_buffer
Xbuffer5 p1 n1 ck5 vdd vss phase_buffer
Xbuffer6 n2 p2 ck6 vdd vss phase_buffer
Xbuffer7 p3 n3 ck7 vdd vss phase_buffer
.ends ring
