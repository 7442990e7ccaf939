// ============================================================================
// lock_detect.sv  Lock and loss-of-lock flags from the TDC error
// ============================================================================

module lock_detect (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               enable,
    input  logic signed [10:0] error,
    input  logic               saturated,
    input  logic               monitor_error,
    input  logic               reference_lost,
    input  logic               expired,
    output logic               LOCK,
    output logic               LOL
);

  localparam logic [7:0]         RunToLock  = 8'd128;
  localparam logic signed [15:0] MeanLimit  = 16'sd256;   // one TDC step
  localparam logic [4:0]         LossCount  = 5'd8;

  logic signed [10:0] error_q;
  logic               saturated_q;
  logic [7:0]         run_length;
  logic signed [15:0] mean;
  logic [15:0]        history;
  logic [4:0]         saturations;
  logic               loss;

  // ------------------------------------------------------------------
  // Running mean
  // ------------------------------------------------------------------

  // The code is taken a cycle late, so the filter's path from Q ends here
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      error_q     <= '0;
      saturated_q <= 1'b0;
    end else begin
      error_q     <= error;
      saturated_q <= saturated;
    end
  end

  // Mean of the error with 8 fractional bits of a TDC step, weight 1/16
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      mean <= '0;
    else if (!enable)
      mean <= '0;
    else
      mean <= mean + (($signed({error_q, 4'd0}) - mean) >>> 4);
  end

  // ------------------------------------------------------------------
  // Saturation in 8 of 16 edges
  // ------------------------------------------------------------------

  always_comb begin
    saturations = '0;
    for (int i = 0; i < 16; i++)
      saturations = saturations + {4'd0, history[i]};
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      history <= '0;
    else if (!enable)
      history <= '0;
    else
      history <= {history[14:0], saturated_q};
  end

  assign loss = reference_lost || expired
             || (LOCK && (monitor_error || saturations >= LossCount));

  // ------------------------------------------------------------------
  // Flags
  // ------------------------------------------------------------------

  // LOL rises with a loss and stays until LOCK is won again
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      run_length <= '0;
      LOCK       <= 1'b0;
      LOL        <= 1'b0;
    end else begin
      if (loss)
        LOL <= 1'b1;
      else if (LOCK)
        LOL <= 1'b0;

      if (!enable || loss) begin
        run_length <= '0;
        LOCK       <= 1'b0;
      end else if (saturated_q) begin
        run_length <= '0;
      end else if (run_length != RunToLock) begin
        run_length <= run_length + 8'd1;
      end else if (mean <= MeanLimit && mean >= -MeanLimit) begin
        LOCK <= 1'b1;
      end
    end
  end

endmodule
