`timescale 1ns / 1ps

module reset_tb;

  localparam int UNKNOWN_CYCLES = 12;   // rst_n low, every other input X
  localparam int RANDOM_CYCLES  = 12;   // rst_n low, inputs random
  localparam int RUN_CYCLES     = 200;  // after release, present high

  logic       clk = 1'b0;
  logic       rst_n, present;
  logic       early, late, harm, low, high, inlow, inhigh;
  logic       sel, we;
  logic [1:0] addr;
  logic [7:0] wdata;
  logic [1:0] band;
  logic       preset, pfd_en, bias_en, lock, cal_fail;
  logic [7:0] rdata;

  int seed = 17;
  int unknown_outputs = 0;
  bit checking = 1'b0;

  dll_ctrl dut (.*);

  always #10 clk = ~clk;

  // OUTPUT CHECK
  // Sample 1 ns after each clock edge, once the edge's updates have settled.
  logic [14:0] outputs;
  assign outputs = {band, preset, pfd_en, bias_en, lock, cal_fail, rdata};

  always @(clk) begin
    #1;
    if (checking)
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown_outputs++;
  end

  // INPUT DRIVE
  task automatic drive_unknown();
    {present, early, late, harm, low, high, inlow, inhigh} = 'x;
    {sel, we, addr, wdata} = 'x;
  endtask

  task automatic drive_random(input bit reference_present);
    present = reference_present ? 1'b1 : 1'($random(seed));
    {early, late, harm, low, high, inlow, inhigh} = 7'($random(seed));
    {sel, we, addr, wdata} = 12'($random(seed));
  endtask

  initial begin
    rst_n = 1'b0;
    drive_unknown();
    checking = 1'b1;

    repeat (UNKNOWN_CYCLES) @(negedge clk);

    repeat (RANDOM_CYCLES) begin
      drive_random(1'b0);
      @(negedge clk);
    end

    // Release between edges, then run with the reference present
    #3 rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge clk);
      drive_random(1'b1);
    end
    @(posedge clk);
    #2;

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
