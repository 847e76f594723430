* Offset trim ladder shared by the eight slicers
.subckt trim_ladder c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 vdd vss wire={wire_slicer}

* The fine taps sit above the coarse ones, so the trim pair's gate common mode
* falls by 7.5 steps at every coarse carry. With the fine taps at the bottom it
* rose, and at ff the trim gain climbs with the common mode below about 0.2 V.

* top, sets the string current near 50 uA and keeps f7 below 0.35 V
Rtop vdd f7 {7500*res_scale}

* fine taps, one step of 90 ohm each
Rf76 f7 f6 {90*res_scale}
Rf65 f6 f5 {90*res_scale}
Rf54 f5 f4 {90*res_scale}
Rf43 f4 f3 {90*res_scale}
Rf32 f3 f2 {90*res_scale}
Rf21 f2 f1 {90*res_scale}
Rf10 f1 f0 {90*res_scale}

* half step between f0 and c0
Rhalf f0 c0 {45*res_scale}

* coarse taps, eight steps apart
Rc01 c0 c1 {720*res_scale}
Rc12 c1 c2 {720*res_scale}
Rc23 c2 c3 {720*res_scale}
Rc34 c3 c4 {720*res_scale}
Rc45 c4 c5 {720*res_scale}
Rc56 c5 c6 {720*res_scale}
Rc67 c6 c7 {720*res_scale}

* bottom, keeps c7 near 40 mV
Rbottom c7 vss {800*res_scale}

* wire loads: 0.15 fF a net times wire, the slicer group's (slicer, trim mux, trim ladder) scale wire_slicer;
* the benches set wire_slicer to wire_scale unless a margin case scales this group alone
Cw_c0 c0 vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_c4 c4 vss {0.15f*wire}
Cw_c5 c5 vss {0.15f*wire}
Cw_c6 c6 vss {0.15f*wire}
Cw_c7 c7 vss {0.15f*wire}
Cw_f0 f0 vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Cw_f2 f2 vss {0.15f*wire}
Cw_f3 f3 vss {0.15f*wire}
Cw_f4 f4 vss {0.15f*wire}
Cw_f5 f5 vss {0.15f*wire}
Cw_f6 f6 vss {0.15f*wire}
Cw_f7 f7 vss {0.15f*wire}
.ends trim_ladder
