// ============================================================================
// dco.sv  Ring DCO with band tables, temperature and phase noise
// ============================================================================

`timescale 1ns / 1fs

module dco_model (
    input  logic [5:0] BAND,
    input  logic [9:0] FINE,
    input  real        temperature,
    output logic       p0_tick,
    output real        p0_edge,
    output real        period
);

  localparam int  Codes     = 1024;
  localparam int  MaxCycles = 1 << 20;
  localparam real AnchorTau = 20000.0;

  string     dir;
  localparam int  Bands     = 64;
  reg [63:0] band_mhz[0:Bands*Codes-1];
  real       corner_temp;
  real       realised_gain;
  real       next_gain;
  real       ref_period;
  real       temp_points[3];
  real       temp_ratios[3];
  int        noise_count;
  reg [63:0] noise_tie_ps[0:MaxCycles-1];
  real       anchor;
  real       anchor_start;
  int        fine_now;
  int        fine_before;
  real       fine_changed;
  real       frequency;
  real       jitter;
  int        cycle;

  // ------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------

  initial begin
    corner_temp   = 27.0;
    realised_gain = 1.0;
    next_gain     = 0.0;
    ref_period    = 10.0;
    anchor_start  = -1.0;
    noise_count   = 0;
    void'($value$plusargs("dir=%s", dir));
    void'($value$plusargs("corner_temp=%f", corner_temp));
    void'($value$plusargs("dco_realised_gain=%f", realised_gain));
    void'($value$plusargs("dco_next_gain=%f", next_gain));
    void'($value$plusargs("ref_period_ns=%f", ref_period));
    void'($value$plusargs("dco_anchor=%f", anchor_start));
    void'($value$plusargs("dco_noise_count=%d", noise_count));
    for (int i = 0; i < 3; i++) begin
      real value;
      if (!$value$plusargs($sformatf("dco_temp%0d=%%f", i), value))
        $fatal(1, "dco: no temperature point %0d", i);
      temp_points[i] = value;
      if (!$value$plusargs($sformatf("dco_ratio%0d=%%f", i), value))
        $fatal(1, "dco: no temperature ratio %0d", i);
      temp_ratios[i] = value;
    end
    if (noise_count > MaxCycles)
      $fatal(1, "dco: %0d noise samples, at most %0d", noise_count, MaxCycles);
    $readmemh({dir, "/dco_mhz.hex"}, band_mhz);
    if ($isunknown(band_mhz[Bands * Codes - 1]))
      $fatal(1, "dco: dco_mhz.hex holds fewer than %0d bands of %0d codes", Bands, Codes);
    if (noise_count > 0)
      $readmemh({dir, "/dco_noise.hex"}, noise_tie_ps, 0, noise_count - 1);
  end

  // ------------------------------------------------------------------
  // Tuning
  // ------------------------------------------------------------------

  // Static frequency of the band at a real FINE value, linear between codes
  function automatic real static_mhz(input int band, input real fine);
    int  low;
    real part;
    low  = int'($floor(fine));
    if (low < 0)
      low = 0;
    if (low > Codes - 2)
      low = Codes - 2;
    part = fine - low;
    return (1.0 - part) * $bitstoreal(band_mhz[band * Codes + low])
         + part * $bitstoreal(band_mhz[band * Codes + low + 1]);
  endfunction

  function automatic real temperature_ratio(input real celsius);
    int span;
    span = (celsius > temp_points[1]) ? 1 : 0;
    return temp_ratios[span] + (temp_ratios[span + 1] - temp_ratios[span])
           * (celsius - temp_points[span]) / (temp_points[span + 1] - temp_points[span]);
  endfunction

  // A FINE change reaches the frequency in two parts: the realised gain at
  // once and the next-cycle gain one reference period later, as the
  // top-level run measures them. The anchor follows FINE over 20 us, so that
  // a slow drift, the band search and the tables keep the static gain.
  function automatic real tuned_mhz(input int band, input int fine, input int delayed);
    real settled;
    settled = static_mhz(band, anchor);
    return (settled + realised_gain * (static_mhz(band, fine) - settled)
                    + next_gain * (static_mhz(band, delayed) - settled))
           * temperature_ratio(temperature) / temperature_ratio(corner_temp);
  endfunction

  // ------------------------------------------------------------------
  // Cycles
  // ------------------------------------------------------------------

  // One event a cycle, a toggle of p0_tick at each rising edge of P0.
  // The period takes the step of the free-running TIE sequence.
  initial begin
    p0_tick = 1'b0;
    cycle   = 0;
    #0.001;
    anchor       = (anchor_start >= 0.0) ? anchor_start : real'(FINE);
    fine_now     = int'(FINE);
    fine_before  = fine_now;
    fine_changed = $realtime;
    forever begin
      if (int'(FINE) != fine_now) begin
        fine_before  = fine_now;
        fine_now     = int'(FINE);
        fine_changed = $realtime;
      end
      frequency = tuned_mhz(int'(BAND), fine_now,
                            ($realtime - fine_changed < ref_period) ? fine_before : fine_now);
      jitter    = 0.0;
      if (cycle + 1 < noise_count)
        jitter = $bitstoreal(noise_tie_ps[cycle + 1]) - $bitstoreal(noise_tie_ps[cycle]);
      period = 1000.0 / frequency + jitter * 1.0e-3;
      anchor = anchor + (real'(FINE) - anchor) * period / AnchorTau;
      #(period);
      p0_edge = $realtime;
      p0_tick = ~p0_tick;
      cycle   = cycle + 1;
    end
  end

endmodule
