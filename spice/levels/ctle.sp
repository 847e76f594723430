* Two-stage CTLE

.subckt ctle inp inn outp outn short ib1 ib2 vdd vss
Xstage1 inp inn midp midn short ib1 vdd vss ctle_stage1
Xstage2 midp midn outp outn ib2 vdd vss ctle_stage2
.ends ctle
