// Register block on clk_ref, read data one cycle after the address.
// Trim codes and masks are read straight from the word domain, and only once
// the sequencer has seen the trim finish (codes_steady): they never change
// after that until it starts another trim. The word domain reads the CDR
// gains, the trim check's settings and the CTLE start code straight from here
// too, so they may be written only while the sequencer is held idle or before
// training starts.

module rx_registers (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [5:0]      reg_addr,
  input  logic [15:0]     reg_wdata,
  input  logic            reg_write,
  output logic [15:0]     reg_rdata,

  output logic            hold,
  output logic            restart,
  output logic            full_retrain,
  output logic [3:0]      kp,
  output logic [3:0]      ki_shift,
  output logic [2:0]      check_steps,
  output logic [7:0]      wrong_limit,
  output logic [2:0]      peak_start,
  output logic            peak_hold,
  output logic            low_bias,

  input  logic            locked,
  input  logic            fault,
  input  logic [3:0]      fault_code,
  input  logic [3:0]      state,
  input  logic            trim_done,
  input  logic            prbs_synced,
  input  logic            far_end_seen,
  input  logic            prbs_stable,
  input  logic [2:0]      band,
  input  logic [2:0]      band_visited,
  input  logic [9:0]      dac_fll,
  input  logic [9:0]      dac_integral,
  input  logic [7:0]      ring_error,
  input  logic [15:0]     errors,
  input  logic            codes_steady,
  input  logic [7:0][6:0] trim_codes,
  input  logic [7:0]      rail_mask,
  input  logic [7:0]      check_mask,
  input  logic [2:0]      peak_code,
  input  logic            adapt_done,
  input  logic            adapt_fault
);

  // writable registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold <= 1'b0;
      restart <= 1'b0;
      full_retrain <= 1'b0;
      kp <= 4'd10;
      ki_shift <= 4'd5;
      check_steps <= 3'd7;
      wrong_limit <= 8'd32;
      peak_start <= 3'd4;
      peak_hold <= 1'b0;
      low_bias <= 1'b0;
    end else begin
      restart <= 1'b0;
      full_retrain <= 1'b0;
      if (reg_write)
        case (reg_addr)
          6'h00: {full_retrain, restart, hold} <= {reg_wdata[2], |reg_wdata[2:1], reg_wdata[0]};
          6'h01: {ki_shift, kp} <= reg_wdata[7:0];
          6'h02: {wrong_limit, check_steps} <= {reg_wdata[15:8], reg_wdata[2:0]};
          6'h03: {low_bias, peak_hold, peak_start} <= reg_wdata[4:0];
          default: ;
        endcase
    end

  // read mux
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else
      case (reg_addr)
        6'h00: reg_rdata <= {15'd0, hold};
        6'h01: reg_rdata <= {8'd0, ki_shift, kp};
        6'h02: reg_rdata <= {wrong_limit, 5'd0, check_steps};
        6'h03: reg_rdata <= {11'd0, low_bias, peak_hold, peak_start};
        6'h04: reg_rdata <= {4'd0, state, 2'd0, prbs_stable, far_end_seen, prbs_synced, trim_done, fault, locked};
        6'h05: reg_rdata <= {12'd0, fault_code};
        6'h06: reg_rdata <= {9'd0, band_visited, 1'b0, band};
        6'h07: reg_rdata <= {6'd0, dac_fll};
        6'h08: reg_rdata <= {6'd0, dac_integral};
        6'h09: reg_rdata <= {11'd0, adapt_fault, adapt_done, peak_code};
        6'h0a: reg_rdata <= errors;
        6'h0f: reg_rdata <= {{8{ring_error[7]}}, ring_error};
        6'h10, 6'h11, 6'h12, 6'h13, 6'h14, 6'h15, 6'h16, 6'h17:
          reg_rdata <= codes_steady ? {9'd0, trim_codes[reg_addr[2:0]]} : '0;
        6'h18: reg_rdata <= codes_steady ? {8'd0, rail_mask} : '0;
        6'h19: reg_rdata <= codes_steady ? {8'd0, check_mask} : '0;
        default: reg_rdata <= '0;
      endcase

endmodule
