// Stand-in control logic whose cal_fail flop has no reset.
`timescale 1ns / 1ps

module dll_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       present,
  input  logic       early,
  input  logic       late,
  input  logic       harm,
  input  logic       low,
  input  logic       high,
  input  logic       inlow,
  input  logic       inhigh,
  output logic [1:0] band,
  output logic       preset,
  output logic       pfd_en,
  output logic       bias_en,
  output logic       lock,
  output logic       cal_fail,
  input  logic       sel,
  input  logic       we,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata
);

  always_ff @(posedge clk)
    cal_fail <= low && high;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band    <= 2'b00;
      preset  <= 1'b1;
      pfd_en  <= 1'b0;
      bias_en <= 1'b0;
      lock    <= 1'b0;
      rdata   <= 8'h00;
    end else begin
      bias_en <= 1'b1;
      preset  <= !present;
      pfd_en  <= present && !(early || late);
      lock    <= present && !(harm || inlow || inhigh);
      if (sel && !we)
        rdata <= {6'd0, addr};
    end
  end

endmodule
