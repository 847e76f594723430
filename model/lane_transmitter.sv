// Far-end transmitter sending PRBS7 after electrical idle
`timescale 1ps/1fs

module lane_transmitter (
  output real first_bit_ps,
  output real bit_ps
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

    // frequency step and sinusoidal jitter
    begin
      real step_us = -1;
      real sj_mhz = 0;
      void'($value$plusargs("tx_step_ppm=%f", lane_params::tx_step_ppm));
      void'($value$plusargs("tx_step_us=%f", step_us));
      void'($value$plusargs("sj_ui=%f", lane_params::sj_ui));
      void'($value$plusargs("sj_mhz=%f", sj_mhz));
      if (lane_params::tx_step_ppm != 0 && step_us < 0)
        $fatal(1, "lane_model: +tx_step_ppm needs +tx_step_us");
      if (lane_params::sj_ui < 0 || sj_mhz < 0 || (lane_params::sj_ui > 0 && sj_mhz == 0))
        $fatal(1, "lane_model: +sj_ui needs a positive +sj_mhz and neither may be negative");
      lane_params::tx_step_ps = step_us * 1e6;
      lane_params::sj_hz = sj_mhz * 1e6;
      if (step_us >= 0)
        $display("lane_model: far end steps by %g ppm at %.3f us", lane_params::tx_step_ppm, step_us);
      if (lane_params::sj_ui > 0)
        $display("lane_model: far end sinusoidal jitter %g UI peak to peak at %g MHz", lane_params::sj_ui, sj_mhz);
    end

    bit_ps = lane_params::ui_ps / (1 + tx_ppm * 1e-6);
    first_bit_ps = tx_during_trim ? 0.0 : tx_idle_us * 1e6;
    $display("lane_model: far end PRBS7 at %.3f ps a bit (tx_ppm = %g), first bit at %.3f us%s",
             bit_ps, tx_ppm, first_bit_ps * 1e-6, tx_during_trim ? " (+tx_during_trim)" : "");
  end

endmodule
