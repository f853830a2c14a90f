// every output must be known while RST_N is asserted, whatever the inputs do
`timescale 1ns / 10ps

module reset_tb;
  logic        CLK, CE, WE, SPEED, RST_N, DONE;
  logic [3:0]  ADDR;
  logic [15:0] DIN;
  wire         ACT, WR, RD, WE_Q, SPEED_Q;
  wire  [3:0]  ADDR_Q;
  wire  [15:0] DIN_Q;

  athrix_ctrl dut (
    .CLK(CLK), .CE(CE), .WE(WE), .SPEED(SPEED), .RST_N(RST_N), .DONE(DONE), .ADDR(ADDR), .DIN(DIN),
    .ACT(ACT), .WR(WR), .RD(RD), .WE_Q(WE_Q), .SPEED_Q(SPEED_Q), .ADDR_Q(ADDR_Q), .DIN_Q(DIN_Q)
  );

  // every output bit in one vector
  localparam int WIDTH = 25;
  wire [WIDTH-1:0] outputs = {ACT, WR, RD, WE_Q, SPEED_Q, ADDR_Q, DIN_Q};
  logic [WIDTH-1:0] unknown = '0;

  function automatic string bit_name(int i);
    if (i == 24) return "ACT";
    if (i == 23) return "WR";
    if (i == 22) return "RD";
    if (i == 21) return "WE_Q";
    if (i == 20) return "SPEED_Q";
    if (i >= 16) return $sformatf("ADDR_Q[%0d]", i - 16);
    return $sformatf("DIN_Q[%0d]", i);
  endfunction

  // mark every bit that is x or z
  task automatic check(string when);
    for (int i = 0; i < WIDTH; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    $display("check %s: outputs %b", when, outputs);
  endtask

  initial begin
    // every input unknown, as at power-up
    CLK = 1'bx; CE = 1'bx; WE = 1'bx; SPEED = 1'bx; DONE = 1'bx; ADDR = 'x; DIN = 'x;
    RST_N = 1'bx;
    #5 RST_N = 1'b0;    // x to 0 is a falling edge
    #5 check("reset, clock unknown");
    // clock edges in reset
    repeat (3) begin
      #3 CLK = 1'b0;
      #3 CLK = 1'b1;
    end
    #1 check("reset, after three clock edges");
    #2 CLK = 1'bx;
    #1 check("reset, clock unknown again");
    for (int i = WIDTH - 1; i >= 0; i--)
      if (unknown[i]) $display("unknown %s", bit_name(i));
    $display("reset_unknowns = %0d", $countones(unknown));
    $display("reset_tb: end");
    $finish;
  end
endmodule
