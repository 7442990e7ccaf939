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
  logic [21:0] total;
  logic        carry1;
  logic        carry2_next;

  // ------------------------------------------------------------------
  // Next step
  // ------------------------------------------------------------------

  // The second stage adds the first stage's new sum, taken as one sum of
  // three words so that no carry chain follows another. The total's top
  // two bits hold both carries, so the second one is picked by the first.
  assign sum1        = {1'b0, stage1} + {1'b0, alpha};
  assign total       = {2'b00, stage2} + {2'b00, stage1} + {2'b00, alpha};
  assign carry1      = sum1[20];
  assign carry2_next = carry1 ? total[21] : total[20];

  // y = c1 + c2 - c2 of the step before, in -1 .. 2
  assign y = $signed({2'b00, carry1}) + $signed({2'b00, carry2_next})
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
      stage2 <= total[19:0];
      carry2 <= carry2_next;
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
