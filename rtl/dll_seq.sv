module dll_seq #(
  parameter logic [2:0] FL_PATTERN = 3'b000  // fl (taps 3..1) at T/2 lock
) (
  input  logic       clk,        // clk_ctl
  input  logic       rst_n,
  input  logic       manual,
  input  logic       hold_m,
  input  logic [2:0] band_m,
  input  logic [4:0] trim_m,
  input  logic       restart,    // one cycle
  input  logic       late,
  input  logic       win_hi,
  input  logic       win_lo,
  input  logic       win_hm,
  input  logic [2:0] fl,
  output logic       hold,
  output logic       pfd_rst,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic       lock,
  output logic       fail,
  output logic       lol_ev      // one cycle
);
  localparam logic [4:0] HOLD_START = 5'd15;  // last cycle of the start HOLD (16)
  localparam logic [4:0] HOLD_BAND  = 5'd7;   // last cycle of a HOLD between bands (8)
  localparam logic [4:0] GRACE      = 5'd4;
  localparam logic [4:0] ACQ_LAST   = 5'd24;
  localparam logic [2:0] RUN_N      = 3'd4;   // window decisions in a row
  localparam logic [4:0] FL_WAIT    = 5'd8;
  localparam logic [4:0] FL_LAST    = 5'd15;
  localparam logic [4:0] FL_OK_MIN  = 5'd6;   // matches needed of 8
  localparam logic [4:0] TRIM_WAIT  = 5'd16;
  localparam logic [4:0] TRIM_LAST  = 5'd31;
  localparam logic [4:0] TRIM_HALF  = 5'd8;   // more late than this clears the bit
  localparam logic [4:0] TRIM_MID   = 5'd16;
  localparam logic [4:0] TRIM_LO    = 5'd2;
  localparam logic [4:0] TRIM_HI    = 5'd29;
  localparam logic [5:0] TRACK_N    = 6'd32;  // equal decisions a tracking step
  localparam logic [7:0] REVERSE_N  = 8'd255; // runs against the last move that reverse it
  localparam logic [4:0] LK_BAD     = 5'd8;   // broken patterns of 16: loss of lock

  typedef enum logic [2:0] {S_HOLD, S_ACQ, S_FLCK, S_TRIM, S_LOCK, S_FAIL} state_t;
  typedef enum logic [1:0] {D_NONE, D_UP, D_DOWN} dir_t;

  state_t     state_q, state_n;
  dir_t       dir_q, dir_n;        // the search's last band move
  logic [4:0] cnt_q, cnt_n;
  logic [4:0] hold_last_q, hold_last_n;
  logic       start_q, start_n;    // start HOLD: band follows band_m
  logic       retry_q, retry_n;    // false-lock retry used in this band
  logic [2:0] hi_q, hi_n, lo_q, lo_n;
  logic [4:0] acc_q, acc_n;        // false-lock matches, late count, broken patterns
  logic [2:0] bit_q, bit_n;        // trim bit on trial
  logic [5:0] run_q, run_n;        // equal decisions in a row
  logic       last_q, last_n;
  logic       down_q, down_n;      // the last trim move was down
  logic [7:0] rev_q, rev_n;        // runs against that move since it
  logic [2:0] band_n;
  logic [4:0] trim_n;
  logic       lock_n, fail_n, lol_n, hold_n;
  logic       manual_q;
  logic [1:0] arm_q;               // pfd_rst cycles still to come after hold
  logic       enter;               // manual mode entered, or restarted in it

  // window runs, saturating at RUN_N
  // the search steps up at win_hm; band 7 has no band above, so it keeps
  // win_hi there, as lock does
  logic       hi_in;
  logic [2:0] hi_step, lo_step;
  logic       hi_trip, lo_trip;
  assign hi_in   = (state_q == S_LOCK || band == 3'd7) ? win_hi : win_hm;
  assign hi_step = !hi_in ? 3'd0 : (hi_q == RUN_N) ? RUN_N : hi_q + 3'd1;
  assign lo_step = !win_lo ? 3'd0 : (lo_q == RUN_N) ? RUN_N : lo_q + 3'd1;
  assign hi_trip = (hi_step == RUN_N);
  assign lo_trip = (lo_step == RUN_N);

  logic fl_match;
  assign fl_match = (fl == FL_PATTERN);

  logic block_end;
  assign block_end = (cnt_q[3:0] == 4'd15);

  // late count with this cycle's decision, read before the count is cleared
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
    down_n      = down_q;
    rev_n       = rev_q;
    band_n      = band;
    trim_n      = trim;
    lock_n      = 1'b0;
    fail_n      = fail;
    lol_n       = 1'b0;
    hold_n      = 1'b1;
    enter       = 1'b0;

    if (manual) begin
      state_n     = S_HOLD;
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

        S_ACQ: begin
          hold_n = 1'b0;
          if (cnt_q >= GRACE) begin
            hi_n = hi_step;
            lo_n = lo_step;
          end
          if (cnt_q >= GRACE && hi_trip) begin
            // too fast: slower band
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
              // too slow: faster band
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
              trim_n  = TRIM_MID;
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
                down_n  = 1'b1;
                rev_n   = '0;
              end else begin
                // offset beyond the trim's reach: the search ends here
                state_n = S_FAIL;
                fail_n  = 1'b1;
                hold_n  = 1'b1;
              end
            end else begin
              bit_n  = bit_q - 3'd1;
              trim_n = trim_dec | (5'd1 << (bit_q - 3'd1));
            end
          end
        end

        S_LOCK: begin
          hold_n = 1'b0;
          lock_n = 1'b1;
          hi_n   = hi_step;
          lo_n   = lo_step;

          // trim tracking, held inside TRIM_LO..TRIM_HI
          if (run_q != 6'd0 && late == last_q) run_n = run_q + 6'd1;
          else begin
            run_n  = 6'd1;
            last_n = late;
          end
          // a run along the last move steps at once, and a run against it is
          // only counted, so that the residual under a step that calibration
          // leaves on the side that is not late cannot dither the code
          if (run_n == TRACK_N) begin
            run_n = '0;
            rev_n = '0;
            if (late != down_q) begin
              rev_n = rev_q + 8'd1;
              if (rev_n == REVERSE_N) begin
                rev_n  = '0;
                down_n = late;
              end
            end
            if (rev_n == '0) begin
              if (late && trim > TRIM_LO)       trim_n = trim - 5'd1;
              else if (!late && trim < TRIM_HI) trim_n = trim + 5'd1;
            end
          end

          // false-lock pattern in blocks of 16
          acc_n = acc_q + {4'd0, !fl_match};
          if (block_end) cnt_n = '0;
          if (hi_trip || lo_trip || (block_end && acc_n >= LK_BAD)) begin
            lol_n   = 1'b1;
            lock_n  = 1'b0;
            state_n = S_ACQ;
            cnt_n   = '0;
            hi_n    = '0;
            lo_n    = '0;
            dir_n   = D_NONE;
            retry_n = 1'b0;
          end else if (block_end) begin
            acc_n = '0;
          end
        end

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
      down_q      <= 1'b1;
      rev_q       <= '0;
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
      down_q      <= down_n;
      rev_q       <= rev_n;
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

`ifndef SYNTHESIS
  // invariants, sampled between edges so that reset needs no gating; an
  // unknown state before the first reset is left to the reset test
  always @(negedge clk) if (!$isunknown({state_q, hold, pfd_rst, lock, fail, trim})) begin
    assert (!lock || (!hold && !fail)) else $error("dll_seq: lock with hold or fail");
    assert (!fail || hold) else $error("dll_seq: fail without hold");
    assert (!hold || pfd_rst) else $error("dll_seq: hold without pfd_rst");
    assert (!lock || (trim >= TRIM_LO && trim <= TRIM_HI))
      else $error("dll_seq: locked with trim %0d", trim);
    assert (state_q <= S_FAIL) else $error("dll_seq: state %0d", state_q);
  end
`endif
endmodule
