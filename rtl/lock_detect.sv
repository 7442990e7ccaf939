// ============================================================================
// lock_detect.sv  Lock flag from the registered TDC code
// ============================================================================

module lock_detect (
    input  logic       CKFB,
    input  logic       RESETB,
    input  logic       enable,
    input  logic [3:0] code,
    output logic       LOCK
);

  localparam logic [5:0] RunToLock = 6'd32;

  logic       saturated;
  logic       in_window;
  logic [5:0] run_length;

  // |e| <= 2 is a count of 5 to 9 ones
  assign saturated = (code == 4'd0) || (code == 4'd14);
  assign in_window = (code >= 4'd5) && (code <= 4'd9);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      run_length <= '0;
      LOCK       <= 1'b0;
    end else if (!enable || saturated) begin
      run_length <= '0;
      LOCK       <= 1'b0;
    end else if (!in_window) begin
      run_length <= '0;
    end else if (run_length < RunToLock) begin
      run_length <= run_length + 6'd1;
      LOCK       <= (run_length == RunToLock - 6'd1) || LOCK;
    end
  end

endmodule
