* 10-bit ring DAC, four thermometer-coded top bits and six binary bits
.subckt ring_dac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ibdac tail vdd vss

* reference, 20 uA sourced into ibdac
Nref_top ibdac ibdac ref_s1 vss nmos_lvt l=20n nfin=28 $ 28 fins: ibdac at 0.25 to 0.32 V over corners
Nref_mid ref_s1 ibdac ref_s2 vss nmos_lvt l=20n nfin=28 $ three in series stand in for a long channel
Nref_bot ref_s2 ibdac vss vss nmos_lvt l=20n nfin=28 $ matches Nref_top

* base current, 27 uA
Nbase_top tail ibdac base_s1 vss nmos_lvt l=20n nfin=37 $ 37 fins: 1.32x the reference, sets the bottom of a band
Nbase_mid base_s1 ibdac base_s2 vss nmos_lvt l=20n nfin=37 $ matches Nbase_top
Nbase_bot base_s2 ibdac vss vss nmos_lvt l=20n nfin=37 $ matches Nbase_top

* fine reference, 0.36 uA into 78 fins
Nfeed_top feed ibdac feed_s1 vss nmos_lvt l=20n nfin=1 $ 1 fin: 1/28 of the reference
Nfeed_mid feed_s1 ibdac feed_s2 vss nmos_lvt l=20n nfin=1 $ matches Nfeed_top
Nfeed_bot feed_s2 ibdac vss vss nmos_lvt l=20n nfin=1 $ matches Nfeed_top
Nfeed_diode_top feed_p1 feed vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: diode of the 2:1 mirror
Nfeed_diode_bot feed feed feed_p1 vdd pmos_lvt l=20n nfin=2 $ matches Nfeed_diode_top
Nfine_mirror_top fine_p1 feed vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: halves the feed current
Nfine_mirror_bot fine feed fine_p1 vdd pmos_lvt l=20n nfin=1 $ matches Nfine_mirror_top
Nfine_top fine fine fine_s1 vss nmos_lvt l=20n nfin=78 $ 78 fins: 4.6 nA a fin, so a 64-fin unit is 64 LSB
Nfine_mid fine_s1 fine fine_s2 vss nmos_lvt l=20n nfin=78 $ matches Nfine_top
Nfine_bot fine_s2 fine vss vss nmos_lvt l=20n nfin=78 $ matches Nfine_top

* cascode bias
* The fine node settles in tens of nanoseconds, so every cell is cascoded from ibdac.
* The series resistor separates the cascode gates from ibdac, which eased the operating point at ff.
Rcascode ibdac cascode_gate {10k*res_scale}

* binary cells, one LSB is 4.6 nA
Nbit0_cascode bit0 cascode_gate bit0_c vss nmos_lvt l=20n nfin=1 $ 1 fin: cascode as wide as its cell, keeps tail steps off the slow fine node
Nbit0_top bit0_c fine bit0_s1 vss nmos_lvt l=20n nfin=1 $ 1 fin: weight 1
Nbit0_mid bit0_s1 fine bit0_s2 vss nmos_lvt l=20n nfin=1 $ matches Nbit0_top
Nbit0_bot bit0_s2 fine vss vss nmos_lvt l=20n nfin=1 $ matches Nbit0_top
Nbit0_switch tail dac0 bit0 vss nmos_lvt l=20n nfin=1 $ 1 fin: carries at most 0.15 uA

Nbit1_cascode bit1 cascode_gate bit1_c vss nmos_lvt l=20n nfin=2 $ as wide as its cell
Nbit1_top bit1_c fine bit1_s1 vss nmos_lvt l=20n nfin=2 $ 2 fins: weight 2
Nbit1_mid bit1_s1 fine bit1_s2 vss nmos_lvt l=20n nfin=2 $ matches Nbit1_top
Nbit1_bot bit1_s2 fine vss vss nmos_lvt l=20n nfin=2 $ matches Nbit1_top
Nbit1_switch tail dac1 bit1 vss nmos_lvt l=20n nfin=1 $ 1 fin: carries at most 0.15 uA

Nbit2_cascode bit2 cascode_gate bit2_c vss nmos_lvt l=20n nfin=4 $ as wide as its cell
Nbit2_top bit2_c fine bit2_s1 vss nmos_lvt l=20n nfin=4 $ 4 fins: weight 4
Nbit2_mid bit2_s1 fine bit2_s2 vss nmos_lvt l=20n nfin=4 $ matches Nbit2_top
Nbit2_bot bit2_s2 fine vss vss nmos_lvt l=20n nfin=4 $ matches Nbit2_top
Nbit2_switch tail dac2 bit2 vss nmos_lvt l=20n nfin=1 $ 1 fin: carries at most 0.15 uA

