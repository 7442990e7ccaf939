// ============================================================================
// loop_filter.sv  PI filter with delta-sigma output to FINE
// ============================================================================

module loop_filter (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               enable,
    input  logic               hold,
    input  logic               load,
    input  logic [21:0]        load_value,
    input  logic [3:0]         count,
    input  logic [1:0]         reference_edges,
    input  logic [3:0]         dither,
    input  logic               coarse_on,
    input  logic               coarse_dither,
    input  logic [7:0]         coarse_step,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    output logic signed [10:0] error,
    output logic               saturated,
    output logic               slipped,
    output logic [21:0]        integral,
    output logic [9:0]         fine
);

  // Fixed-point formats (fractional bits)
  //   error         TDC steps   4
  //   dither        TDC steps   4
  //   coarse_step   TDC steps   4
  //   kp            FINE LSB    4
  //   ki            FINE LSB    8
  //   proportional  FINE LSB    8
  //   step          FINE LSB   12
  //   integral      FINE LSB   12
  //   shaped        FINE LSB    6

  localparam logic signed [23:0] IntegralMax = 24'sd4194303;
  localparam logic signed [12:0] FineMax     = 13'sd1023;
  localparam logic signed [10:0] FullScale   = 11'sd112;
  localparam logic signed [3:0]  SlipLimit   = 4'sd3;

  logic signed [10:0] measured;
  logic signed [10:0] coarse;
  logic signed [3:0]  slip;
  logic signed [3:0]  slip_next;
  logic signed [19:0] proportional;
  logic signed [19:0] step;
  logic signed [23:0] integral_sum;
  logic        [21:0] integral_next;
  logic signed [24:0] control;
  logic        [5:0]  residue;
  logic signed [18:0] shaped;
  logic signed [12:0] whole;
  logic        [9:0]  fine_next;

  // ------------------------------------------------------------------
  // Error
  // ------------------------------------------------------------------

  // Count of ones less mid code 7, less the subtractive fine dither, and
  // less half a coarse step either way while the TDC step is measured
  assign coarse    = !coarse_on    ? 11'sd0
                   : coarse_dither ? $signed({3'b000, coarse_step}) >>> 1
                   :                 -($signed({3'b000, coarse_step}) >>> 1);
  assign measured  = $signed({3'b000, count, 4'b0000}) - 11'sd112
                   - $signed({7'd0, dither}) - coarse;
  assign saturated = (count == 4'd0) || (count == 4'd14);

  // ------------------------------------------------------------------
  // Cycle slips
  // ------------------------------------------------------------------

  // The TDC reads skew against the nearer reference edge, so it wraps at
  // half a reference period. CKR's falling edges are counted against
  // CKFB edges, which wraps the count at the same skew, and while a slip
  // is outstanding the error is held at full scale with its sign. A code
  // inside the TDC range clears the count, which mends a miscount.
  assign slip_next = (!saturated)                              ? 4'sd0
                   : (slip + $signed({2'b00, reference_edges}) - 4'sd1 > SlipLimit)  ? SlipLimit
                   : (slip + $signed({2'b00, reference_edges}) - 4'sd1 < -SlipLimit) ? -SlipLimit
                   :  slip + $signed({2'b00, reference_edges}) - 4'sd1;
  assign slipped   = (slip != 4'sd0);
  assign error     = (slip > 4'sd0) ? FullScale
                   : (slip < 4'sd0) ? -FullScale
                   :                  measured;

  // ------------------------------------------------------------------
  // Proportional and integral paths
  // ------------------------------------------------------------------

  // While a slip is outstanding the loop is out of phase lock, and the
  // integral takes four times its step so that pull-in is quick
  assign proportional = saturated ? ($signed({1'b0, kp}) * error) <<< 1
                      :             $signed({1'b0, kp}) * error;
  assign step         = slipped ? ($signed({1'b0, ki}) * error) <<< 1
                      :           $signed({1'b0, ki}) * error;

  assign integral_sum  = $signed({2'b00, integral}) + 24'(step);
  assign integral_next = (integral_sum < 0)           ? 22'd0
                       : (integral_sum > IntegralMax) ? 22'h3FFFFF
                       :                                integral_sum[21:0];

  assign control = $signed({3'b000, integral_next}) + (25'(proportional) <<< 4);

  // ------------------------------------------------------------------
  // Delta-sigma on 6 fractional bits
  // ------------------------------------------------------------------

  assign shaped    = 19'(control >>> 6) + $signed({13'd0, residue});
  assign whole     = shaped[18:6];
  assign fine_next = (whole < 0)       ? 10'd0
                   : (whole > FineMax) ? 10'd1023
                   :                     whole[9:0];

  // ------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      integral <= {10'd512, 12'd0};
      residue  <= '0;
      fine     <= 10'd512;
      slip     <= '0;
    end else if (load) begin
      integral <= load_value;
      residue  <= '0;
      fine     <= load_value[21:12];
      slip     <= '0;
    end else if (!enable) begin
      slip     <= '0;
    end else if (hold) begin
      residue  <= '0;
      fine     <= integral[21:12];
      slip     <= '0;
    end else begin
      integral <= integral_next;
      residue  <= shaped[5:0];
      fine     <= fine_next;
      slip     <= slip_next;
    end
  end

endmodule
