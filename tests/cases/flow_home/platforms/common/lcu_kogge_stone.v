module _80_lcu_kogge_stone; endmodule
