// 1:4 deserialiser on clk2g, word clock and the Gray count of clk2g.
// The demux launches on the falling edge of clk2g, so the decisions are taken
// on the rising edge. Four groups of eight make one word, bit 0 earliest, and
// the word is handed to the word clock two clk2g cycles after it is complete,
// which gives the transfer a full nanosecond of setup and of hold.

module rx_deserialiser (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [7:0]  d2g,
  input  logic [7:0]  e2g,
  output logic        clk_word,
  output logic [31:0] data_word,
  output logic [31:0] edge_word,
  output logic [15:0] count_gray
);

  logic        rst_sync_n;
  logic [7:0]  data_capture;
  logic [7:0]  edge_capture;
  logic [23:0] data_shift;
  logic [23:0] edge_shift;
  logic [1:0]  phase;
  logic [15:0] count;

  reset_sync reset_clk2g (.clk(clk2g), .rst_n, .rst_sync_n);

  // Capture and shift registers have no reset, which spares the async-reset
  // flop and its tie cell. data_word keeps its reset, so the word domain and
  // the outputs are known before clk2g runs, and the first word after reset
  // is never used.
  always_ff @(posedge clk2g) begin
    data_capture <= d2g;
    edge_capture <= e2g;
    data_shift <= {data_capture, data_shift[23:8]};
    edge_shift <= {edge_capture, edge_shift[23:8]};
  end

  always_ff @(posedge clk2g or negedge rst_sync_n)
    if (!rst_sync_n) begin
      data_word <= '0;
      edge_word <= '0;
      phase <= '0;
    end else begin
      phase <= phase + 2'd1;
      if (phase == 2'd3) begin
        data_word <= {data_capture, data_shift};
        edge_word <= {edge_capture, edge_shift};
      end
    end

  assign clk_word = phase[1];

  // clk2g count for the band and DAC search
  always_ff @(posedge clk2g or negedge rst_sync_n)
    if (!rst_sync_n) begin
      count <= '0;
      count_gray <= '0;
    end else begin
      count <= count + 16'd1;
      count_gray <= count ^ (count >> 1);
    end

endmodule
