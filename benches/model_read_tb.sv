`timescale 1ps/1fs

module model_read_tb;

  parameter real PERIOD = 6e-9;
  parameter bit  SPEED_MODE = 1'b1;

  logic        clk = 1'b0, ce = 1'b0, we = 1'b0, speed = SPEED_MODE, rst_n;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  wire  [15:0] dout;

  athrix #(
`include "fit.svh"
  ) dut (
    .CLK(clk), .CE(ce), .WE(we), .ADDR(addr), .DIN(din), .SPEED(speed), .RST_N(rst_n), .DOUT(dout)
  );

  // ones into row 5, then the read of row 5 that the transistor bench times from reset
  real read_edge, rises[16];
  int  bit_index;

  for (genvar b = 0; b < 16; b++) begin : edges
    always @(posedge dout[b]) if (read_edge > 0.0) rises[b] = $realtime / 1s;
  end

  initial begin
    rst_n = 1'b0;
    read_edge = -1.0;
    foreach (rises[b]) rises[b] = -1.0;
    #(1ns) rst_n = 1'b1;
    #(1ns) {ce, we, addr, din} = {1'b1, 1'b1, 4'd5, 16'hffff};
    #(0.5ns) clk = 1'b1;
    #(PERIOD / 2 * 1s) clk = 1'b0;
    #(PERIOD / 2 * 1s - 0.5ns) {ce, we, addr, din} = {1'b1, 1'b0, 4'd5, 16'h0000};
    #(0.5ns) begin
      clk = 1'b1;
      read_edge = $realtime / 1s;
    end
    #(PERIOD / 2 * 1s) clk = 1'b0;
    #(PERIOD / 2 * 1s) ;
    for (bit_index = 0; bit_index < 16; bit_index++)
      $display("model_read dout%0d = %h rise = %.6e", bit_index, dout[bit_index], rises[bit_index] < 0.0 ? -1.0 : rises[bit_index] - read_edge);
    $display("model_read end");
    $finish;
  end

endmodule
