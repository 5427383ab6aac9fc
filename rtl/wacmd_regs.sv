`timescale 1ns/1ps
// wacmd_regs: register block
//
// REF domain, 3-bit address, 8-bit data; a write takes effect on the REF edge that samples we,
// a read returns on the REF edge after addr is set (rdata is registered).
//
// addr name   bits  field        reset access effect while locked
// 0    CFG    3:0   d            15    rw     an accepted write that changes {mode, d}
//             5:4   mode         1     rw     relocks once: PLL_ACQ in the same band (band
//             7:6   -            0     r      search only if the window flags or the
//                                             time-out say so); writing the value in use
//                                             does nothing
//                   mode: 0 integer N (d even), 1 half-integral N (d odd), 2 injection off
//                   (any d), 3 refused. d = 2N, 10..15.
//                   Refused writes: d outside 10..15, odd d in integer mode, even d in
//                   half-integral mode, mode 3. A refused write changes nothing, leaves the
//                   loop undisturbed and sets STATUS.cfg_err.
// 1    CTRL   0     enable       1     rw     0: the loop stops (state OFF, bias off)
//             1     band_ovr     0     rw     1: band searches are skipped, BAND.band used;
//                                             takes effect at the next band search
//             3:2   clk_policy   0     rw     CLK_EN: 0 and 3 on in state CLK_EN only,
//                                             1 always off, 2 always on (bring-up); at once
//             6:4   -            0     r
//             7     clear        0     w      1: clears the sticky flags of STATUS and
//                                             STATE; reads 0
// 2    BAND   2:0   band         4     rw     override band; at the next band search
//             7:3   -            0     r
// 3    TRIM   2:0   trim         4     rw     REFD trim, at once (about 8 ps a step)
//             7:3   -            0     r
// 4    STATUS 0     locked       0     r      live: state LOCKED or CLK_EN
//             1     lost_lock    0     r      sticky: left LOCKED or CLK_EN unasked
//             2     ref_lost     0     r      sticky: the reference was lost
//             3     cfg_err      0     r      sticky: a CFG write was refused
//             6:4   band         4     r      live: band in use
//             7     cal_fail     0     r      sticky: no band reaches the target
// 5    STATE  3:0   state        0     r      live: sequencer state (wacmd_seq)
//             4     ctrl_hi      0     r      sticky: CTRL above the window (filtered)
//             5     ctrl_lo      0     r      sticky: CTRL below the window (filtered)
//             6     hi_now       0     r      live: CTRL above the window (filtered)
//             7     lo_now       0     r      live: CTRL below the window (filtered)
// 6    COUNT  6:0   count        0     r      live: DIV edges in the last 32-cycle window
//             7     -            0     r
// 7    -      7:0   -            0     r
//
// Writes to read-only fields and addresses are ignored.
module wacmd_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  // configuration
  output logic [3:0] d,
  output logic [1:0] mode,
  output logic       cfg_changed,   // pulse: an accepted CFG write changed {mode, d}
  output logic       enable,
  output logic       band_ovr,
  output logic [1:0] clk_policy,
  output logic [2:0] band_ovr_val,
  output logic [2:0] trim,
  // status from the sequencer
  input  logic       locked,
  input  logic [2:0] band,
  input  logic [3:0] state,
  input  logic [6:0] count,
  input  logic       hi_now,
  input  logic       lo_now,
  input  logic       set_lost_lock,
  input  logic       set_ref_lost,
  input  logic       set_cal_fail,
  input  logic       set_hi,
  input  logic       set_lo
);
  localparam logic [2:0] A_CFG = 3'd0, A_CTRL = 3'd1, A_BAND = 3'd2, A_TRIM = 3'd3,
                         A_STATUS = 3'd4, A_STATE = 3'd5, A_COUNT = 3'd6;

  logic       st_lost_lock, st_ref_lost, st_cfg_err, st_cal_fail, st_hi, st_lo;
  logic [3:0] new_d;
  logic [1:0] new_mode;
  logic       cfg_ok;
  logic       wr_cfg, wr_ctrl, clear;

  assign new_d    = wdata[3:0];
  assign new_mode = wdata[5:4];
  assign cfg_ok   = (new_d >= 4'd10) &&   // d is 4 bits: at most 15
                    ((new_mode == 2'd2) ||
                     (new_mode == 2'd0 && !new_d[0]) ||
                     (new_mode == 2'd1 &&  new_d[0]));
  assign wr_cfg   = we && (addr == A_CFG);
  assign wr_ctrl  = we && (addr == A_CTRL);
  assign clear    = wr_ctrl && wdata[7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d            <= 4'd15;
      mode         <= 2'd1;
      cfg_changed  <= 1'b0;
      enable       <= 1'b1;
      band_ovr     <= 1'b0;
      clk_policy   <= 2'd0;
      band_ovr_val <= 3'd4;
      trim         <= 3'd4;
    end else begin
      cfg_changed <= 1'b0;
      if (wr_cfg && cfg_ok) begin
        d           <= new_d;
        mode        <= new_mode;
        cfg_changed <= (new_d != d) || (new_mode != mode);
      end
      if (wr_ctrl) begin
        enable     <= wdata[0];
        band_ovr   <= wdata[1];
        clk_policy <= wdata[3:2];
      end
      if (we && addr == A_BAND) band_ovr_val <= wdata[2:0];
      if (we && addr == A_TRIM) trim <= wdata[2:0];
    end
  end

  // sticky flags: a set wins over a clear in the same cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st_lost_lock <= 1'b0;
      st_ref_lost  <= 1'b0;
      st_cfg_err   <= 1'b0;
      st_cal_fail  <= 1'b0;
      st_hi        <= 1'b0;
      st_lo        <= 1'b0;
    end else begin
      st_lost_lock <= set_lost_lock || (st_lost_lock && !clear);
      st_ref_lost  <= set_ref_lost  || (st_ref_lost  && !clear);
      st_cfg_err   <= (wr_cfg && !cfg_ok) || (st_cfg_err && !clear);
      st_cal_fail  <= set_cal_fail  || (st_cal_fail  && !clear);
      st_hi        <= set_hi        || (st_hi        && !clear);
      st_lo        <= set_lo        || (st_lo        && !clear);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 8'd0;
    end else begin
      case (addr)
        A_CFG:    rdata <= {2'b00, mode, d};
        A_CTRL:   rdata <= {4'b0000, clk_policy, band_ovr, enable};
        A_BAND:   rdata <= {5'b00000, band_ovr_val};
        A_TRIM:   rdata <= {5'b00000, trim};
        A_STATUS: rdata <= {st_cal_fail, band, st_cfg_err, st_ref_lost, st_lost_lock, locked};
        A_STATE:  rdata <= {lo_now, hi_now, st_lo, st_hi, state};
        A_COUNT:  rdata <= {1'b0, count};
        default:  rdata <= 8'd0;
      endcase
    end
  end
endmodule
