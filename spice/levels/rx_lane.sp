* rx_lane

.subckt rx_lane
+ padp padn short peak0 peak1 peak2 lowbias rst_n iref
+ band0 band1 band2
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ dac8 dac9 sign0 m5_0 m4_0 m3_0 m2_0 m1_0
+ m0_0 sign1 m5_1 m4_1 m3_1 m2_1 m1_1 m0_1
+ sign2 m5_2 m4_2 m3_2 m2_2 m1_2 m0_2 sign3
+ m5_3 m4_3 m3_3 m2_3 m1_3 m0_3 sign4 m5_4
+ m4_4 m3_4 m2_4 m1_4 m0_4 sign5 m5_5 m4_5
+ m3_5 m2_5 m1_5 m0_5 sign6 m5_6 m4_6 m3_6
+ m2_6 m1_6 m0_6 sign7 m5_7 m4_7 m3_7 m2_7
+ m1_7 m0_7 d2g0 d2g1 d2g2 d2g3 d2g4 d2g5
+ d2g6 d2g7 e2g0 e2g1 e2g2 e2g3 e2g4 e2g5
+ e2g6 e2g7 clk2g vdda vddc vddd vss

* input and equaliser
xterm padp padn tap vdda vss rx_term
xctle padp padn tap slp sln short peak0 peak1 peak2 lowbias ib1 ib2 vdda vss ctle
xbias iref ib1 ib2 ibdac ibreg vdda vss rx_bias

* offset trim
xladder c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 vdda vss trim_ladder
xmux0 sign0 m5_0 m4_0 m3_0 m2_0 m1_0 m0_0 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp0 trn0 vddd vss trim_mux
xmux1 sign1 m5_1 m4_1 m3_1 m2_1 m1_1 m0_1 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp1 trn1 vddd vss trim_mux
xmux2 sign2 m5_2 m4_2 m3_2 m2_2 m1_2 m0_2 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp2 trn2 vddd vss trim_mux
xmux3 sign3 m5_3 m4_3 m3_3 m2_3 m1_3 m0_3 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp3 trn3 vddd vss trim_mux
xmux4 sign4 m5_4 m4_4 m3_4 m2_4 m1_4 m0_4 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp4 trn4 vddd vss trim_mux
xmux5 sign5 m5_5 m4_5 m3_5 m2_5 m1_5 m0_5 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp5 trn5 vddd vss trim_mux
xmux6 sign6 m5_6 m4_6 m3_6 m2_6 m1_6 m0_6 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp6 trn6 vddd vss trim_mux
xmux7 sign7 m5_7 m4_7 m3_7 m2_7 m1_7 m0_7 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp7 trn7 vddd vss trim_mux

* slicers, data on even phases and edges on odd phases
xslicer0 slp sln ck0 trp0 trn0 q0 qb0 vddd vss slicer
xslicer1 slp sln ck1 trp1 trn1 q1 qb1 vddd vss slicer
xslicer2 slp sln ck2 trp2 trn2 q2 qb2 vddd vss slicer
xslicer3 slp sln ck3 trp3 trn3 q3 qb3 vddd vss slicer
xslicer4 slp sln ck4 trp4 trn4 q4 qb4 vddd vss slicer
xslicer5 slp sln ck5 trp5 trn5 q5 qb5 vddd vss slicer
xslicer6 slp sln ck6 trp6 trn6 q6 qb6 vddd vss slicer
xslicer7 slp sln ck7 trp7 trn7 q7 qb7 vddd vss slicer

* clock supply, clock and phase routes
xreg vddc vring ibreg vss ring_regulator
xring band0 band1 band2
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 rst_n ibdac
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vring vss ring
croute0 ck0 vss {1f*wire_clock}
croute1 ck1 vss {1f*wire_clock}
croute2 ck2 vss {1f*wire_clock}
croute3 ck3 vss {1f*wire_clock}
croute4 ck4 vss {1f*wire_clock}
croute5 ck5 vss {1f*wire_clock}
croute6 ck6 vss {1f*wire_clock}
croute7 ck7 vss {1f*wire_clock}

* demultiplexer
xdemux
+ q0 q1 q2 q3 q4 q5 q6 q7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ rst_n d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6
+ d2g7 e2g0 e2g1 e2g2 e2g3 e2g4 e2g5 e2g6
+ e2g7 clk2g vddd vss demux

.ends rx_lane
