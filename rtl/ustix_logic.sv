// ============================================================================
// ustix_logic.sv  Loop logic top on the feedback clock
// ============================================================================

// Pipeline at CKFB edge k. Edge k of DIV, FB and CKFB belongs to divider
// cycle k, and k0 is the first edge at which the MASH steps (n = k - k0).
//
//   Register     Written at edge k from               Used by
//   M            N + y of MASH step n+1               MMD at DIV k+1, cycle DIV k+1 to DIV k+2
//   CSEL, FSEL   rho = 1 - e after MASH step n        DTC at DIV k+1, edge FB k+1
//   FINE         TDC code of FB k-1 (Q at edge k)     DCO from edge k, first seen at FB k+1
//   CODE         TDC code of FB k-1 (Q at edge k)     LOCK at edge k+1
//
// e after step n is the excess of DIV k0+1+n over the ideal edge, so the
// residue starts from zero at DIV k0+1. The filter takes codes from edge
// k0+2 on, the first of them from FB k0+1.

module ustix_logic (
    input  logic        CKFB,
    input  logic        RESETB,
    input  logic [13:0] Q,
    input  logic [23:0] FCW,
    input  logic [3:0]  BAND_PRESET,
    input  logic [9:0]  FINE_PRESET,
    input  logic [9:0]  FINE_GAIN,
    input  logic [7:0]  KP,
    input  logic [7:0]  KI,
    input  logic        DITHER_EN,
    input  logic [5:0]  DITHER_AMP,
    output logic [3:0]  BAND,
    output logic [9:0]  FINE,
    output logic [3:0]  M,
    output logic [3:0]  CSEL,
    output logic [7:0]  FSEL,
    output logic        SYNC,
    output logic        LOCK,
    output logic [3:0]  CODE
);

  localparam logic [3:0] ResetModulus = 4'd10;
  localparam logic [3:0] ResetCoarse  = 4'd8;
  localparam logic [7:0] ResetFine    = 8'd0;
  localparam logic [3:0] MidCode      = 4'd7;

  logic [3:0]        start;
  logic              run;
  logic              track;
  logic signed [2:0] y;
  logic [15:0]       rho;
  logic [3:0]        modulus;
  logic [3:0]        modulus_q;
  logic [3:0]        csel;
  logic [7:0]        fsel;
  logic [3:0]        count;
  logic [9:0]        fine;

  // ------------------------------------------------------------------
  // Reset release
  // ------------------------------------------------------------------

  // RESETB is asynchronous, so its release is synchronised by two flops
  // before the MASH runs, and the filter waits two more edges for the
  // first TDC code of the MASH sequence.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      start <= '0;
    else
      start <= {start[2:0], 1'b1};
  end

  assign run   = start[1];
  assign track = start[3];

  // ------------------------------------------------------------------
  // Modulus
  // ------------------------------------------------------------------

  mash2 u_mash (
      .CKFB   (CKFB),
      .RESETB (RESETB),
      .enable (run),
      .alpha  (FCW[19:0]),
      .y      (y),
      .rho    (rho)
  );

  assign modulus = FCW[23:20] + 4'(y);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      modulus_q <= ResetModulus;
    else if (!run)
      modulus_q <= ResetModulus;
    else
      modulus_q <= modulus;
  end

  // ------------------------------------------------------------------
  // DTC codes
  // ------------------------------------------------------------------

  residue_split u_split (
      .CKFB       (CKFB),
      .RESETB     (RESETB),
      .enable     (run),
      .rho        (rho),
      .gain       (FINE_GAIN),
      .dither_en  (DITHER_EN),
      .dither_amp (DITHER_AMP),
      .csel       (csel),
      .fsel       (fsel)
  );

  // ------------------------------------------------------------------
  // TDC code
  // ------------------------------------------------------------------

  always_comb begin
    count = '0;
    for (int i = 0; i < 14; i++)
      count = count + {3'b000, Q[i]};
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      CODE <= MidCode;
    else
      CODE <= count;
  end

  // ------------------------------------------------------------------
  // Loop filter and lock
  // ------------------------------------------------------------------

  // The dither subtraction needs the TDC step in FSEL LSB, which has no
  // preset yet, so it is tied off while the dither stays disabled.
  loop_filter u_filter (
      .CKFB        (CKFB),
      .RESETB      (RESETB),
      .enable      (track),
      .count       (count),
      .dither      (4'd0),
      .kp          (KP),
      .ki          (KI),
      .fine_preset (FINE_PRESET),
      .fine        (fine)
  );

  lock_detect u_lock (
      .CKFB   (CKFB),
      .RESETB (RESETB),
      .enable (track),
      .code   (CODE),
      .LOCK   (LOCK)
  );

  // ------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------

  // The codes that start the DCO, MMD and DTC are selected by level, so they
  // hold their presets while reset is asserted even before the first CKFB
  // edge, and in two-state simulators that see no edge on RESETB at start.
  assign M    = run ? modulus_q : ResetModulus;
  assign CSEL = run ? csel : ResetCoarse;
  assign FSEL = run ? fsel : ResetFine;
  assign FINE = run ? fine : FINE_PRESET;
  assign BAND = BAND_PRESET;
  assign SYNC = 1'b0;

endmodule
