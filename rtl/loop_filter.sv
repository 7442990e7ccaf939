// ============================================================================
// loop_filter.sv  PI filter with delta-sigma output to FINE
// ============================================================================

module loop_filter (
    input  logic       CKFB,
    input  logic       RESETB,
    input  logic       enable,
    input  logic [3:0] count,
    input  logic [3:0] dither,
    input  logic [7:0] kp,
    input  logic [7:0] ki,
    input  logic [9:0] fine_preset,
    output logic [9:0] fine
);

  // Fixed-point formats (fractional bits)
  //   error         TDC steps   4
  //   dither        TDC steps   4
  //   kp            FINE LSB    4
  //   ki            FINE LSB    8
  //   proportional  FINE LSB    8
  //   step          FINE LSB   12
  //   integral      FINE LSB   12
  //   shaped        FINE LSB    6

  localparam logic signed [23:0] IntegralMax = 24'sd4194303;
  localparam logic signed [12:0] FineMax     = 13'sd1023;

  logic signed [7:0]  error;
  logic signed [16:0] proportional;
  logic signed [16:0] step;
  logic        [21:0] integral;
  logic signed [23:0] integral_sum;
  logic        [21:0] integral_next;
  logic signed [23:0] control;
  logic        [5:0]  residue;
  logic signed [18:0] shaped;
  logic signed [12:0] whole;
  logic        [9:0]  fine_next;

  // ------------------------------------------------------------------
  // Error
  // ------------------------------------------------------------------

  // Count of ones less mid code 7, less the subtractive dither, in -127 .. 112
  assign error = $signed({count, 4'b0000} - 8'd112 - {4'b0000, dither});

  // ------------------------------------------------------------------
  // Proportional and integral paths
  // ------------------------------------------------------------------

  assign proportional = $signed({1'b0, kp}) * error;
  assign step         = $signed({1'b0, ki}) * error;

  assign integral_sum  = $signed({2'b00, integral}) + 24'(step);
  assign integral_next = (integral_sum < 0)           ? 22'd0
                       : (integral_sum > IntegralMax) ? 22'h3FFFFF
                       :                                integral_sum[21:0];

  assign control = $signed({2'b00, integral_next}) + (24'(proportional) <<< 4);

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

  // While disabled the integral holds the preset, so FINE starts from it
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      integral <= '0;
      residue  <= '0;
      fine     <= '0;
    end else if (!enable) begin
      integral <= {fine_preset, 12'd0};
      residue  <= '0;
      fine     <= fine_preset;
    end else begin
      integral <= integral_next;
      residue  <= shaped[5:0];
      fine     <= fine_next;
    end
  end

endmodule
