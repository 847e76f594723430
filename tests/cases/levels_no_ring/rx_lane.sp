* rx_lane cut down to the elements the reduced decks sort by

.subckt rx_lane padp padn iref rst_n vdda vddc vddd vss
xterm padp padn vdda vss rx_term
xctle padp padn slp sln short ib1 ib2 vdda vss ctle
xbias iref ib1 ib2 ibdac ibreg vdda vss rx_bias
xslicer0 slp sln ck0 trp0 trn0 q0 qb0 vddd vss slicer
xreg vddc vring ibreg vss ring_regulator
xosc rst_n ibdac
+ ck0 vring vss ring
croute0 ck0 vss {1f*wire_clock}
.ends rx_lane
