* 1:2 demultiplexer cell of one slicer
.subckt demux_cell q ck_capture ck_select ck_split sel clk2g early late vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* capture on the opposite phase
Xcapture q ck_capture captured vdd vss demux_cell_rise_flop

* local select
Xselect sel ck_select pick vdd vss demux_cell_rise_flop
Npick_n_up pick_n pick vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: drives two pass gates
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npick_n_down pick_n pick vss vss nmos_slvt l=20n nfin=1 $ 1 fin: drives two pass gates
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* early line, loads while pick is high
Nearly_load_n early_d pick captured vss nmos_slvt l=20n nfin=1 $ 1 fin: one flop input behind it
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nearly_load_p early_d pick_n captured vdd pmos_slvt l=20n nfin=1 $ 1 fin: passes the high level
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nearly_keep_n early_d pick_n early_q vss nmos_slvt l=20n nfin=1 $ 1 fin: recirculates the held bit
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nearly_keep_p early_d pick early_q vdd pmos_slvt l=20n nfin=1 $ 1 fin: recirculates the held bit
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Xsplit_early early_d ck_split early_q vdd vss demux_cell_rise_flop

* late line, loads while pick is low
Nlate_load_n late_d pick_n captured vss nmos_slvt l=20n nfin=1 $ 1 fin: one flop input behind it
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlate_load_p late_d pick captured vdd pmos_slvt l=20n nfin=1 $ 1 fin: passes the high level
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlate_keep_n late_d pick late_q vss nmos_slvt l=20n nfin=1 $ 1 fin: recirculates the held bit
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlate_keep_p late_d pick_n late_q vdd pmos_slvt l=20n nfin=1 $ 1 fin: recirculates the held bit
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Xsplit_late late_d ck_split late_q vdd vss demux_cell_rise_flop

* retime, launched on the falling edge of clk2g
Xretime_early early_q clk2g early vdd vss demux_cell_fall_flop
Xretime_late late_q clk2g late vdd vss demux_cell_fall_flop

* wire loads
Cw_pick_n pick_n vss {0.15f*wire_scale}
Cw_early_d early_d vss {0.15f*wire_scale}
Cw_late_d late_d vss {0.15f*wire_scale}
.ends demux_cell

* rising-edge master-slave flop
.subckt demux_cell_rise_flop d ck q vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* local clock
Nck_n_up ck_n ck vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: light load on the ring phase
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nck_n_down ck_n ck vss vss nmos_slvt l=20n nfin=1 $ 1 fin: light load on the ring phase
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nck_p_up ck_p ck_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives four pass and keeper gates
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nck_p_down ck_p ck_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: drives four pass and keeper gates
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* input
Nin_up d_n d vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: one pass gate behind it
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nin_down d_n d vss vss nmos_slvt l=20n nfin=1 $ 1 fin: one pass gate behind it
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* master, transparent while ck is low
Nmaster_pass_n master ck_n d_n vss nmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_pass_p master ck_p d_n vdd pmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_fwd_up master_n master vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: one pass gate and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_fwd_down master_n master vss vss nmos_slvt l=20n nfin=1 $ 1 fin: one pass gate and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_up master_keep_p master_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_up_ck master ck_n master_keep_p vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_down_ck master ck_p master_keep_n vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_down master_keep_n master_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* slave, transparent while ck is high
Nslave_pass_n slave ck_p master_n vss nmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_pass_p slave ck_n master_n vdd pmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_fwd_up slave_n slave vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: output inverter and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_fwd_down slave_n slave vss vss nmos_slvt l=20n nfin=1 $ 1 fin: output inverter and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_up slave_keep_p slave_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_up_ck slave ck_p slave_keep_p vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_down_ck slave ck_n slave_keep_n vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_down slave_keep_n slave_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* output
Nout_up q slave_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: two flop inputs and pass gates
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nout_down q slave_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: two flop inputs and pass gates
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* wire loads
Cw_ck_n ck_n vss {0.15f*wire_scale}
Cw_ck_p ck_p vss {0.15f*wire_scale}
Cw_d_n d_n vss {0.15f*wire_scale}
Cw_master master vss {0.15f*wire_scale}
Cw_master_n master_n vss {0.15f*wire_scale}
Cw_master_keep_p master_keep_p vss {0.15f*wire_scale}
Cw_master_keep_n master_keep_n vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
Cw_slave_n slave_n vss {0.15f*wire_scale}
Cw_slave_keep_p slave_keep_p vss {0.15f*wire_scale}
Cw_slave_keep_n slave_keep_n vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
.ends demux_cell_rise_flop

* falling-edge master-slave flop with a stronger output
.subckt demux_cell_fall_flop d ck q vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* local clock
Nck_n_up ck_n ck vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: sixteen of these load clk2g
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nck_n_down ck_n ck vss vss nmos_slvt l=20n nfin=1 $ 1 fin: sixteen of these load clk2g
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nck_p_up ck_p ck_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives four pass and keeper gates
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nck_p_down ck_p ck_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: drives four pass and keeper gates
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* input
Nin_up d_n d vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: one pass gate behind it
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nin_down d_n d vss vss nmos_slvt l=20n nfin=1 $ 1 fin: one pass gate behind it
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* master, transparent while ck is high
Nmaster_pass_n master ck_p d_n vss nmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_pass_p master ck_n d_n vdd pmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_fwd_up master_n master vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: one pass gate and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_fwd_down master_n master vss vss nmos_slvt l=20n nfin=1 $ 1 fin: one pass gate and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_up master_keep_p master_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_up_ck master ck_p master_keep_p vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_down_ck master ck_n master_keep_n vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_keep_down master_keep_n master_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* slave, transparent while ck is low
Nslave_pass_n slave ck_n master_n vss nmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_pass_p slave ck_p master_n vdd pmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_fwd_up slave_n slave vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: output inverter and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_fwd_down slave_n slave vss vss nmos_slvt l=20n nfin=1 $ 1 fin: output inverter and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_up slave_keep_p slave_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_up_ck slave ck_n slave_keep_p vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_down_ck slave ck_p slave_keep_n vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_down slave_keep_n slave_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* output to the logic
Nout_up q slave_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: route and flop input in the logic
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nout_down q slave_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: route and flop input in the logic
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* wire loads
Cw_ck_n ck_n vss {0.15f*wire_scale}
Cw_ck_p ck_p vss {0.15f*wire_scale}
Cw_d_n d_n vss {0.15f*wire_scale}
Cw_master master vss {0.15f*wire_scale}
Cw_master_n master_n vss {0.15f*wire_scale}
Cw_master_keep_p master_keep_p vss {0.15f*wire_scale}
Cw_master_keep_n master_keep_n vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
Cw_slave_n slave_n vss {0.15f*wire_scale}
Cw_slave_keep_p slave_keep_p vss {0.15f*wire_scale}
Cw_slave_keep_n slave_keep_n vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
.ends demux_cell_fall_flop
