* Differential ring stage with band capacitors and reset kick
.subckt ring_stage inp inn outp outn band0 band1 band2 kick_n tail vdd vss

* main inverters
Nmain_up_p outp inp vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: twice the cross pair
Nmain_down_p outp inp tail vss nmos_slvt l=20n nfin=4 $ 4 fins: tail near 0.4 V at the DAC current
Nmain_up_n outn inn vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: matches Nmain_up_p
Nmain_down_n outn inn tail vss nmos_slvt l=20n nfin=4 $ 4 fins: matches Nmain_down_p

* cross-coupled pair
Ncross_up_p outp outn vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: keeps antiphase without latching the ring
Ncross_down_p outp outn tail vss nmos_slvt l=20n nfin=2 $ 2 fins: as Ncross_up_p
Ncross_up_n outn outp vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: matches Ncross_up_p
Ncross_down_n outn outp tail vss nmos_slvt l=20n nfin=2 $ 2 fins: matches Ncross_down_p

* reset kick, outp high and outn low while kick_n is low
Nkick_inv_up kick kick_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Nkick_inv_down kick kick_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
Nkick_up outp kick_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: the pull-down it fights is limited by the DAC
Nkick_down outn kick vss vss nmos_slvt l=20n nfin=4 $ 4 fins: beats the main pull-up, whose gate sits at the tail

* band select, a high band bit removes its capacitors
Nband0_inv_up sel0 band0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Nband0_inv_down sel0 band0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
Nband1_inv_up sel1 band1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Nband1_inv_down sel1 band1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
Nband2_inv_up sel2 band2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Nband2_inv_down sel2 band2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control

* band capacitors, one, two and four unit cells a side
* Every cell has its own plate and switch, so the plate wire load scales with the
* weight too. One capacitor a bit would see a single plate load and weigh more than binary.
* A removed plate is held at vdd through 10 Mohm from its band bit. Left floating it
* sat near vss, the off switch clamped it on every low swing, and the frequency
* drifted for nanoseconds after start.
Cband0a_p outp plate0a_p {0.28f*cap_scale}
Nswitch0a_p plate0a_p sel0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch time constant about 1.5 ps
Rplate0a_p plate0a_p band0 {10Meg*res_scale} $ holds a removed plate at vdd
Cband1a_p outp plate1a_p {0.28f*cap_scale}
Nswitch1a_p plate1a_p sel1 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate1a_p plate1a_p band1 {10Meg*res_scale}
Cband1b_p outp plate1b_p {0.28f*cap_scale}
Nswitch1b_p plate1b_p sel1 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate1b_p plate1b_p band1 {10Meg*res_scale}
Cband2a_p outp plate2a_p {0.28f*cap_scale}
Nswitch2a_p plate2a_p sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2a_p plate2a_p band2 {10Meg*res_scale}
Cband2b_p outp plate2b_p {0.28f*cap_scale}
Nswitch2b_p plate2b_p sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2b_p plate2b_p band2 {10Meg*res_scale}
Cband2c_p outp plate2c_p {0.28f*cap_scale}
Nswitch2c_p plate2c_p sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2c_p plate2c_p band2 {10Meg*res_scale}
Cband2d_p outp plate2d_p {0.28f*cap_scale}
Nswitch2d_p plate2d_p sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2d_p plate2d_p band2 {10Meg*res_scale}
Cband0a_n outn plate0a_n {0.28f*cap_scale}
Nswitch0a_n plate0a_n sel0 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate0a_n plate0a_n band0 {10Meg*res_scale}
Cband1a_n outn plate1a_n {0.28f*cap_scale}
Nswitch1a_n plate1a_n sel1 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate1a_n plate1a_n band1 {10Meg*res_scale}
Cband1b_n outn plate1b_n {0.28f*cap_scale}
Nswitch1b_n plate1b_n sel1 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate1b_n plate1b_n band1 {10Meg*res_scale}
Cband2a_n outn plate2a_n {0.28f*cap_scale}
Nswitch2a_n plate2a_n sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2a_n plate2a_n band2 {10Meg*res_scale}
Cband2b_n outn plate2b_n {0.28f*cap_scale}
Nswitch2b_n plate2b_n sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2b_n plate2b_n band2 {10Meg*res_scale}
Cband2c_n outn plate2c_n {0.28f*cap_scale}
Nswitch2c_n plate2c_n sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2c_n plate2c_n band2 {10Meg*res_scale}
Cband2d_n outn plate2d_n {0.28f*cap_scale}
Nswitch2d_n plate2d_n sel2 vss vss nmos_lvt l=20n nfin=1 $ matches Nswitch0a_p
Rplate2d_n plate2d_n band2 {10Meg*res_scale}

* wire loads
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_kick kick vss {0.15f*wire_scale}
Cw_sel0 sel0 vss {0.15f*wire_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale}
Cw_plate0a_p plate0a_p vss {0.15f*wire_scale}
Cw_plate1a_p plate1a_p vss {0.15f*wire_scale}
Cw_plate1b_p plate1b_p vss {0.15f*wire_scale}
Cw_plate2a_p plate2a_p vss {0.15f*wire_scale}
Cw_plate2b_p plate2b_p vss {0.15f*wire_scale}
Cw_plate2c_p plate2c_p vss {0.15f*wire_scale}
Cw_plate2d_p plate2d_p vss {0.15f*wire_scale}
Cw_plate0a_n plate0a_n vss {0.15f*wire_scale}
Cw_plate1a_n plate1a_n vss {0.15f*wire_scale}
Cw_plate1b_n plate1b_n vss {0.15f*wire_scale}
Cw_plate2a_n plate2a_n vss {0.15f*wire_scale}
Cw_plate2b_n plate2b_n vss {0.15f*wire_scale}
Cw_plate2c_n plate2c_n vss {0.15f*wire_scale}
Cw_plate2d_n plate2d_n vss {0.15f*wire_scale}
.ends ring_stage
