// ============================================================================
// monitor.sv  DCO cycle count and TDC error statistics
// ============================================================================

module monitor (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               enable,
    input  logic               window,
    input  logic               restart,
    input  logic [3:0]         modulus,
    input  logic [15:0]        expected,
    input  logic signed [10:0] error,
    output logic [15:0]        count,
    output logic [7:0]         windows,
    output logic               count_error,
    output logic               finished,
    output logic signed [15:0] mean,
    output logic [15:0]        square
);

  logic               window_last;
  logic               boundary;
  logic               partial;
  logic [15:0]        sum;
  logic [16:0]        sum_next;
  logic [15:0]        limit_low;
  logic [15:0]        limit_high;
  logic [15:0]        low_next;
  logic [15:0]        high_next;
  logic               decay_step;
  logic signed [19:0] mean_state;
  logic signed [19:0] mean_decay;
  logic [22:0]        square_state;
  logic [22:0]        square_decay;
  logic signed [10:0] magnitude_next;
  logic [7:0]         magnitude;
  logic [15:0]        error_square;

  // ------------------------------------------------------------------
  // Moduli over 4,096 reference cycles
  // ------------------------------------------------------------------

  // The window flag toggles every 4,096 CKR cycles, and expected is FCW
  // times 4,096. A restart throws away the window in progress, so the
  // next count starts at a boundary. The sum saturates rather than wraps.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      window_last <= 1'b0;
    else
      window_last <= window;
  end

  assign boundary  = (window != window_last);
  assign sum_next  = {1'b0, sum} + {13'd0, modulus};

  // A count more than expected / 256 off is an error. Each limit loads
  // only when it moves, so its flops can take a gated clock.
  assign low_next  = expected - {8'd0, expected[15:8]};
  assign high_next = expected + {8'd0, expected[15:8]};

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      limit_low  <= '0;
      limit_high <= '0;
    end else begin
      if (limit_low != low_next)
        limit_low <= low_next;
      if (limit_high != high_next)
        limit_high <= high_next;
    end
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      partial     <= 1'b1;
      sum         <= '0;
      count       <= '0;
      windows     <= '0;
      count_error <= 1'b0;
      finished    <= 1'b0;
    end else begin
      count_error <= 1'b0;
      finished    <= 1'b0;
      if (!enable || restart) begin
        partial <= 1'b1;
        sum     <= '0;
      end else if (boundary) begin
        if (!partial) begin
          count       <= sum;
          windows     <= windows + 8'd1;
          finished    <= 1'b1;
          count_error <= (sum < limit_low) || (sum > limit_high);
        end
        partial <= 1'b0;
        sum     <= {12'd0, modulus};
      end else begin
        sum <= sum_next[16] ? 16'hFFFF : sum_next[15:0];
      end
    end
  end

  // ------------------------------------------------------------------
  // Running mean and mean square
  // ------------------------------------------------------------------

  // Every other error is taken, with weight 1/128, so that the decay and
  // the new sample are summed on alternate edges and no edge carries more
  // than one sum. Outputs have 8 fractional bits of a TDC step (squared).
  // The error stays within 255 sixteenths of a step, which bounds the
  // mean's state within 2^19 and the mean square's below 2^23.
  assign magnitude_next = (error < 0) ? -error : error;

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      magnitude    <= '0;
      error_square <= '0;
    end else begin
      magnitude    <= (magnitude_next > 11'sd255) ? 8'd255 : magnitude_next[7:0];
      error_square <= magnitude * magnitude;
    end
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      decay_step   <= 1'b0;
      mean_state   <= '0;
      mean_decay   <= '0;
      square_state <= '0;
      square_decay <= '0;
    end else if (enable) begin
      decay_step <= !decay_step;
      if (decay_step) begin
        mean_decay   <= mean_state - (mean_state >>> 7);
        square_decay <= square_state - (square_state >> 7);
      end else begin
        mean_state   <= mean_decay + 20'($signed({error, 4'd0}));
        square_state <= square_decay + {7'd0, error_square};
      end
    end
  end

  assign mean   = 16'($signed(mean_state[19:7]));
  assign square = square_state[22:7];

endmodule
