// Phase of data slicer 0 once a word, for the error-rate estimate's histogram
`timescale 1ps/1fs

module lane_phase_log (
  input logic ck0,
  input real  phase_ui
);

  string path;
  int    file = 0;
  int    edges = 0;

  initial
    if ($value$plusargs("phase_log=%s", path)) begin
      file = $fopen(path, "w");
      if (file == 0) $fatal(1, "lane_model: cannot write the phase log %s", path);
      $fwrite(file, "time_us,phase_ui\n");
    end

  // lane_model sets phase_ui at the rising edge, so it is read at the falling one
  always @(negedge ck0)
    if (file != 0) begin
      edges++;
      if (edges % 8 == 0)
        $fwrite(file, "%.5f,%.5f\n", $realtime * 1e-6, phase_ui);
    end

  final
    if (file != 0) $fclose(file);

endmodule

// Bound in from here so that the model's top stays as it is.
bind lane_model lane_phase_log phase_log (.ck0(ck0), .phase_ui(phase_ui));
