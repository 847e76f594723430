* Reset kick of the ring, on the outputs of stage 0 only
.subckt ring_kick outp outn rst_n vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides

* kick, outp high and outn low while rst_n is low
* Stage 0 fights the kick with the whole DAC current, so outp settles a little
* below vdd. That still leaves the ring well off its common-mode state.
Nkick_inv_up kick rst_n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the kick pull-down
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nkick_inv_down kick rst_n vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static control
+ asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Nkick_up outp rst_n vdd vdd pmos_slvt l=20n nfin=160 $ 160 fins: carries the DAC current that stage 0 draws through outp
+ asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter}
Nkick_down outn kick vss vss nmos_slvt l=20n nfin=80 $ 80 fins: beats the main pull-up of outn
+ asej={80*junction_area} adej={80*junction_area} psej={80*junction_perimeter} pdej={80*junction_perimeter}

* wire loads
Cw_kick kick vss {0.15f*wire_scale}
.ends ring_kick
