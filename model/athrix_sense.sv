`timescale 1ps/1fs

module athrix_sense #(
  parameter real T_SENSE,
  parameter real TAU
) (
  input  logic SAMPLED,
  input  real  SPLIT,
  output logic DECISION,
  output logic DECIDED
);

  // StrongARM regeneration: a smaller split takes TAU longer for every factor of e
  function automatic real decision_time(input real split);
    return T_SENSE - TAU * $ln(split);
  endfunction

  initial begin
    DECISION = 1'b0;
    DECIDED = 1'b0;
  end

  always @(posedge SAMPLED) begin : regenerate
    if (SPLIT == 0.0) begin
      DECISION = 1'bx;
      DECIDED = 1'b1;
    end else begin
      #(decision_time(SPLIT > 0.0 ? SPLIT : -SPLIT) * 1s);
      DECISION = SPLIT > 0.0;
      DECIDED = 1'b1;
    end
  end

  // the latch's outputs return to precharge with SAE
  always @(negedge SAMPLED) begin
    disable regenerate;
    DECIDED = 1'b0;
  end

endmodule
