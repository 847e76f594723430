// Foreground offset trim of the eight slicers on the word clock, one slicer at
// a time through one offset counter. With the CTLE inputs shorted, the counter
// walks to the slicer's threshold and dithers there, and the slicer keeps the
// mean code of its dither. We then hold each slicer a few steps to one side of
// its midpoint and then to the other, and count how many of its decisions fall
// on the wrong side, because a slicer fed by live data dithers near mid-code
// too but decides about half of its bits either way.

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
  // and words counted in each half of a slicer's check (eight decisions a word)
  localparam logic [5:0] SETTLE_WORDS = 6'd32;
  localparam logic [5:0] CHECK_WAIT = 6'd8;
  localparam logic [5:0] CHECK_WORDS = 6'd16;

  logic [2:0]      state;
  logic            enable_q;
  logic [5:0]      words;
  logic [1:0]      step_phase;
  logic            step;
  logic            clear;
  logic            next_slicer;
  logic [2:0]      slicer;
  logic [7:0][7:0] decisions;
  logic            searching;
  logic [7:0]      slicer_decisions;
  logic [6:0]      count_code;
  logic [6:0]      midpoint;
  logic            turned;
  logic            dithered;
  logic            rail_fault;
  logic [6:0]      kept;
  logic            side_high;
  logic [6:0]      held_code;
  logic [7:0]      wrong;
  logic [3:0]      wrong_now;
  logic            checking;
  logic            half_end;
  logic            over_limit;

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

  // held at zero outside the search and check, so the counter's logic does
  // not toggle with every word while the lane runs
  assign searching = state == RUN || state == CHECK_HIGH || state == CHECK_LOW;
  assign slicer_decisions = searching ? decisions[slicer] : '0;

  // The counter starts again for each slicer.
  assign clear = enable && !enable_q || next_slicer;
  // Until its first turn the code steps every word, so a slicer far from
  // mid-range is reached quickly. It overshoots by the decisions' latency,
  // which the dither that follows, at a step every four words, takes back.
  assign step = state == RUN && (!turned || step_phase == 2'd3);
  assign next_slicer = state == RUN && dithered && slicer != 3'd7 && !rail_fault;

  offset_counter counter (
    .clk, .rst_n, .clear, .step,
    .decisions(slicer_decisions),
    .code(count_code),
    .midpoint,
    .turned,
    .dithered,
    .rail_fault
  );

  // sequence: search slicer 0 to 7 in turn, then check them in turn
  assign half_end = words == CHECK_WAIT + CHECK_WORDS - 6'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      enable_q <= 1'b0;
      words <= '0;
      step_phase <= '0;
      slicer <= '0;
      kept <= '0;
      codes <= {8{7'd64}};
      rail_mask <= '0;
      check_mask <= '0;
    end else begin
      enable_q <= enable;
      if (searching || state == SETTLE) begin
        words <= words + 6'd1;
        step_phase <= step_phase + 2'd1;
      end
      if (enable && !enable_q) begin
        state <= SETTLE;
        words <= '0;
        slicer <= '0;
        codes <= {8{7'd64}};
        rail_mask <= '0;
        check_mask <= '0;
      end else if (!enable && state != FINISHED) begin
        state <= IDLE;
      end else
        case (state)
          SETTLE:
            if (words == SETTLE_WORDS - 6'd1) begin
              state <= RUN;
              step_phase <= '0;
            end
          RUN: begin
            codes[slicer] <= count_code;
            if (rail_fault) begin
              rail_mask[slicer] <= 1'b1;
              state <= FINISHED;
            end else if (dithered) begin
              codes[slicer] <= midpoint;
              step_phase <= '0;
              if (slicer == 3'd7) begin
                state <= CHECK_HIGH;
                slicer <= '0;
                kept <= codes[0];
                words <= '0;
              end else
                slicer <= slicer + 3'd1;
            end
          end
          CHECK_HIGH: begin
            codes[slicer] <= held_code;
            if (half_end) begin
              check_mask[slicer] <= over_limit;
              state <= CHECK_LOW;
              words <= '0;
            end
          end
          CHECK_LOW: begin
            codes[slicer] <= held_code;
            if (half_end) begin
              if (over_limit)
                check_mask[slicer] <= 1'b1;
              codes[slicer] <= kept;
              kept <= codes[slicer + 3'd1];
              state <= slicer == 3'd7 ? FINISHED : CHECK_HIGH;
              slicer <= slicer + 3'd1;
              words <= '0;
            end
          end
          default: ;
        endcase
    end

  // Held side of each half. A midpoint within seven steps of an end, the
  // largest hold-off, is held to the side with room in both halves, since the
  // other side would be clamped to a code that noise can still cross.
  assign side_high = state == CHECK_HIGH ? kept <= 7'd120 : kept < 7'd7;
  assign held_code = kept + (side_high ? {4'd0, check_steps} : 7'(-{4'd0, check_steps}));

  // decisions on the wrong side while held off the midpoint
  assign checking = (state == CHECK_HIGH || state == CHECK_LOW) && words >= CHECK_WAIT;
  assign over_limit = wrong > wrong_limit;

  always_comb begin
    wrong_now = '0;
    for (int j = 0; j < 8; j++)
      wrong_now = wrong_now + {3'd0, slicer_decisions[j] ^ side_high};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      wrong <= '0;
    else if (!checking)
      wrong <= '0;
    else
      wrong <= wrong + {4'd0, wrong_now};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      trim_short <= 1'b0;
    else
      trim_short <= state == SETTLE || state == RUN || state == CHECK_HIGH || state == CHECK_LOW;

  // sign and magnitude taps
  for (genvar k = 0; k < 8; k++) begin : taps
    assign trim_sign[k] = codes[k][6];
    assign {trim_coarse[k], trim_fine[k]} = codes[k][5:0] ^ {6{~codes[k][6]}};
  end

  assign done = state == FINISHED;

endmodule
