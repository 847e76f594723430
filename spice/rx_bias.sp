* Lane bias mirrors

.subckt rx_bias iref ib1 ib2 ibdac vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides
* reference diode, 20 uA sunk by the bench
Nref1 ref1 iref vdd vdd pmos_slvt l=20n nfin=8  $ three in series act as a long channel, 8 fins sit near 0.35 V
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nref2 ref2 iref ref1 vdd pmos_slvt l=20n nfin=8  $ stack of three
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nref3 iref iref ref2 vdd pmos_slvt l=20n nfin=8  $ stack of three
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}

* ring DAC, 20 uA
Ndac1 dac1 iref vdd vdd pmos_slvt l=20n nfin=8  $ 1:1, within 10% from 0.2 to 0.45 V at every corner
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Ndac2 dac2 iref dac1 vdd pmos_slvt l=20n nfin=8  $ stack of three
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Ndac3 ibdac iref dac2 vdd pmos_slvt l=20n nfin=8  $ stack of three
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}

* first CTLE stage, 40 uA
Nstage1a s1a iref vdd vdd pmos_slvt l=20n nfin=16  $ 1:2
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}
Nstage1b s1b iref s1a vdd pmos_slvt l=20n nfin=16  $ stack of three
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}
Nstage1c ib1 iref s1b vdd pmos_slvt l=20n nfin=16  $ stack of three
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}

* second CTLE stage, 40 uA
Nstage2a s2a iref vdd vdd pmos_slvt l=20n nfin=16  $ 1:2
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}
Nstage2b s2b iref s2a vdd pmos_slvt l=20n nfin=16  $ stack of three
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}
Nstage2c ib2 iref s2b vdd pmos_slvt l=20n nfin=16  $ stack of three
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}

Cwire_iref iref vss {0.15f*wire_scale}
Cwire_ref1 ref1 vss {0.15f*wire_scale}
Cwire_ref2 ref2 vss {0.15f*wire_scale}
Cwire_dac1 dac1 vss {0.15f*wire_scale}
Cwire_dac2 dac2 vss {0.15f*wire_scale}
Cwire_ibdac ibdac vss {0.15f*wire_scale}
Cwire_s1a s1a vss {0.15f*wire_scale}
Cwire_s1b s1b vss {0.15f*wire_scale}
Cwire_ib1 ib1 vss {0.15f*wire_scale}
Cwire_s2a s2a vss {0.15f*wire_scale}
Cwire_s2b s2b vss {0.15f*wire_scale}
Cwire_ib2 ib2 vss {0.15f*wire_scale}
.ends rx_bias
