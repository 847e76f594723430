* Two-stage CTLE

.subckt ctle inp inn cm outp outn short peak0 peak1 peak2 lowbias ib1 ib2 vdd vss
Xstage1 inp inn cm midp midn short peak0 peak1 peak2 lowbias ib1 vdd vss ctle_stage1
Xstage2 midp midn outp outn peak0 peak1 peak2 lowbias ib2 vdd vss ctle_stage2
.ends ctle
