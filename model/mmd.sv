// ============================================================================
// mmd.sv  Multi-modulus divider with clock-to-output delay
// ============================================================================

`timescale 1ns / 1fs

module mmd_model (
    input  logic       p0_tick,
    input  real        p0_edge,
    input  logic [3:0] M,
    input  logic       SYNC,
    input  logic       REF,
    output logic       DIV,
    output real        launch_edge
);

  localparam int ResetModulus = 10;
  localparam int HighCycles   = 3;

  real clock_to_output;
  int  remaining;
  int  since_launch;
  bit  armed;
  bit  halted;
  bit  resume;

  initial begin
    clock_to_output = 0.2;
    void'($value$plusargs("mmd_clock_to_output_ns=%f", clock_to_output));
    DIV          = 1'b0;
    launch_edge  = -1.0e9;
    remaining    = ResetModulus;
    since_launch = HighCycles + 1;
    armed        = 1'b0;
    halted       = 1'b0;
    resume       = 1'b0;
  end

  // ------------------------------------------------------------------
  // One-shot restart
  // ------------------------------------------------------------------

  // SYNC halts the count at the next output edge, and the first P0 edge
  // after a reference edge restarts it as an output edge.
  always @(posedge SYNC)
    armed = 1'b1;

  always @(posedge REF)
    if (halted)
      resume = 1'b1;

  // ------------------------------------------------------------------
  // Count
  // ------------------------------------------------------------------

  // M is latched at the output edge and sets the length of the cycle that
  // the edge starts.
  always @(p0_tick) begin
    since_launch = since_launch + 1;
    if (since_launch == HighCycles)
      DIV <= #(clock_to_output) 1'b0;

    if (halted) begin
      if (resume) begin
        halted    = 1'b0;
        resume    = 1'b0;
        remaining = 1;
      end
    end

    if (!halted) begin
      remaining = remaining - 1;
      if (remaining == 0) begin
        if (armed) begin
          armed  = 1'b0;
          halted = 1'b1;
        end
        remaining    = (M === 4'bx) ? ResetModulus : int'(M);
        launch_edge  = p0_edge;
        since_launch = 0;
        DIV <= #(clock_to_output) 1'b1;
      end
    end
  end

endmodule
