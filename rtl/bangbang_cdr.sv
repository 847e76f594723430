// Second-order bang-bang CDR acting on the ring DAC.
// An Alexander detector votes early or late on the transitions that end at the
// word's odd bits, and the sign of the vote total drives a proportional step
// and an integral
// accumulator with eight fractional bits. While disabled the DAC follows the
// search code. Once enabled the integral starts from it and moves only after
// four words in a row of either the data or the edge decisions obey PRBS7 in
// their last eight bits, so the random votes of an idle input cannot walk it
// away. While the ring runs fast against clk_ref (ring_fast) neither the
// integral nor the proportional step moves the DAC further up, and while it
// runs slow neither moves it down. The integral also stays between a floor and
// a ceiling that follow the ring's measured frequency slowly, since that
// measurement lags by microseconds.

module bangbang_cdr (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        ring_fast,
  input  logic        ring_slow,
  input  logic        at_ceiling,
  input  logic        at_floor,
  input  logic [9:0]  start_code,
  input  logic [3:0]  kp,
  input  logic [3:0]  ki_shift,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic [9:0]  dac,
  output logic [9:0]  integral_code,
  output logic        active,
  output logic [15:0] early,
  output logic [15:0] late
);

  localparam int FRACTION = 8;

  logic [4:0]  early_count;
  logic [4:0]  late_count;
  logic        vote_up;
  logic        vote_down;
  logic [17:0] integral;
  logic [18:0] integral_next;
  logic [18:0] ki_step;
  logic [10:0] proportional_up;
  logic [10:0] proportional_down;
  logic        data_clean;
  logic        edge_clean;
  logic [1:0]  data_run;
  logic [1:0]  edge_run;
  logic        move_up;
  logic        move_down;
  logic        integrate_up;
  logic        integrate_down;

  function automatic logic [4:0] ones(input logic [15:0] bits);
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + {4'd0, bits[i]};
  endfunction

  // PRBS7 recursion on bits 24 to 31, which also need a one in bits 17 to 31
  // since all zeros obey it
  function automatic logic prbs_clean(input logic [31:17] bits);
    prbs_clean = (bits[31:24] ^ bits[24:17] ^ bits[25:18]) == '0 && bits != '0;
  endfunction

  // Alexander detector on the pairs of bits 2m and 2m + 1 with the edge
  // between them. An edge sample equal to the earlier bit means the clock is
  // early. Half the transitions give the same sign on average at half the
  // logic.
  always_comb
    for (int m = 0; m < 16; m++) begin
      early[m] = (data_word[2 * m] ^ data_word[2 * m + 1]) & ~(edge_word[2 * m] ^ data_word[2 * m]);
      late[m] = (data_word[2 * m] ^ data_word[2 * m + 1]) & (edge_word[2 * m] ^ data_word[2 * m]);
    end

  // far-end activity, whatever the sampling phase
  assign data_clean = prbs_clean(data_word[31:17]);
  assign edge_clean = prbs_clean(edge_word[31:17]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data_run <= '0;
      edge_run <= '0;
      active <= 1'b0;
    end else if (!enable) begin
      data_run <= '0;
      edge_run <= '0;
      active <= 1'b0;
    end else begin
      data_run <= data_clean ? data_run + {1'b0, data_run != 2'd3} : '0;
      edge_run <= edge_clean ? edge_run + {1'b0, edge_run != 2'd3} : '0;
      if (data_clean && data_run == 2'd3 || edge_clean && edge_run == 2'd3)
        active <= 1'b1;
    end

  assign early_count = ones(early);
  assign late_count = ones(late);

  assign vote_up = late_count > early_count;
  assign vote_down = early_count > late_count;

  // loop filter
  assign move_up = vote_up && !ring_fast;
  assign move_down = vote_down && !ring_slow;
  assign integrate_up = move_up && !at_ceiling;
  assign integrate_down = move_down && !at_floor;
  assign ki_step = 19'(1 << FRACTION) >> ki_shift;
  assign integral_next = integrate_up ? {1'b0, integral} + ki_step
                       : integrate_down ? {1'b0, integral} - ki_step
                       : {1'b0, integral};
  assign proportional_up = {1'b0, integral_code} + {7'd0, kp};
  assign proportional_down = {1'b0, integral_code} - {7'd0, kp};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral <= '0;
      dac <= '0;
    end else begin
      if (!enable) begin
        integral <= {start_code, 8'd0};
        dac <= start_code;
      end else begin
        if (active) begin
          if (integral_next[18])
            integral <= integrate_up ? '1 : '0;
          else
            integral <= integral_next[17:0];
        end

        if (move_up)
          dac <= proportional_up[10] ? 10'd1023 : proportional_up[9:0];
        else if (move_down)
          dac <= proportional_down[10] ? 10'd0 : proportional_down[9:0];
        else
          dac <= integral_code;
      end
    end

  assign integral_code = integral[17:8];

endmodule
