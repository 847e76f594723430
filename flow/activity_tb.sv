// Routed rx_logic against the lane model, dumped for a window of lock
`timescale 1ps/1fs

module activity_tb;

  logic            clk_ref = 1'b0;
  logic            rst_n = 1'b1;
  logic            clk2g;
  logic [7:0]      d2g;
  logic [7:0]      e2g;
  logic [7:0]      trim_sign;
  logic [7:0][2:0] trim_coarse;
  logic [7:0][2:0] trim_fine;
  logic            trim_short;
  logic [2:0]      band;
  logic [9:0]      dac;
  logic            clk_word;
  logic [31:0]     word;
  logic            word_valid;
  logic [5:0]      reg_addr = '0;
  logic [15:0]     reg_wdata = '0;
  logic            reg_write = 1'b0;
  logic [15:0]     reg_rdata;
  logic            locked;
  logic            fault;
  logic [2:0]      ctle_peak;
  logic            ctle_low_bias;

  real   stop_us = 60.0;
  real   settle_us = 1.0;
  real   window_us = 2.0;
  string dump_path = "activity.vcd";

  rx_logic dut (.*);

  lane_model model (
    .rst_n, .band, .dac, .trim_sign, .trim_coarse, .trim_fine, .trim_short, .ctle_peak,
    .clk2g, .d2g, .e2g
  );

  always #1000 clk_ref = ~clk_ref;

  // register port, one access per clk_ref cycle
  task automatic reg_read(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    @(negedge clk_ref);
    value = reg_rdata;
  endtask

  task automatic stop(input string what);
    logic [15:0] code;
    logic [15:0] status;
    reg_read(6'h05, code);
    reg_read(6'h04, status);
    $display("activity_tb: %s at %.3f us, fault code %0d in state %0d", what, $realtime * 1e-6, code,
             status[11:8]);
  endtask

  task automatic dump_locked();
    // The cell models' flops start at one and take their asynchronous resets
    // on an edge, so a reset low from time zero resets nothing, and one gated
    // by a flop (the word domain's flush) only once that flop has been reset.
    // We pulse rst_n once before the reset proper.
    #1000;
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    #1000;
    rst_n = 1'b0;
    #10000;
    rst_n = 1'b1;

    fork
      @(posedge locked);
      @(posedge fault);
      #(stop_us * 1e6 - $realtime);
    join_any
    disable fork;
    if (!locked) begin
      stop("no lock");
      return;
    end
    $display("lock_us = %.3f", $realtime * 1e-6);

    // The CTLE adaptation runs once after lock, and the lane then stays as it
    // leaves it. We poll its done bit, then leave the register port still.
    fork
      begin
        logic [15:0] value;
        do
          reg_read(6'h09, value);
        while (!value[3]);
      end
      #(stop_us * 1e6 - $realtime);
    join_any
    disable fork;
    if ($realtime >= stop_us * 1e6) begin
      stop("no end of the CTLE adaptation");
      return;
    end
    $display("adapt_us = %.3f", $realtime * 1e-6);
    reg_addr = '0;

    // Only the logic's own nets are dumped, one level deep, so that every
    // name is a net of the routed netlist.
    #(settle_us * 1e6);
    $dumpfile(dump_path);
    $dumpvars(1, dut);
    $display("window_start_us = %.3f", $realtime * 1e-6);
    #(window_us * 1e6);
    $dumpflush;
    $display("window_end_us = %.3f", $realtime * 1e-6);
    $display("locked_after = %0d", locked);
    $display("fault_after = %0d", fault);
  endtask

  initial begin
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("settle_us=%f", settle_us));
    void'($value$plusargs("window_us=%f", window_us));
    void'($value$plusargs("dump=%s", dump_path));
    dump_locked();
    $finish;
  end

endmodule
