`timescale 1ps/1fs

module athrix_control #(
  parameter real T_CLK_ACT,
  parameter real T_DONE_ACT
) (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic        SPEED,
  input  logic        RST_N,
  input  logic        DONE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  output logic        ACT,
  output logic        WR,
  output logic        WE_Q,
  output logic        SPEED_Q,
  output logic [3:0]  ADDR_Q,
  output logic [15:0] DIN_Q
);

  logic        act, wr, rd, we_q, speed_q;
  logic [3:0]  addr_q;
  logic [15:0] din_q;

  athrix_ctrl ctrl (
    .CLK, .CE, .WE, .SPEED, .RST_N, .DONE, .ADDR, .DIN,
    .ACT(act), .WR(wr), .RD(rd), .WE_Q(we_q), .SPEED_Q(speed_q), .ADDR_Q(addr_q), .DIN_Q(din_q)
  );

  // clock to output of the registers, and the cycle flag's clear by DONE or reset
  assign #(T_CLK_ACT * 1s, T_DONE_ACT * 1s) ACT = act;
  assign #(T_CLK_ACT * 1s, T_DONE_ACT * 1s) WR = wr;
  assign #(T_CLK_ACT * 1s) WE_Q = we_q;
  assign #(T_CLK_ACT * 1s) SPEED_Q = speed_q;
  assign #(T_CLK_ACT * 1s) ADDR_Q = addr_q;
  assign #(T_CLK_ACT * 1s) DIN_Q = din_q;

endmodule
