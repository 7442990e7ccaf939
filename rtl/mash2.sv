// ============================================================================
// mash2.sv  MASH 1-1 modulator on the 20-bit fraction
// ============================================================================

module mash2 (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               enable,
    input  logic        [19:0] alpha,
    output logic signed [2:0]  y,
    output logic        [15:0] rho
);

  logic [19:0] stage1;
  logic [19:0] stage2;
  logic        carry2;
  logic [20:0] sum1;
  logic [20:0] sum2;

  // ------------------------------------------------------------------
  // Next step
  // ------------------------------------------------------------------

  assign sum1 = {1'b0, stage1} + {1'b0, alpha};
  assign sum2 = {1'b0, stage2} + {1'b0, sum1[19:0]};

  // y = c1 + c2 - c2 of the step before, in -1 .. 2
  assign y = $signed({2'b00, sum1[20]}) + $signed({2'b00, sum2[20]})
           - $signed({2'b00, carry2});

  // ------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      stage1 <= '0;
      stage2 <= '0;
      carry2 <= 1'b0;
    end else if (!enable) begin
      stage1 <= '0;
      stage2 <= '0;
      carry2 <= 1'b0;
    end else begin
      stage1 <= sum1[19:0];
      stage2 <= sum2[19:0];
      carry2 <= sum2[20];
    end
  end

  // ------------------------------------------------------------------
  // Residue
  // ------------------------------------------------------------------

  // The sum of (y - alpha) over the steps taken telescopes to carry2 - stage1,
  // so the delay left for the DTC, 1 - that sum, is {~carry2, stage1} in DCO
  // periods, in 0 .. 2 and without an accumulator. It leaves with 15
  // fractional bits (0.04 ps at 800 MHz).
  assign rho = {~carry2, stage1[19:5]};

endmodule
