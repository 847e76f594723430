* Lane bias mirrors

.subckt rx_bias iref ib1 ib2 ibdac ibreg vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides
* reference diode, 20 uA sunk by the bench
Nref1 ref1 iref vdd vdd pmos_slvt l=20n nfin=8  $ three in series act as a long channel, 8 fins sit near 0.35 V
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nref2 ref2 iref ref1 vdd pmos_slvt l=20n nfin=8  $ stack of three
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nref3 iref iref ref2 vdd pmos_slvt l=20n nfin=8  $ stack of three
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}

* ring DAC, 20 uA
* The top two devices copy Nref1 and Nref2, and the cascode below them is
* regulated so that dac2 sits on ref2. Both pairs then see the same gate,
* source and drain, so vdda moves the DAC current by about 2 ppm/mV where a plain
* stack moved it by 200 to 320 ppm/mV.
Ndac1 dac1 iref vdd vdd pmos_slvt l=20n nfin=8  $ 1:1 with Nref1
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Ndac2 dac2 iref dac1 vdd pmos_slvt l=20n nfin=8  $ 1:1 with Nref2
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Ndac_cascode dac_cascode_1 dac_gate dac2 vdd pmos_slvt l=20n nfin=1024  $ four of 1024 slvt fins: 20 uA on about 0.1 V of gate drive, long enough that the gate need not move more than vdda
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Ndac_cascode_1 dac_cascode_2 dac_gate dac_cascode_1 vdd pmos_slvt l=20n nfin=1024  $ stack of four
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Ndac_cascode_2 dac_cascode_3 dac_gate dac_cascode_2 vdd pmos_slvt l=20n nfin=1024  $ stack of four
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Ndac_cascode_3 ibdac dac_gate dac_cascode_3 vdd pmos_slvt l=20n nfin=1024  $ stack of four
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}

* cascode regulation amplifier, inputs near vdda
Nhold_feed hold_feed_1 iref vdd vdd pmos_slvt l=20n nfin=1  $ 2.5 uA, an eighth of the reference
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nhold_feed_mid hold_feed_2 iref hold_feed_1 vdd pmos_slvt l=20n nfin=1  $ stack of three
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nhold_feed_bot hold_bias iref hold_feed_2 vdd pmos_slvt l=20n nfin=1  $ stack of three
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nhold_bias hold_bias_1 hold_bias vss vss nmos_lvt l=20n nfin=4  $ three of 4 fins, matched to the tail stack
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nhold_bias_mid hold_bias_2 hold_bias hold_bias_1 vss nmos_lvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nhold_bias_bot hold_bias hold_bias hold_bias_2 vss nmos_lvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nhold_tail_cascode hold_tail hold_bias hold_tail_c vss nmos_slvt l=20n nfin=32  $ 32 slvt fins on the same gate sit about 0.1 V up and cascode the tail
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_tail hold_tail_c hold_bias hold_tail_1 vss nmos_lvt l=20n nfin=8  $ 5 uA, twice the feed
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nhold_tail_mid hold_tail_1 hold_bias hold_tail_2 vss nmos_lvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nhold_tail_bot hold_tail_2 hold_bias vss vss nmos_lvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
* A tail that moves with its drain voltage left the output about 2% short of
* following vdda, which the pair had to make up from its input.
Nhold_ref hold_ref_1 ref2 hold_tail vss nmos_rvt l=20n nfin=32  $ rvt: keeps the tail low enough for the stacks above it
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_ref_mid hold_ref_2 ref2 hold_ref_1 vss nmos_rvt l=20n nfin=32  $ stack of three for gain
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_ref_bot hold_mirror ref2 hold_ref_2 vss nmos_rvt l=20n nfin=32  $ stack of three
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_sense hold_sense_1 dac2 hold_tail vss nmos_rvt l=20n nfin=32  $ matches Nhold_ref
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_sense_mid hold_sense_2 dac2 hold_sense_1 vss nmos_rvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_sense_bot dac_gate dac2 hold_sense_2 vss nmos_rvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_diode hold_diode_1 hold_mirror vdd vdd pmos_lvt l=20n nfin=32  $ four of 32 fins for gain
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_diode_1 hold_diode_2 hold_mirror hold_diode_1 vdd pmos_lvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_diode_2 hold_diode_3 hold_mirror hold_diode_2 vdd pmos_lvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_diode_3 hold_mirror hold_mirror hold_diode_3 vdd pmos_lvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_load hold_load_1 hold_mirror vdd vdd pmos_lvt l=20n nfin=32  $ matches Nhold_diode
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_load_1 hold_load_2 hold_mirror hold_load_1 vdd pmos_lvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_load_2 hold_load_3 hold_mirror hold_load_2 vdd pmos_lvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nhold_load_3 dac_gate hold_mirror hold_load_3 vdd pmos_lvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}

