// Offset trim counter of one slicer.
// The 7-bit code counts in offset binary from 64 and steps on each strobe by
// the majority of the slicer's eight decisions in the last word: a majority of
// ones steps down, a majority of zeros steps up and a tie holds. Once the code
// has turned four times, it dithers about the slicer's threshold, and the
// trimmed code is the mean of the next 32 codes, because at the lane's own
// noise a single pair of turning points lies up to two steps off.

module offset_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       step,
  input  logic [7:0] decisions,
  output logic [6:0] code,
  output logic [6:0] midpoint,
  output logic       turned,
  output logic       dithered,
  output logic       rail_fault
);

  logic [3:0]  ones;
  logic        up;
  logic        down;
  logic        held;
  logic        turning;
  logic [1:0]  direction;  // 01 up, 10 down, 00 none yet
  logic [2:0]  reversals;
  logic [5:0]  averaged;
  logic [11:0] sum;
  logic [4:0]  rail_steps;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + {3'd0, decisions[i]};
  end

  assign down = ones > 4'd4;
  assign up = ones < 4'd4;
  assign held = (code == 7'd0 && !up) || (code == 7'd127 && !down);
  assign turning = (up && direction == 2'b10) || (down && direction == 2'b01);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= 7'd64;
      direction <= '0;
      reversals <= '0;
      averaged <= '0;
      sum <= '0;
      rail_steps <= '0;
    end else if (clear) begin
      code <= 7'd64;
      direction <= '0;
      reversals <= '0;
      averaged <= '0;
      sum <= '0;
      rail_steps <= '0;
    end else if (step && !rail_fault && !dithered) begin
      rail_steps <= held ? rail_steps + 5'd1 : '0;

      if (up && code != 7'd127)
        code <= code + 7'd1;
      else if (down && code != 7'd0)
        code <= code - 7'd1;

      if (turning && !reversals[2])
        reversals <= reversals + 3'd1;
      if (up)
        direction <= 2'b01;
      else if (down)
        direction <= 2'b10;

      // mean of the dither
      if (reversals[2]) begin
        sum <= sum + {5'd0, code};
        averaged <= averaged + 6'd1;
      end
    end

  // Rounded to nearest, with a tie going down, so that a noiseless dither
  // between two codes keeps the lower one.
  assign midpoint = 7'((sum + 12'd15) >> 5);
  assign turned = reversals != '0;
  // Thirty-two codes make the mean and sixteen steps held at a rail make a
  // rail fault. Each count stops there, so its top bit tells.
  assign dithered = averaged[5];
  assign rail_fault = rail_steps[4];

endmodule
