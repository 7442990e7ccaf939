// ============================================================================
// residue_split.sv  Phase residue to coarse and fine DTC codes
// ============================================================================

module residue_split (
    input  logic        CKFB,
    input  logic        RESETB,
    input  logic        enable,
    input  logic [15:0] rho,
    input  logic [9:0]  gain,
    input  logic        dither_en,
    input  logic [9:0]  tdc_step,
    input  logic        coarse_en,
    output logic [3:0]  csel,
    output logic [7:0]  fsel,
    output logic [3:0]  dither,
    output logic        coarse_dither,
    output logic [7:0]  residue
);

  localparam logic [15:0] LfsrTaps = 16'hB400;
  localparam logic [15:0] LfsrSeed = 16'hACE1;

  logic [11:0] remainder;
  logic [9:0]  fine_sum;
  logic [15:0] lfsr;
  logic [15:0] lfsr_next;
  logic [15:0] lfsr_stepped;
  logic [3:0]  dither_next;
  logic [7:0]  dither_scaled;
  logic [7:0]  dither_fine;
  logic        coarse_next;

  // ------------------------------------------------------------------
  // Fine code
  // ------------------------------------------------------------------

  // Remainder below one coarse step (T/8), 12 bits, times the gain in
  // FSEL LSB per T/8 with 2 fractional bits, rounded to the nearest LSB,
  // with the fine dither added in the same sum
  assign remainder = rho[11:0];
  assign fine_sum  = 10'(({12'd0, remainder} * {14'd0, gain} + 24'd8192 + {2'd0, dither_fine, 14'd0}) >> 14);

  // ------------------------------------------------------------------
  // Dither
  // ------------------------------------------------------------------

  // The LFSR steps four times an edge, so the four bits of u are fresh at
  // every edge. The fine dither is u/16 of a TDC step, and the TDC step is
  // in FSEL LSB with 2 fractional bits. The filter subtracts u itself.
  always_comb begin
    lfsr_next = lfsr;
    for (int i = 0; i < 4; i++)
      lfsr_next = {1'b0, lfsr_next[15:1]} ^ (lfsr_next[0] ? LfsrTaps : 16'd0);
  end

  // The dither's share of FSEL is scaled an edge ahead from the LFSR's
  // next state, so that the product below meets no second multiply
  assign lfsr_stepped = enable ? lfsr_next : lfsr;
  assign dither_next  = (dither_en && enable) ? lfsr[3:0] : 4'd0;
  assign dither_fine  = (dither_en && enable) ? dither_scaled : 8'd0;

  // The coarse dither is skipped where CSEL would pass 15
  assign coarse_next = coarse_en && enable && lfsr[4] && (rho[15:12] != 4'd15);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      lfsr          <= LfsrSeed;
      dither_scaled <= '0;
    end else begin
      lfsr          <= lfsr_stepped;
      dither_scaled <= 8'((14'(lfsr_stepped[3:0]) * 14'(tdc_step) + 14'd32) >> 6);
    end
  end

  // ------------------------------------------------------------------
  // Output registers
  // ------------------------------------------------------------------

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      csel          <= 4'd8;
      fsel          <= 8'd0;
      dither        <= 4'd0;
      coarse_dither <= 1'b0;
      residue       <= 8'd0;
    end else begin
      csel          <= rho[15:12] + {3'd0, coarse_next};
      fsel          <= (fine_sum > 10'd255) ? 8'd255 : fine_sum[7:0];
      dither        <= dither_next;
      coarse_dither <= coarse_next;
      residue       <= rho[11:4];
    end
  end

endmodule
