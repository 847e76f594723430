* Ring supply regulator
.subckt ring_regulator vddc vring ibreg vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* bias, 10 uA from rx_bias
Nbias ibreg ibreg vss vss nmos_lvt l=20n nfin=8  $ 8 fins: ibreg near 0.3 V
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nref_tail ref_tail ibreg vss vss nmos_lvt l=20n nfin=104  $ 130 uA: the pair's fins at 0.13 uA each
+ asej={104*junction_area} adej={104*junction_area} psej={104*junction_perimeter} pdej={104*junction_perimeter}
Namp_tail amp_tail ibreg vss vss nmos_lvt l=20n nfin=360  $ 450 uA: puts the pass gate's pole above the loop's crossover
+ asej={360*junction_area} adej={360*junction_area} psej={360*junction_perimeter} pdej={360*junction_perimeter}

* reference
* An rvt and an slvt device at the same current density differ in gate voltage
* by their threshold step, 126 to 129 mV at every corner from 0 to 100 C. The
* pair settles where tap_a - tap_b equals that step, so tap_a is the step times
* a resistor ratio. A reference of the bench current times a resistor would
* move the rail by the resistors' 15% spread, up at ss where headroom is least,
* and a single gate voltage moves by 45 mV between ss and ff.
Nref_high ref_high_c tap_a ref_tail vss nmos_rvt l=20n nfin=512  $ 512 fins: its offset reaches the rail four times over, so 0.9 mV of pair sigma
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nref_low ref_low_c tap_b ref_tail vss nmos_slvt l=20n nfin=512  $ same fins as Nref_high, so same density
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nref_high_cascode ref_mirror tap_a ref_high_c vss nmos_slvt l=20n nfin=512  $ 512 slvt fins: source about 0.1 V above the pair's drain limit
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nref_low_cascode ref_gate tap_a ref_low_c vss nmos_slvt l=20n nfin=512  $ matches Nref_high_cascode
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nref_diode ref_mirror ref_mirror vddc vddc pmos_lvt l=20n nfin=512  $ 512 fins: low gate drive, so ref_gate sits high, and its mismatch small against the pair's
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nref_load ref_gate ref_mirror vddc vddc pmos_lvt l=20n nfin=512  $ matches Nref_diode
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nref_source source_1 ref_gate vddc vddc pmos_lvt l=20n nfin=64  $ three of 64 fins: long, so vddc reaches the divider weakly
+ asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter}
Nref_source_mid source_2 ref_gate source_1 vddc pmos_lvt l=20n nfin=64  $ stack of three
+ asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter}
Nref_source_bot tap_a ref_gate source_2 vddc pmos_lvt l=20n nfin=64  $ stack of three
+ asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter}
Rref_ab tap_a tap_b {13.0k*res_scale}
Rref_b tap_b vss {31.2k*res_scale}
Cref tap_a vss {5p*cap_scale}

* start-up, pulls ref_gate down until tap_a is up
Nstart_up start vss vddc vddc pmos_sram l=20n nfin=1  $ 1 fin sram: weak, loses to Nstart_down once tap_a is up
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nstart_down start tap_a vss vss nmos_lvt l=20n nfin=4  $ 4 fins: holds start near ground at the running tap_a
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nstart ref_gate start vss vss nmos_lvt l=20n nfin=1  $ 1 fin: enough to turn the reference source on
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* reference filter, 8 MHz
Rfilter tap_a ref_filtered {4k*res_scale}
Cfilter ref_filtered vss {5p*cap_scale}  $ large against the amplifier input, whose gate-drain capacitance carries vddc

* error amplifier
Namp_sense amp_mirror feedback amp_tail vss nmos_lvt l=20n nfin=450  $ 450 fins: 0.5 uA a fin, weak inversion for gain
+ asej={450*junction_area} adej={450*junction_area} psej={450*junction_perimeter} pdej={450*junction_perimeter}
Namp_ref gate ref_filtered amp_tail vss nmos_lvt l=20n nfin=450  $ matches Namp_sense
+ asej={450*junction_area} adej={450*junction_area} psej={450*junction_perimeter} pdej={450*junction_perimeter}
Namp_diode amp_mirror amp_mirror vddc vddc pmos_lvt l=20n nfin=450  $ 450 fins: the mirror follows vddc, so the pass gate does too
+ asej={450*junction_area} adej={450*junction_area} psej={450*junction_perimeter} pdej={450*junction_perimeter}
Namp_load gate amp_mirror vddc vddc pmos_lvt l=20n nfin=450  $ matches Namp_diode
+ asej={450*junction_area} adej={450*junction_area} psej={450*junction_perimeter} pdej={450*junction_perimeter}

* pass device
Npass vring gate vddc vddc pmos_lvt l=20n nfin=12000  $ 12000 lvt fins: 5 mA in weak inversion with 0.11 V across it at ss
+ asej={12000*junction_area} adej={12000*junction_area} psej={12000*junction_perimeter} pdej={12000*junction_perimeter}

* feedback divider, 20 uA
Rdivider_top vring feedback {5k*res_scale}
Rdivider_bottom feedback vss {22.5k*res_scale}

* decoupling
* The 1 ohm in series with three quarters of the decoupling puts a zero near
* 200 MHz, close to the loop's crossover, so 1 nF keeps 56 degrees or more of
* phase margin, where plain decoupling needed 2 nF and twice the amplifier current.
Cdecouple vring vss {0.25n*cap_scale}
Cdamp vring damp {0.75n*cap_scale}
Rdamp damp vss {1*res_scale}

* wire loads
Cwire_ibreg ibreg vss {0.15f*wire_scale}
Cwire_ref_tail ref_tail vss {0.15f*wire_scale}
Cwire_amp_tail amp_tail vss {0.15f*wire_scale}
Cwire_ref_high_c ref_high_c vss {0.15f*wire_scale}
Cwire_ref_low_c ref_low_c vss {0.15f*wire_scale}
Cwire_ref_mirror ref_mirror vss {0.15f*wire_scale}
Cwire_ref_gate ref_gate vss {0.15f*wire_scale}
Cwire_source_1 source_1 vss {0.15f*wire_scale}
Cwire_source_2 source_2 vss {0.15f*wire_scale}
Cwire_tap_a tap_a vss {0.15f*wire_scale}
Cwire_tap_b tap_b vss {0.15f*wire_scale}
Cwire_start start vss {0.15f*wire_scale}
Cwire_ref_filtered ref_filtered vss {0.15f*wire_scale}
Cwire_amp_mirror amp_mirror vss {0.15f*wire_scale}
Cwire_gate gate vss {0.15f*wire_scale}
Cwire_feedback feedback vss {0.15f*wire_scale}
Cwire_damp damp vss {0.15f*wire_scale}
Cwire_vring vring vss {0.15f*wire_scale}
.ends ring_regulator
