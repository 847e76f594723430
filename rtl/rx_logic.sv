// Receive lane logic: deserialiser, training sequencer, offset trim, CDR,
// CTLE peaking adaptation and PRBS7 checker. The sequencer and registers run on clk_ref so that a dead or
// wrong ring is still reported, and the trim, CDR and checker run on the word
// clock divided from clk2g. Commands and status cross between the two with
// toggle handshakes, and the clk2g count crosses in Gray code. A restart holds
// the word domain in reset, all but the trim, whose codes a restart may keep.

module rx_logic (
  input  logic            clk2g,
  input  logic [7:0]      d2g,
  input  logic [7:0]      e2g,
  input  logic            clk_ref,
  input  logic            rst_n,
  output logic [7:0]      trim_sign,
  output logic [7:0][2:0] trim_coarse,
  output logic [7:0][2:0] trim_fine,
  output logic            trim_short,
  output logic [2:0]      band,
  output logic [9:0]      dac,
  output logic            clk_word,
  output logic [31:0]     word,
  output logic            word_valid,
  input  logic [5:0]      reg_addr,
  input  logic [15:0]     reg_wdata,
  input  logic            reg_write,
  output logic [15:0]     reg_rdata,
  output logic            locked,
  output logic            fault,
  output logic [2:0]      ctle_peak,
  output logic            ctle_low_bias
);

  localparam int COMMAND_BITS = 15;
  localparam int STATUS_BITS = 37;

  logic                    rst_ref_n;
  logic                    rst_word_n;
  logic                    rst_trim_n;
  logic                    rst_flush_n;
  logic                    flush;
  logic [31:0]             data_word;
  logic [31:0]             edge_word;
  logic [15:0]             count_gray;
  logic [31:0]             data_q;
  logic [31:0]             edge_q;

  logic                    hold;
  logic                    restart;
  logic                    full_retrain;
  logic [3:0]              kp;
  logic [3:0]              ki_shift;
  logic [2:0]              check_steps;
  logic [7:0]              wrong_limit;
  logic [3:0]              fault_code;
  logic [3:0]              state;
  logic [2:0]              band_visited;
  logic [7:0]              ring_error;
  logic                    ring_fast;
  logic                    ring_slow;
  logic                    at_ceiling;
  logic                    at_floor;
  logic [4:0]              word_ring_bound;
  logic                    codes_steady;
  logic [2:0]              peak_start;
  logic                    peak_hold;

  logic [2:0]              command_band;
  logic [9:0]              command_dac;
  logic                    command_trim;
  logic                    command_cdr;
  logic                    command_send;
  logic                    command_busy;
  logic [COMMAND_BITS-1:0] command_ref;
  logic [COMMAND_BITS-1:0] command_word;

  logic                    status_fresh;
  logic [STATUS_BITS-1:0]  status_word;
  logic [STATUS_BITS-1:0]  status_ref;

  logic                    word_trim;
  logic                    word_cdr;
  logic [9:0]              word_dac;
  logic [7:0][6:0]         trim_codes;
  logic                    trim_done;
  logic [7:0]              rail_mask;
  logic [7:0]              check_mask;
  logic                    prbs_synced;
  logic                    prbs_seen;
  logic                    prbs_stable;
  logic [15:0]             errors;
  logic [9:0]              integral_code;
  logic                    far_end_active;
  logic [15:0]             cdr_early;
  logic [15:0]             cdr_late;
  logic                    adapt_done;
  logic                    adapt_fault;

  logic                    ref_trim_done;
  logic                    ref_rail_any;
  logic                    ref_check_any;
  logic                    ref_synced;
  logic                    ref_active;
  logic                    ref_stable;
  logic [15:0]             ref_errors;
  logic [9:0]              ref_integral;
  logic [2:0]              ref_peak;
  logic                    ref_adapt_done;
  logic                    ref_adapt_fault;

  // clk2g domain
  rx_deserialiser deserialiser (
    .clk2g, .rst_n, .d2g, .e2g, .clk_word, .data_word, .edge_word, .count_gray
  );

  reset_sync reset_ref (.clk(clk_ref), .rst_n, .rst_sync_n(rst_ref_n));
  reset_sync reset_trim (.clk(clk_word), .rst_n, .rst_sync_n(rst_trim_n));

  // flush is a flop, so the word domain's reset does not glitch
  assign rst_flush_n = rst_n && !flush;
  reset_sync reset_word (.clk(clk_word), .rst_n(rst_flush_n), .rst_sync_n(rst_word_n));

  // reference domain
  rx_registers registers (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .hold, .restart, .full_retrain, .kp, .ki_shift, .check_steps, .wrong_limit,
    .peak_start, .peak_hold, .low_bias(ctle_low_bias),
    .locked, .fault, .fault_code, .state,
    .trim_done(ref_trim_done), .prbs_synced(ref_synced), .far_end_seen(ref_active),
    .prbs_stable(ref_stable), .band(command_band), .band_visited,
    .dac_fll(command_dac), .dac_integral(ref_integral), .ring_error,
    .errors(ref_errors), .codes_steady, .trim_codes, .rail_mask, .check_mask,
    .peak_code(ref_peak), .adapt_done(ref_adapt_done), .adapt_fault(ref_adapt_fault)
  );

  rx_sequencer sequencer (
    .clk(clk_ref), .rst_n(rst_ref_n), .count_gray, .hold, .restart, .full_retrain,
    .command_band, .command_dac, .command_trim, .command_cdr, .command_send, .command_busy,
    .flush, .ring_fast, .ring_slow, .at_ceiling, .at_floor, .codes_steady,
    .status_fresh, .trim_done(ref_trim_done), .rail_any(ref_rail_any),
    .check_any(ref_check_any), .prbs_synced(ref_synced), .prbs_stable(ref_stable),
    .integral_code(ref_integral), .adapt_fault(ref_adapt_fault),
    .locked, .fault, .fault_code, .state, .band_visited, .ring_error
  );

  // crossings
  assign command_ref = {command_band, command_dac, command_trim, command_cdr};

  push_sync #(.WIDTH(COMMAND_BITS)) command_crossing (
    .clk_source(clk_ref), .rst_source_n(rst_ref_n), .flush, .send(command_send),
    .source_data(command_ref), .busy(command_busy),
    .clk_dest(clk_word), .rst_dest_n(rst_word_n), .dest_data(command_word)
  );

  assign {band, word_dac, word_trim, word_cdr} = command_word;

  assign status_word = {trim_done, |rail_mask, |check_mask, prbs_synced, far_end_active, prbs_stable,
                        errors, integral_code, ctle_peak, adapt_done, adapt_fault};

  pull_sync #(.WIDTH(STATUS_BITS)) status_crossing (
    .clk_reader(clk_ref), .rst_reader_n(rst_ref_n), .flush, .reader_data(status_ref),
    .fresh(status_fresh),
    .clk_source(clk_word), .rst_source_n(rst_word_n), .source_data(status_word)
  );

  assign {ref_trim_done, ref_rail_any, ref_check_any, ref_synced, ref_active, ref_stable,
          ref_errors, ref_integral, ref_peak, ref_adapt_done, ref_adapt_fault} = status_ref;

  // integral bound from the ring monitor and the lock, each bit a level of its own
  sync_bits #(.WIDTH(5)) bound_sync (
    .clk(clk_word), .rst_n(rst_word_n), .async_in({ring_fast, ring_slow, at_ceiling, at_floor, locked}),
    .sync_out(word_ring_bound)
  );

  // word domain
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      data_q <= '0;
      edge_q <= '0;
    end else begin
      data_q <= data_word;
      edge_q <= edge_word;
    end

  trim_control trim (
    .clk(clk_word), .rst_n(rst_trim_n), .enable(word_trim),
    .data_word(data_q), .edge_word(edge_q),
    .check_steps, .wrong_limit,
    .trim_sign, .trim_coarse, .trim_fine, .trim_short,
    .codes(trim_codes), .done(trim_done),
    .rail_mask, .check_mask
  );

  bangbang_cdr cdr (
    .clk(clk_word), .rst_n(rst_word_n), .enable(word_cdr),
    .ring_fast(word_ring_bound[4]), .ring_slow(word_ring_bound[3]),
    .at_ceiling(word_ring_bound[2]), .at_floor(word_ring_bound[1]),
    .start_code(word_dac), .kp, .ki_shift,
    .data_word(data_q), .edge_word(edge_q), .dac, .integral_code, .active(far_end_active),
    .early(cdr_early), .late(cdr_late)
  );

  ctle_adapt adapt (
    .clk(clk_word), .rst_n(rst_word_n), .enable(word_ring_bound[0]), .hold(peak_hold),
    .start_code(peak_start), .data_word(data_q), .early(cdr_early), .late(cdr_late),
    .code(ctle_peak), .done(adapt_done), .fault(adapt_fault)
  );

  prbs7_checker prbs_check (
    .clk(clk_word), .rst_n(rst_word_n), .enable(word_cdr), .data_word(data_q),
    .synced(prbs_synced), .seen(prbs_seen), .stable(prbs_stable), .errors
  );

  assign word = data_q;
  assign word_valid = word_cdr && prbs_seen;

endmodule
