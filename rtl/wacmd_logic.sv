// wacmd_logic: the PLL's control logic
`timescale 1ns/1ps
module wacmd_logic #(
  parameter int BIAS_WAIT_CYCLES   = 250,
  parameter int SETTLE_CYCLES      = 10,
  parameter int ACQ_TIMEOUT_CYCLES = 512,
  parameter int CAL_TOL            = 8,
  parameter int CAL_RETRY_CYCLES   = 4096
) (
  input  logic       \ref ,
  input  logic       rst_n,
  input  logic       div,
  input  logic       pherr,
  input  logic       ctrl_hi,
  input  logic       ctrl_lo,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       bias_en,
  output logic       bias_su,
  output logic       preset,
  output logic       trk_en,
  output logic       cp_en,
  output logic       inj_en,
  output logic       rstb,
  output logic       clk_en,
  output logic [2:0] band,
  output logic [3:0] d,
  output logic [2:0] trim,
  output logic       locked,
  output logic       ref_lost
);
  logic       clk_ref;
  logic       ref_rst_n, ref_ok;
  logic [3:0] div_gray_s;
  logic       pherr_s, hi_s, lo_s;
  logic [1:0] mode, clk_policy;
  logic       cfg_changed, d_changed, enable, band_ovr;
  logic [2:0] band_ovr_val;
  logic       cp_en_q, inj_en_q, clk_en_q, locked_q;
  logic [3:0] state;
  logic [6:0] count;
  logic       hi_f, lo_f;
  logic       set_lost_lock, set_ref_lost, set_cal_fail, set_hi, set_lo;

  assign clk_ref = \ref ;

  wacmd_cdc u_cdc (
    .clk_ref, .div, .rst_n, .pherr, .ctrl_hi, .ctrl_lo,
    .ref_rst_n, .div_gray_s, .pherr_s, .hi_s, .lo_s, .ref_ok, .ref_lost
  );

  wacmd_regs u_regs (
    .clk(clk_ref), .rst_n(ref_rst_n), .addr, .wdata, .we, .rdata,
    .d, .mode, .cfg_changed, .d_changed, .enable, .band_ovr, .clk_policy, .band_ovr_val, .trim,
    .locked, .band, .state, .count, .hi_now(hi_f), .lo_now(lo_f),
    .set_lost_lock, .set_ref_lost, .set_cal_fail, .set_hi, .set_lo
  );

  wacmd_seq #(
    .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES),
    .ACQ_TIMEOUT_CYCLES(ACQ_TIMEOUT_CYCLES), .CAL_TOL(CAL_TOL),
    .CAL_RETRY_CYCLES(CAL_RETRY_CYCLES)
  ) u_seq (
    .clk(clk_ref), .rst_n(ref_rst_n), .ref_ok, .div_gray_s, .pherr_s, .hi_s, .lo_s,
    .enable, .band_ovr, .band_ovr_val, .clk_policy, .mode, .d, .cfg_changed, .d_changed,
    .bias_en, .bias_su, .preset, .trk_en, .cp_en(cp_en_q), .inj_en(inj_en_q), .rstb,
    .clk_en(clk_en_q), .locked(locked_q), .band,
    .state, .count, .hi_f, .lo_f,
    .set_lost_lock, .set_ref_lost, .set_cal_fail, .set_hi, .set_lo
  );

  // dropped directly on loss of reference (no REF edge needed)
  assign cp_en  = cp_en_q  && ref_ok;
  assign inj_en = inj_en_q && ref_ok;
  assign clk_en = clk_en_q && ref_ok;
  assign locked = locked_q && ref_ok;
endmodule
