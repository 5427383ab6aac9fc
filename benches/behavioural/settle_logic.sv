// Settle run's logic
`timescale 1ns/1ps
module settle_logic #(
  parameter logic [2:0] BAND = 3'd4
) (
  input  logic ref_i,
  input  logic div,
  input  logic pherr,
  input  logic ctrl_hi,
  input  logic ctrl_lo,
  output logic preset,
  output logic cp_en,
  output logic inj_en,
  output logic trk_en,
  output logic rstb,
  output logic locked
);
  // high for the first 0.1 ns so that its fall is an event: the DIV domain, with no DIV clock
  // while RSTB is low, is cleared only by that edge (a reset low from time 0 leaves it unknown)
  logic       rst_n = 1'b1;
  logic [2:0] addr  = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic       we    = 1'b0;
  integer     k     = 0;

  initial #0.1 rst_n = 1'b0;

  // reset for two REF cycles, then BAND and CTRL (enable, band override) written
  always @(posedge ref_i) begin
    k <= k + 1;
    rst_n <= (k >= 2);
    we    <= (k == 6) || (k == 7);
    addr  <= (k == 6) ? 3'd2 : 3'd1;
    wdata <= (k == 6) ? {5'd0, BAND} : 8'b0000_0011;
  end

  wacmd_logic #(.BIAS_WAIT_CYCLES(12)) u_logic (
    .\ref (ref_i), .rst_n, .div, .pherr, .ctrl_hi, .ctrl_lo, .addr, .wdata, .we,
    .rdata(), .bias_en(), .bias_su(), .preset, .trk_en, .cp_en, .inj_en, .rstb, .clk_en(),
    .band(), .d(), .trim(), .locked, .ref_lost()
  );
endmodule
