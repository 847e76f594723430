* StrongARM slicer with PMOS offset trim pair and NAND SR latch
.subckt slicer inp inn clk trp trn q qb vdd vss wire={wire_slicer}
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* input pair and tail
Ntail tail clk vss vss nmos_slvt l=20n nfin=10 $ 10 fins: 5 mV resolves in 47 ps at ss with the clock at 0.55 V
+ asej={10*junction_area} adej={10*junction_area} psej={10*junction_perimeter} pdej={10*junction_perimeter}
Ninp drain_p inp tail vss nmos_slvt l=20n nfin=8 $ 8 fins: 7.5 mV pair sigma of the 12 mV budget
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}
Ninn drain_n inn tail vss nmos_slvt l=20n nfin=8 $ 8 fins: matches Ninp
+ asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter}

* regenerative latch
Nlatch_n out_n out_p drain_p vss nmos_slvt l=20n nfin=4 $ 4 fins: mismatch divided by the pair's gain
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nlatch_p out_p out_n drain_n vss nmos_slvt l=20n nfin=4 $ 4 fins: matches Nlatch_n
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nload_n out_n out_p vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: pulls the losing side up fast
+ asej={3*junction_area} adej={3*junction_area} psej={3*junction_perimeter} pdej={3*junction_perimeter}
Nload_p out_p out_n vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: matches Nload_n
+ asej={3*junction_area} adej={3*junction_area} psej={3*junction_perimeter} pdej={3*junction_perimeter}

* precharge while clk is low
* The clock only reaches the ring rail (0.55 V), so these sit 0.12 to 0.19 V
* below vdd while the slicer decides. They are lvt, which leaks a seventh of slvt there.
Npre_out_n out_n clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: reset within a half period at ss
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Npre_out_p out_p clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches Npre_out_n
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Npre_drain_p drain_p clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: small node, light clock load
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npre_drain_n drain_n clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: matches Npre_drain_p
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* offset trim pair
* Each side mixes slvt and lvt fins because their trim gains move in opposite
* directions with the gate common mode, which jumps 7.5 steps at every coarse
* carry. Either flavour alone makes the carry step too large at ff or too small at tt.
Ntrim_tail trim_tail vss vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: limits the trim current once decided
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ntrim_p drain_p trp trim_tail vdd pmos_slvt l=20n nfin=2 $ 2 fins: trim range of 60 mV at tt with the lvt half
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ntrim_p_lvt drain_p trp trim_tail vdd pmos_lvt l=20n nfin=2 $ 2 fins: cancels the common-mode slope of the slvt half
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ntrim_n drain_n trn trim_tail vdd pmos_slvt l=20n nfin=2 $ 2 fins: matches Ntrim_p
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ntrim_n_lvt drain_n trn trim_tail vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches Ntrim_p_lvt
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* NAND SR latch
* Each latch output drives the bottom device of its NAND stack, so its load does
* not depend on the held state. With the input on top the held state showed up
* as 11 mV of hysteresis.
Nset_up q out_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: the latch took 22 ps of 65 at ss with one
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nset_hold q qb vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: holds q
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nset_hold_down q qb set_mid vss nmos_slvt l=20n nfin=2 $ 2 fins: stack of two
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nset_down set_mid out_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: stack of two
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nreset_up qb out_p vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: matches Nset_up
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nreset_hold qb q vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: holds qb
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nreset_hold_down qb q reset_mid vss nmos_slvt l=20n nfin=2 $ 2 fins: stack of two
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nreset_down reset_mid out_p vss vss nmos_slvt l=20n nfin=2 $ 2 fins: stack of two
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}

* wire loads: 0.15 fF a net times wire, the slicer group's (slicer, trim mux, trim ladder) scale wire_slicer;
* the benches set wire_slicer to wire_scale unless a margin case scales this group alone
Cw_tail tail vss {0.15f*wire}
Cw_drain_p drain_p vss {0.15f*wire}
Cw_drain_n drain_n vss {0.15f*wire}
Cw_out_p out_p vss {0.15f*wire}
Cw_out_n out_n vss {0.15f*wire}
Cw_trim_tail trim_tail vss {0.15f*wire}
Cw_set_mid set_mid vss {0.15f*wire}
Cw_reset_mid reset_mid vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
.ends slicer
