* Line termination with a decoupled centre tap

.subckt rx_term inp inn tap vdd vss
Rp inp tap {50*res_scale}  $ 50 ohm a leg, 100 ohm differential
Rn inn tap {50*res_scale}  $ matches Rp

* tap at 0.65 vdd, 0.43 to 0.48 V over corners
Rtop vdd tap {3.5k*res_scale}  $ 70 uA through the divider, 2.3 kohm seen at the tap
Rbottom tap vss {6.5k*res_scale}  $ 0.65 of vdd with Rtop
Ctap tap vss {2p*cap_scale}  $ common-mode corner near 35 MHz

Cwire_tap tap vss {0.15f*wire_scale}
Cwire_inp inp vss {0.15f*wire_scale}
Cwire_inn inn vss {0.15f*wire_scale}
.ends rx_term
