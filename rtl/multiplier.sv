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
  logic [15:0]        bits;
  logic signed [34:0] addend;

  assign busy = (bits_left != 5'd0);

  // The bits of scale are taken from the MSB, so the sum doubles
  // before each add
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      bits_left <= '0;
      bits      <= '0;
      addend    <= '0;
      product   <= '0;
    end else if (start) begin
      bits_left <= 5'd16;
      bits      <= scale;
      addend    <= 35'(multiplicand);
      product   <= '0;
    end else if (busy) begin
      bits_left <= bits_left - 5'd1;
      bits      <= {bits[14:0], 1'b0};
      product   <= (product <<< 1) + (bits[15] ? addend : 35'sd0);
    end
  end

endmodule