Nbit3_cascode bit3 cascode_gate bit3_c vss nmos_lvt l=20n nfin=8 $ as wide as its cell
Nbit3_top bit3_c fine bit3_s1 vss nmos_lvt l=20n nfin=8 $ 8 fins: weight 8
Nbit3_mid bit3_s1 fine bit3_s2 vss nmos_lvt l=20n nfin=8 $ matches Nbit3_top
Nbit3_bot bit3_s2 fine vss vss nmos_lvt l=20n nfin=8 $ matches Nbit3_top
Nbit3_switch tail dac3 bit3 vss nmos_lvt l=20n nfin=1 $ 1 fin: carries at most 0.15 uA

Nbit4_cascode bit4 cascode_gate bit4_c vss nmos_lvt l=20n nfin=16 $ as wide as its cell
Nbit4_top bit4_c fine bit4_s1 vss nmos_lvt l=20n nfin=16 $ 16 fins: weight 16
Nbit4_mid bit4_s1 fine bit4_s2 vss nmos_lvt l=20n nfin=16 $ matches Nbit4_top
Nbit4_bot bit4_s2 fine vss vss nmos_lvt l=20n nfin=16 $ matches Nbit4_top
Nbit4_switch tail dac4 bit4 vss nmos_lvt l=20n nfin=1 $ 1 fin: carries at most 0.15 uA

Nbit5_cascode bit5 cascode_gate bit5_c vss nmos_lvt l=20n nfin=32 $ as wide as its cell
Nbit5_top bit5_c fine bit5_s1 vss nmos_lvt l=20n nfin=32 $ 32 fins: weight 32
Nbit5_mid bit5_s1 fine bit5_s2 vss nmos_lvt l=20n nfin=32 $ matches Nbit5_top
Nbit5_bot bit5_s2 fine vss vss nmos_lvt l=20n nfin=32 $ matches Nbit5_top
Nbit5_switch tail dac5 bit5 vss nmos_lvt l=20n nfin=1 $ 1 fin: carries at most 0.15 uA

