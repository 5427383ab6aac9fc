// wacmd_cdc: clock-domain crossings and the loss-of-reference detector
`timescale 1ns/1ps
module wacmd_cdc (
  input  logic       clk_ref,
  input  logic       div,
  input  logic       rst_n,
  input  logic       pherr,
  input  logic       ctrl_hi,
  input  logic       ctrl_lo,
  output logic       ref_rst_n,    // REF-domain reset, synchronous release
  output logic [3:0] div_gray_s,   // DIV Gray count in the REF domain
  output logic       pherr_s,
  output logic       hi_s,
  output logic       lo_s,
  output logic       ref_ok,       // REF domain: REF present (cleared directly by ref_lost)
  output logic       ref_lost      // DIV domain: fewer than 2 REF counts in 8 DIV cycles
);
  // ---- resets (crossings 1, 2) --------------------------------------------------------------
  logic div_rst_n;

  wacmd_rst_sync u_rst_ref (.clk(clk_ref), .clr(!rst_n), .rst_n(ref_rst_n));
  wacmd_rst_sync u_rst_div (.clk(div),     .clr(!rst_n), .rst_n(div_rst_n));

  // ---- DIV edge count, Gray coded in the DIV domain -------------------------------------------
  logic [3:0] div_bin;
  logic [3:0] div_gray;
  logic [3:0] div_bin_next;

  assign div_bin_next = div_bin + 4'd1;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_bin  <= 4'd0;
      div_gray <= 4'd0;
    end else begin
      div_bin  <= div_bin_next;
      div_gray <= div_bin_next ^ (div_bin_next >> 1);
    end
  end

  // crossing 3
  for (genvar i = 0; i < 4; i++) begin : g_div_sync
    wacmd_sync2 u_s (.clk(clk_ref), .rst_n(ref_rst_n), .d(div_gray[i]), .q(div_gray_s[i]));
  end

  // ---- REF edge count, Gray coded in the REF domain -------------------------------------------
  logic [3:0] ref_bin;
  logic [3:0] ref_gray;
  logic [3:0] ref_bin_next;

  assign ref_bin_next = ref_bin + 4'd1;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_bin  <= 4'd0;
      ref_gray <= 4'd0;
    end else begin
      ref_bin  <= ref_bin_next;
      ref_gray <= ref_bin_next ^ (ref_bin_next >> 1);
    end
  end

  // crossing 4
  logic [3:0] ref_gray_s;

  for (genvar i = 0; i < 4; i++) begin : g_ref_sync
    wacmd_sync2 u_s (.clk(div), .rst_n(div_rst_n), .d(ref_gray[i]), .q(ref_gray_s[i]));
  end

  // ---- loss-of-reference detector (DIV domain) ------------------------------------------------
  // Pipelined for the DIV rate: the binary count, then its step since the last DIV edge, then
  // the window's sum (saturating at 2).
  logic [3:0] ref_now;         // REF count, binary
  logic [3:0] ref_seen;        // the same, one DIV edge earlier
  logic [3:0] ref_step;        // REF counts between those two DIV edges
  logic [1:0] ref_acc;         // REF counts in this window so far, saturating at 2
  logic [1:0] ref_acc_next;
  logic [2:0] div_cyc;         // DIV cycles into the window
  logic       ref_armed;       // REF's count has moved since reset

  assign ref_acc_next = (|ref_step[3:1] || ref_acc[1] || (ref_acc[0] && ref_step[0]))
                        ? 2'd2 : {1'b0, ref_acc[0] | ref_step[0]};

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      ref_now   <= 4'd0;
      ref_seen  <= 4'd0;
      ref_step  <= 4'd0;
      ref_acc   <= 2'd0;
      div_cyc   <= 3'd0;
      ref_armed <= 1'b0;
      ref_lost  <= 1'b0;
    end else begin
      ref_now  <= ref_gray_s ^ (ref_gray_s >> 1) ^ (ref_gray_s >> 2) ^ (ref_gray_s >> 3);
      ref_seen <= ref_now;
      ref_step <= ref_now - ref_seen;
      if (!ref_armed) begin
        // after reset, windows start once REF's count is seen to move
        ref_armed <= (ref_step != 4'd0);
      end else begin
        div_cyc <= div_cyc + 3'd1;
        if (div_cyc == 3'd7) begin
          ref_lost <= (ref_acc_next != 2'd2);
          ref_acc  <= 2'd0;
        end else begin
          ref_acc  <= ref_acc_next;
        end
      end
    end
  end

  // crossing 5: ref_ok drops with ref_lost, without a REF edge
  wacmd_rst_sync u_ref_ok (.clk(clk_ref), .clr(ref_lost || !rst_n), .rst_n(ref_ok));

  // ---- asynchronous inputs (crossings 6 to 8) -------------------------------------------------
  wacmd_sync2 u_pherr (.clk(clk_ref), .rst_n(ref_rst_n), .d(pherr),   .q(pherr_s));
  wacmd_sync2 u_hi    (.clk(clk_ref), .rst_n(ref_rst_n), .d(ctrl_hi), .q(hi_s));
  wacmd_sync2 u_lo    (.clk(clk_ref), .rst_n(ref_rst_n), .d(ctrl_lo), .q(lo_s));
endmodule
