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

  localparam logic signed [20:0] DeadZone     = 21'sd4096;  // 4 residue LSB
  localparam logic        [13:0] GainMin      = 14'd5120;   // G code 320
  localparam logic        [13:0] GainMax      = 14'd16000;  // G code 1000
  localparam logic        [13:0] Step         = 14'd4;
  localparam logic        [8:0]  WarmUp       = 9'd256;

  logic [7:0]         residue_delayed;
  logic signed [20:0] regressor;
  logic signed [20:0] phase;
  logic signed [20:0] integral;
  logic signed [20:0] control;
  logic signed [20:0] filtered;
  logic [13:0]        gain_state;
  logic [8:0]         settled;
  logic               agree;
  logic               update;

  // ------------------------------------------------------------------
  // Regressor
  // ------------------------------------------------------------------

  // The residue register is written with FSEL at edge k and the code of
  // the FB edge that it delayed is registered as an error at edge k+2,
  // the same edge that registers the filtered residue below
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      residue_delayed <= '0;
    else
      residue_delayed <= residue;
  end

  // rho - 1/2 through 1/(1 + L) of the normalised loop, with the
  // proportional path at z^-2 and the integral a cycle later. Each
  // register holds one term of the loop: control is Kp f + J of the edge
  // before and reaches the phase an edge later, and the integral J takes
  // f an edge late. Kp is taken as 11/64 (0.172) and Ki as 1/128, both
  // by shifts. The residue spans 2^17 either side of zero, and 21 bits
  // hold eight times that for the loop's overshoot. The shadow loop
  // starts settled on the residue in hand, so a constant residue gives
  // no output at all.
  assign regressor = $signed({3'd0, residue_delayed, 10'd0}) - 21'sd131072;

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      phase    <= '0;
      filtered <= '0;
      integral <= '0;
      control  <= '0;
    end else if (load || !enable) begin
      phase    <= regressor;
      filtered <= '0;
      integral <= '0;
      control  <= '0;
    end else begin
      phase    <= phase + control;
      filtered <= regressor - phase - control;
      integral <= integral + (filtered >>> 7);
      control  <= integral + (filtered >>> 3) + (filtered >>> 5) + (filtered >>> 6);
    end
  end

  // ------------------------------------------------------------------
  // Gain update
  // ------------------------------------------------------------------

  // A short gain makes FB early by a share of the residue, so a negative
  // code goes with a positive regressor and G must rise. Updates wait
  // WarmUp edges after the LMS starts, while the loop settles. The error
  // and the filtered residue are both registered at the same edge.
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
