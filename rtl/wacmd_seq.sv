`timescale 1ns/1ps
// wacmd_seq: start-up sequencer, band search and lock detection
//
// DIV edges are counted in 32-cycle windows from the synchronised Gray count, after
// SETTLE_CYCLES when the band has just changed. BAND_SEARCH is a full search (binary, then
// the chosen band and its upper neighbour counted again, the count nearer 32 kept: F6) or a
// step to a neighbour band (CTRL re-centred by PRESET for one window, then PLL_ACQ). Outputs
// are registered; the top level gates CP_EN, INJ_EN, CLK_EN and LOCKED with ref_ok.
module wacmd_seq #(
  parameter int BIAS_WAIT_CYCLES   = 50,    // 0.5 us: VRING within 5 mV (R16; bias bench)
  parameter int SETTLE_CYCLES      = 10,    // after a band change, before a count window
  parameter int ACQ_TIMEOUT_CYCLES = 512,   // PLL_ACQ without 16 clear cycles (R10)
  parameter int CAL_TOL            = 8,     // kept count further than this from 32: no band
  parameter int CAL_RETRY_CYCLES   = 4096   // CAL_FAIL waits this long, then searches again
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_ok,
  input  logic [3:0] div_gray_s,
  input  logic       pherr_s,
  input  logic       hi_s,
  input  logic       lo_s,
  // configuration
  input  logic       enable,
  input  logic       band_ovr,
  input  logic [2:0] band_ovr_val,
  input  logic [1:0] clk_policy,
  input  logic [1:0] mode,
  input  logic       cfg_changed,
  // analog controls, registered
  output logic       bias_en,
  output logic       bias_su,
  output logic       preset,
  output logic       trk_en,
  output logic       cp_en,
  output logic       inj_en,
  output logic       rstb,
  output logic       clk_en,
  output logic       locked,
  output logic [2:0] band,
  // status
  output logic [3:0] state,
  output logic [6:0] count,
  output logic       hi_f,
  output logic       lo_f,
  output logic       set_lost_lock,
  output logic       set_ref_lost,
  output logic       set_cal_fail,
  output logic       set_hi,
  output logic       set_lo
);
  localparam logic [3:0] S_RESET = 4'd0, S_BIAS_WAIT = 4'd1, S_BAND_SEARCH = 4'd2,
                         S_PLL_ACQ = 4'd3, S_INJ_ON = 4'd4, S_LOCKED = 4'd5, S_CLK_EN = 4'd6,
                         S_CAL_FAIL = 4'd7, S_OFF = 4'd8;
  // band search phases
  localparam logic [1:0] P_SEARCH = 2'd0, P_RECOUNT_A = 2'd1, P_RECOUNT_B = 2'd2,
                         P_STEP = 2'd3;
  localparam int TMAX = (BIAS_WAIT_CYCLES > ACQ_TIMEOUT_CYCLES)
                        ? ((BIAS_WAIT_CYCLES > CAL_RETRY_CYCLES) ? BIAS_WAIT_CYCLES
                                                                 : CAL_RETRY_CYCLES)
                        : ((ACQ_TIMEOUT_CYCLES > CAL_RETRY_CYCLES) ? ACQ_TIMEOUT_CYCLES
                                                                   : CAL_RETRY_CYCLES);
  localparam int TW = $clog2(TMAX + 1);

  // ---- registers --------------------------------------------------------------------------
  logic [1:0]    phase;          // band search phase
  logic [2:0]    lo, hi;         // binary search bounds
  logic [6:0]    count_a;        // recount of the chosen band
  logic [TW-1:0] timer;          // cycles since the state's entry
  logic [4:0]    clr_run;        // consecutive PHERR-clear cycles, saturating at 16
  logic [15:0]   ph_hist;        // PHERR, the last 16 cycles
  logic [4:0]    ph_hits;        // PHERR cycles among them
  logic          ph_bad;         // 8 or more of the last 16 cycles had PHERR
  logic [3:0]    hi_hist, lo_hist;
  logic [3:0]    hi_run, lo_run; // cycles the filtered flag has been held, saturating at 8
  logic          w_set;          // count window: settling
  logic [5:0]    w_pos;
  logic [6:0]    w_acc;
  logic          w_done;         // pulse: a window has ended, its count in `count`
  logic [3:0]    div_prev;

  // ---- next state -------------------------------------------------------------------------
  logic [3:0] state_n;
  logic [1:0] phase_n;
  logic [2:0] lo_n, hi_n, band_n;
  logic [6:0] count_a_n;
  logic       enter;            // entering state_n (or entering it again)
  logic       w_restart, w_settle;

  logic [3:0] div_now, div_step;
  logic [6:0] off, off_a;
  logic       hi_held, lo_held, is_locked, counting;
  logic       same_band;        // PLL_ACQ under an override: a flag's step gives this band back
  logic [2:0] mid;

  assign div_now   = div_gray_s ^ (div_gray_s >> 1) ^ (div_gray_s >> 2) ^ (div_gray_s >> 3);
  assign div_step  = div_now - div_prev;
  assign off      = (count >= 7'd32) ? count - 7'd32 : 7'd32 - count;
  assign off_a    = (count_a >= 7'd32) ? count_a - 7'd32 : 7'd32 - count_a;
  assign hi_held   = (hi_run == 4'd8);
  assign lo_held   = (lo_run == 4'd8) && !hi_held;
  assign is_locked = (state == S_LOCKED) || (state == S_CLK_EN);
  assign counting  = (state == S_PLL_ACQ) || (state == S_INJ_ON) || is_locked;
  assign same_band = (state == S_PLL_ACQ) && band_ovr && (band_ovr_val == band);

  always_comb begin
    state_n       = state;
    phase_n       = phase;
    lo_n          = lo;
    hi_n          = hi;
    band_n        = band;
    count_a_n     = count_a;
    enter         = 1'b0;
    w_restart     = 1'b0;
    w_settle      = 1'b0;
    set_lost_lock = 1'b0;
    set_ref_lost  = 1'b0;
    set_cal_fail  = 1'b0;
    mid           = 3'd0;

    if (!enable) begin
      state_n = S_OFF;
      enter   = (state != S_OFF);
    end else if (!ref_ok && state != S_OFF && state != S_RESET && state != S_BIAS_WAIT) begin
      // REF lost, or back: restart at BAND_SEARCH (held there until ref_ok)
      state_n       = S_BAND_SEARCH;
      phase_n       = P_SEARCH;
      {lo_n, hi_n}  = {3'd0, 3'd7};
      band_n        = 3'd4;
      enter         = 1'b1;
      w_restart     = 1'b1;
      w_settle      = 1'b1;
      set_ref_lost  = 1'b1;
      set_lost_lock = is_locked;
    end else if (cfg_changed && counting) begin
      // an accepted CFG write relocks once, in the same band
      state_n = S_PLL_ACQ;
      enter   = 1'b1;
    end else if (cfg_changed && (state == S_CAL_FAIL ||
                                 (state == S_BAND_SEARCH && phase != P_STEP))) begin
      state_n      = S_BAND_SEARCH;
      phase_n      = P_SEARCH;
      {lo_n, hi_n} = {3'd0, 3'd7};
      band_n       = 3'd4;
      enter        = 1'b1;
      w_restart    = 1'b1;
      w_settle     = 1'b1;
    end else begin
      case (state)
        S_OFF: begin
          state_n = S_RESET;      // enable is 1 here
          enter   = 1'b1;
        end
        S_RESET: begin
          state_n = S_BIAS_WAIT;
          enter   = 1'b1;
        end
        S_BIAS_WAIT: begin
          if (timer == TW'(BIAS_WAIT_CYCLES - 1)) begin
            state_n      = S_BAND_SEARCH;
            phase_n      = band_ovr ? P_STEP : P_SEARCH;
            {lo_n, hi_n} = {3'd0, 3'd7};
            band_n       = band_ovr ? band_ovr_val : 3'd4;
            enter        = 1'b1;
            w_restart    = 1'b1;
            w_settle     = 1'b1;
          end
        end
        S_BAND_SEARCH: begin
          if (w_done) begin
            case (phase)
              P_SEARCH: begin
                mid = band;
                if (count <= 7'd32) lo_n = mid;
                else                hi_n = mid - 3'd1;
                if (lo_n == hi_n) begin
                  phase_n = P_RECOUNT_A;
                  band_n  = lo_n;
                end else begin
                  band_n  = 3'(({1'b0, lo_n} + {1'b0, hi_n} + 4'd1) >> 1);
                end
                w_restart = 1'b1;
                w_settle  = 1'b1;
              end
              P_RECOUNT_A: begin
                count_a_n = count;
                if (band == 3'd7) begin
                  if (off > 7'(CAL_TOL)) begin
                    state_n      = S_CAL_FAIL;
                    set_cal_fail = 1'b1;
                  end else begin
                    state_n      = S_PLL_ACQ;
                  end
                  enter = 1'b1;
                end else begin
                  phase_n   = P_RECOUNT_B;
                  band_n    = band + 3'd1;
                  w_restart = 1'b1;
                  w_settle  = 1'b1;
                end
              end
              P_RECOUNT_B: begin
                // the nearer of the two counts; a tie keeps the lower band
                if (off < off_a) begin
                  if (off > 7'(CAL_TOL)) begin
                    state_n      = S_CAL_FAIL;
                    set_cal_fail = 1'b1;
                  end else begin
                    state_n      = S_PLL_ACQ;
                  end
                end else begin
                  band_n = band - 3'd1;
                  if (off_a > 7'(CAL_TOL)) begin
                    state_n      = S_CAL_FAIL;
                    set_cal_fail = 1'b1;
                  end else begin
                    state_n      = S_PLL_ACQ;
                  end
                end
                enter = 1'b1;
              end
              default: begin   // P_STEP
                state_n = S_PLL_ACQ;
                enter   = 1'b1;
              end
            endcase
          end
        end
        S_PLL_ACQ, S_INJ_ON, S_LOCKED, S_CLK_EN: begin
          if ((hi_held || lo_held) && !same_band) begin
            // CTRL has run to the window's edge: the neighbour band, after a preset. Under an
            // override PLL_ACQ keeps acquiring: a preset into the same band would replay the
            // same transient; no lock while a flag is set, and the time-out still applies
            set_lost_lock = is_locked;
            enter         = 1'b1;
            if (band_ovr) begin
              state_n   = S_BAND_SEARCH;
              phase_n   = P_STEP;
              band_n    = band_ovr_val;
              w_restart = 1'b1;
              w_settle  = 1'b1;
            end else if ((hi_held && band == 3'd7) || (lo_held && band == 3'd0)) begin
              state_n      = S_CAL_FAIL;
              set_cal_fail = 1'b1;
            end else begin
              state_n   = S_BAND_SEARCH;
              phase_n   = P_STEP;
              band_n    = hi_held ? band + 3'd1 : band - 3'd1;
              w_restart = 1'b1;
              w_settle  = 1'b1;
            end
          end else begin
            case (state)
              S_PLL_ACQ: begin
                if (clr_run == 5'd16 && !hi_f && !lo_f) begin
                  state_n = S_INJ_ON;
                  enter   = 1'b1;
                end else if (timer == TW'(ACQ_TIMEOUT_CYCLES - 1)) begin
                  state_n      = S_BAND_SEARCH;
                  phase_n      = band_ovr ? P_STEP : P_SEARCH;
                  {lo_n, hi_n} = {3'd0, 3'd7};
                  band_n       = band_ovr ? band_ovr_val : 3'd4;
                  enter        = 1'b1;
                  w_restart    = 1'b1;
                  w_settle     = 1'b1;
                end
              end
              S_INJ_ON: begin
                if (ph_bad || timer == TW'(ACQ_TIMEOUT_CYCLES - 1)) begin
                  state_n = S_PLL_ACQ;
                  enter   = 1'b1;
                end else if (clr_run == 5'd16 && !hi_f && !lo_f) begin
                  state_n   = S_LOCKED;
                  enter     = 1'b1;
                  w_restart = 1'b1;
                end
              end
              default: begin   // S_LOCKED, S_CLK_EN
                if (ph_bad || (w_done && off >= 7'd2)) begin
                  state_n       = S_PLL_ACQ;
                  enter         = 1'b1;
                  set_lost_lock = 1'b1;
                end else if (state == S_LOCKED && w_done) begin
                  state_n = S_CLK_EN;
                  enter   = 1'b1;
                end
              end
            endcase
          end
        end
        S_CAL_FAIL: begin
          if (timer == TW'(CAL_RETRY_CYCLES - 1)) begin
            state_n      = S_BAND_SEARCH;
            phase_n      = band_ovr ? P_STEP : P_SEARCH;
            {lo_n, hi_n} = {3'd0, 3'd7};
            band_n       = band_ovr ? band_ovr_val : 3'd4;
            enter        = 1'b1;
            w_restart    = 1'b1;
            w_settle     = 1'b1;
          end
        end
        default: begin
          state_n = S_RESET;
          enter   = 1'b1;
        end
      endcase
    end
  end

  assign set_hi = hi_f && counting;
  assign set_lo = lo_f && counting;

  // ---- state, band search and timers ------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_RESET;
      phase   <= P_SEARCH;
      lo      <= 3'd0;
      hi      <= 3'd7;
      band    <= 3'd4;
      count_a <= 7'd0;
      timer   <= '0;
    end else begin
      state   <= state_n;
      phase   <= phase_n;
      lo      <= lo_n;
      hi      <= hi_n;
      band    <= band_n;
      count_a <= count_a_n;
      timer   <= enter ? '0 : (timer == TW'(TMAX) ? timer : timer + 1'b1);
    end
  end

  // ---- PHERR: clear run, and hits in the last 16 cycles (sliding) -------------------------------
  logic [4:0] ph_hits_n;

  assign ph_hits_n = ph_hits + {4'd0, pherr_s} - {4'd0, ph_hist[15]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clr_run <= 5'd0;
      ph_hist <= 16'd0;
      ph_hits <= 5'd0;
      ph_bad  <= 1'b0;
    end else if (enter) begin
      clr_run <= 5'd0;
      ph_hist <= 16'd0;
      ph_hits <= 5'd0;
      ph_bad  <= 1'b0;
    end else begin
      clr_run <= pherr_s ? 5'd0 : (clr_run == 5'd16 ? clr_run : clr_run + 5'd1);
      ph_hist <= {ph_hist[14:0], pherr_s};
      ph_hits <= ph_hits_n;
      ph_bad  <= (ph_hits_n >= 5'd8);
    end
  end

  // ---- window flags: 4-cycle filter, then held 8 cycles ---------------------------------------
  logic enter_acq;

  assign enter_acq = enter && (state_n == S_PLL_ACQ);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_hist <= 4'd0;
      lo_hist <= 4'd0;
      hi_f    <= 1'b0;
      lo_f    <= 1'b0;
      hi_run  <= 4'd0;
      lo_run  <= 4'd0;
    end else begin
      hi_hist <= {hi_hist[2:0], hi_s};
      lo_hist <= {lo_hist[2:0], lo_s};
      if (&hi_hist)       hi_f <= 1'b1;
      else if (~|hi_hist) hi_f <= 1'b0;
      if (&lo_hist)       lo_f <= 1'b1;
      else if (~|lo_hist) lo_f <= 1'b0;
      hi_run <= (enter_acq || !hi_f) ? 4'd0 : (hi_held ? hi_run : hi_run + 4'd1);
      lo_run <= (enter_acq || !lo_f) ? 4'd0 : (lo_run == 4'd8 ? lo_run : lo_run + 4'd1);
    end
  end

  // ---- DIV count windows --------------------------------------------------------------------
  logic [7:0] w_sum;

  assign w_sum = {1'b0, w_acc} + {4'd0, div_step};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_prev <= 4'd0;
      w_set    <= 1'b1;
      w_pos    <= 6'd0;
      w_acc    <= 7'd0;
      w_done   <= 1'b0;
      count    <= 7'd0;
    end else begin
      div_prev <= div_now;
      if (w_restart) begin
        w_set  <= w_settle;
        w_pos  <= 6'd0;
        w_acc  <= 7'd0;
        w_done <= 1'b0;
      end else if (w_set) begin
        w_done <= 1'b0;
        if (w_pos == 6'(SETTLE_CYCLES - 1)) begin
          w_set <= 1'b0;
          w_pos <= 6'd0;
        end else begin
          w_pos <= w_pos + 6'd1;
        end
      end else if (w_pos == 6'd31) begin
        w_done <= 1'b1;
        count  <= w_sum[7] ? 7'd127 : w_sum[6:0];
        w_acc  <= 7'd0;
        w_pos  <= 6'd0;
      end else begin
        w_done <= 1'b0;
        w_acc  <= w_sum[7] ? 7'd127 : w_sum[6:0];
        w_pos  <= w_pos + 6'd1;
      end
    end
  end

  // ---- registered outputs, decoded from the next state ----------------------------------------
  logic run_n, locked_n;

  assign run_n    = (state_n == S_PLL_ACQ) || (state_n == S_INJ_ON) || (state_n == S_LOCKED) ||
                    (state_n == S_CLK_EN);
  assign locked_n = (state_n == S_LOCKED) || (state_n == S_CLK_EN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b1;
      bias_su <= 1'b1;
      preset  <= 1'b1;
      trk_en  <= 1'b0;
      cp_en   <= 1'b0;
      inj_en  <= 1'b0;
      rstb    <= 1'b0;
      clk_en  <= 1'b0;
      locked  <= 1'b0;
    end else begin
      bias_en <= (state_n != S_OFF);
      bias_su <= (state_n == S_RESET) || (state_n == S_BIAS_WAIT);
      preset  <= !run_n;
      trk_en  <= locked_n;
      cp_en   <= run_n;
      inj_en  <= run_n && (state_n != S_PLL_ACQ) && (mode != 2'd2);
      rstb    <= !((state_n == S_OFF) || (state_n == S_RESET) || (state_n == S_BIAS_WAIT) ||
                   (state_n == S_PLL_ACQ && enter));
      case (clk_policy)
        2'd1:    clk_en <= 1'b0;
        2'd2:    clk_en <= 1'b1;
        default: clk_en <= (state_n == S_CLK_EN);
      endcase
      locked  <= locked_n;
    end
  end
endmodule
