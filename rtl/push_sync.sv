// Toggle handshake that carries a value into another clock domain. The source
// must hold source_data steady from send until busy falls. A flush returns the
// source side to its reset state, and must last until the destination side,
// held in reset meanwhile, has answered through ack_sync.

module push_sync #(
  parameter int WIDTH = 8
) (
  input  logic             clk_source,
  input  logic             rst_source_n,
  input  logic             flush,
  input  logic             send,
  input  logic [WIDTH-1:0] source_data,
  output logic             busy,
  input  logic             clk_dest,
  input  logic             rst_dest_n,
  output logic [WIDTH-1:0] dest_data
);

  logic             request;
  logic             request_dest;
  logic             request_seen;
  logic             acknowledge;

  // source side
  always_ff @(posedge clk_source or negedge rst_source_n)
    if (!rst_source_n)
      request <= 1'b0;
    else if (flush)
      request <= 1'b0;
    else if (send && !busy)
      request <= ~request;

  sync_bits ack_sync (.clk(clk_source), .rst_n(rst_source_n), .async_in(request_seen), .sync_out(acknowledge));

  assign busy = request != acknowledge;

  // destination side, source_data is steady while the toggle crosses
  sync_bits request_sync (.clk(clk_dest), .rst_n(rst_dest_n), .async_in(request), .sync_out(request_dest));

  always_ff @(posedge clk_dest or negedge rst_dest_n)
    if (!rst_dest_n) begin
      request_seen <= 1'b0;
      dest_data <= '0;
    end else begin
      request_seen <= request_dest;
      if (request_dest != request_seen)
        dest_data <= source_data;
    end

endmodule
