// Ring model alone at fixed codes, writing its supply noise and a phase log for test_supply_noise.py
`timescale 1ps/1fs

module supply_noise_tb;

  logic       rst_n = 1'b0;
  logic       ck0;
  real        edge_ps, period_ps, frequency_hz;
  real        run_us = 1000;
  real        edge_us = 50;
  int         block = 64;
  int         edges_file, blocks_file;
  string      prefix;
  int         count = 0;
  real        sum_mv = 0;

  lane_ring ring (
    .rst_n, .band(3'd4), .dac(10'd512), .ck0, .edge_ps, .period_ps, .frequency_hz
  );

  // a phase that counts the ring's edges in thousandths of a UI
  real phase_ui = 0;
  int  rising = 0;
  always @(posedge ck0) begin
    rising++;
    phase_ui = (rising % 400) * 1e-3;
  end

  lane_phase_log phase_log (.ck0, .phase_ui);

  initial begin
    void'($value$plusargs("run_us=%f", run_us));
    void'($value$plusargs("edge_us=%f", edge_us));
    lane_params::load("supply_noise_tb");
    lane_params::report("supply_noise_tb");
    if (!$value$plusargs("out=%s", prefix)) $fatal(1, "supply_noise_tb: +out=PREFIX is required");
    edges_file = $fopen({prefix, "_edges.csv"}, "w");
    blocks_file = $fopen({prefix, "_blocks.csv"}, "w");
    if (edges_file == 0 || blocks_file == 0) $fatal(1, "supply_noise_tb: cannot write %s", prefix);
    $fwrite(edges_file, "time_ps,supply_mv,period_ps\n");
    $fwrite(blocks_file, "time_ps,mean_mv\n");
    #1000;
    rst_n = 1'b1;
    #(run_us * 1e6);
    $fclose(edges_file);
    $fclose(blocks_file);
    $finish;
  end

  // every edge for the first edge_us, block means throughout
  always @(negedge ck0) begin
    if ($realtime < edge_us * 1e6)
      $fwrite(edges_file, "%.3f,%.6f,%.6f\n", edge_ps, ring.supply_mv, period_ps);
    sum_mv += ring.supply_mv;
    count++;
    if (count == block) begin
      $fwrite(blocks_file, "%.3f,%.6f\n", edge_ps, sum_mv / block);
      sum_mv = 0;
      count = 0;
    end
  end

endmodule
