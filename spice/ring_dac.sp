* 10-bit ring DAC, four thermometer-coded top bits and six binary bits
.subckt ring_dac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ibdac tail vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* reference, 20 uA sourced into ibdac
* Every mirror here is an rvt device under an slvt cascode that shares its
* gate. The threshold step between the two, about 0.12 V at every corner,
* holds the lower drain in saturation without a cascode bias of its own.
Nref_cascode ibdac ibdac ref_c vss nmos_slvt l=20n nfin=512 $ 512 fins: with 70 mV below, ibdac near 0.3 V
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Nref ref_c ibdac ref_s vss nmos_rvt l=20n nfin=512 $ wide and degenerated: 0.5% of current mismatch
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}
Rref ref_s vss {3500*res_scale}

* feed, turned round onto the rail and copied into the fine and base diodes
Nfeed_cascode feed ibdac feed_c vss nmos_slvt l=20n nfin=1024 $ 1024 fins: 2 times the reference
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Nfeed feed_c ibdac feed_s vss nmos_rvt l=20n nfin=1024 $ matches Nfeed_cascode
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Rfeed feed_s vss {1750*res_scale}
Rfeed_diode vdd feed_diode_s {1000*res_scale}
Nfeed_diode feed_diode_p1 feed feed_diode_s vdd pmos_rvt l=20n nfin=1024 $ 1024 fins and 40 mV: two rvt under the slvt cascode, so the drain voltage moves the copies little
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Nfeed_diode_mid feed_diode_p2 feed feed_diode_p1 vdd pmos_rvt l=20n nfin=1024 $ matches Nfeed_diode
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Nfeed_diode_cascode feed feed feed_diode_p2 vdd pmos_slvt l=20n nfin=1024 $ matches Nfeed_diode
+ asej={1024*junction_area} adej={1024*junction_area} psej={1024*junction_perimeter} pdej={1024*junction_perimeter}
Rfine_mirror vdd fine_mirror_s {312.5*res_scale}
Nfine_mirror fine_mirror_p1 feed fine_mirror_s vdd pmos_rvt l=20n nfin=3277 $ 3277 fins: 1024 LSB into the fine diode
+ asej={3277*junction_area} adej={3277*junction_area} psej={3277*junction_perimeter} pdej={3277*junction_perimeter}
Nfine_mirror_mid fine_mirror_p2 feed fine_mirror_p1 vdd pmos_rvt l=20n nfin=3277 $ matches Nfine_mirror
+ asej={3277*junction_area} adej={3277*junction_area} psej={3277*junction_perimeter} pdej={3277*junction_perimeter}
Nfine_mirror_cascode fine feed fine_mirror_p2 vdd pmos_slvt l=20n nfin=3277 $ matches Nfine_mirror
+ asej={3277*junction_area} adej={3277*junction_area} psej={3277*junction_perimeter} pdej={3277*junction_perimeter}
Rbase_mirror vdd base_mirror_s {250*res_scale}
Nbase_mirror base_mirror_p1 feed base_mirror_s vdd pmos_rvt l=20n nfin=4096 $ 4096 fins: 1280 LSB into the base diode
+ asej={4096*junction_area} adej={4096*junction_area} psej={4096*junction_perimeter} pdej={4096*junction_perimeter}
Nbase_mirror_mid base_mirror_p2 feed base_mirror_p1 vdd pmos_rvt l=20n nfin=4096 $ matches Nbase_mirror
+ asej={4096*junction_area} adej={4096*junction_area} psej={4096*junction_perimeter} pdej={4096*junction_perimeter}
Nbase_mirror_cascode base_gate feed base_mirror_p2 vdd pmos_slvt l=20n nfin=4096 $ matches Nbase_mirror
+ asej={4096*junction_area} adej={4096*junction_area} psej={4096*junction_perimeter} pdej={4096*junction_perimeter}
Rcascode_mirror vdd cascode_mirror_s {1250*res_scale}
Ncascode_mirror cascode_mirror_p1 feed cascode_mirror_s vdd pmos_rvt l=20n nfin=819 $ 819 fins: 256 LSB into the cascode bias
+ asej={819*junction_area} adej={819*junction_area} psej={819*junction_perimeter} pdej={819*junction_perimeter}
Ncascode_mirror_mid cascode_mirror_p2 feed cascode_mirror_p1 vdd pmos_rvt l=20n nfin=819 $ matches Ncascode_mirror
+ asej={819*junction_area} adej={819*junction_area} psej={819*junction_perimeter} pdej={819*junction_perimeter}
Ncascode_mirror_cascode cascode_gate feed cascode_mirror_p2 vdd pmos_slvt l=20n nfin=819 $ matches Ncascode_mirror
+ asej={819*junction_area} adej={819*junction_area} psej={819*junction_perimeter} pdej={819*junction_perimeter}

