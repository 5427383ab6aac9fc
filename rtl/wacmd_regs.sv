// wacmd_regs: register block
`timescale 1ns/1ps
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
  output logic       d_changed,     // pulse: it changed d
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
      d_changed    <= 1'b0;
      enable       <= 1'b1;
      band_ovr     <= 1'b0;
      clk_policy   <= 2'd0;
      band_ovr_val <= 3'd4;
      trim         <= 3'd4;
    end else begin
      cfg_changed <= 1'b0;
      d_changed   <= 1'b0;
      if (wr_cfg && cfg_ok) begin
        d           <= new_d;
        mode        <= new_mode;
        cfg_changed <= (new_d != d) || (new_mode != mode);
        d_changed   <= (new_d != d);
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
