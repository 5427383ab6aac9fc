// Hand-over logic of the settle run
// PLL_ACQ to INJ_ON after 16 PHERR-clear REF cycles, LOCKED after 16 more (trk runs from then);
// the loop bench's stand-in until the product's logic drives the settle run.
`timescale 1ns/1ps
module handover(input ref_clk, input pherr, output reg inj_en, output reg trk_en,
                output reg locked);
  reg [4:0] clear; reg [1:0] state; reg p1, p2;
  initial begin inj_en = 0; trk_en = 0; locked = 0; clear = 0; state = 0; p1 = 0; p2 = 0; end
  always @(posedge ref_clk) begin
    p1 <= pherr; p2 <= p1;
    clear <= p2 ? 5'd0 : (clear == 5'd16 ? clear : clear + 5'd1);
    if (clear == 5'd16 && !p2 && state == 2'd0) begin state <= 2'd1; inj_en <= 1; clear <= 0; end
    else if (clear == 5'd16 && !p2 && state == 2'd1) begin state <= 2'd2; locked <= 1; trk_en <= 1; end
  end
endmodule
