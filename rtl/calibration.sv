// ============================================================================
// calibration.sv  Band search, DCO gain, TDC step and gain rescaling
// ============================================================================

module calibration (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               start,
    input  logic               restart,
    input  logic [1:0]         task_code,
    input  logic               window,
    input  logic [23:0]        fcw,
    input  logic [15:0]        integral,
    input  logic               saturated,
    input  logic               slipped,
    input  logic signed [10:0] error,
    input  logic               coarse_dither,
    input  logic [9:0]         gain,
    input  logic [9:0]         tdc_preset,
    output logic               done,
    output logic               failed,
    output logic [5:0]         band_trial,
    output logic [1:0]         offset,
    output logic               coarse_on,
    output logic [7:0]         coarse_step,
    output logic [9:0]         tdc_step,
    output logic [7:0]         kp,
    output logic [7:0]         ki,
    output logic [15:0]        gain_span,
    output logic [21:0]        centre
);

  // Tasks
  localparam logic [1:0] TaskSearch  = 2'd0;
  localparam logic [1:0] TaskGain    = 2'd1;
  localparam logic [1:0] TaskTdc     = 2'd2;
  localparam logic [1:0] TaskRescale = 2'd3;

  // FCW offsets during the gain measurement
  localparam logic [1:0] OffsetNone  = 2'd0;
  localparam logic [1:0] OffsetLow   = 2'd1;
  localparam logic [1:0] OffsetHigh  = 2'd2;

  localparam logic [10:0] SettleRun     = 11'd64;
  localparam logic [10:0] SettleLimit   = 11'd2047;
  localparam logic [7:0]  SumCycles     = 8'd128;
  localparam logic [5:0]  DitherSettle  = 6'd32;
  localparam logic [4:0]  SlipLimit     = 5'd8;
  localparam logic [23:0] SpanMin       = 24'd131072;   // 16 FINE LSB for 2^-3
  localparam logic [7:0]  StepMin       = 8'd32;        // 2 TDC steps a coarse step
  localparam logic [7:0]  StepMax       = 8'd224;       // 14 TDC steps
  localparam logic [12:0] KpScale       = 13'd5571;     // 0.17 * 16 * 16 / 8192 * 2^20
  localparam logic [12:0] KiScale       = 13'd4194;     // 0.008 * 256 * 16 / 8192 * 2^20

  typedef enum logic [4:0] {
    Idle,
    SearchWait,
    SearchCount,
    GainSettle,
    GainSum,
    GainCheck,
    GainSpan,
    TdcStart,
    TdcSettle,
    TdcSum,
    TdcEstimate,
    TdcDivide,
    KpMultiply,
    KpDivide,
    KiMultiply,
    KiDivide,
    Finish
  } step_t;

  step_t              step;
  logic               window_last;
  logic               boundary;
  logic [2:0]         bit_index;
  logic [10:0]        window_count;
  logic               too_fast;
  logic [10:0]        run_length;
  logic [10:0]        wait_length;
  logic [7:0]         cycles;
  logic               upward;
  logic [22:0]        sum_low;
  logic [22:0]        sum_high;
  logic signed [23:0] span;
  logic signed [17:0] correlation;
  logic signed [10:0] signed_error;
  logic signed [9:0]  step_estimate;
  logic [4:0]         slips;
  logic               divide_start;
  logic [31:0]        numerator;
  logic [9:0]         divisor;
  logic               divide_busy;
  logic [31:0]        quotient;
  logic               multiply_start;
  logic [15:0]        scale;
  logic               multiply_busy;
  logic signed [34:0] product;
  logic [7:0]         quotient_rounded;
  logic               quotient_zero;
  logic               quotient_over;

  // ------------------------------------------------------------------
  // Reference windows of 64 cycles
  // ------------------------------------------------------------------

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      window_last   <= 1'b0;
      step_estimate <= '0;
    end else begin
      window_last   <= window;
      step_estimate <= $signed({2'b00, coarse_step}) + 10'(correlation >>> 6);
    end
  end

  assign boundary = (window != window_last);

  // At modulus 10 a 64-cycle window holds 6.4 FCW feedback edges at the
  // target, so 10 times the count is set against 64 FCW. The count steps
  // by 10 to keep the product out of the compare.
  assign too_fast = window_count > {1'b0, fcw[23:14]};

  // ------------------------------------------------------------------
  // Products and divider
  // ------------------------------------------------------------------

  // Quotient with 8 fractional bits, rounded to the nearest integer code
  assign quotient_rounded = quotient[15:8] + {7'd0, quotient[7]};
  assign quotient_zero    = (quotient[31:8] == 24'd0) && !quotient[7];
  assign quotient_over    = (quotient[31:16] != 16'd0) || (quotient[15:7] == 9'h1FF);
  assign signed_error     = coarse_dither ? error : -error;

  // The span loses its 5 lowest bits, 0.004% of a typical span, to fit the
  // multiplier, and the product is then 2^7 below the numerator's scale
  multiplier u_multiplier (
      .CKFB         (CKFB),
      .RESETB       (RESETB),
      .start        (multiply_start),
      .multiplicand (19'(span >>> 5)),
      .scale        (scale),
      .busy         (multiply_busy),
      .product      (product)
  );

  divider u_divider (
      .CKFB      (CKFB),
      .RESETB    (RESETB),
      .start     (divide_start),
      .numerator (numerator),
      .divisor   (divisor),
      .busy      (divide_busy),
      .quotient  (quotient)
  );

  // ------------------------------------------------------------------
  // Steps
  // ------------------------------------------------------------------


  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      step           <= Idle;
      done           <= 1'b0;
      failed         <= 1'b0;
      band_trial     <= 6'd32;
      bit_index      <= 3'd5;
      window_count   <= '0;
      offset         <= OffsetNone;
      coarse_on      <= 1'b0;
      coarse_step    <= 8'd90;
      tdc_step       <= 10'd98;
      kp             <= 8'd52;
      ki             <= 8'd39;
      gain_span      <= 16'd3498;
      centre         <= {10'd512, 12'd0};
      run_length     <= '0;
      wait_length    <= '0;
      cycles         <= '0;
      upward         <= 1'b0;
      sum_low        <= '0;
      sum_high       <= '0;
      span           <= '0;
      correlation    <= '0;
      slips          <= '0;
      divide_start   <= 1'b0;
      numerator      <= '0;
      divisor        <= '0;
      multiply_start <= 1'b0;
      scale          <= '0;
    end else begin
      done           <= 1'b0;
      divide_start   <= 1'b0;
      multiply_start <= 1'b0;
      case (step)

        Idle: if (start) begin
          failed <= 1'b0;
          case (task_code)
            TaskSearch: begin
              band_trial <= 6'd32;
              bit_index  <= 3'd5;
              step       <= SearchWait;
            end
            TaskGain: begin
              upward      <= (fcw < 24'h610000);
              offset      <= OffsetLow;
              run_length  <= '0;
              wait_length <= '0;
              step        <= GainSettle;
            end
            TaskTdc: begin
              numerator    <= {18'd0, gain, 4'd0};
              divisor      <= tdc_preset;
              divide_start <= 1'b1;
              step         <= TdcStart;
            end
            TaskRescale: begin
              scale          <= {3'd0, KpScale};
              multiply_start <= 1'b1;
              step           <= KpMultiply;
            end
            default: ;
          endcase
        end

        // Band search, one band bit a window, from the MSB
        SearchWait: if (boundary) begin
          window_count <= '0;
          step         <= SearchCount;
        end

        SearchCount: if (boundary) begin
          window_count <= '0;
          if (too_fast)
            band_trial[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            step <= Finish;
          end else begin
            band_trial[bit_index - 3'd1] <= 1'b1;
            bit_index                    <= bit_index - 3'd1;
          end
        end else begin
          window_count <= window_count + 11'd10;
        end

        // DCO gain from the integral's mean at two words 2^-3 apart
        GainSettle: begin
          wait_length <= wait_length + 11'd1;
          run_length  <= (saturated || slipped) ? 11'd0 : run_length + 11'd1;
          if (run_length == SettleRun) begin
            cycles <= '0;
            if (offset == OffsetLow)
              sum_low <= '0;
            else
              sum_high <= '0;
            step <= GainSum;
          end else if (wait_length == SettleLimit) begin
            failed <= 1'b1;
            offset <= OffsetNone;
            step   <= Finish;
          end
        end

        GainSum: begin
          cycles <= cycles + 8'd1;
          if (offset == OffsetLow)
            sum_low <= sum_low + {7'd0, integral};
          else
            sum_high <= sum_high + {7'd0, integral};
          if (cycles == SumCycles - 8'd1) begin
            if (offset == OffsetLow) begin
              offset      <= OffsetHigh;
              run_length  <= '0;
              wait_length <= '0;
              step        <= GainSettle;
            end else begin
              offset <= OffsetNone;
              step   <= GainCheck;
            end
          end
        end

        GainCheck: begin
          span <= $signed({1'b0, sum_high}) - $signed({1'b0, sum_low});
          // Integral at the word itself, for the preload on the way back
          centre <= upward ? {sum_low[22:7], 6'd0}
                           : ({7'd0, sum_low[22:8]} + {7'd0, sum_high[22:8]}) << 6;
          step   <= GainSpan;
        end

        GainSpan: begin
          if (span < $signed(SpanMin))
            failed <= 1'b1;
          else
            gain_span <= 16'(span >>> 8);
          step <= Finish;
        end

        // TDC step from a 0/+1 coarse dither, half a step either side of
        // the loop's mean, and the estimate subtracted before the filter
        TdcStart: if (!divide_start && !divide_busy) begin
          if (quotient < {24'd0, StepMin} || quotient > {24'd0, StepMax}) begin
            failed <= 1'b1;
            step   <= Finish;
          end else begin
            coarse_step <= quotient[7:0];
            coarse_on   <= 1'b1;
            cycles      <= '0;
            step        <= TdcSettle;
          end
        end

        TdcSettle: begin
          cycles <= cycles + 8'd1;
          if (cycles == {2'd0, DitherSettle}) begin
            cycles      <= '0;
            correlation <= '0;
            slips       <= '0;
            step        <= TdcSum;
          end
        end

        TdcSum: begin
          cycles      <= cycles + 8'd1;
          correlation <= correlation + 18'(signed_error);
          if (saturated && slips != 5'd31)
            slips <= slips + 5'd1;
          if (cycles == SumCycles - 8'd1)
            step <= TdcEstimate;
        end

        // The estimate is registered from the last sum before it is judged
        TdcEstimate: begin
          coarse_on <= 1'b0;
          step      <= TdcDivide;
        end

        TdcDivide: begin
          if (slips > SlipLimit || step_estimate < $signed({2'b00, StepMin})
              || step_estimate > $signed({2'b00, StepMax})) begin
            failed <= 1'b1;
            step   <= Finish;
          end else begin
            coarse_step  <= step_estimate[7:0];
            numerator    <= {18'd0, gain, 4'd0};
            divisor      <= {2'd0, step_estimate[7:0]};
            divide_start <= 1'b1;
            step         <= Finish;
          end
        end

        // Kp and Ki from the measured span and coarse step
        KpMultiply: if (!multiply_start && !multiply_busy) begin
          numerator    <= 32'(product >>> 7);
          divisor      <= {2'd0, coarse_step};
          divide_start <= 1'b1;
          step         <= KpDivide;
        end

        KpDivide: if (!divide_start && !divide_busy) begin
          if (quotient_zero || quotient_over) begin
            failed <= 1'b1;
            step   <= Finish;
          end else begin
            kp             <= quotient_rounded;
            scale          <= {3'd0, KiScale};
            multiply_start <= 1'b1;
            step           <= KiMultiply;
          end
        end

        KiMultiply: if (!multiply_start && !multiply_busy) begin
          numerator    <= 32'(product >>> 7);
          divide_start <= 1'b1;
          step         <= KiDivide;
        end

        KiDivide: if (!divide_start && !divide_busy) begin
          if (quotient_zero || quotient_over)
            failed <= 1'b1;
          else
            ki <= quotient_rounded;
          step <= Finish;
        end

        default: if (!divide_start && !divide_busy) begin
          if (task_code == TaskTdc && !failed)
            tdc_step <= quotient[9:0];
          done <= 1'b1;
          step <= Idle;
        end

      endcase

      // A restart drops the task in hand and returns to Idle
      if (restart) begin
        step      <= Idle;
        done      <= 1'b0;
        offset    <= OffsetNone;
        coarse_on <= 1'b0;
      end
    end
  end

endmodule