* thermometer cells, unit j is on while dac[9:6] >= j
* Each unit is switched by a series-parallel NMOS network of the code bits, so the decode needs no gates.
Nunit1_cascode unit1 cascode_gate unit1_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit1_top unit1_c fine unit1_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit1_mid unit1_s1 fine unit1_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit1_top
Nunit1_bot unit1_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit1_top
Nunit1_dac9 tail dac9 unit1 vss nmos_lvt l=20n nfin=2 $ 2 fins: a few mV at 0.3 uA
Nunit1_dac8 tail dac8 unit1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit1_dac7 tail dac7 unit1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit1_dac6 tail dac6 unit1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit2_cascode unit2 cascode_gate unit2_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit2_top unit2_c fine unit2_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit2_mid unit2_s1 fine unit2_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit2_top
Nunit2_bot unit2_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit2_top
Nunit2_dac9 tail dac9 unit2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit2_dac8 tail dac8 unit2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit2_dac7 tail dac7 unit2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit3_cascode unit3 cascode_gate unit3_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit3_top unit3_c fine unit3_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit3_mid unit3_s1 fine unit3_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit3_top
Nunit3_bot unit3_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit3_top
Nunit3_dac9 tail dac9 unit3 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit3_dac8 tail dac8 unit3 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit3_dac7 tail dac7 unit3_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit3_dac6 unit3_m1 dac6 unit3 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit4_cascode unit4 cascode_gate unit4_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit4_top unit4_c fine unit4_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit4_mid unit4_s1 fine unit4_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit4_top
Nunit4_bot unit4_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit4_top
Nunit4_dac9 tail dac9 unit4 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit4_dac8 tail dac8 unit4 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit5_cascode unit5 cascode_gate unit5_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit5_top unit5_c fine unit5_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit5_mid unit5_s1 fine unit5_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit5_top
Nunit5_bot unit5_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit5_top
Nunit5_dac9 tail dac9 unit5 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit5_dac8 tail dac8 unit5_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit5_dac7 unit5_m1 dac7 unit5 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit5_dac6 unit5_m1 dac6 unit5 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit6_cascode unit6 cascode_gate unit6_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit6_top unit6_c fine unit6_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit6_mid unit6_s1 fine unit6_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit6_top
Nunit6_bot unit6_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit6_top
Nunit6_dac9 tail dac9 unit6 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit6_dac8 tail dac8 unit6_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit6_dac7 unit6_m1 dac7 unit6 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit7_cascode unit7 cascode_gate unit7_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit7_top unit7_c fine unit7_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit7_mid unit7_s1 fine unit7_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit7_top
Nunit7_bot unit7_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit7_top
Nunit7_dac9 tail dac9 unit7 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit7_dac8 tail dac8 unit7_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit7_dac7 unit7_m1 dac7 unit7_m2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit7_dac6 unit7_m2 dac6 unit7 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit8_cascode unit8 cascode_gate unit8_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit8_top unit8_c fine unit8_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit8_mid unit8_s1 fine unit8_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit8_top
Nunit8_bot unit8_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit8_top
Nunit8_dac9 tail dac9 unit8 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit9_cascode unit9 cascode_gate unit9_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit9_top unit9_c fine unit9_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit9_mid unit9_s1 fine unit9_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit9_top
Nunit9_bot unit9_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit9_top
Nunit9_dac9 tail dac9 unit9_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit9_dac8 unit9_m1 dac8 unit9 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit9_dac7 unit9_m1 dac7 unit9 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit9_dac6 unit9_m1 dac6 unit9 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit10_cascode unit10 cascode_gate unit10_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit10_top unit10_c fine unit10_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit10_mid unit10_s1 fine unit10_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit10_top
Nunit10_bot unit10_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit10_top
Nunit10_dac9 tail dac9 unit10_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit10_dac8 unit10_m1 dac8 unit10 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit10_dac7 unit10_m1 dac7 unit10 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit11_cascode unit11 cascode_gate unit11_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit11_top unit11_c fine unit11_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit11_mid unit11_s1 fine unit11_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit11_top
Nunit11_bot unit11_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit11_top
Nunit11_dac9 tail dac9 unit11_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit11_dac8 unit11_m1 dac8 unit11 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit11_dac7 unit11_m1 dac7 unit11_m2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit11_dac6 unit11_m2 dac6 unit11 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit12_cascode unit12 cascode_gate unit12_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit12_top unit12_c fine unit12_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit12_mid unit12_s1 fine unit12_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit12_top
Nunit12_bot unit12_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit12_top
Nunit12_dac9 tail dac9 unit12_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit12_dac8 unit12_m1 dac8 unit12 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit13_cascode unit13 cascode_gate unit13_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit13_top unit13_c fine unit13_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit13_mid unit13_s1 fine unit13_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit13_top
Nunit13_bot unit13_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit13_top
Nunit13_dac9 tail dac9 unit13_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit13_dac8 unit13_m1 dac8 unit13_m2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit13_dac7 unit13_m2 dac7 unit13 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit13_dac6 unit13_m2 dac6 unit13 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit14_cascode unit14 cascode_gate unit14_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit14_top unit14_c fine unit14_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit14_mid unit14_s1 fine unit14_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit14_top
Nunit14_bot unit14_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit14_top
Nunit14_dac9 tail dac9 unit14_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit14_dac8 unit14_m1 dac8 unit14_m2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit14_dac7 unit14_m2 dac7 unit14 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

Nunit15_cascode unit15 cascode_gate unit15_c vss nmos_lvt l=20n nfin=64 $ as wide as its cell
Nunit15_top unit15_c fine unit15_s1 vss nmos_lvt l=20n nfin=64 $ 64 fins: 64 LSB
Nunit15_mid unit15_s1 fine unit15_s2 vss nmos_lvt l=20n nfin=64 $ matches Nunit15_top
Nunit15_bot unit15_s2 fine vss vss nmos_lvt l=20n nfin=64 $ matches Nunit15_top
Nunit15_dac9 tail dac9 unit15_m1 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit15_dac8 unit15_m1 dac8 unit15_m2 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit15_dac7 unit15_m2 dac7 unit15_m3 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9
Nunit15_dac6 unit15_m3 dac6 unit15 vss nmos_lvt l=20n nfin=2 $ matches Nunit1_dac9

* tail decoupling
Ctail tail vss {20f*cap_scale} $ holds the tail through the eight ring edges of a period

