`timescale 1ps/1fs

module athrix #(
  parameter real VDD = athrix_typical::VDD,
  // control
  parameter real T_CLK_ACT = athrix_typical::T_CLK_ACT,
  parameter real T_DONE_ACT = athrix_typical::T_DONE_ACT,
  // replica timer
  parameter real T_ACT_PRE = athrix_typical::T_ACT_PRE,
  parameter real T_ACT_PRE_FALL = athrix_typical::T_ACT_PRE_FALL,
  parameter real T_ACT_WLEN = athrix_typical::T_ACT_WLEN,
  parameter real T_RBL_ON = athrix_typical::T_RBL_ON,
  parameter real C_RBL = athrix_typical::C_RBL,
  parameter real I_REPLICA = athrix_typical::I_REPLICA,
  parameter real V_DET = athrix_typical::V_DET,
  parameter real T_ACT_DET_WRITE = athrix_typical::T_ACT_DET_WRITE,
  parameter real T_DET_SAE = athrix_typical::T_DET_SAE,
  parameter real T_DET_STOP = athrix_typical::T_DET_STOP,
  parameter real T_DET_WLEN = athrix_typical::T_DET_WLEN,
  parameter real T_DONE_WLEN = athrix_typical::T_DONE_WLEN,
  parameter real T_DET_DONE = athrix_typical::T_DET_DONE,
  parameter real T_DET_DONE_FALL = athrix_typical::T_DET_DONE_FALL,
  parameter real T_PRE_DET = athrix_typical::T_PRE_DET,
  // decoder
  parameter real T_WLEN_WL = athrix_typical::T_WLEN_WL,
  parameter real T_WLEN_WLQ = athrix_typical::T_WLEN_WLQ,
  parameter real T_WL_FALL = athrix_typical::T_WL_FALL,
  parameter real T_STOP_WL = athrix_typical::T_STOP_WL,
  // array
  parameter real I_CELL = athrix_typical::I_CELL,
  parameter real C_BL = athrix_typical::C_BL,
  parameter real T_WL_BL = athrix_typical::T_WL_BL,
  parameter real T_WLQ_FLIP = athrix_typical::T_WLQ_FLIP,
  // sense amplifier and output stage
  parameter real T_SENSE = athrix_typical::T_SENSE,
  parameter real TAU = athrix_typical::TAU,
  parameter real T_OUT_RISE = athrix_typical::T_OUT_RISE,
  parameter real T_OUT_FALL = athrix_typical::T_OUT_FALL
) (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  input  logic        SPEED,
  input  logic        RST_N,
  output logic [15:0] DOUT
);

  logic        act, wr, we_q, speed_q, done;
  logic [3:0]  addr_q;
  logic [15:0] din_q;
  logic        pre_n, wlen, stop, sae, rwl;
  logic [15:0] wls, wlq;

  athrix_control #(.T_CLK_ACT(T_CLK_ACT), .T_DONE_ACT(T_DONE_ACT)) control (
    .CLK, .CE, .WE, .SPEED, .RST_N, .DONE(done), .ADDR, .DIN,
    .ACT(act), .WR(wr), .WE_Q(we_q), .SPEED_Q(speed_q), .ADDR_Q(addr_q), .DIN_Q(din_q)
  );

  athrix_timer #(
    .VDD(VDD), .T_ACT_PRE(T_ACT_PRE), .T_ACT_PRE_FALL(T_ACT_PRE_FALL), .T_ACT_WLEN(T_ACT_WLEN),
    .T_RBL_ON(T_RBL_ON), .C_RBL(C_RBL), .I_REPLICA(I_REPLICA), .V_DET(V_DET), .T_ACT_DET_WRITE(T_ACT_DET_WRITE),
    .T_DET_SAE(T_DET_SAE), .T_DET_STOP(T_DET_STOP), .T_DET_WLEN(T_DET_WLEN), .T_DONE_WLEN(T_DONE_WLEN),
    .T_DET_DONE(T_DET_DONE), .T_DET_DONE_FALL(T_DET_DONE_FALL), .T_PRE_DET(T_PRE_DET)
  ) timer (
    .ACT(act), .WE_Q(we_q), .WR(wr), .SPEED_Q(speed_q), .RWL(rwl),
    .PRE_N(pre_n), .WLEN(wlen), .STOP(stop), .SAE(sae), .DONE(done)
  );

  athrix_decoder #(.T_WLEN_WL(T_WLEN_WL), .T_WLEN_WLQ(T_WLEN_WLQ), .T_WL_FALL(T_WL_FALL), .T_STOP_WL(T_STOP_WL)) decoder (
    .WLEN(wlen), .WE_Q(we_q), .STOP(stop), .ADDR_Q(addr_q), .WLS(wls), .WLQ(wlq), .RWL(rwl)
  );

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : columns
    real  split;
    logic sampled, decision, decided;

    athrix_column #(.VDD(VDD), .I_CELL(I_CELL), .C_BL(C_BL), .T_WL_BL(T_WL_BL), .T_WLQ_FLIP(T_WLQ_FLIP)) column (
      .WLS(wls), .WLQ(wlq), .PRE_N(pre_n), .WR(wr), .DIN_Q(din_q[bit_index]), .SAE(sae), .SPLIT(split), .SAMPLED(sampled)
    );

    athrix_sense #(.T_SENSE(T_SENSE), .TAU(TAU)) sense (
      .SAMPLED(sampled), .SPLIT(split), .DECISION(decision), .DECIDED(decided)
    );

    athrix_output #(.T_OUT_RISE(T_OUT_RISE), .T_OUT_FALL(T_OUT_FALL)) output_stage (
      .RST_N, .DECISION(decision), .DECIDED(decided), .DOUT(DOUT[bit_index])
    );
  end

endmodule
