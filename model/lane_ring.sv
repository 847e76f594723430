// Ring oscillator as a phase accumulator, with ck0 edges at the band and DAC frequency
`timescale 1ps/1fs

module lane_ring (
  input  logic       rst_n,
  input  logic [2:0] band,
  input  logic [9:0] dac,
  output logic       ck0,
  output real        edge_ps,
  output real        period_ps,
  output real        frequency_hz
);

  import lane_params::*;

  longint unsigned jitter_state;
  int  seed = 1;
  real next_ps;
  real target_hz;
  logic [2:0] band_seen;
  logic [9:0] dac_seen;
  real stop_ps = -1;
  real drift_ppm = 0;
  real drift_start_ps = 0;
  real drift_ps = 0;

  // slow drift after lock, a ramp to drift_ppm held at its end
  function automatic real drift_factor(real t);
    real fraction;
    if (drift_ppm == 0 || t <= drift_start_ps) return 1.0;
    fraction = drift_ps > 0 ? (t - drift_start_ps) / drift_ps : 1.0;
    if (fraction > 1.0) fraction = 1.0;
    return 1.0 + drift_ppm * 1e-6 * fraction;
  endfunction

  function automatic real table_hz(logic [2:0] band_code, logic [9:0] dac_code);
    real value = ring_hz[{band_code, dac_code}];
    return (ring_max_hz > 0 && value > ring_max_hz) ? ring_max_hz : value;
  endfunction

  function automatic int highest_bit(logic [9:0] value);
    for (int b = 9; b > 0; b--)
      if (value[b]) return b;
    return 0;
  endfunction

  // The frequency relaxes toward the old target over the period just ended
  // and then takes the new codes. A band step moves it at once, and a DAC
  // step moves the target and shifts the phase.
  task automatic ring_edge();
    real jump_ps = 0;
    real elapsed_ps = $realtime - edge_ps;
    if (dac_settle_ns > 0)
      frequency_hz = target_hz + (frequency_hz - target_hz) * $exp(-elapsed_ps / (dac_settle_ns * 1e3));
    else
      frequency_hz = target_hz;

    if (band != band_seen) begin
      frequency_hz += table_hz(band, dac_seen) - table_hz(band_seen, dac_seen);
      band_seen = band;
    end
    if (dac != dac_seen) begin
      int b = highest_bit(dac ^ dac_seen);
      jump_ps = (dac > dac_seen ? dac_jump_up_ui[b] : dac_jump_down_ui[b]) * ui_ps;
      dac_seen = dac;
    end
    target_hz = table_hz(band_seen, dac_seen);

    edge_ps = $realtime;
    period_ps = 1e12 / (frequency_hz * drift_factor($realtime));
    // local copy of the state, as in lane_slicers
    if (jitter_ps > 0) begin
      longint unsigned state = jitter_state;
      period_ps += jitter_ps * gaussian(state);
      jitter_state = state;
    end
    next_ps = edge_ps + period_ps - jump_ps;
  endtask

  initial begin
    ck0 = 0;
    edge_ps = 0;
    period_ps = 0;
    frequency_hz = 0;
    load("lane_model");
    void'($value$plusargs("seed=%d", seed));
    jitter_state = 64'h6a09e667f3bcc908 ^ longint'(seed);
    begin
      real stop_us = -1;
      real start_us = 0;
      real length_us = 0;
      void'($value$plusargs("ring_stop_us=%f", stop_us));
      void'($value$plusargs("ring_drift_ppm=%f", drift_ppm));
      void'($value$plusargs("ring_drift_start_us=%f", start_us));
      void'($value$plusargs("ring_drift_us=%f", length_us));
      if (length_us < 0 || start_us < 0)
        $fatal(1, "lane_model: +ring_drift_start_us and +ring_drift_us must not be negative");
      stop_ps = stop_us * 1e6;
      drift_start_ps = start_us * 1e6;
      drift_ps = length_us * 1e6;
      if (stop_us >= 0)
        $display("lane_model: the ring stops at %.3f us", stop_us);
      if (drift_ppm != 0)
        $display("lane_model: the ring drifts by %g ppm from %.3f us over %.3f us", drift_ppm, start_us, length_us);
    end

    // A stopped ring never makes an edge.
    if (ring_stopped) begin
      $display("lane_model: ring_stopped is set, the ring makes no edges");
    end else begin
      forever begin
        ck0 = 0;
        if (!rst_n) @(posedge rst_n);

        // released from the kick, first edge half a period later
        band_seen = band;
        dac_seen = dac;
        target_hz = table_hz(band_seen, dac_seen);
        frequency_hz = target_hz;
        edge_ps = $realtime;
        next_ps = edge_ps + 0.5e12 / frequency_hz;

        while (rst_n) begin
          #(next_ps - $realtime);
          if (!rst_n) break;
          // A stopped ring holds ck0 low from here on.
          if (stop_ps >= 0 && $realtime >= stop_ps) begin
            ck0 = 0;
            wait (0);
          end
          ring_edge();
          ck0 = 1;
          #(0.5 * period_ps);
          ck0 = 0;
        end
      end
    end
  end

endmodule
