// Foreground offset trim of the eight slicers on the word clock.
// With the CTLE inputs shorted, every counter steps once each four words until
// all have dithered, and then takes the midpoint of its dither. We then hold
// each slicer a few steps to one side of that midpoint and then to the other,
// and count how many of its decisions fall on the wrong side, because a slicer
// fed by live data dithers near mid-code too but decides about half of its
// bits either way.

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

  // words to wait after the short closes and after each check code change
  localparam logic [7:0] SETTLE_WORDS = 8'd32;
  localparam logic [7:0] CHECK_WAIT = 8'd8;
  localparam logic [7:0] CHECK_WORDS = 8'd128;

  logic [2:0]      state;
  logic            enable_q;
  logic [7:0]      words;
  logic [1:0]      step_phase;
  logic            step;
  logic            clear;
  logic [7:0][7:0] decisions;
  logic [7:0][6:0] count_code;
  logic [7:0][6:0] midpoint;
  logic [7:0]      dithered;
  logic [7:0]      rail_fault;
  logic [7:0]      room_high;
  logic [7:0]      room_low;
  logic [7:0]      side_high;
  logic [7:0]      wrong_side;
  logic [7:0][6:0] applied;
  logic [7:0][7:0] wrong;
  logic [7:0]      over_limit;
  logic            checking;
  logic            half_end;

  // slicer decisions of one word
  for (genvar k = 0; k < 8; k++) begin : slicer_bits
    for (genvar j = 0; j < 8; j++) begin : bits
      if (k % 2 == 1) begin : edge_slicer
        assign decisions[k][j] = edge_word[4 * j + k / 2];
      end else begin : data_slicer
        assign decisions[k][j] = data_word[4 * j + k / 2];
      end
    end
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

  // sequence
  assign half_end = words == CHECK_WAIT + CHECK_WORDS - 8'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      enable_q <= 1'b0;
      words <= '0;
      step_phase <= '0;
      rail_mask <= '0;
      check_mask <= '0;
    end else begin
      enable_q <= enable;
      words <= words + 8'd1;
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
            if (words == SETTLE_WORDS - 8'd1) begin
              state <= RUN;
              step_phase <= '0;
            end
          RUN:
            if (|rail_fault) begin
              rail_mask <= rail_fault;
              state <= FINISHED;
            end else if (&dithered) begin
              state <= CHECK_HIGH;
              words <= '0;
            end
          CHECK_HIGH:
            if (half_end) begin
              check_mask <= over_limit;
              state <= CHECK_LOW;
              words <= '0;
            end
          CHECK_LOW:
            if (half_end) begin
              check_mask <= check_mask | over_limit;
              state <= FINISHED;
            end
          default: ;
        endcase
    end

  // Held side of each half. A midpoint within the hold-off of an end is held
  // to the side with room in both halves, since the other side would be
  // clamped to a code that the slicer's own noise can still cross.
  for (genvar k = 0; k < 8; k++) begin : sides
    assign room_high[k] = midpoint[k] <= 7'd127 - {4'd0, check_steps};
    assign room_low[k] = midpoint[k] >= {4'd0, check_steps};
    assign side_high[k] = state == CHECK_HIGH ? room_high[k] : !room_low[k];
    assign wrong_side[k] = decisions[k][0] != side_high[k];
  end

  // first decision of each word on the wrong side while held off the midpoint
  assign checking = (state == CHECK_HIGH || state == CHECK_LOW) && words >= CHECK_WAIT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      wrong <= '0;
    else if (!checking)
      wrong <= '0;
    else
      for (int k = 0; k < 8; k++)
        if (wrong_side[k])
          wrong[k] <= wrong[k] + 8'd1;

  for (genvar k = 0; k < 8; k++) begin : limits
    assign over_limit[k] = wrong[k] > wrong_limit;
  end

  // code applied to each slicer
  always_comb
    for (int k = 0; k < 8; k++)
      case (state)
        CHECK_HIGH, CHECK_LOW:
          applied[k] = side_high[k] ? midpoint[k] + {4'd0, check_steps}
                                    : midpoint[k] - {4'd0, check_steps};
        FINISHED:
          applied[k] = rail_mask != '0 ? count_code[k] : midpoint[k];
        default:
          applied[k] = count_code[k];
      endcase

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
