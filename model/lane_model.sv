// Real-number model of the receive lane, from the far end to d2g, e2g and clk2g
//
// The far end sends PRBS7 after an idle time, and the slicer input is the sum of
// the sent bits' pulse responses on the parameter file's grid, each the pulse of
// the CTLE's present peaking code. A phase accumulator stands for the ring, and at each ck0 edge the eight slicers decide at their
// phases with offset, trim and noise. The demux hands two ring cycles of
// decisions to the logic on every falling edge of clk2g.
`timescale 1ps/1fs

module lane_model (
  input  logic            rst_n,
  input  logic [2:0]      band,
  input  logic [9:0]      dac,
  input  logic [7:0]      trim_sign,
  input  logic [7:0][2:0] trim_coarse,
  input  logic [7:0][2:0] trim_fine,
  input  logic            trim_short,
  input  logic [2:0]      ctle_peak,
  output logic            clk2g,
  output logic [7:0]      d2g,
  output logic [7:0]      e2g
);

  real        phase_ui;
  real        first_bit_ps, bit_ps;
  real        edge_ps, period_ps, frequency_hz;
  logic       ck0;
  logic [7:0] decision;

  initial begin
    automatic int seed = 1;
    phase_ui = 0;
    lane_params::load("lane_model");
    void'($value$plusargs("seed=%d", seed));
    lane_params::report("lane_model");
    $display("lane_model: seed = %0d for noise and jitter", seed);
  end

  lane_transmitter transmitter (
    .first_bit_ps, .bit_ps
  );

  lane_ring ring (
    .rst_n, .band, .dac, .ck0, .edge_ps, .period_ps, .frequency_hz
  );

  lane_slicers slicers (
    .ck0, .edge_ps, .period_ps, .first_bit_ps, .bit_ps,
    .trim_sign, .trim_coarse, .trim_fine, .trim_short, .ctle_peak, .decision
  );

  lane_demux demux (
    .rst_n, .ck0, .decision, .clk2g, .d2g, .e2g
  );

  // data slicer 0 against the main cursor, in UI
  always @(posedge ck0) begin
    automatic real position = (lane_params::far_end_time(edge_ps + lane_params::clock_delay_ps[0])
                               - first_bit_ps - lane_params::main_cursor_ps) / bit_ps;
    phase_ui = position - $floor(position + 0.5);
  end

endmodule
