// ============================================================================
// power_bench.sv  Block models around the routed logic for its switching
// ============================================================================

`timescale 1ns / 1fs

module power_bench;

  localparam real CkfbDelay  = 0.2;
  localparam real HclkPeriod = 20.0;

  // ------------------------------------------------------------------
  // Run settings
  // ------------------------------------------------------------------

  string dir;
  string vcd;
  real   stop_ns;
  real   reset_ns;
  real   dump_from_ns;
  int    align_edge;
  int    fcw_word;
  int    band_preset;
  int    fine_preset;
  int    gain_preset;
  int    kp_preset;
  int    ki_preset;
  int    tdc_preset;
  int    dither_on;
  int    lms_on;

  initial begin
    stop_ns      = 8000.0;
    reset_ns     = 400.0;
    dump_from_ns = 3000.0;
    align_edge   = 4;
    dither_on    = 1;
    lms_on       = 1;
    if (!$value$plusargs("dir=%s", dir) || !$value$plusargs("vcd=%s", vcd)
        || !$value$plusargs("fcw=%d", fcw_word))
      $fatal(1, "power_bench: dir, vcd and fcw must be given");
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("reset_ns=%f", reset_ns));
    void'($value$plusargs("dump_from_ns=%f", dump_from_ns));
    void'($value$plusargs("align_edge=%d", align_edge));
    void'($value$plusargs("band=%d", band_preset));
    void'($value$plusargs("fine=%d", fine_preset));
    void'($value$plusargs("gain=%d", gain_preset));
    void'($value$plusargs("kp=%d", kp_preset));
    void'($value$plusargs("ki=%d", ki_preset));
    void'($value$plusargs("tdc=%d", tdc_preset));
    void'($value$plusargs("dither=%d", dither_on));
    void'($value$plusargs("lms=%d", lms_on));
    if (dump_from_ns <= reset_ns || stop_ns <= dump_from_ns)
      $fatal(1, "power_bench: the dump must start after the reset and end after it starts");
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
      .REF          (ref_clock),
      .last_edge    (ref_last),
      .next_edge    (ref_next),
      .period       (ref_period)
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
  // Reset, presets and loop closure
  // ------------------------------------------------------------------

  int fb_count;

  initial begin
    hclk = 1'b0;
    forever #(HclkPeriod / 2.0) hclk = ~hclk;
  end

  initial begin
    #0.00001;
    temperature = u_dco.corner_temp;
  end

  task automatic write(input logic [4:0] address, input logic [15:0] data);
    @(negedge hclk);
    hwrite = 1'b1;
    haddr  = address;
    hwdata = data;
    @(negedge hclk);
    hwrite = 1'b0;
  endtask

  // The presets and CTRL.CLOSE are written while RESETB is low, so the loop
  // closes at once on them at the release
  initial begin
    resetb      = 1'b0;
    hresetb     = 1'b0;
    hwrite      = 1'b0;
    haddr       = 5'h08;
    hwdata      = '0;
    ref_rephase = 1'b0;
    fb_count    = 0;
    #(HclkPeriod * 1.25);
    hresetb = 1'b1;
    write(5'h00, fcw_word[15:0]);
    write(5'h01, {8'd0, fcw_word[23:16]});
    write(5'h03, {band_preset[5:4], 10'(fine_preset), band_preset[3:0]});
    write(5'h04, 16'(gain_preset));
    write(5'h05, {8'(ki_preset), 8'(kp_preset)});
    write(5'h06, 16'(tdc_preset));
    write(5'h02, {13'd0, lms_on != 0, dither_on != 0, 1'b1});
    if ($realtime > reset_ns)
      $fatal(1, "power_bench: register writes end after the reset release");
    #(reset_ns - $realtime);
    resetb = 1'b1;
  end

  // The reference is rephased once, a period after FB edge align_edge, as
  // the model's harness does at loop closure
  always @(posedge fb) begin
    if (resetb)
      fb_count = fb_count + 1;
    if (fb_count == align_edge && !ref_rephase) begin
      ref_time    = $realtime + ref_period;
      ref_rephase = 1'b1;
    end
  end

  // ------------------------------------------------------------------
  // Dump window and its record
  // ------------------------------------------------------------------

  int  ckfb_edges;
  int  lock_drops;
  int  lol_edges;
  int  unknown_codes;
  logic dumping;

  initial begin
    ckfb_edges    = 0;
    lock_drops    = 0;
    lol_edges     = 0;
    unknown_codes = 0;
    dumping       = 1'b0;
  end

  always @(posedge ckfb)
    if (dumping) begin
      ckfb_edges = ckfb_edges + 1;
      if (^{modulus, csel, fsel, fine, band} === 1'bx)
        unknown_codes = unknown_codes + 1;
    end

  always @(negedge lock)
    if (dumping)
      lock_drops = lock_drops + 1;

  always @(posedge lol)
    if (dumping)
      lol_edges = lol_edges + 1;

  initial begin
    int summary;
    #(dump_from_ns);
    summary = $fopen({dir, "/power_summary.txt"}, "w");
    if (summary == 0)
      $fatal(1, "power_bench: cannot write %s/power_summary.txt", dir);
    $fwrite(summary, "lock_at_start %0d\n", lock === 1'b1);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    dumping = 1'b1;
    #(stop_ns - dump_from_ns);
    $fwrite(summary, "lock_at_end %0d\nlock_drops %0d\nlol_edges %0d\n",
            lock === 1'b1, lock_drops, lol_edges);
    $fwrite(summary, "ckfb_edges %0d\nunknown_codes %0d\nwindow_ns %.3f\nend\n",
            ckfb_edges, unknown_codes, stop_ns - dump_from_ns);
    $fclose(summary);
    $finish;
  end

endmodule
