* Phase buffer, ring swing to a clock of 0 to vring
.subckt phase_buffer inp inn out vdd vss wire={wire_clock}
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* input inverters, threshold raised toward the ring's mid swing
Nin_up_p front_n inp vdd vdd pmos_slvt l=20n nfin=12 $ 12 fins: threshold 0.35 to 0.37 V, near the ring's mid swing on 0.55 V
+ asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter}
Nin_down_p front_n inp vss vss nmos_rvt l=20n nfin=4 $ 4 fins rvt: loses to the pull-up at the ring's low level, about 0.27 V
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nin_up_n front_p inn vdd vdd pmos_slvt l=20n nfin=12 $ matches Nin_up_p
+ asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter}
Nin_down_n front_p inn vss vss nmos_rvt l=20n nfin=4 $ matches Nin_down_p
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

* cross-coupled restore, keeps the duty cycle symmetric
Nlatch_up_p front_p front_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: couples the halves without holding off the input inverters
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nlatch_down_p front_p front_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: couples the halves without holding off the input inverters
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nlatch_up_n front_n front_p vdd vdd pmos_slvt l=20n nfin=2 $ matches Nlatch_up_p
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nlatch_down_n front_n front_p vss vss nmos_slvt l=20n nfin=2 $ matches Nlatch_down_p
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* predriver and dummy
Npre_up drive front_p vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: fanout of three into the driver
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Npre_down drive front_p vss vss nmos_slvt l=20n nfin=2 $ 2 fins: fanout of three into the driver
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ndummy_up dummy front_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: loads front_n like front_p
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ndummy_down dummy front_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: loads front_n like front_p
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* output driver
Nout_up out drive vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: drives about 5 fF of clock load
+ asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter}
Nout_down out drive vss vss nmos_slvt l=20n nfin=4 $ 4 fins: drives about 5 fF of clock load
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

* wire loads: 0.15 fF a net times wire, the clock-phase group's (phase buffers and routes) scale wire_clock;
* the benches set wire_clock to wire_scale unless a margin case scales this group alone
Cw_front_p front_p vss {0.15f*wire}
Cw_front_n front_n vss {0.15f*wire}
Cw_drive drive vss {0.15f*wire}
Cw_dummy dummy vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends phase_buffer
