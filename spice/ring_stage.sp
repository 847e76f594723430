* Differential ring stage with a bank of band capacitors
.subckt ring_stage inp inn outp outn band0 band1 band2 tail vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* main inverters
* The pull-downs are slvt, so the ring runs on about 0.27 V of gate drive at
* ss 0 C and leaves the DAC below it enough headroom on a 0.55 V rail.
Nmain_up_p outp inp vdd vdd pmos_slvt l=20n nfin=560 $ 560 fins: pulls up from a gate at the tail level
+ asej={560*junction_area} adej={560*junction_area} psej={560*junction_perimeter} pdej={560*junction_perimeter}
Nmain_down_p outp inp tail vss nmos_slvt l=20n nfin=480 $ 480 fins: about 4.5 GHz at 1.4 mA at ss 0 C, band 7
+ asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter}
Nmain_up_n outn inn vdd vdd pmos_slvt l=20n nfin=560 $ matches Nmain_up_p
+ asej={560*junction_area} adej={560*junction_area} psej={560*junction_perimeter} pdej={560*junction_perimeter}
Nmain_down_n outn inn tail vss nmos_slvt l=20n nfin=480 $ matches Nmain_down_p
+ asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter}

* cross-coupled pair
Ncross_up_p outp outn vdd vdd pmos_slvt l=20n nfin=100 $ 100 fins: a fifth of the main devices, holds antiphase at little cost in speed
+ asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter}
Ncross_down_p outp outn tail vss nmos_slvt l=20n nfin=100 $ as Ncross_up_p
+ asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter}
Ncross_up_n outn outp vdd vdd pmos_slvt l=20n nfin=100 $ matches Ncross_up_p
+ asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter}
Ncross_down_n outn outp tail vss nmos_slvt l=20n nfin=100 $ matches Ncross_down_p
+ asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter}

* band select, a high band bit raises its plate and removes its capacitors
Nband0_inv_up sel0 band0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband0_inv_down sel0 band0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nplate0_up plate0 sel0 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: the halves' currents cancel on the shared plate
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nplate0_down plate0 sel0 vss vss nmos_lvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nband1_inv_up sel1 band1 vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband1_inv_down sel1 band1 vss vss nmos_lvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nplate1_up plate1 sel1 vdd vdd pmos_lvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nplate1_down plate1 sel1 vss vss nmos_lvt l=20n nfin=8
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Nband2_inv_up sel2 band2 vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nband2_inv_down sel2 band2 vss vss nmos_lvt l=20n nfin=2
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nplate2_up plate2 sel2 vdd vdd pmos_lvt l=20n nfin=16
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}
Nplate2_down plate2 sel2 vss vss nmos_lvt l=20n nfin=16
+ asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter}

* band capacitors, one, two and four units a side
* Each unit is the gate of an lvt device on the ring node with its channel on
* the plate. Gate capacitance grows at the fast corner, where the swing is
* smallest, so the band steps cover the same share of the range at every
* corner, which fixed capacitors at -15% there did not. With the plate at vdd
* the channel is off and about a third of the capacitance stays.
Ncap0_p plate0 outp plate0 vss nmos_lvt l=20n nfin=170 $ 1 x 170 fins
+ asej={170*junction_area} adej={170*junction_area} psej={170*junction_perimeter} pdej={170*junction_perimeter}
Ncap0_n plate0 outn plate0 vss nmos_lvt l=20n nfin=170 $ matches Ncap0_p
+ asej={170*junction_area} adej={170*junction_area} psej={170*junction_perimeter} pdej={170*junction_perimeter}
Ncap1_p plate1 outp plate1 vss nmos_lvt l=20n nfin=340 $ 2 x 170 fins
+ asej={340*junction_area} adej={340*junction_area} psej={340*junction_perimeter} pdej={340*junction_perimeter}
Ncap1_n plate1 outn plate1 vss nmos_lvt l=20n nfin=340 $ matches Ncap1_p
+ asej={340*junction_area} adej={340*junction_area} psej={340*junction_perimeter} pdej={340*junction_perimeter}
Ncap2_p plate2 outp plate2 vss nmos_lvt l=20n nfin=680 $ 4 x 170 fins
+ asej={680*junction_area} adej={680*junction_area} psej={680*junction_perimeter} pdej={680*junction_perimeter}
Ncap2_n plate2 outn plate2 vss nmos_lvt l=20n nfin=680 $ matches Ncap2_p
+ asej={680*junction_area} adej={680*junction_area} psej={680*junction_perimeter} pdej={680*junction_perimeter}

* wire loads
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_sel0 sel0 vss {0.15f*wire_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale}
Cw_plate0 plate0 vss {0.15f*wire_scale}
Cw_plate1 plate1 vss {0.15f*wire_scale}
Cw_plate2 plate2 vss {0.15f*wire_scale}
.ends ring_stage
