// Reset test in Icarus: every output of rx_logic known with clk2g held still
`timescale 1ps/1fs

module tb_reset;

  logic            clk2g = 1'b0;
  logic [7:0]      d2g = '0;
  logic [7:0]      e2g = '0;
  logic            clk_ref = 1'b0;
  logic            rst_n;
  logic [5:0]      reg_addr = '0;
  logic [15:0]     reg_wdata = '0;
  logic            reg_write = 1'b0;

  logic [7:0]      trim_sign;
  logic [7:0][2:0] trim_coarse;
  logic [7:0][2:0] trim_fine;
  logic            trim_short;
  logic [2:0]      band;
  logic [9:0]      dac;
  logic            clk_word;
  logic [31:0]     word;
  logic            word_valid;
  logic [15:0]     reg_rdata;
  logic            locked;
  logic            fault;
  logic [2:0]      ctle_peak;
  logic            ctle_low_bias;

  int unknowns = 0;
  int check_count = 0;

  rx_logic dut (.*);

  always #1000 clk_ref = ~clk_ref;

  // one count for each output port that holds an X or Z bit
  task automatic check_outputs(string moment);
    int previous;
    previous = unknowns;
    if ($isunknown(trim_sign)) unknowns++;
    if ($isunknown(trim_coarse)) unknowns++;
    if ($isunknown(trim_fine)) unknowns++;
    if ($isunknown(trim_short)) unknowns++;
    if ($isunknown(band)) unknowns++;
    if ($isunknown(dac)) unknowns++;
    if ($isunknown(clk_word)) unknowns++;
    if ($isunknown(word)) unknowns++;
    if ($isunknown(word_valid)) unknowns++;
    if ($isunknown(reg_rdata)) unknowns++;
    if ($isunknown(locked)) unknowns++;
    if ($isunknown(fault)) unknowns++;
    if ($isunknown(ctle_peak)) unknowns++;
    if ($isunknown(ctle_low_bias)) unknowns++;
    check_count++;
    if (unknowns != previous)
      $display("tb_reset: %0d unknown outputs %s", unknowns - previous, moment);
  endtask

  initial begin
    // in reset, then released with no clk2g edge at all
    #100;
    rst_n = 1'b0;
    #5000;
    check_outputs("in reset");
    rst_n = 1'b1;
    #20000;
    check_outputs("after release");

    // every register through the port
    for (int address = 0; address < 64; address++) begin
      @(negedge clk_ref);
      reg_addr = 6'(address);
      @(negedge clk_ref);
      check_outputs($sformatf("reading register %0d", address));
    end

    // the sequencer must find no ring and report it
    #2000000;
    check_outputs("2 us after release");
    reg_addr = 6'h05;
    @(negedge clk_ref);
    @(negedge clk_ref);
    $display("reset_fault = %0d", fault);
    $display("reset_fault_code = %0d", reg_rdata);
    $display("reset_checks = %0d", check_count);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
