// ============================================================================
// tdc.sv  Fifteen-level TDC with thresholds, noise and retiming
// ============================================================================

`timescale 1ns / 1fs

module tdc_model (
    input  logic        FB,
    input  real         ref_last,
    input  real         ref_next,
    input  real         ref_period,
    output logic [13:0] Q,
    output real         skew_ps,
    output real         ref_used
);

  localparam int MaxSamples = 1 << 20;

  string     dir;
  reg [63:0] threshold_ps[0:13];
  int        noise_count;
  reg [63:0] noise_ps[0:MaxSamples-1];
  real       retime;
  int        sample;
  logic [13:0] code;

  initial begin
    noise_count = 0;
    retime      = 2.5;
    void'($value$plusargs("dir=%s", dir));
    void'($value$plusargs("tdc_noise_count=%d", noise_count));
    void'($value$plusargs("tdc_retime_ns=%f", retime));
    if (noise_count > MaxSamples)
      $fatal(1, "tdc: %0d noise samples, at most %0d", noise_count, MaxSamples);
    $readmemh({dir, "/tdc_thresholds.hex"}, threshold_ps);
    if (noise_count > 0)
      $readmemh({dir, "/tdc_noise.hex"}, noise_ps, 0, noise_count - 1);
    Q        = 14'h007f;
    sample   = 0;
    skew_ps  = 0.0;
    ref_used = -1.0e9;
  end

  // ------------------------------------------------------------------
  // Sample
  // ------------------------------------------------------------------

  // Skew is FB less the nearer REF edge, plus the input-referred noise.
  // With no REF edge within half a period the line is idle and reads 0.
  always @(posedge FB) begin
    real early;
    real late;
    early = $realtime - ref_last;
    late  = $realtime - ref_next;
    ref_used = (early <= -late) ? ref_last : ref_next;
    skew_ps  = ($realtime - ref_used) * 1000.0;
    if (sample < noise_count)
      skew_ps += $bitstoreal(noise_ps[sample]);
    sample = sample + 1;

    for (int i = 0; i < 14; i++)
      code[i] = (skew_ps > $bitstoreal(threshold_ps[i]));
    if (early > ref_period / 2.0 && -late > ref_period / 2.0)
      code = '0;
    Q <= #(retime) code;
  end

endmodule
