// ============================================================================
// divider.sv  Sequential unsigned divider, one bit an edge
// ============================================================================

module divider (
    input  logic        CKFB,
    input  logic        RESETB,
    input  logic        start,
    input  logic [31:0] numerator,
    input  logic [9:0]  divisor,
    output logic        busy,
    output logic [31:0] quotient
);

  logic [5:0]  bits_left;
  logic [9:0]  remainder;
  logic [10:0] trial;

  assign trial = {remainder, quotient[31]} - {1'b0, divisor};
  assign busy  = (bits_left != 6'd0);

  // A zero divisor gives all ones
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      bits_left <= '0;
      remainder <= '0;
      quotient  <= '0;
    end else if (start) begin
      bits_left <= 6'd32;
      remainder <= '0;
      quotient  <= numerator;
    end else if (busy) begin
      bits_left <= bits_left - 6'd1;
      if (!trial[10] || divisor == 10'd0) begin
        remainder <= trial[9:0];
        quotient  <= {quotient[30:0], 1'b1};
      end else begin
        remainder <= {remainder[8:0], quotient[31]};
        quotient  <= {quotient[30:0], 1'b0};
      end
    end
  end

endmodule
