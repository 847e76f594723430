// Far-end transmitter sending PRBS7 after electrical idle, with the trim-before-data check
`timescale 1ps/1fs

module lane_transmitter (
  input  logic trim_short,
  output real  first_bit_ps,
  output real  bit_ps,
  output int   trim_errors
);

  real tx_ppm = 0;
  real tx_idle_us = 20;
  bit  tx_during_trim;

  initial begin
    lane_params::load("lane_model");
    void'($value$plusargs("tx_ppm=%f", tx_ppm));
    void'($value$plusargs("tx_idle_us=%f", tx_idle_us));
    tx_during_trim = $test$plusargs("tx_during_trim");
    if (tx_idle_us < 0) $fatal(1, "lane_model: +tx_idle_us must not be negative");

    bit_ps = lane_params::ui_ps / (1 + tx_ppm * 1e-6);
    first_bit_ps = tx_during_trim ? 0.0 : tx_idle_us * 1e6;
    trim_errors = 0;
    $display("lane_model: far end PRBS7 at %.3f ps a bit (tx_ppm = %g), first bit at %.3f us%s",
             bit_ps, tx_ppm, first_bit_ps * 1e-6, tx_during_trim ? " (+tx_during_trim)" : "");

    // trim must be over before the far end sends
    if (!tx_during_trim) begin
      #(first_bit_ps);
      if (trim_short) begin
        trim_errors++;
        $display("lane_model: ERROR trim_short is still high at the far end's first bit (%.3f us)", $realtime * 1e-6);
      end
      forever begin
        @(posedge trim_short);
        trim_errors++;
        $display("lane_model: ERROR trim_short rose at %.3f us while the far end sends", $realtime * 1e-6);
      end
    end
  end

endmodule
