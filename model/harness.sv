// ============================================================================
// harness.sv  Block models around the loop logic
// ============================================================================

`timescale 1ns / 1fs

module ustix_model;

  localparam real CkfbDelay  = 0.2;
  localparam real HclkPeriod = 20.0;
  localparam int  MaxPoints  = 256;

  // ------------------------------------------------------------------
  // Run settings
  // ------------------------------------------------------------------

  string dir;
  real   stop_ns;
  real   reset_ns;
  int    closure;
  int    align_edge;
  real   start_error_ps;
  real   edges_from_ns;
  int    fcw_word;
  int    band_preset;
  int    fine_preset;
  int    gain_preset;
  int    kp_preset;
  int    ki_preset;
  int    tdc_preset;
  int    write_presets;
  int    dither_on;
  int    lms_on;
  real   gain_ideal;
  real   tdc_step_ps;
  int    temp_count;
  int    word_count;
  int    read_count;
  reg [63:0] temp_table[0:2*MaxPoints-1];
  reg [63:0] word_table[0:2*MaxPoints-1];
  reg [63:0] read_table[0:2*MaxPoints-1];

  initial begin
    stop_ns        = 1000.0;
    reset_ns       = 50.0;
    closure        = 1;
    align_edge     = 4;
    start_error_ps = 0.0;
    edges_from_ns  = -1.0;
    write_presets  = 1;
    dither_on      = 0;
    lms_on         = 0;
    gain_ideal     = 0.0;
    tdc_step_ps    = 30.0;
    temp_count     = 0;
    word_count     = 0;
    read_count     = 0;
    void'($value$plusargs("dir=%s", dir));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("reset_ns=%f", reset_ns));
    void'($value$plusargs("closure=%d", closure));
    void'($value$plusargs("align_edge=%d", align_edge));
    void'($value$plusargs("start_error_ps=%f", start_error_ps));
    void'($value$plusargs("edges_from_ns=%f", edges_from_ns));
    void'($value$plusargs("fcw=%d", fcw_word));
    void'($value$plusargs("band=%d", band_preset));
    void'($value$plusargs("fine=%d", fine_preset));
    void'($value$plusargs("gain=%d", gain_preset));
    void'($value$plusargs("kp=%d", kp_preset));
    void'($value$plusargs("ki=%d", ki_preset));
    void'($value$plusargs("tdc=%d", tdc_preset));
    void'($value$plusargs("write_presets=%d", write_presets));
    void'($value$plusargs("dither=%d", dither_on));
    void'($value$plusargs("lms=%d", lms_on));
    void'($value$plusargs("gain_ideal=%f", gain_ideal));
    void'($value$plusargs("tdc_step_ps=%f", tdc_step_ps));
    void'($value$plusargs("temp_count=%d", temp_count));
    void'($value$plusargs("word_count=%d", word_count));
    void'($value$plusargs("read_count=%d", read_count));
    if (temp_count > MaxPoints || word_count > MaxPoints || read_count > MaxPoints)
      $fatal(1, "harness: at most %0d temperature points, word changes and reads", MaxPoints);
    if (temp_count > 0)
      $readmemh({dir, "/temperature.hex"}, temp_table, 0, 2 * temp_count - 1);
    if (word_count > 0)
      $readmemh({dir, "/words.hex"}, word_table, 0, 2 * word_count - 1);
    if (read_count > 0)
      $readmemh({dir, "/reads.hex"}, read_table, 0, 2 * read_count - 1);
  end

  // ------------------------------------------------------------------
  // Blocks
  // ------------------------------------------------------------------

  logic        resetb;
  logic [5:0]  band;
  logic [9:0]  fine;
  logic [3:0]  modulus;
  logic [3:0]  csel;
  logic [7:0]  fsel;
  logic [3:0]  csel_used;
  logic [7:0]  fsel_used;
  logic        sync;
  logic        lock;
  logic        lol;
  logic        hclk;
  logic        hresetb;
  logic        hwrite;
  logic [4:0]  haddr;
  logic [15:0] hwdata;
  logic [15:0] hrdata;
  logic [13:0] q;
  logic        p0_tick;
  logic        div;
  logic        fb;
  logic        ref_clock;
  logic        ref_rephase;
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
      .rephase      (ref_rephase),
      .rephase_time (ref_time),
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
      .CKFB    (ckfb),
      .CKR     (ref_clock),
      .HCLK    (hclk),
      .RESETB  (resetb),
      .HRESETB (hresetb),
      .Q       (q),
      .HWRITE  (hwrite),
      .HADDR   (haddr),
      .HWDATA  (hwdata),
      .BAND    (band),
      .FINE    (fine),
      .M       (modulus),
      .CSEL    (csel),
      .FSEL    (fsel),
      .SYNC    (sync),
      .LOCK    (lock),
      .LOL     (lol),
      .HRDATA  (hrdata)
  );

  // ------------------------------------------------------------------
  // Reset, reference start and word changes
  // ------------------------------------------------------------------

  int fb_count;

  initial begin
    hclk = 1'b0;
    forever #(HclkPeriod / 2.0) hclk = ~hclk;
  end

  task automatic write(input logic [4:0] address, input logic [15:0] data);
    @(negedge hclk);
    hwrite = 1'b1;
    haddr  = address;
    hwdata = data;
    @(negedge hclk);
    hwrite = 1'b0;
  endtask

  task automatic write_word(input logic [23:0] word);
    write(5'h00, word[15:0]);
    write(5'h01, {8'd0, word[23:16]});
  endtask

  // The registers are written while RESETB is low, so they are in force at
  // its release. A cold start writes only the word and the controls.
  initial begin
    resetb    = 1'b0;
    hresetb   = 1'b0;
    hwrite    = 1'b0;
    haddr     = 5'h08;
    hwdata    = '0;
    ref_rephase = 1'b0;
    fb_count    = 0;
    #(HclkPeriod * 1.25);
    hresetb = 1'b1;
    write_word(24'(fcw_word));
    if (write_presets != 0) begin
      write(5'h03, {band_preset[5:4], 10'(fine_preset), band_preset[3:0]});
      write(5'h04, 16'(gain_preset));
      write(5'h05, {8'(ki_preset), 8'(kp_preset)});
      write(5'h06, 16'(tdc_preset));
    end
    write(5'h02, {13'd0, lms_on != 0, dither_on != 0, closure != 0});
    if ($realtime > reset_ns)
      $fatal(1, "harness: register writes end at %.1f ns, after the reset release", $realtime);
    #(reset_ns - $realtime);
    resetb = 1'b1;
  end

  // The reference runs from power-up. At loop closure it is rephased once,
  // one period after FB edge align_edge less the start error, so the first
  // steady FB edge lands about that far from it.
  always @(posedge fb) begin
    if (resetb)
      fb_count = fb_count + 1;
    if (closure != 0 && fb_count == align_edge && !ref_rephase) begin
      ref_time    = $realtime + ref_period - start_error_ps * 1.0e-3;
      ref_rephase = 1'b1;
    end
  end

  initial begin
    #(reset_ns + 1.0);
    for (int i = 0; i < word_count; i++) begin
      #($bitstoreal(word_table[2 * i]) - $realtime);
      write_word(24'(longint'($bitstoreal(word_table[2 * i + 1]))));
    end
  end

  // Reads go through the register port, as firmware reads them, and share
  // the port with the word changes only in time.
  int reads_file;

  initial begin
    logic [4:0] address;
    reads_file = $fopen({dir, "/reads.txt"}, "w");
    #(reset_ns + 1.0);
    for (int i = 0; i < read_count; i++) begin
      #($bitstoreal(read_table[2 * i]) - $realtime);
      address = 5'(longint'($bitstoreal(read_table[2 * i + 1])));
      @(negedge hclk);
      haddr = address;
      @(posedge hclk);
      @(negedge hclk);
      $fwrite(reads_file, "%.3f %0d %0d\n", $realtime, address, hrdata);
      haddr = 5'h08;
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
    $fwrite(cycles_file, "%.7f %.7f %.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.3f %0d\n",
            $realtime - 0.001, ref_used, skew_ps, ones, band, fine, csel_used, fsel_used,
            modulus, lock, lol, dut.gain, dut.loop_config.fcw, temperature, dut.state);
  end

  // Monitor windows, for the true frequency over each
  int windows_file;

  initial
    windows_file = $fopen({dir, "/windows.txt"}, "w");

  always @(dut.window_long)
    if (resetb)
      $fwrite(windows_file, "%.7f\n", $realtime);

  always @(p0_tick)
    if (edges_from_ns >= 0.0 && $realtime >= edges_from_ns)
      $fwrite(edges_file, "%.7f\n", p0_edge);

  // ------------------------------------------------------------------
  // Assertions
  // ------------------------------------------------------------------

  int  failures;
  int  lock_drops;
  int  lol_events;
  int  lock_faults;
  int  lms_faults;
  real lock_time;

  initial begin
    failures    = 0;
    lock_drops  = 0;
    lol_events  = 0;
    lock_faults = 0;
    lms_faults  = 0;
    lock_time   = -1.0;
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

  always @(posedge lol)
    if (lock_time >= 0.0)
      lol_events = lol_events + 1;

  // LOCK must not stand while FB is more than four TDC steps off
  always @(posedge fb) begin
    #0.002;
    if (lock === 1'b1 && (skew_ps > 4.0 * tdc_step_ps || skew_ps < -4.0 * tdc_step_ps))
      lock_faults = lock_faults + 1;
  end

  // Far from its ideal, G must move towards it over every 1,024 cycles
  int  lms_count;
  real lms_start;

  initial
    lms_count = 0;

  always @(posedge ckfb) begin
    real moved;
    real off;
    if (lms_on != 0 && gain_ideal > 0.0 && lock === 1'b1) begin
      if (lms_count == 0)
        lms_start = real'(dut.gain);
      lms_count = lms_count + 1;
      if (lms_count == 1024) begin
        lms_count = 0;
        off   = lms_start - gain_ideal;
        moved = real'(dut.gain) - lms_start;
        if ((off > 0.08 * gain_ideal && moved > 0.02 * gain_ideal)
            || (off < -0.08 * gain_ideal && moved < -0.02 * gain_ideal)) begin
          lms_faults = lms_faults + 1;
          $display("ASSERT %.3f ns: G moved from %.0f to %0d, away from %.1f",
                   $realtime, lms_start, dut.gain, gain_ideal);
        end
      end
    end else begin
      lms_count = 0;
    end
  end

  // ------------------------------------------------------------------
  // End
  // ------------------------------------------------------------------

  initial begin
    int summary;
    #(stop_ns);
    summary = $fopen({dir, "/summary.txt"}, "w");
    $fwrite(summary, "failures %0d\nlock_drops %0d\nlock_ns %.3f\nlol_events %0d\n",
            failures + lms_faults, lock_drops, lock_time, lol_events);
    $fwrite(summary, "lock_faults %0d\nlms_faults %0d\nreset_ns %.3f\nanchor_ns %.3f\nend_ns %.3f\n",
            lock_faults, lms_faults, reset_ns, ref_rephase ? ref_time : -1.0, $realtime);
    $fclose(windows_file);
    $fclose(reads_file);
    $fclose(summary);
    $fclose(cycles_file);
    if (edges_from_ns >= 0.0)
      $fclose(edges_file);
    $finish;
  end

endmodule
