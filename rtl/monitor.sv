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
  logic signed [23:0] mean_state;
  logic [25:0]        square_state;
  logic [16:0]        error_square;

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

  // A count more than expected / 256 off is an error
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      limit_low  <= '0;
      limit_high <= '0;
    end else begin
      limit_low  <= expected - {8'd0, expected[15:8]};
      limit_high <= expected + {8'd0, expected[15:8]};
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

  // Weight 1/256, outputs with 8 fractional bits of a TDC step (squared)
  assign error_square = 17'(error * error);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      mean_state   <= '0;
      square_state <= '0;
    end else if (enable) begin
      mean_state   <= mean_state + 24'($signed({error, 4'd0})) - (mean_state >>> 8);
      square_state <= square_state + {9'd0, error_square} - (square_state >> 8);
    end
  end

  assign mean   = mean_state[23:8];
  assign square = (square_state[25:24] != 2'd0) ? 16'hFFFF : square_state[23:8];

endmodule