* ring regulator reference, 10 uA
* Half the DAC branch at the same density, under the same cascode gate, so it
* rejects vdda as well as ibdac does.
Nreg1 reg1 iref vdd vdd pmos_slvt l=20n nfin=4  $ 1:2
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nreg2 reg2 iref reg1 vdd pmos_slvt l=20n nfin=4  $ 1:2
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nreg_cascode reg_cascode_1 dac_gate reg2 vdd pmos_slvt l=20n nfin=512  $ half of Ndac_cascode
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nreg_cascode_1 reg_cascode_2 dac_gate reg_cascode_1 vdd pmos_slvt l=20n nfin=512  $ stack of four
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nreg_cascode_2 reg_cascode_3 dac_gate reg_cascode_2 vdd pmos_slvt l=20n nfin=512  $ stack of four
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nreg_cascode_3 ibreg dac_gate reg_cascode_3 vdd pmos_slvt l=20n nfin=512  $ stack of four
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}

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
Cwire_dac_cascode_1 dac_cascode_1 vss {0.15f*wire_scale}
Cwire_dac_cascode_2 dac_cascode_2 vss {0.15f*wire_scale}
Cwire_dac_cascode_3 dac_cascode_3 vss {0.15f*wire_scale}
Cwire_ibdac ibdac vss {0.15f*wire_scale}
Cwire_dac_gate dac_gate vss {0.15f*wire_scale}
Cwire_hold_feed_1 hold_feed_1 vss {0.15f*wire_scale}
Cwire_hold_feed_2 hold_feed_2 vss {0.15f*wire_scale}
Cwire_hold_bias hold_bias vss {0.15f*wire_scale}
Cwire_hold_bias_1 hold_bias_1 vss {0.15f*wire_scale}
Cwire_hold_bias_2 hold_bias_2 vss {0.15f*wire_scale}
Cwire_hold_tail hold_tail vss {0.15f*wire_scale}
Cwire_hold_tail_c hold_tail_c vss {0.15f*wire_scale}
Cwire_hold_tail_1 hold_tail_1 vss {0.15f*wire_scale}
Cwire_hold_tail_2 hold_tail_2 vss {0.15f*wire_scale}
Cwire_hold_ref_1 hold_ref_1 vss {0.15f*wire_scale}
Cwire_hold_ref_2 hold_ref_2 vss {0.15f*wire_scale}
Cwire_hold_mirror hold_mirror vss {0.15f*wire_scale}
Cwire_hold_sense_1 hold_sense_1 vss {0.15f*wire_scale}
Cwire_hold_sense_2 hold_sense_2 vss {0.15f*wire_scale}
Cwire_hold_diode_1 hold_diode_1 vss {0.15f*wire_scale}
Cwire_hold_diode_2 hold_diode_2 vss {0.15f*wire_scale}
Cwire_hold_diode_3 hold_diode_3 vss {0.15f*wire_scale}
Cwire_hold_load_1 hold_load_1 vss {0.15f*wire_scale}
Cwire_hold_load_2 hold_load_2 vss {0.15f*wire_scale}
Cwire_hold_load_3 hold_load_3 vss {0.15f*wire_scale}
Cwire_reg1 reg1 vss {0.15f*wire_scale}
Cwire_reg2 reg2 vss {0.15f*wire_scale}
Cwire_reg_cascode_1 reg_cascode_1 vss {0.15f*wire_scale}
Cwire_reg_cascode_2 reg_cascode_2 vss {0.15f*wire_scale}
Cwire_reg_cascode_3 reg_cascode_3 vss {0.15f*wire_scale}
Cwire_ibreg ibreg vss {0.15f*wire_scale}
Cwire_s1a s1a vss {0.15f*wire_scale}
Cwire_s1b s1b vss {0.15f*wire_scale}
Cwire_ib1 ib1 vss {0.15f*wire_scale}
Cwire_s2a s2a vss {0.15f*wire_scale}
Cwire_s2b s2b vss {0.15f*wire_scale}
Cwire_ib2 ib2 vss {0.15f*wire_scale}
.ends rx_bias
