// Reset synchroniser, asserted asynchronously and released on clk.
`timescale 1ns / 1ps

module dll_reset_sync (
  input  logic clk,
  input  logic async_n,
  output logic reset_n
);

  logic stage;

  always_ff @(posedge clk or negedge async_n) begin
    if (!async_n) begin
      stage   <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage   <= 1'b1;
      reset_n <= stage;
    end
  end

endmodule
