// Snapshot of another clock domain's status, requested again after each answer.
// A flush returns the reader side to its reset state, and must last until the
// source side, held in reset meanwhile, has answered through ack_sync.

module pull_sync #(
  parameter int WIDTH = 8
) (
  input  logic             clk_reader,
  input  logic             rst_reader_n,
  input  logic             flush,
  output logic [WIDTH-1:0] reader_data,
  output logic             fresh,
  input  logic             clk_source,
  input  logic             rst_source_n,
  input  logic [WIDTH-1:0] source_data
);

  logic [WIDTH-1:0] hold;
  logic             request;
  logic             request_source;
  logic             request_seen;
  logic             acknowledge;

  // reader side, hold is steady once the answer is back
  sync_bits ack_sync (.clk(clk_reader), .rst_n(rst_reader_n), .async_in(request_seen), .sync_out(acknowledge));

  always_ff @(posedge clk_reader or negedge rst_reader_n)
    if (!rst_reader_n) begin
      request <= 1'b0;
      reader_data <= '0;
      fresh <= 1'b0;
    end else if (flush) begin
      request <= 1'b0;
      fresh <= 1'b0;
    end else begin
      fresh <= request == acknowledge;
      if (request == acknowledge) begin
        reader_data <= hold;
        request <= ~request;
      end
    end

  // source side
  sync_bits request_sync (.clk(clk_source), .rst_n(rst_source_n), .async_in(request), .sync_out(request_source));

  always_ff @(posedge clk_source or negedge rst_source_n)
    if (!rst_source_n) begin
      request_seen <= 1'b0;
      hold <= '0;
    end else begin
      request_seen <= request_source;
      if (request_source != request_seen)
        hold <= source_data;
    end

endmodule
