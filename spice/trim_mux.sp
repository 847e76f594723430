* Offset trim tap selector, NMOS pass gates only
.subckt trim_mux sign m5 m4 m3 m2 m1 m0 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 trp trn vdd vss wire={wire_slicer}
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* bit complements
Ninv_sign_up sign_b sign vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_sign_down sign_b sign vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m5_up m5_b m5 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m5_down m5_b m5 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m4_up m4_b m4 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m4_down m4_b m4 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m3_up m3_b m3 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m3_down m3_b m3 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m2_up m2_b m2 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m2_down m2_b m2 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m1_up m1_b m1 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m1_down m1_b m1 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m0_up m0_b m0 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv_m0_down m0_b m0 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static select line
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* coarse tap tree
Npass_coarse_0_0 coarse_0_0 m3_b c0 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_0_1 coarse_0_0 m3 c1 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_0_2 coarse_0_1 m3_b c2 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_0_3 coarse_0_1 m3 c3 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_0_4 coarse_0_2 m3_b c4 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_0_5 coarse_0_2 m3 c5 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_0_6 coarse_0_3 m3_b c6 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_0_7 coarse_0_3 m3 c7 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_1_0 coarse_1_0 m4_b coarse_0_0 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_1_1 coarse_1_0 m4 coarse_0_1 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_1_2 coarse_1_1 m4_b coarse_0_2 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_1_3 coarse_1_1 m4 coarse_0_3 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_2_0 coarse m5_b coarse_1_0 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_coarse_2_1 coarse m5 coarse_1_1 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* fine tap tree
Npass_fine_0_0 fine_0_0 m0_b f0 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_0_1 fine_0_0 m0 f1 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_0_2 fine_0_1 m0_b f2 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_0_3 fine_0_1 m0 f3 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_0_4 fine_0_2 m0_b f4 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_0_5 fine_0_2 m0 f5 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_0_6 fine_0_3 m0_b f6 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_0_7 fine_0_3 m0 f7 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_1_0 fine_1_0 m1_b fine_0_0 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_1_1 fine_1_0 m1 fine_0_1 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_1_2 fine_1_1 m1_b fine_0_2 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_1_3 fine_1_1 m1 fine_0_3 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_2_0 fine m2_b fine_1_0 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Npass_fine_2_1 fine m2 fine_1_1 vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* polarity
* The fine taps lie above the coarse ones, so a set sign puts the fine tap on trp.
Nsign_coarse trn sign coarse vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nsign_fine trp sign fine vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nswap_coarse trp sign_b coarse vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nswap_fine trn sign_b fine vss nmos_slvt l=20n nfin=1 $ 1 fin: carries no DC current
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* hold against kickback from the trim pair
Chold_p trp vss {2f*cap_scale}
Chold_n trn vss {2f*cap_scale}

* wire loads: 0.15 fF a net times wire, the slicer group's (slicer, trim mux, trim ladder) scale wire_slicer;
* the benches set wire_slicer to wire_scale unless a margin case scales this group alone
Cw_sign_b sign_b vss {0.15f*wire}
Cw_m5_b m5_b vss {0.15f*wire}
Cw_m4_b m4_b vss {0.15f*wire}
Cw_m3_b m3_b vss {0.15f*wire}
Cw_m2_b m2_b vss {0.15f*wire}
Cw_m1_b m1_b vss {0.15f*wire}
Cw_m0_b m0_b vss {0.15f*wire}
Cw_coarse_0_0 coarse_0_0 vss {0.15f*wire}
Cw_coarse_0_1 coarse_0_1 vss {0.15f*wire}
Cw_coarse_0_2 coarse_0_2 vss {0.15f*wire}
Cw_coarse_0_3 coarse_0_3 vss {0.15f*wire}
Cw_coarse_1_0 coarse_1_0 vss {0.15f*wire}
Cw_coarse_1_1 coarse_1_1 vss {0.15f*wire}
Cw_coarse coarse vss {0.15f*wire}
Cw_fine_0_0 fine_0_0 vss {0.15f*wire}
Cw_fine_0_1 fine_0_1 vss {0.15f*wire}
Cw_fine_0_2 fine_0_2 vss {0.15f*wire}
Cw_fine_0_3 fine_0_3 vss {0.15f*wire}
Cw_fine_1_0 fine_1_0 vss {0.15f*wire}
Cw_fine_1_1 fine_1_1 vss {0.15f*wire}
Cw_fine fine vss {0.15f*wire}
Cw_trp trp vss {0.15f*wire}
Cw_trn trn vss {0.15f*wire}
.ends trim_mux
