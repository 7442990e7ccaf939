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
  logic [22:0] product;
  logic [8:0]  fine;
  logic [15:0] lfsr;
  logic [15:0] lfsr_next;
  logic [3:0]  dither_next;
  logic [7:0]  dither_fine;
  logic [9:0]  fine_dithered;
  logic        coarse_next;

  // ------------------------------------------------------------------
  // Fine code
  // ------------------------------------------------------------------

  // Remainder below one coarse step (T/8), 12 bits, times the gain in
  // FSEL LSB per T/8 with 2 fractional bits, rounded to the nearest LSB
  assign remainder = rho[11:0];
  assign product   = remainder * gain;
  assign fine      = 9'((product + 23'd8192) >> 14);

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

  assign dither_next = (dither_en && enable) ? lfsr[3:0] : 4'd0;
  assign dither_fine = 8'((14'(dither_next) * 14'(tdc_step) + 14'd32) >> 6);

  // The coarse dither is skipped where CSEL would pass 15
  assign coarse_next = coarse_en && enable && lfsr[4] && (rho[15:12] != 4'd15);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      lfsr <= LfsrSeed;
    else if (enable)
      lfsr <= lfsr_next;
  end

  // ------------------------------------------------------------------
  // Output registers
  // ------------------------------------------------------------------

  assign fine_dithered = {1'b0, fine} + {2'b0, dither_fine};

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      csel          <= 4'd8;
      fsel          <= 8'd0;
      dither        <= 4'd0;
      coarse_dither <= 1'b0;
      residue       <= 8'd0;
    end else begin
      csel          <= rho[15:12] + {3'd0, coarse_next};
      fsel          <= (fine_dithered > 10'd255) ? 8'd255 : fine_dithered[7:0];
      dither        <= dither_next;
      coarse_dither <= coarse_next;
      residue       <= rho[11:4];
    end
  end

endmodule