* wire loads
Cw_cascode_gate cascode_gate vss {0.15f*wire_scale}
Cw_ref_s1 ref_s1 vss {0.15f*wire_scale}
Cw_ref_s2 ref_s2 vss {0.15f*wire_scale}
Cw_base_s1 base_s1 vss {0.15f*wire_scale}
Cw_base_s2 base_s2 vss {0.15f*wire_scale}
Cw_feed feed vss {0.15f*wire_scale}
Cw_feed_s1 feed_s1 vss {0.15f*wire_scale}
Cw_feed_s2 feed_s2 vss {0.15f*wire_scale}
Cw_feed_p1 feed_p1 vss {0.15f*wire_scale}
Cw_fine fine vss {0.15f*wire_scale}
Cw_fine_p1 fine_p1 vss {0.15f*wire_scale}
Cw_fine_s1 fine_s1 vss {0.15f*wire_scale}
Cw_fine_s2 fine_s2 vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_bit0 bit0 vss {0.15f*wire_scale}
Cw_bit0_c bit0_c vss {0.15f*wire_scale}
Cw_bit0_s1 bit0_s1 vss {0.15f*wire_scale}
Cw_bit0_s2 bit0_s2 vss {0.15f*wire_scale}
Cw_bit1 bit1 vss {0.15f*wire_scale}
Cw_bit1_c bit1_c vss {0.15f*wire_scale}
Cw_bit1_s1 bit1_s1 vss {0.15f*wire_scale}
Cw_bit1_s2 bit1_s2 vss {0.15f*wire_scale}
Cw_bit2 bit2 vss {0.15f*wire_scale}
Cw_bit2_c bit2_c vss {0.15f*wire_scale}
Cw_bit2_s1 bit2_s1 vss {0.15f*wire_scale}
Cw_bit2_s2 bit2_s2 vss {0.15f*wire_scale}
Cw_bit3 bit3 vss {0.15f*wire_scale}
Cw_bit3_c bit3_c vss {0.15f*wire_scale}
Cw_bit3_s1 bit3_s1 vss {0.15f*wire_scale}
Cw_bit3_s2 bit3_s2 vss {0.15f*wire_scale}
Cw_bit4 bit4 vss {0.15f*wire_scale}
Cw_bit4_c bit4_c vss {0.15f*wire_scale}
Cw_bit4_s1 bit4_s1 vss {0.15f*wire_scale}
Cw_bit4_s2 bit4_s2 vss {0.15f*wire_scale}
Cw_bit5 bit5 vss {0.15f*wire_scale}
Cw_bit5_c bit5_c vss {0.15f*wire_scale}
Cw_bit5_s1 bit5_s1 vss {0.15f*wire_scale}
Cw_bit5_s2 bit5_s2 vss {0.15f*wire_scale}
Cw_unit1 unit1 vss {0.15f*wire_scale}
Cw_unit1_c unit1_c vss {0.15f*wire_scale}
Cw_unit1_s1 unit1_s1 vss {0.15f*wire_scale}
Cw_unit1_s2 unit1_s2 vss {0.15f*wire_scale}
Cw_unit2 unit2 vss {0.15f*wire_scale}
Cw_unit2_c unit2_c vss {0.15f*wire_scale}
Cw_unit2_s1 unit2_s1 vss {0.15f*wire_scale}
Cw_unit2_s2 unit2_s2 vss {0.15f*wire_scale}
Cw_unit3 unit3 vss {0.15f*wire_scale}
Cw_unit3_c unit3_c vss {0.15f*wire_scale}
Cw_unit3_s1 unit3_s1 vss {0.15f*wire_scale}
Cw_unit3_s2 unit3_s2 vss {0.15f*wire_scale}
Cw_unit3_m1 unit3_m1 vss {0.15f*wire_scale}
Cw_unit4 unit4 vss {0.15f*wire_scale}
Cw_unit4_c unit4_c vss {0.15f*wire_scale}
Cw_unit4_s1 unit4_s1 vss {0.15f*wire_scale}
Cw_unit4_s2 unit4_s2 vss {0.15f*wire_scale}
Cw_unit5 unit5 vss {0.15f*wire_scale}
Cw_unit5_c unit5_c vss {0.15f*wire_scale}
Cw_unit5_s1 unit5_s1 vss {0.15f*wire_scale}
Cw_unit5_s2 unit5_s2 vss {0.15f*wire_scale}
Cw_unit5_m1 unit5_m1 vss {0.15f*wire_scale}
Cw_unit6 unit6 vss {0.15f*wire_scale}
Cw_unit6_c unit6_c vss {0.15f*wire_scale}
Cw_unit6_s1 unit6_s1 vss {0.15f*wire_scale}
Cw_unit6_s2 unit6_s2 vss {0.15f*wire_scale}
Cw_unit6_m1 unit6_m1 vss {0.15f*wire_scale}
Cw_unit7 unit7 vss {0.15f*wire_scale}
Cw_unit7_c unit7_c vss {0.15f*wire_scale}
Cw_unit7_s1 unit7_s1 vss {0.15f*wire_scale}
Cw_unit7_s2 unit7_s2 vss {0.15f*wire_scale}
Cw_unit7_m1 unit7_m1 vss {0.15f*wire_scale}
Cw_unit7_m2 unit7_m2 vss {0.15f*wire_scale}
Cw_unit8 unit8 vss {0.15f*wire_scale}
Cw_unit8_c unit8_c vss {0.15f*wire_scale}
Cw_unit8_s1 unit8_s1 vss {0.15f*wire_scale}
Cw_unit8_s2 unit8_s2 vss {0.15f*wire_scale}
Cw_unit9 unit9 vss {0.15f*wire_scale}
Cw_unit9_c unit9_c vss {0.15f*wire_scale}
Cw_unit9_s1 unit9_s1 vss {0.15f*wire_scale}
Cw_unit9_s2 unit9_s2 vss {0.15f*wire_scale}
Cw_unit9_m1 unit9_m1 vss {0.15f*wire_scale}
Cw_unit10 unit10 vss {0.15f*wire_scale}
Cw_unit10_c unit10_c vss {0.15f*wire_scale}
Cw_unit10_s1 unit10_s1 vss {0.15f*wire_scale}
Cw_unit10_s2 unit10_s2 vss {0.15f*wire_scale}
Cw_unit10_m1 unit10_m1 vss {0.15f*wire_scale}
Cw_unit11 unit11 vss {0.15f*wire_scale}
Cw_unit11_c unit11_c vss {0.15f*wire_scale}
Cw_unit11_s1 unit11_s1 vss {0.15f*wire_scale}
Cw_unit11_s2 unit11_s2 vss {0.15f*wire_scale}
Cw_unit11_m1 unit11_m1 vss {0.15f*wire_scale}
Cw_unit11_m2 unit11_m2 vss {0.15f*wire_scale}
Cw_unit12 unit12 vss {0.15f*wire_scale}
Cw_unit12_c unit12_c vss {0.15f*wire_scale}
Cw_unit12_s1 unit12_s1 vss {0.15f*wire_scale}
Cw_unit12_s2 unit12_s2 vss {0.15f*wire_scale}
Cw_unit12_m1 unit12_m1 vss {0.15f*wire_scale}
Cw_unit13 unit13 vss {0.15f*wire_scale}
Cw_unit13_c unit13_c vss {0.15f*wire_scale}
Cw_unit13_s1 unit13_s1 vss {0.15f*wire_scale}
Cw_unit13_s2 unit13_s2 vss {0.15f*wire_scale}
Cw_unit13_m1 unit13_m1 vss {0.15f*wire_scale}
Cw_unit13_m2 unit13_m2 vss {0.15f*wire_scale}
Cw_unit14 unit14 vss {0.15f*wire_scale}
Cw_unit14_c unit14_c vss {0.15f*wire_scale}
Cw_unit14_s1 unit14_s1 vss {0.15f*wire_scale}
Cw_unit14_s2 unit14_s2 vss {0.15f*wire_scale}
Cw_unit14_m1 unit14_m1 vss {0.15f*wire_scale}
Cw_unit14_m2 unit14_m2 vss {0.15f*wire_scale}
Cw_unit15 unit15 vss {0.15f*wire_scale}
Cw_unit15_c unit15_c vss {0.15f*wire_scale}
Cw_unit15_s1 unit15_s1 vss {0.15f*wire_scale}
Cw_unit15_s2 unit15_s2 vss {0.15f*wire_scale}
Cw_unit15_m1 unit15_m1 vss {0.15f*wire_scale}
Cw_unit15_m2 unit15_m2 vss {0.15f*wire_scale}
Cw_unit15_m3 unit15_m3 vss {0.15f*wire_scale}
.ends ring_dac
