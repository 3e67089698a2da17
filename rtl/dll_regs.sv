// Register port of the DLL control logic.
`timescale 1ns / 1ps

module dll_regs (
  // Clock and reset
  input  logic       clk,
  input  logic       reset_n,       // rst_n alone, released on clk

  // Register port
  input  logic       sel,
  input  logic       we,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  // Settings
  output logic       enable,
  output logic       restart,       // one cycle
  output logic       forced,
  output logic [1:0] forced_band,
  output logic [7:0] lock_count,
  output logic [7:0] timeout,

  // Loop controls
  output logic       bias_en,

  // Status
  input  logic       lock,
  input  logic       cal_fail,
  input  logic [1:0] band,          // binary
  input  logic [1:0] state_code,
  input  logic       lock_lost,
  input  logic       window_edge,
  input  logic       reset_seen
);

  localparam logic [1:0] CONTROL   = 2'd0;
  localparam logic [1:0] STATUS    = 2'd1;
  localparam logic [1:0] LOCKCOUNT = 2'd2;
  localparam logic [1:0] TIMEOUT   = 2'd3;

  logic write, read;
  logic lost, edge_seen;
  logic lock_seen;                  // lock one cycle back, kept while the sequencer is reset
  logic [7:0] control_value, status_value;

  assign write = sel && we;
  assign read  = sel && !we;

  // LOCK LOSS
  // A stopped reference clears lock asynchronously with clk stopped, so the fall is
  // seen on the first edge after the reference returns, while reset_seen is still high.
  logic lost_set;
  assign lost_set = lock_lost || (lock_seen && reset_seen);

  // WRITES
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable      <= 1'b1;
      restart     <= 1'b0;
      forced      <= 1'b0;
      forced_band <= 2'd0;
      lock_count  <= 8'd16;
      timeout     <= 8'd40;
      lost        <= 1'b0;
      edge_seen   <= 1'b0;
      lock_seen   <= 1'b0;
      bias_en     <= 1'b0;
    end else begin
      restart   <= write && addr == CONTROL && wdata[1];
      lock_seen <= lock;
      bias_en   <= enable;

      if (write && addr == CONTROL) begin
        enable      <= wdata[0];
        forced      <= wdata[2];
        forced_band <= wdata[4:3];
      end
      if (write && addr == LOCKCOUNT)
        lock_count <= wdata;
      if (write && addr == TIMEOUT)
        timeout <= wdata;

      if (lost_set)
        lost <= 1'b1;
      else if (write && addr == STATUS && wdata[1])
        lost <= 1'b0;

      if (window_edge)
        edge_seen <= 1'b1;
      else if (write && addr == STATUS && wdata[3])
        edge_seen <= 1'b0;
    end
  end

  // READS
  assign control_value = {3'b000, forced_band, forced, 1'b0, enable};
  assign status_value  = {state_code, band, edge_seen, cal_fail, lost, lock};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rdata <= 8'h00;
    end else if (read) begin
      case (addr)
        CONTROL:   rdata <= control_value;
        STATUS:    rdata <= status_value;
        LOCKCOUNT: rdata <= lock_count;
        default:   rdata <= timeout;
      endcase
    end
  end

endmodule
