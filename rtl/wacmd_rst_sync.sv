// wacmd_rst_sync: reset synchroniser
`timescale 1ns/1ps
module wacmd_rst_sync (
  input  logic clk,
  input  logic clr,     // asynchronous, active high
  output logic rst_n    // synchronous release, active low
);
  logic meta;

  always_ff @(posedge clk or posedge clr) begin
    if (clr) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
  end
endmodule
