`timescale 1ps/1fs

module athrix_output #(
  parameter real T_OUT_RISE,
  parameter real T_OUT_FALL
) (
  input  logic RST_N,
  input  logic DECISION,
  input  logic DECIDED,
  output logic DOUT
);

  logic held = 1'b0;

  // SR latch, set by each decision and cleared by reset, then the DOUT driver
  always @(posedge DECIDED or negedge RST_N)
    if (!RST_N) held <= 1'b0;
    else held <= DECISION;

  assign #(T_OUT_RISE * 1s, T_OUT_FALL * 1s) DOUT = held;

endmodule
