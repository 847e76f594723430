* Differential ring stage with band capacitors and reset kick
.subckt ring_stage inp inn outp outn band0 band1 band2 kick_n tail vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* main inverters
* The stage is scaled so that about 1.5 mA of tail current gives 4 GHz in the
* middle bands, and device capacitance, not the 0.15 fF wire, sets each node.
Nmain_up_p outp inp vdd vdd pmos_slvt l=20n nfin=640 $ 640 fins: pulls up from a gate at the tail level
+ asej={640*junction_area} adej={640*junction_area} psej={640*junction_perimeter} pdej={640*junction_perimeter}
Nmain_down_p outp inp tail vss nmos_lvt l=20n nfin=640 $ 640 fins lvt: swing near 0.3 V at tt, low level above the DAC's headroom
+ asej={640*junction_area} adej={640*junction_area} psej={640*junction_perimeter} pdej={640*junction_perimeter}
Nmain_up_n outn inn vdd vdd pmos_slvt l=20n nfin=640 $ matches Nmain_up_p
+ asej={640*junction_area} adej={640*junction_area} psej={640*junction_perimeter} pdej={640*junction_perimeter}
Nmain_down_n outn inn tail vss nmos_lvt l=20n nfin=640 $ matches Nmain_down_p
+ asej={640*junction_area} adej={640*junction_area} psej={640*junction_perimeter} pdej={640*junction_perimeter}

* cross-coupled pair
Ncross_up_p outp outn vdd vdd pmos_slvt l=20n nfin=320 $ 320 fins: half the main devices, antiphase without latching
+ asej={320*junction_area} adej={320*junction_area} psej={320*junction_perimeter} pdej={320*junction_perimeter}
Ncross_down_p outp outn tail vss nmos_lvt l=20n nfin=320 $ as Ncross_up_p
+ asej={320*junction_area} adej={320*junction_area} psej={320*junction_perimeter} pdej={320*junction_perimeter}
Ncross_up_n outn outp vdd vdd pmos_slvt l=20n nfin=320 $ matches Ncross_up_p
+ asej={320*junction_area} adej={320*junction_area} psej={320*junction_perimeter} pdej={320*junction_perimeter}
Ncross_down_n outn outp tail vss nmos_lvt l=20n nfin=320 $ matches Ncross_down_p
+ asej={320*junction_area} adej={320*junction_area} psej={320*junction_perimeter} pdej={320*junction_perimeter}

* reset kick, outp high and outn low while kick_n is low
Nkick_inv_up kick kick_n vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: drives the wide kick pull-down
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nkick_inv_down kick kick_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: static control
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nkick_up outp kick_n vdd vdd pmos_slvt l=20n nfin=1280 $ 1280 fins: slvt at twice the main pull-down, which carries the whole DAC current
+ asej={1280*junction_area} adej={1280*junction_area} psej={1280*junction_perimeter} pdej={1280*junction_perimeter}
Nkick_down outn kick vss vss nmos_slvt l=20n nfin=640 $ 640 fins: beats the main pull-up
+ asej={640*junction_area} adej={640*junction_area} psej={640*junction_perimeter} pdej={640*junction_perimeter}

* band select, a high band bit removes its capacitors
Nband0_inv_up sel0 band0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband0_inv_down sel0 band0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband1_inv_up sel1 band1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband1_inv_down sel1 band1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband2_inv_up sel2 band2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband2_inv_down sel2 band2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* band capacitors, one, two and four units a side
* A removed plate is held at vdd through 10 Mohm from its band bit, so the off
* switch never clamps it on a low swing.
Cband0_p outp plate0_p {8.8f*cap_scale} $ 1 x 8.8 fF: eight bands over about 1.5
Nswitch0_p plate0_p sel0 vss vss nmos_lvt l=20n nfin=18 $ 18 fins: switch time constant near 2 ps
+ asej={18*junction_area} adej={18*junction_area} psej={18*junction_perimeter} pdej={18*junction_perimeter}
Rplate0_p plate0_p band0 {10Meg*res_scale}
Cband1_p outp plate1_p {17.6f*cap_scale} $ 2 x 8.8 fF: eight bands over about 1.5
Nswitch1_p plate1_p sel1 vss vss nmos_lvt l=20n nfin=36 $ 36 fins: switch time constant near 2 ps
+ asej={36*junction_area} adej={36*junction_area} psej={36*junction_perimeter} pdej={36*junction_perimeter}
Rplate1_p plate1_p band1 {10Meg*res_scale}
Cband2_p outp plate2_p {35.2f*cap_scale} $ 4 x 8.8 fF: eight bands over about 1.5
Nswitch2_p plate2_p sel2 vss vss nmos_lvt l=20n nfin=72 $ 72 fins: switch time constant near 2 ps
+ asej={72*junction_area} adej={72*junction_area} psej={72*junction_perimeter} pdej={72*junction_perimeter}
Rplate2_p plate2_p band2 {10Meg*res_scale}
Cband0_n outn plate0_n {8.8f*cap_scale}
Nswitch0_n plate0_n sel0 vss vss nmos_lvt l=20n nfin=18 $ matches Nswitch0_p
+ asej={18*junction_area} adej={18*junction_area} psej={18*junction_perimeter} pdej={18*junction_perimeter}
Rplate0_n plate0_n band0 {10Meg*res_scale}
Cband1_n outn plate1_n {17.6f*cap_scale}
Nswitch1_n plate1_n sel1 vss vss nmos_lvt l=20n nfin=36 $ matches Nswitch1_p
+ asej={36*junction_area} adej={36*junction_area} psej={36*junction_perimeter} pdej={36*junction_perimeter}
Rplate1_n plate1_n band1 {10Meg*res_scale}
Cband2_n outn plate2_n {35.2f*cap_scale}
Nswitch2_n plate2_n sel2 vss vss nmos_lvt l=20n nfin=72 $ matches Nswitch2_p
+ asej={72*junction_area} adej={72*junction_area} psej={72*junction_perimeter} pdej={72*junction_perimeter}
Rplate2_n plate2_n band2 {10Meg*res_scale}

* wire loads
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_kick kick vss {0.15f*wire_scale}
Cw_sel0 sel0 vss {0.15f*wire_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale}
Cw_plate0_p plate0_p vss {0.15f*wire_scale}
Cw_plate1_p plate1_p vss {0.15f*wire_scale}
Cw_plate2_p plate2_p vss {0.15f*wire_scale}
Cw_plate0_n plate0_n vss {0.15f*wire_scale}
Cw_plate1_n plate1_n vss {0.15f*wire_scale}
Cw_plate2_n plate2_n vss {0.15f*wire_scale}
.ends ring_stage
