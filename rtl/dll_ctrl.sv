// Control logic of the DLL on clk_logic.
`timescale 1ns / 1ps

module dll_ctrl (
  // Clock and reset
  input  logic       clk,
  input  logic       rst_n,
  input  logic       present,

  // Core flags
  input  logic       early,
  input  logic       late,
  input  logic       harm,
  input  logic       low,
  input  logic       high,
  input  logic       inlow,
  input  logic       inhigh,

  // Loop controls
  output logic [1:0] band,
  output logic       preset,
  output logic       pfd_en,
  output logic       bias_en,

  // Status
  output logic       lock,
  output logic       cal_fail,

  // Register port
  input  logic       sel,
  input  logic       we,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata
);

  // RESETS
  logic register_reset_n, sequencer_reset_n;

  dll_reset_sync register_reset (
    .clk     (clk),
    .async_n (rst_n),
    .reset_n (register_reset_n)
  );

  dll_reset_sync sequencer_reset (
    .clk     (clk),
    .async_n (rst_n && present),
    .reset_n (sequencer_reset_n)
  );

  // SYNCHRONISERS
  logic early_sync, late_sync, harm_sync;
  logic low_sync, high_sync, inlow_sync, inhigh_sync;

  dll_sync #(.WIDTH(7)) flag_sync (
    .clk     (clk),
    .reset_n (sequencer_reset_n),
    .d       ({early, late, harm, low, high, inlow, inhigh}),
    .q       ({early_sync, late_sync, harm_sync, low_sync, high_sync, inlow_sync, inhigh_sync})
  );

  // SEQUENCER
  logic       enable, restart, forced;
  logic [1:0] forced_band;
  logic [7:0] lock_count, timeout;
  logic [1:0] state_code;
  logic       lock_lost, window_edge, reset_seen;

  dll_seq sequencer (
    .clk         (clk),
    .reset_n     (sequencer_reset_n),
    .enable      (enable),
    .restart     (restart),
    .forced      (forced),
    .forced_band (forced_band),
    .lock_count  (lock_count),
    .timeout     (timeout),
    .early       (early_sync),
    .late        (late_sync),
    .harm        (harm_sync),
    .low         (low_sync),
    .high        (high_sync),
    .inlow       (inlow_sync),
    .inhigh      (inhigh_sync),
    .band        (band),
    .preset      (preset),
    .pfd_en      (pfd_en),
    .lock        (lock),
    .cal_fail    (cal_fail),
    .state_code  (state_code),
    .lock_lost   (lock_lost),
    .window_edge (window_edge),
    .reset_seen  (reset_seen)
  );

  // REGISTERS
  dll_regs registers (
    .clk         (clk),
    .reset_n     (register_reset_n),
    .sel         (sel),
    .we          (we),
    .addr        (addr),
    .wdata       (wdata),
    .rdata       (rdata),
    .enable      (enable),
    .restart     (restart),
    .forced      (forced),
    .forced_band (forced_band),
    .lock_count  (lock_count),
    .timeout     (timeout),
    .bias_en     (bias_en),
    .lock        (lock),
    .cal_fail    (cal_fail),
    .band        ({band[1], band[1] ^ band[0]}),
    .state_code  (state_code),
    .lock_lost   (lock_lost),
    .window_edge (window_edge),
    .reset_seen  (reset_seen)
  );

endmodule
