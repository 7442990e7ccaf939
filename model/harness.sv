// ============================================================================
// harness.sv  Block models around the loop logic
// ============================================================================

`timescale 1ns / 1fs

module ustix_model;

  localparam real CkfbDelay = 0.2;
  localparam int  MaxPoints = 256;

  // ------------------------------------------------------------------
  // Run settings
  // ------------------------------------------------------------------

  string dir;
  real   stop_ns;
  real   reset_ns;
  int    closure;
  int    align_edge;
  real   start_error_ps;
  real   ref_start_ns;
  real   edges_from_ns;
  int    fcw_word;
  int    band_preset;
  int    fine_preset;
  int    gain_preset;
  int    kp_preset;
  int    ki_preset;
  int    dither_on;
  int    dither_amp;
  int    temp_count;
  int    word_count;
  reg [63:0] temp_table[0:2*MaxPoints-1];
  reg [63:0] word_table[0:2*MaxPoints-1];

  initial begin
    stop_ns        = 1000.0;
    reset_ns       = 50.0;
    closure        = 1;
    align_edge     = 4;
    start_error_ps = 0.0;
    ref_start_ns   = 5.0;
    edges_from_ns  = -1.0;
    dither_on      = 0;
    dither_amp     = 0;
    temp_count     = 0;
    word_count     = 0;
    void'($value$plusargs("dir=%s", dir));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("reset_ns=%f", reset_ns));
    void'($value$plusargs("closure=%d", closure));
    void'($value$plusargs("align_edge=%d", align_edge));
    void'($value$plusargs("start_error_ps=%f", start_error_ps));
    void'($value$plusargs("ref_start_ns=%f", ref_start_ns));
    void'($value$plusargs("edges_from_ns=%f", edges_from_ns));
    void'($value$plusargs("fcw=%d", fcw_word));
    void'($value$plusargs("band=%d", band_preset));
    void'($value$plusargs("fine=%d", fine_preset));
    void'($value$plusargs("gain=%d", gain_preset));
    void'($value$plusargs("kp=%d", kp_preset));
    void'($value$plusargs("ki=%d", ki_preset));
    void'($value$plusargs("dither=%d", dither_on));
    void'($value$plusargs("dither_amp=%d", dither_amp));
    void'($value$plusargs("temp_count=%d", temp_count));
    void'($value$plusargs("word_count=%d", word_count));
    if (temp_count > MaxPoints || word_count > MaxPoints)
      $fatal(1, "harness: at most %0d temperature points and word changes", MaxPoints);
    if (temp_count > 0)
      $readmemh({dir, "/temperature.hex"}, temp_table, 0, 2 * temp_count - 1);
    if (word_count > 0)
      $readmemh({dir, "/words.hex"}, word_table, 0, 2 * word_count - 1);
  end

  // ------------------------------------------------------------------
  // Blocks
  // ------------------------------------------------------------------

  logic        resetb;
  logic [23:0] fcw;
  logic [3:0]  band;
  logic [9:0]  fine;
  logic [3:0]  modulus;
  logic [3:0]  csel;
  logic [7:0]  fsel;
  logic [3:0]  csel_used;
  logic [7:0]  fsel_used;
  logic        sync;
  logic        lock;
  logic [3:0]  code;
  logic [13:0] q;
  logic        p0_tick;
  logic        div;
  logic        fb;
  logic        ref_clock;
  logic        ref_start;
  wire         ckfb;
  real         temperature;
  real         p0_edge;
  real         period;
  real         launch_edge;
  real         ref_time;
  real         ref_last;
  real         ref_next;
  real         ref_period;
  real         skew_ps;
  real         ref_used;

  assign #(CkfbDelay) ckfb = fb;

  reference_model u_ref (
      .start      (ref_start),
      .start_time (ref_time),
      .REF        (ref_clock),
      .last_edge  (ref_last),
      .next_edge  (ref_next),
      .period     (ref_period)
  );

  dco_model u_dco (
      .BAND        (band),
      .FINE        (fine),
      .temperature (temperature),
      .p0_tick     (p0_tick),
      .p0_edge     (p0_edge),
      .period      (period)
  );

  mmd_model u_mmd (
      .p0_tick     (p0_tick),
      .p0_edge     (p0_edge),
      .M           (modulus),
      .SYNC        (sync),
      .REF         (ref_clock),
      .DIV         (div),
      .launch_edge (launch_edge)
  );

  dtc_model u_dtc (
      .DIV         (div),
      .launch_edge (launch_edge),
      .p0_tick     (p0_tick),
      .p0_edge     (p0_edge),
      .period      (period),
      .CSEL        (csel),
      .FSEL        (fsel),
      .FB          (fb),
      .csel_used   (csel_used),
      .fsel_used   (fsel_used)
  );

  tdc_model u_tdc (
      .FB         (fb),
      .ref_last   (ref_last),
      .ref_next   (ref_next),
      .ref_period (ref_period),
      .Q          (q),
      .skew_ps    (skew_ps),
      .ref_used   (ref_used)
  );

  ustix_logic dut (
      .CKFB        (ckfb),
      .RESETB      (resetb),
      .Q           (q),
      .FCW         (fcw),
      .BAND_PRESET (4'(band_preset)),
      .FINE_PRESET (10'(fine_preset)),
      .FINE_GAIN   (10'(gain_preset)),
      .KP          (8'(kp_preset)),
      .KI          (8'(ki_preset)),
      .DITHER_EN   (dither_on != 0),
      .DITHER_AMP  (6'(dither_amp)),
      .BAND        (band),
      .FINE        (fine),
      .M           (modulus),
      .CSEL        (csel),
      .FSEL        (fsel),
      .SYNC        (sync),
      .LOCK        (lock),
      .CODE        (code)
  );

  // ------------------------------------------------------------------
  // Reset, reference start and word changes
  // ------------------------------------------------------------------

  int fb_count;

  initial begin
    resetb    = 1'b0;
    ref_start = 1'b0;
    fb_count  = 0;
    #0.0001;
    fcw = 24'(fcw_word);
    #(reset_ns);
    resetb = 1'b1;
  end

  // In a cold start the reference runs from power-up. At loop closure it
  // starts one period after FB edge align_edge less the start error,
  // so the first steady FB edge lands about that far from it.
  initial begin
    if (closure == 0) begin
      ref_time  = ref_start_ns;
      ref_start = 1'b1;
    end
  end

  always @(posedge fb) begin
    if (resetb)
      fb_count = fb_count + 1;
    if (closure != 0 && !ref_start && fb_count == align_edge) begin
      ref_time  = $realtime + ref_period - start_error_ps * 1.0e-3;
      ref_start = 1'b1;
    end
  end

  initial begin
    for (int i = 0; i < word_count; i++) begin
      #($bitstoreal(word_table[2 * i]) - $realtime);
      fcw = 24'(longint'($bitstoreal(word_table[2 * i + 1])));
    end
  end

  // ------------------------------------------------------------------
  // Die temperature
  // ------------------------------------------------------------------

  function automatic real ramp(input real time_ns);
    int  i;
    real t0;
    real t1;
    if (temp_count == 0)
      return u_dco.corner_temp;
    if (time_ns <= $bitstoreal(temp_table[0]))
      return $bitstoreal(temp_table[1]);
    for (i = 1; i < temp_count; i++) begin
      t0 = $bitstoreal(temp_table[2 * i - 2]);
      t1 = $bitstoreal(temp_table[2 * i]);
      if (time_ns <= t1)
        return $bitstoreal(temp_table[2 * i - 1])
             + ($bitstoreal(temp_table[2 * i + 1]) - $bitstoreal(temp_table[2 * i - 1]))
             * (time_ns - t0) / (t1 - t0);
    end
    return $bitstoreal(temp_table[2 * temp_count - 1]);
  endfunction

  initial begin
    #0.00001;
    forever begin
      temperature = ramp($realtime);
      #10.0;
    end
  end

  // ------------------------------------------------------------------
  // Records
  // ------------------------------------------------------------------

  int cycles_file;
  int edges_file;
  int ones;

  initial begin
    cycles_file = $fopen({dir, "/cycles.txt"}, "w");
    if (cycles_file == 0)
      $fatal(1, "harness: cannot write %s/cycles.txt", dir);
    if (edges_from_ns >= 0.0) begin
      edges_file = $fopen({dir, "/edges.txt"}, "w");
      if (edges_file == 0)
        $fatal(1, "harness: cannot write %s/edges.txt", dir);
    end
  end

  // One line a FB edge, taken after the TDC has sampled it
  always @(posedge fb) begin
    #0.001;
    ones = $countones(u_tdc.code);
    $fwrite(cycles_file, "%.7f %.7f %.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.3f\n",
            $realtime - 0.001, ref_used, skew_ps, ones, band, fine, csel_used, fsel_used,
            modulus, lock, 0, gain_preset, fcw, temperature);
  end

  always @(p0_tick)
    if (edges_from_ns >= 0.0 && $realtime >= edges_from_ns)
      $fwrite(edges_file, "%.7f\n", p0_edge);

  // ------------------------------------------------------------------
  // Assertions
  // ------------------------------------------------------------------

  int failures;
  int lock_drops;
  real lock_time;

  initial begin
    failures   = 0;
    lock_drops = 0;
    lock_time  = -1.0;
  end

  always @(modulus)
    if (resetb && (modulus === 4'bx || modulus < 4'd5 || modulus > 4'd10)) begin
      failures = failures + 1;
      $display("ASSERT %.3f ns: M = %0d outside 5 to 10", $realtime, modulus);
    end

  always @(csel)
    if (resetb && (^csel === 1'bx)) begin
      failures = failures + 1;
      $display("ASSERT %.3f ns: CSEL unknown", $realtime);
    end

  always @(lock) begin
    if (lock === 1'b1 && lock_time < 0.0)
      lock_time = $realtime;
    if (lock === 1'b0 && lock_time >= 0.0)
      lock_drops = lock_drops + 1;
  end

  // ------------------------------------------------------------------
  // End
  // ------------------------------------------------------------------

  initial begin
    int summary;
    #(stop_ns);
    summary = $fopen({dir, "/summary.txt"}, "w");
    $fwrite(summary, "failures %0d\nlock_drops %0d\nlock_ns %.3f\nlol_events %0d\nend_ns %.3f\n",
            failures, lock_drops, lock_time, 0, $realtime);
    $fclose(summary);
    $fclose(cycles_file);
    if (edges_from_ns >= 0.0)
      $fclose(edges_file);
    $finish;
  end

endmodule