* fine diode, at the cells' density
* Its lower device also carries the cascode bias, whose slvt diode sits on
* fine_c. The cells' cascodes copy that diode, so their lower drains sit at
* fine_c and every cell sees the diode's own drain voltage at every corner.
Nfine_cascode fine fine fine_c vss nmos_slvt l=20n nfin=24576 $ 24576 fins: shares the diode's gate
+ asej={24576*junction_area} adej={24576*junction_area} psej={24576*junction_perimeter} pdej={24576*junction_perimeter}
Nfine fine_c fine fine_s vss nmos_rvt l=20n nfin=122880 $ 122880 fins: 1280 LSB
+ asej={122880*junction_area} adej={122880*junction_area} psej={122880*junction_perimeter} pdej={122880*junction_perimeter}
Rfine fine_s vss {250*res_scale} $ at the cells' degeneration
Ncascode_bias cascode_gate cascode_gate fine_c vss nmos_slvt l=20n nfin=512 $ 512 fins: the cells' cascode density
+ asej={512*junction_area} adej={512*junction_area} psej={512*junction_perimeter} pdej={512*junction_perimeter}

* base current, 10240 LSB at 25 C, and its diode at 48 times the cells' density
Nbase_diode_cascode base_gate base_gate base_d vss nmos_slvt l=20n nfin=640 $ at the base's density
+ asej={640*junction_area} adej={640*junction_area} psej={640*junction_perimeter} pdej={640*junction_perimeter}
Nbase_diode base_d base_gate base_ds vss nmos_rvt l=20n nfin=2560 $ 2560 fins: 1280 LSB
+ asej={2560*junction_area} adej={2560*junction_area} psej={2560*junction_perimeter} pdej={2560*junction_perimeter}
Rbase_diode base_ds vss {281.25*res_scale} $ 45 mV
Nbase base_c base_gate base_s vss nmos_rvt l=20n nfin=13516 $ 13516 fins: 6758 LSB
+ asej={13516*junction_area} adej={13516*junction_area} psej={13516*junction_perimeter} pdej={13516*junction_perimeter}
Rbase base_s vss {47.3513*res_scale}
Nbase_cascode tail base_gate base_c vss nmos_slvt l=20n nfin=3379 $ holds the base off the tail voltage
+ asej={3379*junction_area} adej={3379*junction_area} psej={3379*junction_perimeter} pdej={3379*junction_perimeter}
Nbase_tc base_tc_c base_gate base_tc_s vss nmos_lvt l=20n nfin=690 $ 3482 LSB at 25 C
+ asej={690*junction_area} adej={690*junction_area} psej={690*junction_perimeter} pdej={690*junction_perimeter}
Rbase_tc base_tc_s vss {91.9012*res_scale}
Nbase_tc_cascode tail base_gate base_tc_c vss nmos_slvt l=20n nfin=250
+ asej={250*junction_area} adej={250*junction_area} psej={250*junction_perimeter} pdej={250*junction_perimeter}

* current cells
* Each cell is degenerated by 40 mV, which divides the threshold mismatch of its
* rvt device by about two. A cell is switched to the tail by NMOS and dumped to
* vdd by the dual PMOS network, so it draws the same current on or off and its
* nodes never discharge.
* Unit j of the thermometer is on while dac[9:6] >= j. Its NMOS network decodes
* that from the code bits directly and its PMOS network is the dual.

