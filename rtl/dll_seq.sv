// Start-up sequencer, band search and lock detector.
`timescale 1ns / 1ps

module dll_seq (
  // Clock and reset
  input  logic       clk,
  input  logic       reset_n,       // rst_n and present, released on clk

  // Settings
  input  logic       enable,
  input  logic       restart,
  input  logic       forced,
  input  logic [1:0] forced_band,
  input  logic [7:0] lock_count,
  input  logic [7:0] timeout,

  // Core flags, synchronised
  input  logic       early,
  input  logic       late,
  input  logic       harm,
  input  logic       low,
  input  logic       high,
  input  logic       inlow,
  input  logic       inhigh,

  // Loop controls
  output logic [1:0] band,          // Gray code
  output logic       preset,
  output logic       pfd_en,

  // Status
  output logic       lock,
  output logic       cal_fail,
  output logic [1:0] state_code,
  output logic       lock_lost,     // one cycle, as LOCK falls after M flagged cycles
  output logic       window_edge,   // one cycle, low or high while locked or tracking
  output logic       reset_seen     // in reset, and for one cycle after
);

  // STATE
  typedef enum logic [2:0] {
    BIAS,
    MOVE,
    SETTLE,
    RUN,
    LOCKED,
    FAILED,
    TRACK
  } state_t;

  localparam logic [4:0] BIAS_CYCLES   = 5'd16;   // bias_en is one cycle behind enable
  localparam logic [1:0] SETTLE_CYCLES = 2'd3;    // 4 cycles, after at least one in MOVE
  localparam logic [1:0] LOSS_CYCLES   = 2'd3;    // M = 4
  localparam logic [10:0] HIGH_CHECK   = 11'd8;   // band 0, cycles after release
  localparam logic [10:0] LATE_CHECK   = 11'd4;   // cycles after release

  state_t      state, state_next;
  logic [1:0]  band_next;
  logic [1:0]  target, target_next;
  logic [1:0]  remembered, remembered_next;
  logic        remembered_valid, remembered_valid_next;
  logic        final_pass, final_pass_next;
  logic        roomless, roomless_next;     // LOCK taken by the search with no room
  logic [10:0] phase_count, phase_next;
  logic [7:0]  streak, streak_next;
  logic        harm_held, harm_held_next;
  logic        lock_lost_next, window_edge_next;

  // BAND CODE
  logic [1:0] band_index, index_up, index_down, band_up, band_down;

  assign band_index = {band[1], band[1] ^ band[0]};
  assign index_up   = band_index + 2'd1;
  assign index_down = band_index - 2'd1;
  assign band_up    = {index_up[1], index_up[1] ^ index_up[0]};
  assign band_down  = {index_down[1], index_down[1] ^ index_down[0]};

  // FLAG DECODE
  // One streak counter serves both lock kinds. It counts cycles with early and late
  // clear and harm unchanged, so a run at two periods is told from a run at one.
  logic       clear, in_window, found;
  logic       lock_found, two_period_found, timed_out;
  logic [8:0] run_length;
  logic [7:0] run_saturated;
  logic       bias_done, settle_done, loss_done;

  assign in_window     = !early && !late;
  assign clear         = in_window && !harm;
  assign run_length    = (harm == harm_held) ? {1'b0, streak} + 9'd1 : 9'd1;
  assign run_saturated = run_length[7:0] | {8{run_length[8]}};
  assign found         = in_window && run_length >= {1'b0, lock_count};

  assign lock_found       = found && !harm;
  assign two_period_found = found && harm;
  assign timed_out        = (timeout != 8'd0) && (phase_count == {timeout, 3'b000});

  assign bias_done   = phase_count[4:0] == BIAS_CYCLES;
  assign settle_done = phase_count[1:0] == SETTLE_CYCLES;
  assign loss_done   = streak[1:0] == LOSS_CYCLES;

  // NEXT STATE
  logic go_start, go_next, go_lock, go_fail;

  always_comb begin
    state_next            = state;
    band_next             = band;
    target_next           = target;
    remembered_next       = remembered;
    remembered_valid_next = remembered_valid;
    final_pass_next       = final_pass;
    roomless_next         = roomless;
    phase_next            = (phase_count == '1) ? phase_count : phase_count + 11'd1;
    streak_next           = streak;
    harm_held_next        = harm;
    lock_lost_next        = 1'b0;
    window_edge_next      = 1'b0;
    go_start              = 1'b0;
    go_next               = 1'b0;
    go_lock               = 1'b0;
    go_fail               = 1'b0;

    if (!enable) begin
      state_next         = BIAS;
      phase_next         = '0;
      if (state == BIAS && band_index != 2'd0)
        band_next = band_down;

    end else if (restart && state != BIAS) begin
      go_start = 1'b1;

    end else begin
      case (state)
        BIAS: begin
          if (band_index != 2'd0)
            band_next = band_down;
          else if (bias_done)
            go_start = 1'b1;
        end

        // The code moves one band a cycle, and only here, where pfd_en is already low.
        MOVE: begin
          if (band_index == target) begin
            state_next = SETTLE;
            phase_next = '0;
          end else if (band_index < target) begin
            band_next = band_up;
          end else begin
            band_next = band_down;
          end
        end

        SETTLE: begin
          if (settle_done) begin
            state_next     = RUN;
            phase_next     = 11'd1;
            streak_next    = '0;
            harm_held_next = 1'b0;
          end
        end

        // Band end, in order of priority
        RUN: begin
          streak_next = in_window ? run_saturated : 8'd0;

          if (low) begin
            go_next = 1'b1;
          end else if (band_index == 2'd0 && high && phase_count == HIGH_CHECK) begin
            go_fail = 1'b1;

          // The preset leaves vc at the fast end, so fb trailing as the band starts means its
          // shortest path is already past one period. Left running, the retimed release would
          // pull it to two periods.
          end else if (late && phase_count <= LATE_CHECK) begin
            go_next = 1'b1;
          end else if (lock_found) begin
            if (final_pass || (!inlow && !inhigh)) begin
              go_lock = 1'b1;
            end else if (remembered_valid) begin
              go_next = 1'b1;
            end else if (band_index == 2'd3) begin
              go_lock = 1'b1;
            end else begin
              remembered_valid_next = 1'b1;
              remembered_next       = band_index;
              go_next               = 1'b1;
            end
          // A band whose shortest path is already past one period settles at two, because
          // the retimed release lets the previous fb edge in first. Such a band cannot hold
          // the period, so it ends as at the floor.
          end else if (two_period_found) begin
            go_next = 1'b1;
          end else if (timed_out) begin
            go_next = 1'b1;
          end
        end

        LOCKED: begin
          window_edge_next = low || high;
          if (clear) begin
            streak_next = '0;
          end else if (loss_done) begin
            lock_lost_next = 1'b1;
            state_next     = TRACK;
            phase_next     = '0;
            streak_next    = '0;
          end else begin
            streak_next = streak + 8'd1;
          end
        end

        // Loss of lock keeps the band and the detector running, so the loop can pull the edge
        // back after a supply step without a search. harm cannot come from such a step and
        // means two periods or a slip, so it restarts the search at once, as low or high does.
        // The limit is the band timeout, because a band that settles at all does so within it
        // from the preset, its farthest start. Its reset value is about 47 time constants of
        // the loop at its slowest gain (0.037 a reference cycle). phase_count counts flagged
        // cycles alone, so an edge that dithers about the window still reaches the limit.
        // A new reference rate can settle the loop in the band with no room left for drift,
        // so LOCK is taken back only with the room the search asks for, or where the search
        // itself took this band with none.
        TRACK: begin
          window_edge_next = low || high;
          streak_next      = in_window ? run_saturated : 8'd0;
          if (clear)
            phase_next = phase_count;

          if (low || high || harm) begin
            go_start = 1'b1;
          end else if (lock_found) begin
            if (roomless || (!inlow && !inhigh))
              go_lock = 1'b1;
            else
              go_start = 1'b1;
          end else if (timed_out) begin
            go_start = 1'b1;
          end
        end

        FAILED: ;

        default: state_next = BIAS;
      endcase
    end

    // Band ended without a lock that can be taken
    if (go_next) begin
      if (final_pass) begin
        go_fail = 1'b1;
      end else if (band_index != 2'd3) begin
        target_next = index_up;
        state_next  = MOVE;
      end else if (remembered_valid_next) begin
        target_next     = remembered_next;
        final_pass_next = 1'b1;
        state_next      = MOVE;
      end else begin
        go_fail = 1'b1;
      end
    end

    // Search from band 0, or the forced band alone
    if (go_start) begin
      target_next           = forced ? forced_band : 2'd0;
      final_pass_next       = forced;
      remembered_valid_next = 1'b0;
      state_next            = MOVE;
    end

    if (go_lock) begin
      state_next         = LOCKED;
      streak_next        = '0;
      roomless_next      = inlow || inhigh;
    end

    if (go_fail)
      state_next = FAILED;
  end

  // REGISTERS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= BIAS;
      band             <= 2'b00;
      target           <= 2'd0;
      remembered       <= 2'd0;
      remembered_valid <= 1'b0;
      final_pass       <= 1'b0;
      roomless         <= 1'b0;
      phase_count      <= '0;
      streak           <= '0;
      harm_held        <= 1'b0;
      preset           <= 1'b1;
      pfd_en           <= 1'b0;
      lock             <= 1'b0;
      cal_fail         <= 1'b0;
      lock_lost        <= 1'b0;
      window_edge      <= 1'b0;
      reset_seen       <= 1'b1;
    end else begin
      state            <= state_next;
      band             <= band_next;
      target           <= target_next;
      remembered       <= remembered_next;
      remembered_valid <= remembered_valid_next;
      final_pass       <= final_pass_next;
      roomless         <= roomless_next;
      phase_count      <= phase_next;
      streak           <= streak_next;
      harm_held        <= harm_held_next;
      preset           <= state_next == BIAS || state_next == MOVE || state_next == SETTLE;
      pfd_en           <= state_next == RUN || state_next == LOCKED || state_next == TRACK;
      lock             <= state_next == LOCKED;
      cal_fail         <= state_next == FAILED;
      lock_lost        <= lock_lost_next;
      window_edge      <= window_edge_next;
      reset_seen       <= 1'b0;
    end
  end

  // STATUS CODE
  always_comb begin
    case (state)
      BIAS:    state_code = 2'd0;
      LOCKED,
      TRACK:   state_code = 2'd2;
      FAILED:  state_code = 2'd3;
      default: state_code = 2'd1;
    endcase
  end

endmodule
