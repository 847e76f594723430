// Lane testbench: rx_logic trained against the real-number lane model
`timescale 1ps/1fs

module tb_lane;

  localparam real REF_HALF_PS = 1000.0;
  localparam real BIT_PS = 62.5;
  localparam real ADAPT_WAIT_US = 20.0;

  logic            clk_ref = 1'b0;
  logic            rst_n = 1'b0;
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

  real     stop_us = 60.0;
  real     restart_us = -1.0;
  int      restart_state = -1;
  real     restart_delay_us = 0.01;
  bit      restart_full = 1'b0;
  bit      restart_written = 1'b0;
  int      restart_from = -1;
  real     restart_at_us = -1.0;
  logic [7:0][6:0] codes_before = '0;
  real     run_to_us = -1.0;
  longint  check_bits = 0;
  string   trace_path;
  int      trace_file = 0;
  real     lock_us = -1.0;
  real     fault_us = -1.0;
  real     fll_ppm = 0.0;
  bit      fll_seen = 1'b0;
  bit      checking = 1'b0;
  longint  words_checked = 0;
  longint  mismatches = 0;
  real     phase_low = 1.0;
  real     phase_high = -1.0;
  logic [6:0] history;
  bit      history_valid = 1'b0;
  longint  sent_errors = 0;
  int      sent_position = -1;
  real     entered_us [12];
  logic [3:0] last_state = '0;
  bit      state_log = 1'b0;
  real     band_end_us = 0.0;
  real     dac_end_us = 0.0;
  real     trim_end_us = 0.0;
  int      peak_start = -1;
  bit      peak_hold = 1'b0;
  bit      low_bias = 1'b0;
  real     adapt_us = -1.0;
  int      lock_drops = 0;

  rx_logic dut (.*);

  lane_model model (
    .rst_n, .band, .dac, .trim_sign, .trim_coarse, .trim_fine, .trim_short, .ctle_peak,
    .clk2g, .d2g, .e2g
  );

  always #(REF_HALF_PS) clk_ref = ~clk_ref;

  // register port, one access per clk_ref cycle
  task automatic reg_read(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    @(negedge clk_ref);
    value = reg_rdata;
  endtask

  task automatic reg_write_word(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  // first fault, counted again from a restart
  always @(posedge fault)
    if (fault_us < 0)
      fault_us = $realtime * 1e-6;

  // end of the CTLE adaptation, and every lock lost after the first lock
  always @(posedge dut.adapt_done)
    if (adapt_us < 0)
      adapt_us = $realtime * 1e-6;

  always @(posedge clk_word)
    if (state_log && dut.adapt.window_end)
      $display("tb_lane: peaking code %0d, late less early %0d at %.4f us", ctle_peak, dut.adapt.balance,
               $realtime * 1e-6);

  always @(negedge locked)
    if (lock_us >= 0)
      lock_drops++;

  // first entry into each sequencer state
  initial
    foreach (entered_us[i])
      entered_us[i] = -1.0;

  // Ends of the band search, the DAC search and the trim, from the
  // sequencer's state, counted again after a restart. A restart that keeps
  // the trim ends both searches and the trim together.
  always @(posedge clk_ref)
    if (rst_n && dut.state != last_state) begin
      automatic real now_us = $realtime * 1e-6;
      if (state_log)
        $display("tb_lane: state %0d at %.4f us, integral code %0d", dut.state, now_us,
                 dut.integral_code);
      if (dut.state < 4'd12 && entered_us[dut.state] < 0)
        entered_us[dut.state] = now_us;
      case (dut.state)
        4'd1: begin
          band_end_us = 0.0;
          dac_end_us = 0.0;
          trim_end_us = 0.0;
        end
        4'd6: if (last_state == 4'd4 || last_state == 4'd5) band_end_us = now_us;
        4'd8: if (last_state == 4'd7) dac_end_us = now_us;
        4'd9:
          if (last_state == 4'd7) begin
            dac_end_us = now_us;
            trim_end_us = now_us;
          end else if (last_state == 4'd8)
            trim_end_us = now_us;
        default: ;
      endcase
      last_state = dut.state;
    end

  // ring frequency handed from the frequency loop to the trim
  always @(posedge trim_short)
    if (!fll_seen) begin
      fll_seen = 1'b1;
      fll_ppm = (model.ring.frequency_hz / 4.0e9 - 1.0) * 1e6;
    end

  // Own checks of the received words: against PRBS7 self-synchronised, and
  // against the sequence sent, aligned on the first word only, so that a slip
  // of the CDR counts as errors from there on.
  function automatic int sent_alignment(logic [31:0] bits);
    int best = 0;
    int least = 33;
    for (int offset = 0; offset < lane_params::PRBS_PERIOD; offset++) begin
      int count = 0;
      for (int i = 0; i < 32; i++)
        if (bits[i] != lane_params::prbs[(offset + i) % lane_params::PRBS_PERIOD])
          count++;
      if (count < least) begin
        least = count;
        best = offset;
      end
    end
    return best;
  endfunction

  always @(posedge clk_word)
    if (checking) begin
      logic [38:0] stream;
      stream = {word, history};
      if (history_valid)
        for (int n = 7; n < 39; n++)
          if (stream[n] != (stream[n - 7] ^ stream[n - 6]))
            mismatches++;
      if (sent_position < 0)
        sent_position = sent_alignment(word);
      for (int i = 0; i < 32; i++)
        if (word[i] != lane_params::prbs[(sent_position + i) % lane_params::PRBS_PERIOD])
          sent_errors++;
      sent_position = (sent_position + 32) % lane_params::PRBS_PERIOD;
      history = word[31:25];
      history_valid = 1'b1;
      words_checked++;
      if (model.phase_ui < phase_low) phase_low = model.phase_ui;
      if (model.phase_ui > phase_high) phase_high = model.phase_ui;
    end

  // training trace: every 0.1 us, and at each code change before the CDR runs
  logic [2:0] traced_band = '0;
  logic [9:0] traced_dac = '0;
  real        traced_us = -1.0;

  task automatic trace_line();
    $fwrite(trace_file, "%.4f,%0d,%0d", $realtime * 1e-6, band, dac);
    for (int k = 0; k < 8; k++)
      $fwrite(trace_file, ",%0d", dut.trim_codes[k]);
    $fwrite(trace_file, ",%.4f,%0d\n", model.phase_ui, dut.state);
    traced_band = band;
    traced_dac = dac;
    traced_us = $realtime * 1e-6;
  endtask

  always @(posedge clk_ref)
    if (trace_file != 0 && lock_us < 0 && !fault)
      if ($realtime * 1e-6 - traced_us >= 0.1 ||
          (dut.state < 4'd9 && (band != traced_band || dac != traced_dac)))
        trace_line();

  task automatic print_figures(input bit with_lock);
    logic [15:0] value;
    reg_read(6'h05, value);
    $display("fault = %0d", value);
    reg_read(6'h04, value);
    $display("state = %0d", value[11:8]);
    $display("locked = %0d", value[0]);
    reg_read(6'h06, value);
    $display("band = %0d", value[2:0]);
    $display("band_visited = %0d", value[6:4]);
    reg_read(6'h07, value);
    $display("dac_fll = %0d", value);
    reg_read(6'h08, value);
    $display("dac_int = %0d", value);
    $display("fll_ppm = %.1f", fll_ppm);
    $display("band_us = %.3f", band_end_us);
    $display("dac_us = %.3f", dac_end_us);
    $display("trim_us = %.3f", trim_end_us);
    for (int k = 0; k < 8; k++) begin
      reg_read(6'h10 + 6'(k), value);
      $display("trim%0d = %0d", k, value);
    end
    reg_read(6'h18, value);
    $display("trim_rail = %0d", value);
    reg_read(6'h19, value);
    $display("trim_check = %0d", value);
    reg_read(6'h0f, value);
    $display("ring_error = %0d", $signed(value));
    for (int i = 0; i < 12; i++)
      if (entered_us[i] >= 0)
        $display("entered%0d_us = %.4f", i, entered_us[i]);
    if (restart_written) begin
      $display("restart_from = %0d", restart_from);
      $display("restart_us = %.4f", restart_at_us);
      for (int k = 0; k < 8; k++)
        $display("trim_before%0d = %0d", k, codes_before[k]);
    end
    $display("phase_ui = %.4f", model.phase_ui);
    $display("model_errors = %0d", lane_params::ring_errors);
    if (fault_us >= 0)
      $display("fault_us = %.3f", fault_us);
    if (with_lock)
      $display("lock_us = %.3f", lock_us);
    reg_read(6'h09, value);
    $display("ctle_code = %0d", value[2:0]);
    $display("adapt_done = %0d", value[3]);
    $display("adapt_us = %.3f", adapt_us);
    $display("adapt_steps = %0d", dut.adapt.windows);
    $display("lock_drops = %0d", lock_drops);
    $display("low_bias = %0d", ctle_low_bias);
  endtask

  task automatic write_restart(input bit hold_idle);
    restart_from = dut.state;
    restart_at_us = $realtime * 1e-6;
    codes_before = dut.trim_codes;
    reg_write_word(6'h00, {13'd0, restart_full, 1'b1, hold_idle});
  endtask

  // Training restarted over the register port, at a time or once the
  // sequencer has been in a state for restart_delay_us. To restart from idle
  // we first hold it there through a restart, and to restart from the
  // restart state we write twice.
  task automatic restart_training();
    if (restart_us > 0)
      #(restart_us * 1e6 - $realtime);
    if (restart_state == 0) begin
      reg_write_word(6'h00, 16'h0003);
      wait (dut.state == 4'd0);
      #(restart_delay_us * 1e6);
      write_restart(1'b0);
    end else if (restart_state == 1) begin
      reg_write_word(6'h00, 16'h0002);
      wait (dut.state == 4'd1);
      write_restart(1'b0);
    end else if (restart_state > 1) begin
      wait (dut.state == 4'(restart_state));
      #(restart_delay_us * 1e6);
      write_restart(1'b0);
    end else
      write_restart(1'b0);
    fault_us = -1.0;
    repeat (4) @(posedge clk_ref);
    restart_written = 1'b1;
  endtask

  initial begin
    logic [15:0] errors_start;
    logic [15:0] errors_end;
    real         deadline_us;

    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("check_bits=%d", check_bits));
    void'($value$plusargs("restart_us=%f", restart_us));
    void'($value$plusargs("restart_state=%d", restart_state));
    void'($value$plusargs("restart_delay_us=%f", restart_delay_us));
    void'($value$plusargs("run_to_us=%f", run_to_us));
    restart_full = $test$plusargs("restart_full");
    void'($value$plusargs("peak_start=%d", peak_start));
    void'($value$plusargs("peak_hold=%d", peak_hold));
    void'($value$plusargs("low_bias=%d", low_bias));
    if (peak_start > 7)
      $fatal(1, "tb_lane: +peak_start=%0d is no peaking code", peak_start);
    state_log = $test$plusargs("state_log");
    if (restart_state > 11)
      $fatal(1, "tb_lane: +restart_state=%0d is no sequencer state", restart_state);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "tb_lane: cannot write the trace file %s", trace_path);
      $fwrite(trace_file, "time_us,band,dac,trim0,trim1,trim2,trim3,trim4,trim5,trim6,trim7,phase_ui,state\n");
    end

    #10000;
    rst_n = 1'b1;

    // CTLE settings once the register block is out of reset, long before the CDR runs
    if (peak_start >= 0 || peak_hold || low_bias) begin
      repeat (4) @(posedge clk_ref);
      reg_write_word(6'h03, {11'd0, low_bias, peak_hold, peak_start >= 0 ? 3'(peak_start) : 3'd4});
    end

    if (restart_us > 0 || restart_state >= 0) begin
      fork
        restart_training();
        #(stop_us * 1e6 - $realtime);
      join_any
      disable fork;
    end

    // training
    if ($realtime < stop_us * 1e6)
      fork
        @(posedge locked);
        @(posedge fault);
        #(stop_us * 1e6 - $realtime);
      join_any
    disable fork;

    if (locked) begin
      lock_us = $realtime * 1e-6;
      if (trace_file != 0)
        trace_line();
    end

    // The bit count waits for the adaptation, unless the code is held.
    if (locked && check_bits > 0 && !peak_hold && !dut.adapt_done) begin
      fork
        @(posedge dut.adapt_done);
        @(posedge fault);
        #(ADAPT_WAIT_US * 1e6);
      join_any
      disable fork;
    end

    // bit count after lock
    if (locked && check_bits > 0) begin
      reg_read(6'h0a, errors_start);
      @(posedge clk_word);
      checking = 1'b1;
      deadline_us = $realtime * 1e-6 + 2.0 * check_bits * BIT_PS * 1e-6 + 1.0;
      fork
        wait (words_checked * 32 >= check_bits);
        #((deadline_us - $realtime * 1e-6) * 1e6);
      join_any
      disable fork;
      checking = 1'b0;
      reg_read(6'h0a, errors_end);
    end else begin
      errors_start = '0;
      errors_end = '0;
    end

    // on to a later time, for what happens after lock
    if (run_to_us > $realtime * 1e-6)
      #(run_to_us * 1e6 - $realtime);

    if (!locked && lock_us < 0)
      $display("tb_lane: no lock by %.3f us", $realtime * 1e-6);
    print_figures(lock_us >= 0);
    $display("errors = %0d", errors_end - errors_start);
    $display("bits = %0d", words_checked * 32);
    $display("sent_errors = %0d", sent_errors);
    $display("locked_after = %0d", locked);
    if (words_checked > 0) begin
      $display("word_mismatches = %0d", mismatches);
      $display("phase_low_ui = %.4f", phase_low);
      $display("phase_high_ui = %.4f", phase_high);
    end

    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  end

endmodule