Nbit0 bit0_c fine bit0_s vss nmos_rvt l=20n nfin=96 $ 96 fins: weight 1
+ asej={96*junction_area} adej={96*junction_area} psej={96*junction_perimeter} pdej={96*junction_perimeter}
Rbit0 bit0_s vss {320000*res_scale} $ 40 mV at the cell current
Nbit0_cascode bit0 cascode_gate bit0_c vss nmos_slvt l=20n nfin=2 $ narrow, so a switching cell moves little charge
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nbit0_on_dac0 bit0 dac0 tail vss nmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nbit0_dump_dac0 bit0 dac0 vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

Nbit1 bit1_c fine bit1_s vss nmos_rvt l=20n nfin=192 $ 192 fins: weight 2
+ asej={192*junction_area} adej={192*junction_area} psej={192*junction_perimeter} pdej={192*junction_perimeter}
Rbit1 bit1_s vss {160000*res_scale}
Nbit1_cascode bit1 cascode_gate bit1_c vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nbit1_on_dac1 bit1 dac1 tail vss nmos_slvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nbit1_dump_dac1 bit1 dac1 vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

Nbit2 bit2_c fine bit2_s vss nmos_rvt l=20n nfin=384 $ 384 fins: weight 4
+ asej={384*junction_area} adej={384*junction_area} psej={384*junction_perimeter} pdej={384*junction_perimeter}
Rbit2 bit2_s vss {80000*res_scale}
Nbit2_cascode bit2 cascode_gate bit2_c vss nmos_slvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nbit2_on_dac2 bit2 dac2 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nbit2_dump_dac2 bit2 dac2 vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

Nbit3 bit3_c fine bit3_s vss nmos_rvt l=20n nfin=768 $ 768 fins: weight 8
+ asej={768*junction_area} adej={768*junction_area} psej={768*junction_perimeter} pdej={768*junction_perimeter}
Rbit3 bit3_s vss {40000*res_scale}
Nbit3_cascode bit3 cascode_gate bit3_c vss nmos_slvt l=20n nfin=16
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}
Nbit3_on_dac3 bit3 dac3 tail vss nmos_slvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nbit3_dump_dac3 bit3 dac3 vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

Nbit4 bit4_c fine bit4_s vss nmos_rvt l=20n nfin=1536 $ 1536 fins: weight 16
+ asej={1536*junction_area} adej={1536*junction_area} psej={1536*junction_perimeter} pdej={1536*junction_perimeter}
Rbit4 bit4_s vss {20000*res_scale}
Nbit4_cascode bit4 cascode_gate bit4_c vss nmos_slvt l=20n nfin=32
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nbit4_on_dac4 bit4 dac4 tail vss nmos_slvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nbit4_dump_dac4 bit4 dac4 vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

Nbit5 bit5_c fine bit5_s vss nmos_rvt l=20n nfin=3072 $ 3072 fins: weight 32
+ asej={3072*junction_area} adej={3072*junction_area} psej={3072*junction_perimeter} pdej={3072*junction_perimeter}
Rbit5 bit5_s vss {10000*res_scale}
Nbit5_cascode bit5 cascode_gate bit5_c vss nmos_slvt l=20n nfin=64
+ asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter}
Nbit5_on_dac5 bit5 dac5 tail vss nmos_slvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nbit5_dump_dac5 bit5 dac5 vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

