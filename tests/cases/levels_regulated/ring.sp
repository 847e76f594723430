* ring with the port order of the lane's
.subckt ring rst_n ibdac ck0 vdd vss
.ends ring
