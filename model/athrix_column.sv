`timescale 1ps/1fs

module athrix_column #(
  parameter real VDD,
  parameter real I_CELL,
  parameter real C_BL,
  parameter real T_WL_BL,
  parameter real T_WLQ_FLIP
) (
  input  logic [15:0] WLS,
  input  logic [15:0] WLQ,
  input  logic        PRE_N,
  input  logic        WR,
  input  logic        DIN_Q,
  input  logic        SAE,
  output real         SPLIT,
  output logic        SAMPLED
);

  // one bit of every word, unknown until written
  logic [15:0] bits = 'x;
  logic [15:0] pending = '0;

  // the open wordline's row and the times it rose and fell
  int  row = -1;
  real opened, closed;

  // the precharge restores both bitlines
  always @(negedge PRE_N) row = -1;

  for (genvar r = 0; r < 16; r++) begin : rows
    always @(posedge WLS[r]) begin
      row = r;
      opened = $realtime / 1s;
      closed = -1.0;
    end
    always @(negedge WLS[r]) if (row == r) closed = $realtime / 1s;

    // a write flips the cell once WLQ has been high for T_WLQ_FLIP with the write drivers on,
    // and leaves it unknown if WLQ falls earlier
    always @(posedge WLQ[r]) begin : write
      pending[r] = 1'b1;
      #(T_WLQ_FLIP * 1s);
      pending[r] = 1'b0;
      bits[r] = WR ? DIN_Q : 1'bx;
    end
    always @(negedge WLQ[r]) if (pending[r]) begin
      disable write;
      pending[r] = 1'b0;
      bits[r] = 1'bx;
    end
  end

  // the cell's read current discharges the bitline capacitance while the wordline is open
  function automatic real drop(input real now);
    real stop_time = (closed < 0.0) ? now : ((closed < now) ? closed : now);
    real volts = I_CELL / C_BL * (stop_time - opened - T_WL_BL);
    return (volts < 0.0) ? 0.0 : ((volts > VDD) ? VDD : volts);
  endfunction

  // BL less BLN at the rising edge of SAE, since a stored 0 pulls BL down and a stored 1 BLN
  always @(posedge SAE) begin
    if (row < 0 || bits[row] === 1'bx) SPLIT = 0.0;
    else SPLIT = bits[row] ? drop($realtime / 1s) : -drop($realtime / 1s);
    SAMPLED = 1'b1;
  end
  always @(negedge SAE) SAMPLED = 1'b0;

  initial SAMPLED = 1'b0;

endmodule
