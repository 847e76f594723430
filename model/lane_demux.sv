// Divider and 1:2 demultiplexer, two ring cycles of decisions a clk2g period
`timescale 1ps/1fs

module lane_demux (
  input  logic       rst_n,
  input  logic       ck0,
  input  logic [7:0] decision,
  output logic       clk2g,
  output logic [7:0] d2g,
  output logic [7:0] e2g
);

  logic       toggle;
  logic [7:0] last, second, third;
  logic [7:0] next_d2g, next_e2g;

  task automatic clear();
    toggle = 0;
    {last, second, third} = '0;
    clk2g = 0;
    d2g = '0;
    e2g = '0;
  endtask

  // `decision` still holds the previous cycle at a ck0 edge, so after the
  // shift `third` is the cycle three edges back. The word launched on the
  // falling edge of clk2g starts there, as in the transistor demux.
  initial begin
    clear();
    lane_params::load("lane_model");
    forever begin
      @(posedge ck0 or negedge rst_n);
      if (!rst_n) begin
        clear();
        continue;
      end

      toggle = ~toggle;
      third = second;
      second = last;
      last = decision;
      for (int i = 0; i < 4; i++) begin
        next_d2g[i] = third[2*i];
        next_d2g[i + 4] = second[2*i];
        next_e2g[i] = third[2*i + 1];
        next_e2g[i + 4] = second[2*i + 1];
      end

      #(lane_params::clk2g_delay_ps);
      if (!rst_n) begin
        clear();
        continue;
      end
      clk2g = toggle;
      if (!toggle) begin
        d2g = next_d2g;
        e2g = next_e2g;
      end
    end
  end

endmodule
