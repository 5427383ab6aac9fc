// wacmd_seq: start-up sequencer, band search and lock detection
`timescale 1ns/1ps
module wacmd_seq #(
  parameter int BIAS_WAIT_CYCLES   = 250,   // 2.5 us: the ring's bias line settled (R28; start-up bench)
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
  input  logic [3:0] d,
  input  logic       cfg_changed,
  input  logic       d_changed,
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
  localparam logic [2:0] P_SEARCH = 3'd0, P_RECOUNT_A = 3'd1, P_RECOUNT_B = 3'd2,
                         P_STEP = 3'd3, P_RELOCK = 3'd4;
  localparam int TMAX = (BIAS_WAIT_CYCLES > ACQ_TIMEOUT_CYCLES)
                        ? ((BIAS_WAIT_CYCLES > CAL_RETRY_CYCLES) ? BIAS_WAIT_CYCLES
                                                                 : CAL_RETRY_CYCLES)
                        : ((ACQ_TIMEOUT_CYCLES > CAL_RETRY_CYCLES) ? ACQ_TIMEOUT_CYCLES
                                                                   : CAL_RETRY_CYCLES);
  localparam int TW = $clog2(TMAX + 1);

  // ---- registers --------------------------------------------------------------------------
  logic [2:0]    phase;          // band search phase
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
  logic [6:0]    count_4;        // the full search's first count (band 4)
  logic          step_ok;        // the last full search measured a band step (R30)
  logic [9:0]    step_den;       // its count difference (at most 63) times its D
  logic [2:0]    step_span;      // over this many bands (1 to 4)
  logic          rel_busy;       // a relock's band step being worked out (R30)
  logic          rel_down;       // its count read fast: the band steps down
  logic [12:0]   rel_r;          // 2 span |count - 32| D - (2k + 1) step_den, signed
  logic [2:0]    rel_k;          // bands to step
  logic          trk_keep;       // VTRK held: a lock since the last full search (R30)
  logic          div_wait;       // CP_EN held low until DIV's first edge after a release (R29)
  logic [1:0]    rel_cnt;        // cycles since that release, saturating at 3

  // ---- next state -------------------------------------------------------------------------
  logic [3:0] state_n;
  logic [2:0] phase_n;
  logic [2:0] lo_n, hi_n, band_n;
  logic [6:0] count_a_n;
  logic       enter;            // entering state_n (or entering it again)
  logic       w_restart, w_settle;
  logic       keep_div;         // PLL_ACQ entered with the divider left running (mode only)
  logic       step_ok_n;
  logic [9:0] step_den_n;
  logic [2:0] step_span_n;
  logic [6:0] count_4_n;
  logic [6:0] step_dc;          // a count difference for the band step
  logic       rel_start;        // a relock's count is in: work out its band step
  logic [2:0] band_rel;         // the band that step gives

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

  // ---- a relock's band (R30): the count's error at the new D over the counts per band that
  // the last full search measured, taken to that D (counts go as 1 / D): k = round(span
  // |count - 32| D / step_den), at most 7, one subtraction a cycle; down when it read fast.
  // The search's step: its recount against its first count (band 4), over the wider span of
  // the two (the recount's pair alone reads 2 to 3 counts a band, each within one).
  // |count - 32| is taken at most 31: beyond it k is 7 for any step the ring can have ------
  logic [10:0] rel_num;         // span x min(|count - 32|, 31) x D
  logic [8:0]  rel_od;          // min(|count - 32|, 31) x D
  logic [4:0]  rel_off;
  logic [3:0]  rel_up, rel_dn;
  logic        rel_end;

  assign rel_off  = (off > 7'd31) ? 5'd31 : off[4:0];
  assign rel_od   = 9'(rel_off) * 9'(d);
  assign rel_num  = (step_span[2] ? {rel_od, 2'b00} : 11'd0) +
                    (step_span[1] ? {1'b0, rel_od, 1'b0} : 11'd0) +
                    (step_span[0] ? {2'b00, rel_od} : 11'd0);
  assign rel_end  = rel_r[12] || (rel_k == 3'd7);
  assign rel_up   = {1'b0, band} + {1'b0, rel_k};
  assign rel_dn   = {1'b0, band} - {1'b0, rel_k};
  assign band_rel = rel_down ? (rel_dn[3] ? 3'd0 : rel_dn[2:0])
                             : (rel_up[3] ? 3'd7 : rel_up[2:0]);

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
    keep_div      = 1'b0;
    rel_start     = 1'b0;
    step_ok_n     = step_ok;
    step_den_n    = step_den;
    step_span_n   = step_span;
    count_4_n     = count_4;
    step_dc       = 7'd0;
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
    end else if (d_changed && band_ovr && counting) begin
      // a change of N under a band override: relock once in the band given
      state_n = S_PLL_ACQ;
      enter   = 1'b1;
    end else if (d_changed && !band_ovr && step_ok &&
                 (counting || (state == S_BAND_SEARCH &&
                               (phase == P_STEP || phase == P_RELOCK)))) begin
      // a change of N (R30): one count at the new D in the band in use, CTRL preset to the
      // window's centre and VTRK held; the band then steps by the count's error (P_RELOCK)
      state_n   = S_BAND_SEARCH;
      phase_n   = P_RELOCK;
      enter     = 1'b1;
      w_restart = 1'b1;
      w_settle  = 1'b1;
    end else if (cfg_changed && !d_changed && counting) begin
      // only the mode: relock once in place, the divider not reset (R23)
      state_n  = S_PLL_ACQ;
      enter    = 1'b1;
      keep_div = 1'b1;
    end else if ((d_changed && (counting || (state == S_BAND_SEARCH && phase != P_STEP))) ||
                 (cfg_changed && state == S_CAL_FAIL)) begin
      // a change of N with no band step measured, or during a full search: a full search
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
          if (phase == P_RELOCK && rel_busy) begin
            if (rel_end) begin
              band_n  = band_rel;
              state_n = S_PLL_ACQ;
              enter   = 1'b1;
            end
          end else if (w_done) begin
            case (phase)
              P_SEARCH: begin
                if (band == 3'd4) count_4_n = count;   // the first step's band only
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
                  // no upper neighbour: the step from bands 4 to 7
                  step_dc     = count - count_4;
                  step_ok_n   = (count > count_4);
                  step_den_n  = 10'((step_dc > 7'd63) ? 6'd63 : 6'(step_dc)) * 10'(d);
                  step_span_n = 3'd3;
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
                // the band step for a later relock (R30): from band 4's count to the farther
                // of the recount's two bands (lo = band - 1)
                if (band <= 3'd4) begin
                  step_dc     = count_4 - count_a;
                  step_ok_n   = (count_4 > count_a);
                  step_span_n = 3'd5 - band;
                end else begin
                  step_dc     = count - count_4;
                  step_ok_n   = (count > count_4);
                  step_span_n = band - 3'd4;
                end
                step_den_n = 10'((step_dc > 7'd63) ? 6'd63 : 6'(step_dc)) * 10'(d);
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
              P_RELOCK: begin
                rel_start = 1'b1;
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
      band     <= 3'd4;
      count_a  <= 7'd0;
      timer    <= '0;
      count_4   <= 7'd0;
      step_ok   <= 1'b0;
      step_den  <= 10'd0;
      step_span <= 3'd1;
      rel_busy <= 1'b0;
      rel_down <= 1'b0;
      rel_r    <= 13'd0;
      rel_k    <= 3'd0;
    end else begin
      state    <= state_n;
      phase    <= phase_n;
      lo       <= lo_n;
      hi       <= hi_n;
      band     <= band_n;
      count_a  <= count_a_n;
      timer    <= enter ? '0 : (timer == TW'(TMAX) ? timer : timer + 1'b1);
      count_4   <= count_4_n;
      step_ok   <= step_ok_n;
      step_den  <= step_den_n;
      step_span <= step_span_n;
      if (enter) begin
        rel_busy <= 1'b0;
      end else if (rel_start) begin
        rel_busy <= 1'b1;
        rel_down <= (count > 7'd32);
        rel_r    <= {1'b0, rel_num, 1'b0} - {3'b000, step_den};
        rel_k    <= 3'd0;
      end else if (rel_busy && !rel_end) begin
        rel_r    <= rel_r - {2'b00, step_den, 1'b0};
        rel_k    <= rel_k + 3'd1;
      end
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
  logic run_n, locked_n, release_n, trk_keep_n, div_wait_n;

  assign run_n    = (state_n == S_PLL_ACQ) || (state_n == S_INJ_ON) || (state_n == S_LOCKED) ||
                    (state_n == S_CLK_EN);
  assign locked_n = (state_n == S_LOCKED) || (state_n == S_CLK_EN);
  // RSTB low for one cycle as PLL_ACQ is entered, unless only the mode changed
  assign release_n = (state_n == S_PLL_ACQ) && enter && !keep_div;
  // VTRK held through a relock: mid-range (EN low) only for reset and a full search (R30)
  assign trk_keep_n = locked_n ||
                      (trk_keep && !(state_n == S_OFF || state_n == S_RESET ||
                                     state_n == S_BIAS_WAIT || state_n == S_CAL_FAIL ||
                                     (state_n == S_BAND_SEARCH && phase_n != P_STEP &&
                                      phase_n != P_RELOCK)));
  // CP_EN low from a release until DIV's first edge (R29): a DIV step seen 3 cycles or more
  // after RSTB's low cycle (an edge from before the release is through the synchroniser by
  // then)
  assign div_wait_n = release_n || (div_wait && !(rel_cnt == 2'd3 && div_step != 4'd0));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk_keep <= 1'b0;
      div_wait <= 1'b0;
      rel_cnt  <= 2'd0;
    end else begin
      trk_keep <= trk_keep_n;
      div_wait <= div_wait_n;
      rel_cnt  <= release_n ? 2'd0 : (rel_cnt == 2'd3 ? rel_cnt : rel_cnt + 2'd1);
    end
  end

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
      trk_en  <= trk_keep_n;
      cp_en   <= run_n && !div_wait_n;
      inj_en  <= run_n && (state_n != S_PLL_ACQ) && (mode != 2'd2);
      rstb    <= !((state_n == S_OFF) || (state_n == S_RESET) || (state_n == S_BIAS_WAIT) ||
                   release_n);
      case (clk_policy)
        2'd1:    clk_en <= 1'b0;
        2'd2:    clk_en <= 1'b1;
        default: clk_en <= (state_n == S_CLK_EN);
      endcase
      locked  <= locked_n;
    end
  end
endmodule