Nunit1 unit1_c fine unit1_s vss nmos_rvt l=20n nfin=6144 $ 6144 fins: weight 64
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit1 unit1_s vss {5000*res_scale}
Nunit1_cascode unit1 cascode_gate unit1_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit1_on_dac9 unit1 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit1_on_dac8 unit1 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit1_on_dac7 unit1 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit1_on_dac6 unit1 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit1_dump_dac9 unit1 dac9 unit1_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit1_dump_dac8 unit1_dump_m1 dac8 unit1_dump_m2 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit1_dump_dac7 unit1_dump_m2 dac7 unit1_dump_m3 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit1_dump_dac6 unit1_dump_m3 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit2 unit2_c fine unit2_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit2 unit2_s vss {5000*res_scale}
Nunit2_cascode unit2 cascode_gate unit2_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit2_on_dac9 unit2 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit2_on_dac8 unit2 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit2_on_dac7 unit2 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit2_dump_dac9 unit2 dac9 unit2_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit2_dump_dac8 unit2_dump_m1 dac8 unit2_dump_m2 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit2_dump_dac7 unit2_dump_m2 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit3 unit3_c fine unit3_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit3 unit3_s vss {5000*res_scale}
Nunit3_cascode unit3 cascode_gate unit3_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit3_on_dac9 unit3 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit3_on_dac8 unit3 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit3_on_dac7 unit3 dac7 unit3_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit3_on_dac6 unit3_on_m1 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit3_dump_dac9 unit3 dac9 unit3_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit3_dump_dac8 unit3_dump_m1 dac8 unit3_dump_m2 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit3_dump_dac7 unit3_dump_m2 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit3_dump_dac6 unit3_dump_m2 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit4 unit4_c fine unit4_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit4 unit4_s vss {5000*res_scale}
Nunit4_cascode unit4 cascode_gate unit4_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit4_on_dac9 unit4 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit4_on_dac8 unit4 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit4_dump_dac9 unit4 dac9 unit4_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit4_dump_dac8 unit4_dump_m1 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit5 unit5_c fine unit5_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit5 unit5_s vss {5000*res_scale}
Nunit5_cascode unit5 cascode_gate unit5_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit5_on_dac9 unit5 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit5_on_dac8 unit5 dac8 unit5_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit5_on_dac7 unit5_on_m1 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit5_on_dac6 unit5_on_m1 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit5_dump_dac9 unit5 dac9 unit5_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit5_dump_dac8 unit5_dump_m1 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit5_dump_dac7 unit5_dump_m1 dac7 unit5_dump_m2 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit5_dump_dac6 unit5_dump_m2 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit6 unit6_c fine unit6_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit6 unit6_s vss {5000*res_scale}
Nunit6_cascode unit6 cascode_gate unit6_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit6_on_dac9 unit6 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit6_on_dac8 unit6 dac8 unit6_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit6_on_dac7 unit6_on_m1 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit6_dump_dac9 unit6 dac9 unit6_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit6_dump_dac8 unit6_dump_m1 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit6_dump_dac7 unit6_dump_m1 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit7 unit7_c fine unit7_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit7 unit7_s vss {5000*res_scale}
Nunit7_cascode unit7 cascode_gate unit7_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit7_on_dac9 unit7 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit7_on_dac8 unit7 dac8 unit7_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit7_on_dac7 unit7_on_m1 dac7 unit7_on_m2 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit7_on_dac6 unit7_on_m2 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit7_dump_dac9 unit7 dac9 unit7_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit7_dump_dac8 unit7_dump_m1 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit7_dump_dac7 unit7_dump_m1 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit7_dump_dac6 unit7_dump_m1 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit8 unit8_c fine unit8_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit8 unit8_s vss {5000*res_scale}
Nunit8_cascode unit8 cascode_gate unit8_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit8_on_dac9 unit8 dac9 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit8_dump_dac9 unit8 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit9 unit9_c fine unit9_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit9 unit9_s vss {5000*res_scale}
Nunit9_cascode unit9 cascode_gate unit9_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit9_on_dac9 unit9 dac9 unit9_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit9_on_dac8 unit9_on_m1 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit9_on_dac7 unit9_on_m1 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit9_on_dac6 unit9_on_m1 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit9_dump_dac9 unit9 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit9_dump_dac8 unit9 dac8 unit9_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit9_dump_dac7 unit9_dump_m1 dac7 unit9_dump_m2 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit9_dump_dac6 unit9_dump_m2 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit10 unit10_c fine unit10_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit10 unit10_s vss {5000*res_scale}
Nunit10_cascode unit10 cascode_gate unit10_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit10_on_dac9 unit10 dac9 unit10_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit10_on_dac8 unit10_on_m1 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit10_on_dac7 unit10_on_m1 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit10_dump_dac9 unit10 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit10_dump_dac8 unit10 dac8 unit10_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit10_dump_dac7 unit10_dump_m1 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit11 unit11_c fine unit11_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit11 unit11_s vss {5000*res_scale}
Nunit11_cascode unit11 cascode_gate unit11_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit11_on_dac9 unit11 dac9 unit11_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit11_on_dac8 unit11_on_m1 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit11_on_dac7 unit11_on_m1 dac7 unit11_on_m2 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit11_on_dac6 unit11_on_m2 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit11_dump_dac9 unit11 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit11_dump_dac8 unit11 dac8 unit11_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit11_dump_dac7 unit11_dump_m1 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit11_dump_dac6 unit11_dump_m1 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit12 unit12_c fine unit12_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit12 unit12_s vss {5000*res_scale}
Nunit12_cascode unit12 cascode_gate unit12_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit12_on_dac9 unit12 dac9 unit12_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit12_on_dac8 unit12_on_m1 dac8 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit12_dump_dac9 unit12 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit12_dump_dac8 unit12 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit13 unit13_c fine unit13_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit13 unit13_s vss {5000*res_scale}
Nunit13_cascode unit13 cascode_gate unit13_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit13_on_dac9 unit13 dac9 unit13_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit13_on_dac8 unit13_on_m1 dac8 unit13_on_m2 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit13_on_dac7 unit13_on_m2 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit13_on_dac6 unit13_on_m2 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit13_dump_dac9 unit13 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit13_dump_dac8 unit13 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit13_dump_dac7 unit13 dac7 unit13_dump_m1 vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit13_dump_dac6 unit13_dump_m1 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit14 unit14_c fine unit14_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit14 unit14_s vss {5000*res_scale}
Nunit14_cascode unit14 cascode_gate unit14_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit14_on_dac9 unit14 dac9 unit14_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit14_on_dac8 unit14_on_m1 dac8 unit14_on_m2 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit14_on_dac7 unit14_on_m2 dac7 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit14_dump_dac9 unit14 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit14_dump_dac8 unit14 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit14_dump_dac7 unit14 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Nunit15 unit15_c fine unit15_s vss nmos_rvt l=20n nfin=6144 $ matches Nunit1
+ asej={6144*junction_area} adej={6144*junction_area} psej={6144*junction_perimeter} pdej={6144*junction_perimeter}
Runit15 unit15_s vss {5000*res_scale}
Nunit15_cascode unit15 cascode_gate unit15_c vss nmos_slvt l=20n nfin=128
+ asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter}
Nunit15_on_dac9 unit15 dac9 unit15_on_m1 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit15_on_dac8 unit15_on_m1 dac8 unit15_on_m2 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit15_on_dac7 unit15_on_m2 dac7 unit15_on_m3 vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit15_on_dac6 unit15_on_m3 dac6 tail vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit15_dump_dac9 unit15 dac9 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit15_dump_dac8 unit15 dac8 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit15_dump_dac7 unit15 dac7 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nunit15_dump_dac6 unit15 dac6 vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

