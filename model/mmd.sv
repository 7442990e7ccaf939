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
  real release_delay;
  int  remaining;
  int  since_launch;
  bit  armed;
  bit  halted;
  bit  resume;

  initial begin
    clock_to_output = 0.2;
    release_delay   = 0.34;
    void'($value$plusargs("mmd_clock_to_output_ns=%f", clock_to_output));
    void'($value$plusargs("mmd_release_ns=%f", release_delay));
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

  // SYNC arms the one-shot, and the output edge that sees it starts a
  // cycle that halts once DIV has fallen. The first reference edge after
  // that fall releases the divider, which samples the release on the next
  // P0 edge and launches DIV on the one after. The one-shot is clear at
  // power-up, as RESETB leaves it.
  always @(posedge SYNC)
    armed = 1'b1;

  always @(posedge REF)
    if (halted && since_launch >= HighCycles && !DIV)
      resume <= #(release_delay) 1'b1;

  // ------------------------------------------------------------------
  // Count
  // ------------------------------------------------------------------

  // M is latched at the output edge and sets the length of the cycle that
  // the edge starts.
  always @(p0_tick) begin
    since_launch = since_launch + 1;
    if (since_launch == HighCycles)
      DIV <= #(clock_to_output) 1'b0;

    if (halted && resume) begin
      halted    = 1'b0;
      resume    = 1'b0;
      remaining = 2;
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
