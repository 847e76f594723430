// PRBS7 checker (x^7 + x^6 + 1) on the received words.
// It hunts by checking each bit against the bits seven and six places back in
// the received stream, which needs no word alignment. After four clean words
// it runs its own register from the last seven bits received and counts every
// bit that differs, and four words with more than eight errors send it back.

module prbs7_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [31:0] data_word,
  output logic        synced,
  output logic        seen,
  output logic        stable,
  output logic [15:0] errors
);

  localparam logic [2:0] SYNC_WORDS = 3'd4;
  localparam logic [5:0] BAD_BITS = 6'd8;
  localparam logic [2:0] BAD_WORDS = 3'd4;
  localparam logic [9:0] STABLE_WORDS = 10'd512;

  logic [6:0]  history;
  logic [6:0]  state;
  logic [38:0] received;
  logic [38:0] expected;
  logic [31:0] hunt_mismatch;
  logic [31:0] run_mismatch;
  logic        hunt_good;
  logic [5:0]  run_count;
  logic [2:0]  good_words;
  logic [2:0]  bad_words;
  logic [9:0]  clean_words;
  logic [16:0] errors_next;

  function automatic logic [5:0] ones(input logic [31:0] bits);
    ones = '0;
    for (int i = 0; i < 32; i++)
      ones = ones + {5'd0, bits[i]};
  endfunction

  // self-synchronising and free-running predictions
  assign received = {data_word, history};

  always_comb begin
    expected = {32'd0, state};
    for (int n = 7; n < 39; n++)
      expected[n] = expected[n - 7] ^ expected[n - 6];
    for (int n = 0; n < 32; n++)
      hunt_mismatch[n] = received[n + 7] ^ received[n] ^ received[n + 1];
    run_mismatch = data_word ^ expected[38:7];
  end

  // all zeros obey the recursion too, so a good word must hold a one
  assign hunt_good = hunt_mismatch == '0 && data_word != '0;
  assign run_count = ones(run_mismatch);
  assign errors_next = {1'b0, errors} + {11'd0, run_count};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      state <= '0;
      synced <= 1'b0;
      seen <= 1'b0;
      good_words <= '0;
      bad_words <= '0;
      clean_words <= '0;
      errors <= '0;
    end else if (!enable) begin
      history <= data_word[31:25];
      synced <= 1'b0;
      seen <= 1'b0;
      good_words <= '0;
      bad_words <= '0;
      clean_words <= '0;
      errors <= '0;
    end else begin
      history <= data_word[31:25];
      if (!synced) begin
        good_words <= hunt_good ? good_words + 3'd1 : '0;
        if (hunt_good && good_words == SYNC_WORDS - 3'd1) begin
          synced <= 1'b1;
          seen <= 1'b1;
          state <= data_word[31:25];
          bad_words <= '0;
        end
      end else begin
        state <= expected[38:32];
        errors <= errors_next[16] ? '1 : errors_next[15:0];
        bad_words <= run_count > BAD_BITS ? bad_words + 3'd1 : '0;
        if (run_count > BAD_BITS && bad_words == BAD_WORDS - 3'd1) begin
          synced <= 1'b0;
          good_words <= '0;
        end
      end

      if (!synced || run_count != '0)
        clean_words <= '0;
      else if (clean_words != STABLE_WORDS)
        clean_words <= clean_words + 10'd1;
    end

  assign stable = clean_words == STABLE_WORDS;

endmodule
