// Eight slicers on the pulse sum, with offset, trim, front-end and slicer noise
`timescale 1ps/1fs

module lane_slicers (
  input  logic            ck0,
  input  real             edge_ps,
  input  real             period_ps,
  input  real             first_bit_ps,
  input  real             bit_ps,
  input  logic [7:0]      trim_sign,
  input  logic [7:0][2:0] trim_coarse,
  input  logic [7:0][2:0] trim_fine,
  input  logic            trim_short,
  input  logic [2:0]      ctle_peak,
  output logic [7:0]      decision
);

  import lane_params::*;

  longint unsigned noise_state;
  int seed = 1;
  real sample_ps [8];
  real input_mv [8];

  initial begin
    decision = '0;
    load("lane_model");
    void'($value$plusargs("seed=%d", seed));
    noise_state = 64'hbb67ae8584caa73b ^ longint'(seed);
  end

  function automatic logic [6:0] trim_code(int k);
    return {trim_sign[k], {trim_coarse[k], trim_fine[k]} ^ {6{~trim_sign[k]}}};
  endfunction

  // Every slicer of the cycle decides at its ck0 edge. The samples lie up to
  // a period ahead, which is harmless since the far end is a function of time
  // and the trim codes move only every few words.
  always @(posedge ck0) begin
    logic [7:0] next;
    longint unsigned state;
    for (int k = 0; k < 8; k++) begin
      automatic real noise = 0.0;

      // The simulator (Verilator 5.046) drops the update of a module
      // variable passed as an inout argument, so the state goes through a
      // local copy. The front end's draw comes first, then the slicer's own.
      if (noise_mv > 0) begin
        state = noise_state;
        noise = noise_mv * gaussian(state);
        noise_state = state;
      end
      if (slicer_noise_mv > 0) begin
        state = noise_state;
        noise += slicer_noise_mv * gaussian(state);
        noise_state = state;
      end
      sample_ps[k] = edge_ps + k * period_ps / 8 + clock_delay_ps[k];
      input_mv[k] = dc_mv + pulse_sum(far_end_time(sample_ps[k]) - first_bit_ps, bit_ps, -1, int'(ctle_peak));
      if (trim_short) input_mv[k] *= short_leak;
      next[k] = input_mv[k] + offset_mv[k] + trim_mv[trim_code(k)] + noise > 0;
    end
    decision <= next;
  end

endmodule
