* Divide-by-two of one ring phase, with the resampled demux select and the
* divider's own state as the select of the cells that sample early
.subckt div2 ck ck_select rst_n clk2g sel sel_early vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* reset polarity
Nrst_up rst rst_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static control
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nrst_down rst rst_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static control
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* divider, an inverting flop fed back on itself
Xtoggle toggle ck rst_n rst toggle vdd vss div2_flop

* clk2g driver
Nclk_n_up clk2g_n toggle vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: a third of the final stage
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nclk_n_down clk2g_n toggle vss vss nmos_slvt l=20n nfin=2 $ 2 fins: a third of the final stage
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nclk_up clk2g clk2g_n vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: sixteen retime flops and the logic's clock input
+ asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter}
Nclk_down clk2g clk2g_n vss vss nmos_slvt l=20n nfin=6 $ 6 fins: sixteen retime flops and the logic's clock input
+ asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter}

* select, the divider resampled on ck_select
Ntoggle_n_up toggle_n toggle vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: one flop input and the early select driver
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ntoggle_n_down toggle_n toggle vss vss nmos_slvt l=20n nfin=2 $ 2 fins: one flop input and the early select driver
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Xselect toggle_n ck_select rst_n rst select vdd vss div2_flop
Nsel_n_up sel_n select vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: a third of the final stage
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nsel_n_down sel_n select vss vss nmos_slvt l=20n nfin=1 $ 1 fin: a third of the final stage
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nsel_up sel sel_n vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: five select flop inputs across the demux
+ asej={3*junction_area} adej={3*junction_area} psej={3*junction_perimeter} pdej={3*junction_perimeter}
Nsel_down sel sel_n vss vss nmos_slvt l=20n nfin=3 $ 3 fins: five select flop inputs across the demux
+ asej={3*junction_area} adej={3*junction_area} psej={3*junction_perimeter} pdej={3*junction_perimeter}

* early select, the divider's state buffered: the select flop inverts, so sel
* equals toggle as sampled on ck3, and sel_early equals sel from ck3 to the
* next ck0. It is valid from about 70 ps after ck0, so select flops clocked on
* ck6 and ck7 see it settled for about 100 ps either side, where sel through
* the ck3 resample reaches ck6 with 12 ps to spare at ss with doubled wires
Nsel_early_up sel_early toggle_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: three select flop inputs across the demux
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nsel_early_down sel_early toggle_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: three select flop inputs across the demux
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* wire loads
Cw_rst rst vss {0.15f*wire_scale}
Cw_clk2g_n clk2g_n vss {0.15f*wire_scale}
Cw_clk2g clk2g vss {0.15f*wire_scale}
Cw_toggle_n toggle_n vss {0.15f*wire_scale}
Cw_sel_n sel_n vss {0.15f*wire_scale}
Cw_sel sel vss {0.15f*wire_scale}
Cw_sel_early sel_early vss {0.15f*wire_scale}
.ends div2

* Inverting rising-edge flop, q low while rst is high. The master resets through
* a NOR and the slave through a NAND, so both halves agree during reset and q
* cannot glitch when rst_n is released with ck high.
.subckt div2_flop d ck rst_n rst q vdd vss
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

* master, transparent while ck is low
Nmaster_pass_n master ck_n d vss nmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_pass_p master ck_p d vdd pmos_slvt l=20n nfin=1 $ 1 fin: small latch node
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_nor_up_rst master_nor_p rst vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: stacked pull-up of the NOR
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nmaster_nor_up master_n master master_nor_p vdd pmos_slvt l=20n nfin=2 $ 2 fins: stacked pull-up of the NOR
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nmaster_nor_down master_n master vss vss nmos_slvt l=20n nfin=1 $ 1 fin: one pass gate and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nmaster_nor_down_rst master_n rst vss vss nmos_slvt l=20n nfin=1 $ 1 fin: holds the reset state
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
Nslave_nand_up slave_n slave vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: output inverter and keeper
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_nand_up_rst slave_n rst_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: holds the reset state
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_nand_down slave_n slave slave_nand_n vss nmos_slvt l=20n nfin=2 $ 2 fins: stacked pull-down of the NAND
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nslave_nand_down_rst slave_nand_n rst_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: stacked pull-down of the NAND
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nslave_keep_up slave_keep_p slave_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_up_ck slave ck_p slave_keep_p vdd pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_down_ck slave ck_n slave_keep_n vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nslave_keep_down slave_keep_n slave_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: keeper only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* output
Nout_up q slave_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: own input, clk2g driver and one inverter
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nout_down q slave_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: own input, clk2g driver and one inverter
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* wire loads
Cw_ck_n ck_n vss {0.15f*wire_scale}
Cw_ck_p ck_p vss {0.15f*wire_scale}
Cw_master master vss {0.15f*wire_scale}
Cw_master_n master_n vss {0.15f*wire_scale}
Cw_master_nor_p master_nor_p vss {0.15f*wire_scale}
Cw_master_keep_p master_keep_p vss {0.15f*wire_scale}
Cw_master_keep_n master_keep_n vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
Cw_slave_n slave_n vss {0.15f*wire_scale}
Cw_slave_nand_n slave_nand_n vss {0.15f*wire_scale}
Cw_slave_keep_p slave_keep_p vss {0.15f*wire_scale}
Cw_slave_keep_n slave_keep_n vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
.ends div2_flop
