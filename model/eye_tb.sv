// Noise-free eye of the model at the slicer input, measured like the transistor lane's eye
`timescale 1ps/1fs

module eye_tb;

  import lane_params::*;

  localparam int PREAMBLE = 64;
  localparam int COMPARED = 127;
  localparam longint LAST_BIT = longint'(PREAMBLE) + longint'(COMPARED) - 1;
  localparam real SCAN_STEP_PS = 0.5;

  real opening_mv [];
  int  peak_code = -1;

  // Eye opening when bit n is sampled `offset_ps` after its start, over the
  // compared bits. The far end is idle before bit 0 and after the last bit.
  function automatic real opening(real offset_ps, real bit_ps);
    real lowest_one = 1e30;
    real highest_zero = -1e30;
    for (int n = PREAMBLE; n < PREAMBLE + COMPARED; n++) begin
      real level = dc_mv + pulse_sum(n * bit_ps + offset_ps, bit_ps, LAST_BIT, peak_code);
      if (prbs[n % PRBS_PERIOD]) lowest_one = (level < lowest_one) ? level : lowest_one;
      else highest_zero = (level > highest_zero) ? level : highest_zero;
    end
    return lowest_one - highest_zero;
  endfunction

  initial begin
    automatic real tx_ppm = 0;
    real bit_ps, first_ps, left_ps, right_ps;
    int  steps, best;
    load("eye_tb");
    if (ring_errors > 0)
      $fatal(1, "eye_tb: the ring frequency falls or holds at %0d DAC codes, so the model has no eye", ring_errors);
    report("eye_tb");
    void'($value$plusargs("tx_ppm=%f", tx_ppm));
    if ($value$plusargs("peak_code=%d", peak_code) && (peak_code < 0 || peak_code >= PEAK_CODES))
      $fatal(1, "eye_tb: +peak_code=%0d is no peaking code", peak_code);
    bit_ps = ui_ps / (1 + tx_ppm * 1e-6);

    // scan one UI either side of the main cursor
    first_ps = main_cursor_ps - bit_ps;
    steps = int'($floor(2 * bit_ps / SCAN_STEP_PS)) + 1;
    opening_mv = new[steps];
    best = 0;
    for (int s = 0; s < steps; s++) begin
      opening_mv[s] = opening(first_ps + s * SCAN_STEP_PS, bit_ps);
      if (opening_mv[s] > opening_mv[best]) best = s;
    end

    // walk out to the zero crossings on both sides
    left_ps = first_ps + best * SCAN_STEP_PS;
    right_ps = left_ps;
    if (opening_mv[best] > 0) begin
      automatic int s = best;
      while (s + 1 < steps && opening_mv[s + 1] > 0) s++;
      right_ps = first_ps + s * SCAN_STEP_PS;
      if (s + 1 < steps) right_ps += SCAN_STEP_PS * opening_mv[s] / (opening_mv[s] - opening_mv[s + 1]);
      s = best;
      while (s > 0 && opening_mv[s - 1] > 0) s--;
      left_ps = first_ps + s * SCAN_STEP_PS;
      if (s > 0) left_ps -= SCAN_STEP_PS * opening_mv[s] / (opening_mv[s] - opening_mv[s - 1]);
    end

    $display("eye_mv = %.4f", opening_mv[best]);
    $display("eye_ui = %.4f", (right_ps - left_ps) / bit_ps > 1 ? 1.0 : (right_ps - left_ps) / bit_ps);
    $display("eye_phase_ps = %.3f", first_ps + best * SCAN_STEP_PS);
    $display("eye_left_ps = %.3f", left_ps);
    $display("eye_right_ps = %.3f", right_ps);
    $display("main_cursor_ps = %.3f", main_cursor_ps);
    $display("main_cursor_mv = %.4f", main_cursor_mv);
    if (peak_code >= 0)
      $display("peak_code = %0d", peak_code);
    $finish;
  end

endmodule
