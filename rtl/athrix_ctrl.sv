module athrix_ctrl (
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
  output logic        RD,
  output logic        WE_Q,
  output logic        SPEED_Q,
  output logic [3:0]  ADDR_Q,
  output logic [15:0] DIN_Q
);

  logic act_reset_n;

  // input registers
  // They load on every edge, because an enable from CE would hang 22 multiplexers on the CE pin and
  // slow its edge past the setup time at 0.90 V. With CE low the new values reach no wordline.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      ADDR_Q  <= '0;
      DIN_Q   <= '0;
      WE_Q    <= 1'b0;
      SPEED_Q <= 1'b0;
    end else begin
      ADDR_Q  <= ADDR;
      DIN_Q   <= DIN;
      WE_Q    <= WE;
      SPEED_Q <= SPEED;
    end
  end

  // cycle flag
  // DONE holds ACT in reset while it is high, so it must fall before the
  // next CLK edge or that cycle is lost.
  assign act_reset_n = RST_N & ~DONE;

  always_ff @(posedge CLK or negedge act_reset_n) begin
    if (!act_reset_n)
      ACT <= 1'b0;
    else
      ACT <= CE;
  end

  // qualifiers
  assign WR = ACT & WE_Q;
  assign RD = ACT & ~WE_Q;

endmodule
