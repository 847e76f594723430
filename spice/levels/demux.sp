* Divider and 1:2 demultiplexer of the eight slicers

.subckt demux q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 rst_n
+ d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7 e2g0 e2g1 e2g2 e2g3 e2g4 e2g5 e2g6 e2g7
+ clk2g vdd vss

* divider and select
Xdiv ck0 ck3 rst_n clk2g sel sel_early vdd vss div2

* Cells 0 to 3 split late in their capture window and cells 4 to 7 early, so
* every split flop changes well clear of the falling edge of clk2g. The cells
* that select on ck6 and ck7 take the divider's own state, sel_early, and
* those on ck0 to ck2 the divider resampled on ck3, sel.
Xcell0 q0 ck4 ck6 ck2 sel_early clk2g d2g0 d2g4 vdd vss demux_cell
Xcell1 q1 ck5 ck7 ck3 sel_early clk2g e2g0 e2g4 vdd vss demux_cell
Xcell2 q2 ck6 ck0 ck4 sel clk2g d2g1 d2g5 vdd vss demux_cell
Xcell3 q3 ck7 ck1 ck5 sel clk2g e2g1 e2g5 vdd vss demux_cell
Xcell4 q4 ck0 ck7 ck3 sel_early clk2g d2g2 d2g6 vdd vss demux_cell
Xcell5 q5 ck1 ck0 ck4 sel clk2g e2g2 e2g6 vdd vss demux_cell
Xcell6 q6 ck2 ck1 ck5 sel clk2g d2g3 d2g7 vdd vss demux_cell
Xcell7 q7 ck3 ck2 ck6 sel clk2g e2g3 e2g7 vdd vss demux_cell
.ends demux