* bias and tail decoupling
Cfine fine vss {200f*cap_scale}
Ccascode cascode_gate vss {100f*cap_scale}
Cbase base_gate vss {200f*cap_scale}
Ctail tail vss {1p*cap_scale} $ holds the tail through the ring edges and the code steps

* wire loads
Cw_ibdac ibdac vss {0.15f*wire_scale}
Cw_ref_c ref_c vss {0.15f*wire_scale}
Cw_ref_s ref_s vss {0.15f*wire_scale}
Cw_feed feed vss {0.15f*wire_scale}
Cw_feed_c feed_c vss {0.15f*wire_scale}
Cw_feed_s feed_s vss {0.15f*wire_scale}
Cw_feed_diode_s feed_diode_s vss {0.15f*wire_scale}
Cw_feed_diode_p1 feed_diode_p1 vss {0.15f*wire_scale}
Cw_feed_diode_p2 feed_diode_p2 vss {0.15f*wire_scale}
Cw_fine_mirror_s fine_mirror_s vss {0.15f*wire_scale}
Cw_fine_mirror_p1 fine_mirror_p1 vss {0.15f*wire_scale}
Cw_fine_mirror_p2 fine_mirror_p2 vss {0.15f*wire_scale}
Cw_fine fine vss {0.15f*wire_scale}
Cw_base_mirror_s base_mirror_s vss {0.15f*wire_scale}
Cw_base_mirror_p1 base_mirror_p1 vss {0.15f*wire_scale}
Cw_base_mirror_p2 base_mirror_p2 vss {0.15f*wire_scale}
Cw_base_gate base_gate vss {0.15f*wire_scale}
Cw_cascode_mirror_s cascode_mirror_s vss {0.15f*wire_scale}
Cw_cascode_mirror_p1 cascode_mirror_p1 vss {0.15f*wire_scale}
Cw_cascode_mirror_p2 cascode_mirror_p2 vss {0.15f*wire_scale}
Cw_cascode_gate cascode_gate vss {0.15f*wire_scale}
Cw_fine_c fine_c vss {0.15f*wire_scale}
Cw_fine_s fine_s vss {0.15f*wire_scale}
Cw_base_d base_d vss {0.15f*wire_scale}
Cw_base_ds base_ds vss {0.15f*wire_scale}
Cw_base_c base_c vss {0.15f*wire_scale}
Cw_base_s base_s vss {0.15f*wire_scale}
Cw_base_tc_c base_tc_c vss {0.15f*wire_scale}
Cw_base_tc_s base_tc_s vss {0.15f*wire_scale}
Cw_bit0_c bit0_c vss {0.15f*wire_scale}
Cw_bit0_s bit0_s vss {0.15f*wire_scale}
Cw_bit0 bit0 vss {0.15f*wire_scale}
Cw_bit1_c bit1_c vss {0.15f*wire_scale}
Cw_bit1_s bit1_s vss {0.15f*wire_scale}
Cw_bit1 bit1 vss {0.15f*wire_scale}
Cw_bit2_c bit2_c vss {0.15f*wire_scale}
Cw_bit2_s bit2_s vss {0.15f*wire_scale}
Cw_bit2 bit2 vss {0.15f*wire_scale}
Cw_bit3_c bit3_c vss {0.15f*wire_scale}
Cw_bit3_s bit3_s vss {0.15f*wire_scale}
Cw_bit3 bit3 vss {0.15f*wire_scale}
Cw_bit4_c bit4_c vss {0.15f*wire_scale}
Cw_bit4_s bit4_s vss {0.15f*wire_scale}
Cw_bit4 bit4 vss {0.15f*wire_scale}
Cw_bit5_c bit5_c vss {0.15f*wire_scale}
Cw_bit5_s bit5_s vss {0.15f*wire_scale}
Cw_bit5 bit5 vss {0.15f*wire_scale}
Cw_unit1_c unit1_c vss {0.15f*wire_scale}
Cw_unit1_s unit1_s vss {0.15f*wire_scale}
Cw_unit1 unit1 vss {0.15f*wire_scale}
Cw_unit1_dump_m1 unit1_dump_m1 vss {0.15f*wire_scale}
Cw_unit1_dump_m2 unit1_dump_m2 vss {0.15f*wire_scale}
Cw_unit1_dump_m3 unit1_dump_m3 vss {0.15f*wire_scale}
Cw_unit2_c unit2_c vss {0.15f*wire_scale}
Cw_unit2_s unit2_s vss {0.15f*wire_scale}
Cw_unit2 unit2 vss {0.15f*wire_scale}
Cw_unit2_dump_m1 unit2_dump_m1 vss {0.15f*wire_scale}
Cw_unit2_dump_m2 unit2_dump_m2 vss {0.15f*wire_scale}
Cw_unit3_c unit3_c vss {0.15f*wire_scale}
Cw_unit3_s unit3_s vss {0.15f*wire_scale}
Cw_unit3 unit3 vss {0.15f*wire_scale}
Cw_unit3_on_m1 unit3_on_m1 vss {0.15f*wire_scale}
Cw_unit3_dump_m1 unit3_dump_m1 vss {0.15f*wire_scale}
Cw_unit3_dump_m2 unit3_dump_m2 vss {0.15f*wire_scale}
Cw_unit4_c unit4_c vss {0.15f*wire_scale}
Cw_unit4_s unit4_s vss {0.15f*wire_scale}
Cw_unit4 unit4 vss {0.15f*wire_scale}
Cw_unit4_dump_m1 unit4_dump_m1 vss {0.15f*wire_scale}
Cw_unit5_c unit5_c vss {0.15f*wire_scale}
Cw_unit5_s unit5_s vss {0.15f*wire_scale}
Cw_unit5 unit5 vss {0.15f*wire_scale}
Cw_unit5_on_m1 unit5_on_m1 vss {0.15f*wire_scale}
Cw_unit5_dump_m1 unit5_dump_m1 vss {0.15f*wire_scale}
Cw_unit5_dump_m2 unit5_dump_m2 vss {0.15f*wire_scale}
Cw_unit6_c unit6_c vss {0.15f*wire_scale}
Cw_unit6_s unit6_s vss {0.15f*wire_scale}
Cw_unit6 unit6 vss {0.15f*wire_scale}
Cw_unit6_on_m1 unit6_on_m1 vss {0.15f*wire_scale}
Cw_unit6_dump_m1 unit6_dump_m1 vss {0.15f*wire_scale}
Cw_unit7_c unit7_c vss {0.15f*wire_scale}
Cw_unit7_s unit7_s vss {0.15f*wire_scale}
Cw_unit7 unit7 vss {0.15f*wire_scale}
Cw_unit7_on_m1 unit7_on_m1 vss {0.15f*wire_scale}
Cw_unit7_on_m2 unit7_on_m2 vss {0.15f*wire_scale}
Cw_unit7_dump_m1 unit7_dump_m1 vss {0.15f*wire_scale}
Cw_unit8_c unit8_c vss {0.15f*wire_scale}
Cw_unit8_s unit8_s vss {0.15f*wire_scale}
Cw_unit8 unit8 vss {0.15f*wire_scale}
Cw_unit9_c unit9_c vss {0.15f*wire_scale}
Cw_unit9_s unit9_s vss {0.15f*wire_scale}
Cw_unit9 unit9 vss {0.15f*wire_scale}
Cw_unit9_on_m1 unit9_on_m1 vss {0.15f*wire_scale}
Cw_unit9_dump_m1 unit9_dump_m1 vss {0.15f*wire_scale}
Cw_unit9_dump_m2 unit9_dump_m2 vss {0.15f*wire_scale}
Cw_unit10_c unit10_c vss {0.15f*wire_scale}
Cw_unit10_s unit10_s vss {0.15f*wire_scale}
Cw_unit10 unit10 vss {0.15f*wire_scale}
Cw_unit10_on_m1 unit10_on_m1 vss {0.15f*wire_scale}
Cw_unit10_dump_m1 unit10_dump_m1 vss {0.15f*wire_scale}
Cw_unit11_c unit11_c vss {0.15f*wire_scale}
Cw_unit11_s unit11_s vss {0.15f*wire_scale}
Cw_unit11 unit11 vss {0.15f*wire_scale}
Cw_unit11_on_m1 unit11_on_m1 vss {0.15f*wire_scale}
Cw_unit11_on_m2 unit11_on_m2 vss {0.15f*wire_scale}
Cw_unit11_dump_m1 unit11_dump_m1 vss {0.15f*wire_scale}
Cw_unit12_c unit12_c vss {0.15f*wire_scale}
Cw_unit12_s unit12_s vss {0.15f*wire_scale}
Cw_unit12 unit12 vss {0.15f*wire_scale}
Cw_unit12_on_m1 unit12_on_m1 vss {0.15f*wire_scale}
Cw_unit13_c unit13_c vss {0.15f*wire_scale}
Cw_unit13_s unit13_s vss {0.15f*wire_scale}
Cw_unit13 unit13 vss {0.15f*wire_scale}
Cw_unit13_on_m1 unit13_on_m1 vss {0.15f*wire_scale}
Cw_unit13_on_m2 unit13_on_m2 vss {0.15f*wire_scale}
Cw_unit13_dump_m1 unit13_dump_m1 vss {0.15f*wire_scale}
Cw_unit14_c unit14_c vss {0.15f*wire_scale}
Cw_unit14_s unit14_s vss {0.15f*wire_scale}
Cw_unit14 unit14 vss {0.15f*wire_scale}
Cw_unit14_on_m1 unit14_on_m1 vss {0.15f*wire_scale}
Cw_unit14_on_m2 unit14_on_m2 vss {0.15f*wire_scale}
Cw_unit15_c unit15_c vss {0.15f*wire_scale}
Cw_unit15_s unit15_s vss {0.15f*wire_scale}
Cw_unit15 unit15 vss {0.15f*wire_scale}
Cw_unit15_on_m1 unit15_on_m1 vss {0.15f*wire_scale}
Cw_unit15_on_m2 unit15_on_m2 vss {0.15f*wire_scale}
Cw_unit15_on_m3 unit15_on_m3 vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
.ends ring_dac
