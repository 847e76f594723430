// Restoring divider, one quotient bit a clock

module serial_divider #(
  parameter int NUMERATOR = 26,
  parameter int DENOMINATOR = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [NUMERATOR-1:0]   numerator,
  input  logic [DENOMINATOR-1:0] denominator,
  output logic [NUMERATOR-1:0]   quotient,
  output logic                   busy
);

  localparam int COUNT_BITS = $clog2(NUMERATOR + 1);

  logic [DENOMINATOR-1:0] remainder;
  logic [DENOMINATOR:0]   trial;
  logic [DENOMINATOR-1:0] divisor;
  logic [COUNT_BITS-1:0]  remaining;

  assign trial = {remainder[DENOMINATOR-1:0], quotient[NUMERATOR-1]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      remaining <= '0;
    end else if (start) begin
      remainder <= '0;
      divisor <= denominator;
      quotient <= numerator;
      remaining <= COUNT_BITS'(NUMERATOR);
    end else if (remaining != '0) begin
      remaining <= remaining - 1'b1;
      if (trial[DENOMINATOR]) begin
        remainder <= {remainder[DENOMINATOR-2:0], quotient[NUMERATOR-1]};
        quotient <= {quotient[NUMERATOR-2:0], 1'b0};
      end else begin
        remainder <= trial[DENOMINATOR-1:0];
        quotient <= {quotient[NUMERATOR-2:0], 1'b1};
      end
    end

  assign busy = remaining != '0;

endmodule
