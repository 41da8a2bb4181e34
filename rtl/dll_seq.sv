// dll_seq: the loop sequencer, clk_ctl domain (architecture, "Logic";
// reviews R1, R3, R4, R7 and the second review's cases 4 and 5).
//
// One decision a clk_ctl cycle from each sampler (registered in dll_ctrl).
//
// HOLD     hold = 1 (vctrl at V_hold, PFD in reset), trim = 16. 16 cycles at
//          the start (reset, restart, leaving manual mode; band from
//          register 3), 8 between bands. Then ACQUIRE.
// ACQUIRE  hold = 0. 4 cycles of grace, then window decisions. Above the
//          step-up threshold 4 in a row: band + 1, HOLD. At cycle 24: below
//          V_lo 4 in a row: band - 1, HOLD; else FALSE-LOCK. FAIL instead of
//          a move up from band 7, a move down from band 0, or a move opposite
//          to the search's last move (a band left both ways: the reference
//          falls in a gap). The band never wraps.
// FALSE-   8 cycles of settling, then 8 decisions of the false-lock samplers;
// LOCK     6 or more reading FL_PATTERN (the T/2 pattern): TRIM. Else HOLD
//          and retry in the same band once; a second failure moves up a band
//          (FAIL from band 7, or against the search's last move).
// TRIM     binary search of the 5-bit pump trim, MSB first, from 16: after
//          each trial code wait 16 cycles, then sum 16 bang-bang decisions;
//          more than 8 late (feedback after reference: more up current
//          would make it later still) clears the bit. A result outside codes
//          2..29 is a loss of lock. Then LOCKED.
// LOCKED   lock = 1. 32 equal decisions in a row move the trim one code
//          (late: down; early: up), held inside codes 2..29: equal decisions
//          alone never drop lock (R3). Loss of lock (lol_ev, lock = 0, back to
//          ACQUIRE with a new two-way search from this band): the window
//          crossed 4 decisions in a row (above V_hi or below V_lo), or the
//          false-lock pattern broken in 8 of a block of 16 decisions.
// FAIL     hold = 1, fail = 1; the search has ended. Left by restart or
//          manual mode.
// FALSE-LOCK and TRIM go back to ACQUIRE (same band, same search) when the
// window is crossed 4 decisions in a row.
//
// Step-up threshold (second review, case 4): before LOCKED the "too high"
// decision comes from win_hm, a sampler inside V_hi by a drift margin, so a
// chip that drifts after lock still has the margin before V_hi; LOCKED uses
// win_hi. (The cosim map has no bit for win_hm: dll_ctrl_cosim ties it to
// win_hi until the analog core has that sampler.)
//
// Manual mode (control bit 1): band and trim from registers 3 and 4, hold
// from control bit 2; the search state is parked at the start HOLD.
// pfd_rst is 1 while hold is 1 and for 2 cycles after hold falls, after
// manual mode is entered, or after a restart in manual mode; then 0, and the
// PFD arms itself on a feedback edge (R1).
//
// Every output is a flop; the reset state is the start HOLD.
module dll_seq #(
  parameter logic [2:0] FL_PATTERN = 3'b000  // fl[2:0] (taps 3..1) at T/2 lock
) (
  input  logic       clk,        // clk_ctl
  input  logic       rst_n,      // sequencer reset (asynchronous assert)
  // configuration, clk_ctl copy
  input  logic       manual,
  input  logic       hold_m,
  input  logic [2:0] band_m,
  input  logic [4:0] trim_m,
  input  logic       restart,    // one cycle
  // decisions, one a cycle
  input  logic       late,       // feedback after reference
  input  logic       win_hi,     // vctrl above V_hi
  input  logic       win_lo,     // vctrl below V_lo
  input  logic       win_hm,     // vctrl above V_hi less the drift margin
  input  logic [2:0] fl,         // false-lock samplers, taps 3..1
  // to the analog core and the status
  output logic       hold,
  output logic       pfd_rst,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic       lock,
  output logic       fail,
  output logic       lol_ev      // one cycle: loss of lock
);
  localparam logic [4:0] HOLD_START = 5'd15;  // last cycle of the start HOLD (16)
  localparam logic [4:0] HOLD_BAND  = 5'd7;   // last cycle of a HOLD between bands (8)
  localparam logic [4:0] GRACE      = 5'd4;   // ACQUIRE: cycles before the window is read
  localparam logic [4:0] ACQ_LAST   = 5'd24;  // ACQUIRE: the cycle that decides
  localparam logic [2:0] RUN_N      = 3'd4;   // window decisions in a row
  localparam logic [4:0] FL_WAIT    = 5'd8;   // FALSE-LOCK: settling cycles
  localparam logic [4:0] FL_LAST    = 5'd15;  // FALSE-LOCK: last of 8 decisions
  localparam logic [4:0] FL_OK_MIN  = 5'd6;   // FALSE-LOCK: matches needed of 8
  localparam logic [4:0] TRIM_WAIT  = 5'd16;  // TRIM: cycles after a trial code
  localparam logic [4:0] TRIM_LAST  = 5'd31;  // TRIM: last of 16 decisions
  localparam logic [4:0] TRIM_HALF  = 5'd8;   // TRIM: more late than this clears
  localparam logic [4:0] TRIM_MID   = 5'd16;  // up current matched to down
  localparam logic [4:0] TRIM_LO    = 5'd2;   // trim range kept in LOCKED
  localparam logic [4:0] TRIM_HI    = 5'd29;
  localparam logic [5:0] TRACK_N    = 6'd32;  // LOCKED: equal decisions a step
  localparam logic [4:0] LK_BAD     = 5'd8;   // LOCKED: broken of 16: loss of lock

  typedef enum logic [2:0] {S_HOLD, S_ACQ, S_FLCK, S_TRIM, S_LOCK, S_FAIL} state_t;
  typedef enum logic [1:0] {D_NONE, D_UP, D_DOWN} dir_t;

  state_t     state_q, state_n;
  dir_t       dir_q, dir_n;        // the search's last band move
  logic [4:0] cnt_q, cnt_n;        // cycles in the state (or in the block)
  logic [4:0] hold_last_q, hold_last_n;
  logic       start_q, start_n;    // the start HOLD: band follows register 3
  logic       retry_q, retry_n;    // a false-lock retry was used in this band
  logic [2:0] hi_q, hi_n, lo_q, lo_n;  // window decisions in a row
  logic [4:0] acc_q, acc_n;        // FALSE-LOCK matches, TRIM late count,
                                   // LOCKED broken patterns in the block
  logic [2:0] bit_q, bit_n;        // TRIM: the bit on trial
  logic [5:0] run_q, run_n;        // LOCKED: equal decisions in a row
  logic       last_q, last_n;      // LOCKED: the decision they equal
  logic [2:0] band_n;
  logic [4:0] trim_n;
  logic       lock_n, fail_n, lol_n, hold_n;
  logic       manual_q;
  logic [1:0] arm_q;               // pfd_rst cycles still to come after hold
  logic       enter;               // manual mode entered, or restarted in it

  // window decisions in a row, saturating at RUN_N
  logic       hi_in;
  logic [2:0] hi_step, lo_step;
  logic       hi_trip, lo_trip;
  assign hi_in   = (state_q == S_LOCK) ? win_hi : win_hm;
  assign hi_step = !hi_in ? 3'd0 : (hi_q == RUN_N) ? RUN_N : hi_q + 3'd1;
  assign lo_step = !win_lo ? 3'd0 : (lo_q == RUN_N) ? RUN_N : lo_q + 3'd1;
  assign hi_trip = (hi_step == RUN_N);
  assign lo_trip = (lo_step == RUN_N);

  logic       fl_match;
  assign fl_match = (fl == FL_PATTERN);

  // TRIM: late decisions so far, with this cycle's; the code once the bit on
  // trial is decided (read at the last decision)
  logic [4:0] late_sum;
  logic [4:0] trim_dec;
  assign late_sum = acc_q + {4'd0, late};
  always_comb begin
    trim_dec = trim;
    if (late_sum > TRIM_HALF) trim_dec[bit_q] = 1'b0;
  end

  always_comb begin
    state_n     = state_q;
    dir_n       = dir_q;
    cnt_n       = (cnt_q == 5'd31) ? cnt_q : cnt_q + 5'd1;
    hold_last_n = hold_last_q;
    start_n     = start_q;
    retry_n     = retry_q;
    hi_n        = hi_q;
    lo_n        = lo_q;
    acc_n       = acc_q;
    bit_n       = bit_q;
    run_n       = run_q;
    last_n      = last_q;
    band_n      = band;
    trim_n      = trim;
    lock_n      = 1'b0;
    fail_n      = fail;
    lol_n       = 1'b0;
    hold_n      = 1'b1;
    enter       = 1'b0;

    if (manual) begin
      state_n     = S_HOLD;          // leaving manual mode starts from HOLD
      cnt_n       = '0;
      hold_last_n = HOLD_START;
      start_n     = 1'b1;
      dir_n       = D_NONE;
      retry_n     = 1'b0;
      fail_n      = 1'b0;
      hold_n      = hold_m;
      band_n      = band_m;
      trim_n      = trim_m;
      enter       = !manual_q || restart;
    end else if (restart || manual_q) begin
      state_n     = S_HOLD;
      cnt_n       = '0;
      hold_last_n = HOLD_START;
      start_n     = 1'b1;
      dir_n       = D_NONE;
      retry_n     = 1'b0;
      fail_n      = 1'b0;
      band_n      = band_m;
      trim_n      = TRIM_MID;
    end else begin
      case (state_q)
        // ------------------------------------------------------------ HOLD
        S_HOLD: begin
          trim_n = TRIM_MID;
          if (start_q) band_n = band_m;
          if (cnt_q == hold_last_q) begin
            state_n = S_ACQ;
            cnt_n   = '0;
            hi_n    = '0;
            lo_n    = '0;
            hold_n  = 1'b0;
          end
        end

        // --------------------------------------------------------- ACQUIRE
        S_ACQ: begin
          hold_n = 1'b0;
          if (cnt_q >= GRACE) begin
            hi_n = hi_step;
            lo_n = lo_step;
          end
          if (cnt_q >= GRACE && hi_trip) begin
            // too fast at the top of the range: slower band
            if (band == 3'd7 || dir_q == D_DOWN) begin
              state_n = S_FAIL;
              fail_n  = 1'b1;
            end else begin
              band_n      = band + 3'd1;
              dir_n       = D_UP;
              retry_n     = 1'b0;
              state_n     = S_HOLD;
              start_n     = 1'b0;
              hold_last_n = HOLD_BAND;
              cnt_n       = '0;
            end
            hold_n = 1'b1;
          end else if (cnt_q == ACQ_LAST) begin
            if (lo_trip) begin
              // too slow at the bottom of the range: faster band
              if (band == 3'd0 || dir_q == D_UP) begin
                state_n = S_FAIL;
                fail_n  = 1'b1;
              end else begin
                band_n      = band - 3'd1;
                dir_n       = D_DOWN;
                retry_n     = 1'b0;
                state_n     = S_HOLD;
                start_n     = 1'b0;
                hold_last_n = HOLD_BAND;
                cnt_n       = '0;
              end
              hold_n = 1'b1;
            end else begin
              state_n = S_FLCK;
              cnt_n   = '0;
              acc_n   = '0;
            end
          end
        end

        // ------------------------------------------------------ FALSE-LOCK
        S_FLCK: begin
          hold_n = 1'b0;
          hi_n   = hi_step;
          lo_n   = lo_step;
          if (cnt_q >= FL_WAIT) acc_n = acc_q + {4'd0, fl_match};
          if (hi_trip || lo_trip) begin
            state_n = S_ACQ;
            cnt_n   = '0;
            hi_n    = '0;
            lo_n    = '0;
          end else if (cnt_q == FL_LAST) begin
            if (acc_n >= FL_OK_MIN) begin
              state_n = S_TRIM;
              cnt_n   = '0;
              acc_n   = '0;
              bit_n   = 3'd4;
              trim_n  = TRIM_MID;        // trial code of the MSB
            end else if (!retry_q) begin
              retry_n     = 1'b1;
              state_n     = S_HOLD;
              start_n     = 1'b0;
              hold_last_n = HOLD_BAND;
              cnt_n       = '0;
              hold_n      = 1'b1;
            end else begin
              if (band == 3'd7 || dir_q == D_DOWN) begin
                state_n = S_FAIL;
                fail_n  = 1'b1;
              end else begin
                band_n      = band + 3'd1;
                dir_n       = D_UP;
                retry_n     = 1'b0;
                state_n     = S_HOLD;
                start_n     = 1'b0;
                hold_last_n = HOLD_BAND;
                cnt_n       = '0;
              end
              hold_n = 1'b1;
            end
          end
        end

        // ------------------------------------------------------------ TRIM
        S_TRIM: begin
          hold_n = 1'b0;
          hi_n   = hi_step;
          lo_n   = lo_step;
          if (cnt_q >= TRIM_WAIT) acc_n = late_sum;
          if (hi_trip || lo_trip) begin
            state_n = S_ACQ;
            cnt_n   = '0;
            hi_n    = '0;
            lo_n    = '0;
          end else if (cnt_q == TRIM_LAST) begin
            cnt_n = '0;
            acc_n = '0;
            if (bit_q == 3'd0) begin
              trim_n = trim_dec;
              if (trim_dec >= TRIM_LO && trim_dec <= TRIM_HI) begin
                state_n = S_LOCK;
                lock_n  = 1'b1;
                run_n   = '0;
              end else begin
                // the offset is beyond the trim: a loss of lock
                lol_n   = 1'b1;
                state_n = S_ACQ;
                hi_n    = '0;
                lo_n    = '0;
                dir_n   = D_NONE;
                retry_n = 1'b0;
              end
            end else begin
              bit_n  = bit_q - 3'd1;
              trim_n = trim_dec | (5'd1 << (bit_q - 3'd1));
            end
          end
        end

        // ---------------------------------------------------------- LOCKED
        S_LOCK: begin
          hold_n = 1'b0;
          lock_n = 1'b1;
          hi_n   = hi_step;
          lo_n   = lo_step;
          // trim tracking: a step after TRACK_N equal decisions
          if (run_q != 6'd0 && late == last_q) run_n = run_q + 6'd1;
          else begin
            run_n  = 6'd1;
            last_n = late;
          end
          if (run_n == TRACK_N) begin
            run_n = '0;
            if (late && trim > TRIM_LO)       trim_n = trim - 5'd1;
            else if (!late && trim < TRIM_HI) trim_n = trim + 5'd1;
          end
          // false-lock pattern, blocks of 16 decisions
          acc_n = acc_q + {4'd0, !fl_match};
          if (cnt_q[3:0] == 4'd15) cnt_n = '0;
          if (hi_trip || lo_trip || (cnt_q[3:0] == 4'd15 && acc_n >= LK_BAD)) begin
            lol_n   = 1'b1;
            lock_n  = 1'b0;
            state_n = S_ACQ;
            cnt_n   = '0;
            hi_n    = '0;
            lo_n    = '0;
            dir_n   = D_NONE;
            retry_n = 1'b0;
          end else if (cnt_q[3:0] == 4'd15) begin
            acc_n = '0;
          end
        end

        // ------------------------------------------------------------ FAIL
        default: begin                 // S_FAIL
          fail_n = 1'b1;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_q     <= S_HOLD;
      dir_q       <= D_NONE;
      cnt_q       <= '0;
      hold_last_q <= HOLD_START;
      start_q     <= 1'b1;
      retry_q     <= 1'b0;
      hi_q        <= '0;
      lo_q        <= '0;
      acc_q       <= '0;
      bit_q       <= '0;
      run_q       <= '0;
      last_q      <= 1'b0;
      manual_q    <= 1'b0;
      arm_q       <= 2'd2;
      hold        <= 1'b1;
      pfd_rst     <= 1'b1;
      band        <= 3'd0;
      trim        <= TRIM_MID;
      lock        <= 1'b0;
      fail        <= 1'b0;
      lol_ev      <= 1'b0;
    end else begin
      state_q     <= state_n;
      dir_q       <= dir_n;
      cnt_q       <= cnt_n;
      hold_last_q <= hold_last_n;
      start_q     <= start_n;
      retry_q     <= retry_n;
      hi_q        <= hi_n;
      lo_q        <= lo_n;
      acc_q       <= acc_n;
      bit_q       <= bit_n;
      run_q       <= run_n;
      last_q      <= last_n;
      manual_q    <= manual;
      hold        <= hold_n;
      band        <= band_n;
      trim        <= trim_n;
      lock        <= lock_n;
      fail        <= fail_n;
      lol_ev      <= lol_n;
      pfd_rst     <= hold_n | enter | (arm_q != 2'd0);
      if (hold_n)             arm_q <= 2'd2;
      else if (enter)         arm_q <= 2'd1;
      else if (arm_q != 2'd0) arm_q <= arm_q - 2'd1;
    end
endmodule
