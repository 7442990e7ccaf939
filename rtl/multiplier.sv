// ============================================================================
// multiplier.sv  Sequential signed-by-unsigned multiplier, one bit an edge
// ============================================================================

module multiplier (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               start,
    input  logic signed [18:0] multiplicand,
    input  logic [15:0]        scale,
    output logic               busy,
    output logic signed [34:0] product
);

  logic [4:0]         bits_left;
  logic signed [18:0] addend;
  logic signed [19:0] upper;
  logic [15:0]        lower;
  logic signed [19:0] sum;

  assign busy    = (bits_left != 5'd0);
  assign sum     = upper + (lower[0] ? 20'(addend) : 20'sd0);
  assign product = 35'({upper, lower});

  // The bits of scale are taken from the LSB and leave the lower word as
  // the product's low bits come in, so the adder spans the multiplicand
  // alone. The upper word never exceeds the multiplicand in magnitude.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      bits_left <= '0;
      addend    <= '0;
      upper     <= '0;
      lower     <= '0;
    end else if (start) begin
      bits_left <= 5'd16;
      addend    <= multiplicand;
      upper     <= '0;
      lower     <= scale;
    end else if (busy) begin
      bits_left <= bits_left - 5'd1;
      upper     <= sum >>> 1;
      lower     <= {sum[0], lower[15:1]};
    end
  end

endmodule
