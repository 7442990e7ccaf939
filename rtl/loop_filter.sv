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
    input  logic signed [9:0]  shift,
    output logic signed [10:0] error,
    output logic               saturated,
    output logic               slipped,
    output logic [21:0]        integral,
    output logic [9:0]         fine
);

  // Fixed-point formats (fractional bits)
  //   error, dither, coarse_step    TDC steps   4
  //   kp                            FINE LSB    4
  //   ki                            FINE LSB    8
  //   kp_dither                     FINE LSB    8
  //   ki_dither, step, integral     FINE LSB   12
  //   shift                         FINE LSB    0
  //   base, proportional, shaped    FINE LSB    6

  localparam logic signed [24:0] IntegralMax = 25'sd4194303;
  localparam logic signed [12:0] FineMax     = 13'sd1023;
  localparam logic signed [10:0] FullScale   = 11'sd112;
  localparam logic signed [3:0]  SlipLimit   = 4'sd3;

  logic signed [9:0]  coarse;
  logic signed [9:0]  offset_next;
  logic signed [10:0] offset;
  logic signed [17:0] kp_dither;
  logic signed [17:0] ki_dither;

  logic [7:0]         kp_gain;
  logic [9:0]         kp_three;
  logic [10:0]        kp_five;
  logic [10:0]        kp_six;
  logic [11:0]        kp_fourteen;
  logic [7:0]         ki_gain;
  logic [9:0]         ki_three;
  logic [10:0]        ki_five;
  logic [10:0]        ki_six;
  logic [10:0]        ki_seven;

  logic               saturated_now;
  logic               negative;
  logic [11:0]        kp_pick;
  logic [10:0]        ki_pick;
  logic signed [3:0]  slip;
  logic signed [3:0]  slip_next;

  logic signed [11:0] step_count;
  logic signed [22:0] step_dither;
  logic signed [23:0] step;
  logic signed [24:0] integral_sum;
  logic        [21:0] integral_next;

  logic        [5:0]  residue;
  logic signed [18:0] base;
  logic signed [15:0] proportional;
  logic signed [18:0] shaped;
  logic signed [12:0] whole;
  logic        [9:0]  fine_next;

  // ------------------------------------------------------------------
  // Dither products
  // ------------------------------------------------------------------

  // The dithers come with FSEL, a cycle ahead of the code that carries
  // them, so their products are registered beside the offset that the
  // error subtracts: the fine dither, and half a coarse step either way
  // while the TDC step is measured.
  assign coarse      = !coarse_on    ? 10'sd0
                     : coarse_dither ? $signed({2'b00, coarse_step}) >>> 1
                     :                 -($signed({2'b00, coarse_step}) >>> 1);
  assign offset_next = $signed({6'd0, dither}) + coarse;

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      offset    <= FullScale;
      kp_dither <= '0;
      ki_dither <= '0;
    end else begin
      offset    <= FullScale + 11'(offset_next);
      kp_dither <= $signed({1'b0, kp}) * offset_next;
      ki_dither <= $signed({1'b0, ki}) * offset_next;
    end
  end

  // ------------------------------------------------------------------
  // Gain tables
  // ------------------------------------------------------------------

  // Multiples of KP and KI by the code's distance from mid code, taken
  // the edge after a gain changes. Multiples by 1, 2 and 4 are shifts of
  // the registered gain. The end rows of KP hold 14 KP, the doubling
  // while the TDC saturates. A table loads only when its gain moves, which
  // leaves it as it was (every entry follows the registered gain, and zero
  // at reset), so its flops can take a gated clock while the gain holds.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      kp_gain     <= '0;
      kp_three    <= '0;
      kp_five     <= '0;
      kp_six      <= '0;
      kp_fourteen <= '0;
      ki_gain     <= '0;
      ki_three    <= '0;
      ki_five     <= '0;
      ki_six      <= '0;
      ki_seven    <= '0;
    end else begin
      if (kp != kp_gain) begin
        kp_gain     <= kp;
        kp_three    <= {2'b00, kp} + {1'b0, kp, 1'b0};
        kp_five     <= {3'b000, kp} + {1'b0, kp, 2'b00};
        kp_six      <= {2'b00, kp, 1'b0} + {1'b0, kp, 2'b00};
        kp_fourteen <= {kp, 4'b0000} - {3'b000, kp, 1'b0};
      end
      if (ki != ki_gain) begin
        ki_gain     <= ki;
        ki_three    <= {2'b00, ki} + {1'b0, ki, 1'b0};
        ki_five     <= {3'b000, ki} + {1'b0, ki, 2'b00};
        ki_six      <= {2'b00, ki, 1'b0} + {1'b0, ki, 2'b00};
        ki_seven    <= {ki, 3'b000} - {3'b000, ki};
      end
    end
  end

  // ------------------------------------------------------------------
  // Code to products
  // ------------------------------------------------------------------

  // The count of ones picks its multiples by distance from mid code 7.
  // While a slip is outstanding the error is full scale with its sign.
  assign saturated_now = (count == 4'd0) || (count == 4'd14);
  assign negative      = (slip != 4'sd0) ? (slip < 4'sd0) : (count < 4'd7);

  always_comb begin
    if (slip != 4'sd0) begin
      kp_pick = kp_fourteen;
      ki_pick = ki_seven;
    end else begin
      case (count)
        4'd0, 4'd14: begin kp_pick = kp_fourteen;               ki_pick = ki_seven;               end
        4'd1, 4'd13: begin kp_pick = {1'b0, kp_six};            ki_pick = ki_six;                 end
        4'd2, 4'd12: begin kp_pick = {1'b0, kp_five};           ki_pick = ki_five;                end
        4'd3, 4'd11: begin kp_pick = {2'b00, kp_gain, 2'b00};   ki_pick = {1'b0, ki_gain, 2'b00}; end
        4'd4, 4'd10: begin kp_pick = {2'b00, kp_three};         ki_pick = {1'b0, ki_three};       end
        4'd5, 4'd9:  begin kp_pick = {3'b000, kp_gain, 1'b0};   ki_pick = {2'b00, ki_gain, 1'b0}; end
        4'd6, 4'd8:  begin kp_pick = {4'b0000, kp_gain};        ki_pick = {3'b000, ki_gain};      end
        default:     begin kp_pick = '0;                        ki_pick = '0;                     end
      endcase
    end
  end

  // ------------------------------------------------------------------
  // Cycle slips
  // ------------------------------------------------------------------

  // The TDC reads skew against the nearer reference edge, so it wraps at
  // half a reference period. CKR's falling edges are counted against
  // CKFB edges, which wraps the count at the same skew, and while a slip
  // is outstanding the error is held at full scale with its sign. A code
  // inside the TDC range clears the count, which mends a miscount.
  assign slip_next = (!saturated_now)                          ? 4'sd0
                   : (slip + $signed({2'b00, reference_edges}) - 4'sd1 > SlipLimit)  ? SlipLimit
                   : (slip + $signed({2'b00, reference_edges}) - 4'sd1 < -SlipLimit) ? -SlipLimit
                   :  slip + $signed({2'b00, reference_edges}) - 4'sd1;

  // ------------------------------------------------------------------
  // Integral, a cycle behind
  // ------------------------------------------------------------------

  // The step of the code before this one, registered, and four times
  // the step while a slip was outstanding so that pull-in is quick. A band
  // step while locked rides in the dither's register, so that the integral
  // and FINE move at the edge where the band moves, and is never doubled.
  assign step          = slipped ? (24'(step_count) <<< 5) - 24'(step_dither)
                       :           (24'(step_count) <<< 4) - 24'(step_dither);
  assign integral_sum  = $signed({3'b000, integral}) + 25'(step);
  assign integral_next = (integral_sum < 0)           ? 22'd0
                       : (integral_sum > IntegralMax) ? 22'h3FFFFF
                       :                                integral_sum[21:0];

  // ------------------------------------------------------------------
  // Proportional path and delta-sigma on 6 fractional bits
  // ------------------------------------------------------------------

  // Everything but the picked product comes from registers, so the code
  // meets only one adder and the clamp on its way to FINE
  assign base         = 19'($signed({2'b00, integral_next}) - (24'(slipped ? 18'sd0 : kp_dither) <<< 4) >>> 6)
                      + $signed({13'd0, residue});
  assign proportional = negative ? -$signed({2'b00, kp_pick, 2'b00}) : $signed({2'b00, kp_pick, 2'b00});
  assign shaped       = base + 19'(proportional);
  assign whole        = shaped[18:6];
  assign fine_next    = (whole < 0)       ? 10'd0
                      : (whole > FineMax) ? 10'd1023
                      :                     whole[9:0];

  // ------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      error     <= '0;
      saturated <= 1'b0;
      slipped   <= 1'b0;
    end else begin
      error     <= (slip > 4'sd0) ? FullScale
                 : (slip < 4'sd0) ? -FullScale
                 :                  $signed({3'b000, count, 4'b0000}) - offset;
      saturated <= saturated_now;
      slipped   <= (slip != 4'sd0);
    end
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      integral    <= {10'd512, 12'd0};
      residue     <= '0;
      fine        <= 10'd512;
      slip        <= '0;
      step_count  <= '0;
      step_dither <= '0;
    end else if (load) begin
      integral    <= load_value;
      residue     <= '0;
      fine        <= load_value[21:12];
      slip        <= '0;
      step_count  <= '0;
      step_dither <= '0;
    end else if (!enable) begin
      slip        <= '0;
      step_count  <= '0;
      step_dither <= '0;
    end else if (hold) begin
      residue     <= '0;
      fine        <= integral[21:12];
      slip        <= '0;
      step_count  <= '0;
      step_dither <= '0;
    end else begin
      integral    <= integral_next;
      residue     <= shaped[5:0];
      fine        <= fine_next;
      slip        <= slip_next;
      step_count  <= negative ? -$signed({1'b0, ki_pick}) : $signed({1'b0, ki_pick});
      step_dither <= ((slip != 4'sd0) ? 23'sd0 : 23'(ki_dither)) - (23'(shift) <<< 12);
    end
  end

endmodule
