// Foreground offset trim of the eight slicers on the word clock.
// With the CTLE inputs shorted, every counter steps once each four words until
// all have dithered, and then takes the midpoint of its dither. We then hold
// one slicer at a time a few steps to one side of its midpoint and then to the
// other, and count how many of its decisions fall on the wrong side, because a
// slicer fed by live data dithers near mid-code too but decides about half of
// its bits either way.

module trim_control (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            enable,
  input  logic [31:0]     data_word,
  input  logic [31:0]     edge_word,
  input  logic [2:0]      check_steps,
  input  logic [7:0]      wrong_limit,
  output logic [7:0]      trim_sign,
  output logic [7:0][2:0] trim_coarse,
  output logic [7:0][2:0] trim_fine,
  output logic            trim_short,
  output logic [7:0][6:0] codes,
  output logic            done,
  output logic [7:0]      rail_mask,
  output logic [7:0]      check_mask
);

  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, RUN = 3'd2, CHECK_HIGH = 3'd3,
                         CHECK_LOW = 3'd4, FINISHED = 3'd5;

  // words to wait after the short closes and after each check code change,
  // and words counted in each half of a slicer's check (two decisions a word)
  localparam logic [6:0] SETTLE_WORDS = 7'd32;
  localparam logic [6:0] CHECK_WAIT = 7'd8;
  localparam logic [6:0] CHECK_WORDS = 7'd64;

  logic [2:0]      state;
  logic            enable_q;
  logic [6:0]      words;
  logic [1:0]      step_phase;
  logic            step;
  logic            clear;
  logic [7:0][7:0] decisions;
  logic [7:0]      first_decisions;
  logic [7:0]      fifth_decisions;
  logic [7:0][6:0] count_code;
  logic [7:0][6:0] midpoint;
  logic [7:0]      dithered;
  logic [7:0]      rail_fault;
  logic [2:0]      checked;
  logic [6:0]      checked_midpoint;
  logic [1:0]      checked_decisions;
  logic            side_high;
  logic [6:0]      held_code;
  logic [7:0]      wrong;
  logic [1:0]      wrong_now;
  logic            checking;
  logic            half_end;
  logic            over_limit;
  logic [7:0][6:0] applied;

  // slicer decisions of one word
  for (genvar k = 0; k < 8; k++) begin : slicer_bits
    for (genvar j = 0; j < 8; j++) begin : bits
      if (k % 2 == 1) begin : edge_slicer
        assign decisions[k][j] = edge_word[4 * j + k / 2];
      end else begin : data_slicer
        assign decisions[k][j] = data_word[4 * j + k / 2];
      end
    end
    assign first_decisions[k] = decisions[k][0];
    assign fifth_decisions[k] = decisions[k][4];
  end

  assign clear = enable && !enable_q;
  assign step = state == RUN && step_phase == 2'd3;

  for (genvar k = 0; k < 8; k++) begin : slicer
    offset_counter counter (
      .clk, .rst_n, .clear, .step,
      .decisions(decisions[k]),
      .code(count_code[k]),
      .midpoint(midpoint[k]),
      .dithered(dithered[k]),
      .rail_fault(rail_fault[k])
    );
  end

  // sequence, the check taking slicer 0 to 7 in turn
  assign half_end = words == CHECK_WAIT + CHECK_WORDS - 7'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      enable_q <= 1'b0;
      words <= '0;
      step_phase <= '0;
      checked <= '0;
      rail_mask <= '0;
      check_mask <= '0;
    end else begin
      enable_q <= enable;
      words <= words + 7'd1;
      step_phase <= step_phase + 2'd1;
      if (clear) begin
        state <= SETTLE;
        words <= '0;
        rail_mask <= '0;
        check_mask <= '0;
      end else if (!enable && state != FINISHED) begin
        state <= IDLE;
      end else
        case (state)
          SETTLE:
            if (words == SETTLE_WORDS - 7'd1) begin
              state <= RUN;
              step_phase <= '0;
            end
          RUN:
            if (|rail_fault) begin
              rail_mask <= rail_fault;
              state <= FINISHED;
            end else if (&dithered) begin
              state <= CHECK_HIGH;
              checked <= '0;
              words <= '0;
            end
          CHECK_HIGH:
            if (half_end) begin
              check_mask[checked] <= over_limit;
              state <= CHECK_LOW;
              words <= '0;
            end
          CHECK_LOW:
            if (half_end) begin
              if (over_limit)
                check_mask[checked] <= 1'b1;
              state <= checked == 3'd7 ? FINISHED : CHECK_HIGH;
              checked <= checked + 3'd1;
              words <= '0;
            end
          default: ;
        endcase
    end

  // Held side of each half. A midpoint within seven steps of an end, the
  // largest hold-off, is held to the side with room in both halves, since the
  // other side would be clamped to a code that noise can still cross.
  assign checked_midpoint = midpoint[checked];
  assign side_high = state == CHECK_HIGH ? checked_midpoint <= 7'd120 : checked_midpoint < 7'd7;
  assign held_code = checked_midpoint + (side_high ? {4'd0, check_steps} : 7'(-{4'd0, check_steps}));

  // first and fifth decisions of each word on the wrong side
  assign checking = (state == CHECK_HIGH || state == CHECK_LOW) && words >= CHECK_WAIT;
  assign checked_decisions = {fifth_decisions[checked], first_decisions[checked]};
  assign wrong_now = checked_decisions ^ {2{side_high}};
  assign over_limit = wrong > wrong_limit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      wrong <= '0;
    else if (!checking)
      wrong <= '0;
    else
      wrong <= wrong + {7'd0, wrong_now[0]} + {7'd0, wrong_now[1]};

  // code applied to each slicer, the midpoint once the search is over (also
  // after a rail fault, where it means nothing)
  always_comb
    for (int k = 0; k < 8; k++)
      if (state == CHECK_HIGH || state == CHECK_LOW || state == FINISHED)
        applied[k] = checked == 3'(k) && state != FINISHED ? held_code : midpoint[k];
      else
        applied[k] = count_code[k];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      codes <= {8{7'd64}};
      trim_short <= 1'b0;
    end else begin
      codes <= applied;
      trim_short <= state == SETTLE || state == RUN || state == CHECK_HIGH || state == CHECK_LOW;
    end

  // sign and magnitude taps
  for (genvar k = 0; k < 8; k++) begin : taps
    assign trim_sign[k] = codes[k][6];
    assign {trim_coarse[k], trim_fine[k]} = codes[k][5:0] ^ {6{~codes[k][6]}};
  end

  assign done = state == FINISHED;

endmodule
