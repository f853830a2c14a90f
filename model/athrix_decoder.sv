`timescale 1ps/1fs

module athrix_decoder #(
  parameter real T_WLEN_WL,
  parameter real T_WLEN_WLQ,
  parameter real T_WL_FALL,
  parameter real T_STOP_WL
) (
  input  logic        WLEN,
  input  logic        WE_Q,
  input  logic        STOP,
  input  logic [3:0]  ADDR_Q,
  output logic [15:0] WLS,
  output logic [15:0] WLQ,
  output logic        RWL
);

  logic wls_enable, wlq_enable, stop_wl;

  // predecoders and row drivers, one delay for every row
  assign #(T_WLEN_WL * 1s, T_WL_FALL * 1s) wls_enable = WLEN;
  assign #(T_WLEN_WLQ * 1s, T_WL_FALL * 1s) wlq_enable = WLEN & WE_Q;
  assign #(T_STOP_WL * 1s) stop_wl = STOP;

  for (genvar row = 0; row < 16; row++) begin : rows
    assign WLS[row] = wls_enable & !stop_wl & (ADDR_Q == row);
    assign WLQ[row] = wlq_enable & (ADDR_Q == row);
  end

  // the replica row is matched to a data row and has no read stop
  assign RWL = wls_enable;

endmodule
