// ============================================================================
// lms.sv  Sign-sign LMS on the fine DTC gain
// ============================================================================

module lms (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               enable,
    input  logic               load,
    input  logic [9:0]         gain_preset,
    input  logic [7:0]         residue,
    input  logic signed [10:0] error,
    output logic [9:0]         gain,
    output logic               failed
);

  // Fixed-point formats (fractional bits)
  //   regressor, phase, control, integral   residue LSB   10
  //   gain_state                            G code         4

  localparam logic signed [23:0] Proportional = 24'sd174;   // 0.17
  localparam logic signed [23:0] Integral     = 24'sd8;     // 0.008
  localparam logic signed [23:0] DeadZone     = 24'sd4096;  // 4 residue LSB
  localparam logic        [13:0] GainMin      = 14'd5120;   // G code 320
  localparam logic        [13:0] GainMax      = 14'd16000;  // G code 1000
  localparam logic        [13:0] Step         = 14'd4;
  localparam logic        [8:0]  WarmUp       = 9'd256;

  logic [7:0]         residue_delayed;
  logic signed [23:0] regressor;
  logic signed [23:0] phase;
  logic signed [23:0] phase_next;
  logic signed [23:0] integral;
  logic signed [23:0] integral_next;
  logic signed [23:0] control;
  logic signed [23:0] control_delayed;
  logic signed [23:0] control_next;
  logic signed [23:0] filtered;
  logic signed [33:0] integral_product;
  logic signed [33:0] proportional_product;
  logic [13:0]        gain_state;
  logic [8:0]         settled;
  logic               agree;
  logic               update;

  // ------------------------------------------------------------------
  // Regressor
  // ------------------------------------------------------------------

  // The residue register is written with FSEL at edge k and the code of
  // the FB edge that it delayed arrives at edge k+2, so one more register
  // pairs them.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      residue_delayed <= '0;
    else
      residue_delayed <= residue;
  end

  // rho - 1/2 through 1/(1 + L) of the normalised loop, with the same z^-2.
  // The shadow loop starts settled on the residue in hand, so a constant
  // residue gives no output at all.
  assign regressor     = $signed({6'd0, residue_delayed, 10'd0}) - 24'sd131072;
  assign phase_next    = phase + control_delayed;
  assign filtered      = regressor - phase_next;
  assign integral_product     = 34'(filtered) * 34'(Integral);
  assign proportional_product = 34'(filtered) * 34'(Proportional);
  assign integral_next        = integral + 24'(integral_product >>> 10);
  assign control_next         = integral_next + 24'(proportional_product >>> 10);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      phase           <= '0;
      integral        <= '0;
      control         <= '0;
      control_delayed <= '0;
    end else if (load || !enable) begin
      phase           <= regressor;
      integral        <= '0;
      control         <= '0;
      control_delayed <= '0;
    end else begin
      phase           <= phase_next;
      integral        <= integral_next;
      control         <= control_next;
      control_delayed <= control;
    end
  end

  // ------------------------------------------------------------------
  // Gain update
  // ------------------------------------------------------------------

  // A short gain makes FB early by a share of the residue, so a negative
  // code goes with a positive regressor and G must rise. Updates wait
  // WarmUp edges after the LMS starts, while the loop settles.
  assign agree  = (error > 0) == (filtered > 0);
  assign update = enable && (settled == WarmUp) && (error != 0)
               && (filtered > DeadZone || filtered < -DeadZone);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      gain_state <= {10'd555, 4'd0};
      settled    <= '0;
      failed     <= 1'b0;
    end else if (load) begin
      gain_state <= {gain_preset, 4'd0};
      settled    <= '0;
      failed     <= 1'b0;
    end else if (!enable) begin
      settled    <= '0;
    end else begin
      if (settled != WarmUp)
        settled <= settled + 9'd1;
      if (update) begin
        if (agree) begin
          if (gain_state <= GainMin + Step) begin
            gain_state <= GainMin;
            failed     <= 1'b1;
          end else
            gain_state <= gain_state - Step;
        end else begin
          if (gain_state >= GainMax - Step) begin
            gain_state <= GainMax;
            failed     <= 1'b1;
          end else
            gain_state <= gain_state + Step;
        end
      end
    end
  end

  assign gain = gain_state[13:4];

endmodule
