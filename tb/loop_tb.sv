// ============================================================================
// loop_tb.sv  Behavioural closed loop around the loop logic
// ============================================================================

`timescale 1ns / 1fs

module loop_tb;

  // ------------------------------------------------------------------
  // Loop parameters
  // ------------------------------------------------------------------

  localparam real RefPeriod    = 10.0;     // ns
  localparam real TdcStep      = 0.030;    // ns
  localparam real TdcRetime    = 2.5;      // ns after FB
  localparam real ClockDelay   = 0.2;      // FB to CKFB, ns
  localparam real FineStep     = 0.001;    // ns per FSEL LSB
  localparam real DcoCentre    = 730.0;    // MHz at BAND 8, FINE 512
  localparam real BandStep     = 50.0;     // MHz per BAND LSB
  localparam real DcoGain      = 0.150;    // MHz per FINE LSB
  localparam real StartSkew    = 0.150;    // FB after REF at the first MASH edge, ns
  localparam real PropTarget   = 0.17;
  localparam real IntTarget    = 0.008;
  localparam int  PresetOffset = 10;       // FINE preset above the ideal code
  localparam real HostPeriod   = 5.0;      // ns
  localparam int  Cycles       = 300;
  localparam int  Settled      = 100;
  localparam int  MaxSettled   = 2;

  // ------------------------------------------------------------------
  // Logic under test
  // ------------------------------------------------------------------

  logic        resetb;
  logic        hresetb     = 1'b0;
  logic        hclk        = 1'b0;
  logic        ckr         = 1'b0;
  logic        hwrite      = 1'b0;
  logic [4:0]  haddr       = 5'd0;
  logic [15:0] hwdata      = 16'd0;
  logic [13:0] q           = 14'h007f;
  logic [23:0] fcw         = 24'h700000;
  logic [3:0]  band_preset = 4'd8;
  logic [9:0]  fine_preset = 10'd512;
  logic [9:0]  fine_gain   = 10'd684;
  logic [7:0]  kp          = 8'd0;
  logic [7:0]  ki          = 8'd0;
  logic [3:0]  band;
  logic [9:0]  fine;
  logic [3:0]  modulus;
  logic [3:0]  csel;
  logic [7:0]  fsel;
  logic        sync;
  logic        lock;
  logic        lol;
  logic [15:0] hrdata;
  logic        fb = 1'b0;
  wire         ckfb;

  assign #(ClockDelay) ckfb = fb;

  always #(HostPeriod / 2.0) hclk = ~hclk;

  ustix_logic dut (
      .CKFB    (ckfb),
      .CKR     (ckr),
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
  // Host writes
  // ------------------------------------------------------------------

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge hclk);
    hwrite = 1'b1;
    haddr  = address;
    hwdata = data;
    @(negedge hclk);
    hwrite = 1'b0;
  endtask

  // CTRL takes CLOSE alone, so the loop closes on the presets at release
  task automatic write_presets();
    write_register(5'h00, fcw[15:0]);
    write_register(5'h01, {8'd0, fcw[23:16]});
    write_register(5'h03, {2'd0, fine_preset, band_preset});
    write_register(5'h04, {6'd0, fine_gain});
    write_register(5'h05, {ki, kp});
    write_register(5'h02, 16'h0001);
  endtask

  // ------------------------------------------------------------------
  // DCO
  // ------------------------------------------------------------------

  logic p0 = 1'b0;
  real  period;

  function automatic real dco_mhz(input logic [3:0] band_code, input logic [9:0] fine_code);
    return DcoCentre + BandStep * (real'(band_code) - 8.0)
           + DcoGain * (real'(fine_code) - 512.0);
  endfunction

  initial begin
    forever begin
      period = 1000.0 / dco_mhz(band, fine);
      #(period / 2.0) p0 = 1'b1;
      #(period / 2.0) p0 = 1'b0;
    end
  end

  // ------------------------------------------------------------------
  // Divider and DTC
  // ------------------------------------------------------------------

  // DIV rises on a P0 edge and latches M there. The DTC latches CSEL and
  // FSEL at the same edge and fires FB from phase (4 + CSEL) plus FSEL.
  int  countdown = 10;
  real fb_delay;

  always @(posedge p0) begin
    countdown = countdown - 1;
    if (countdown == 0) begin
      countdown = int'(modulus);
      fb_delay  = (4.0 + real'(csel)) * period / 8.0 + real'(fsel) * FineStep;
      fb <= #(fb_delay) 1'b1;
      fb <= #(fb_delay + 1.5) 1'b0;
    end
  end

  // ------------------------------------------------------------------
  // TDC and reference
  // ------------------------------------------------------------------

  // The reference is rephased once, at the first FB edge of the MASH
  // sequence, which stands in for the SYNC restart on a reference edge.
  real ref_phase = 0.0;
  bit  rephase   = 1'b0;

  // CKR rises on the reference edges, so its falling edges sit half a
  // period from them as in the receiver
  initial begin
    real next;
    forever begin
      next = ref_phase + RefPeriod * $ceil(($realtime - ref_phase) / RefPeriod + 1.0e-6);
      #(next - $realtime) ckr = 1'b1;
      #(RefPeriod / 2.0) ckr = 1'b0;
    end
  end
  bit  recording = 1'b0;
  int  cycle     = 0;
  int  errors[Cycles];
  real skews[Cycles];

  always @(posedge fb) begin
    real skew;
    int  ones;

    if (rephase) begin
      ref_phase = $realtime - StartSkew;
      rephase   = 1'b0;
      recording = 1'b1;
      cycle     = 0;
    end

    skew = $realtime - ref_phase;
    skew = skew - RefPeriod * $floor(skew / RefPeriod + 0.5);
    ones = int'($floor(skew / TdcStep + 7.5));
    if (ones < 0)
      ones = 0;
    if (ones > 14)
      ones = 14;
    q <= #(TdcRetime) 14'((15'd1 << ones) - 15'd1);

    if (recording && cycle < Cycles) begin
      errors[cycle] = ones - 7;
      skews[cycle]  = skew;
      cycle         = cycle + 1;
    end
  end

  // ------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------

  int lock_cycle;
  int lock_drops;
  int range_faults;

  always @(posedge ckfb) begin
    if (recording && cycle < Cycles) begin
      if (lock && lock_cycle < 0)
        lock_cycle = cycle;
      if (!lock && lock_cycle >= 0)
        lock_drops = lock_drops + 1;
    end
  end

  always @(modulus) begin
    if (resetb && (modulus < 4'd5 || modulus > 4'd10))
      range_faults = range_faults + 1;
  end

  // ------------------------------------------------------------------
  // Filter model
  // ------------------------------------------------------------------

  // Integer model of the PI filter and delta-sigma. At CKFB edge k the
  // last recorded code is that of FB k, so the proportional path takes the
  // one before it and the integral the one before that. A filter whose
  // either path runs one edge late or early disagrees with it.
  int model_integral;
  int model_residue;
  int model_fine;
  int model_faults;

  always @(posedge ckfb) begin
    int error;
    int control;
    int shaped;

    if (recording && cycle >= 2 && cycle <= Cycles) begin
      error          = errors[cycle - 2] * 16;
      if (cycle >= 3)
        model_integral = model_integral + int'(ki) * errors[cycle - 3] * 16;
      if (model_integral < 0)
        model_integral = 0;
      if (model_integral > 4194303)
        model_integral = 4194303;
      control        = model_integral + int'(kp) * error * 16;
      shaped         = (control >>> 6) + model_residue;
      model_residue  = shaped & 63;
      model_fine     = shaped >>> 6;
      if (model_fine < 0)
        model_fine = 0;
      if (model_fine > 1023)
        model_fine = 1023;
      #(0.1);
      if (int'(fine) != model_fine)
        model_faults = model_faults + 1;
    end
  end

  // ------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok)
      passed = passed + 1;
    else
      failed = failed + 1;
    $display("  %-34s %s", name, ok ? "pass" : "FAIL");
  endtask

  task automatic run_case(input int integer_part, input int fraction, input int band_code);
    real f_target;
    real t_dco;
    real loop_gain;
    real ideal;
    real mean;
    real rms;
    int  worst;

    f_target = 100.0 * (real'(integer_part) + real'(fraction) / 1048576.0);
    t_dco    = 1.0 / f_target * 1000.0;
    ideal    = 512.0 + (f_target - DcoCentre - BandStep * (real'(band_code) - 8.0)) / DcoGain;

    // Normalised gains, Kp*(T/step)*K*Tr and Ki*(T/step)*K*Tr
    loop_gain = (t_dco / TdcStep) * (DcoGain * 1.0e6) * (RefPeriod * 1.0e-9);

    resetb      = 1'b0;
    fcw         = {4'(integer_part), 20'(fraction)};
    band_preset = 4'(band_code);
    fine_preset = 10'(int'(ideal) + PresetOffset);
    fine_gain   = 10'(int'(t_dco / 8.0 / FineStep * 4.0));
    kp          = 8'(int'(PropTarget / loop_gain * 16.0));
    ki          = 8'(int'(IntTarget / loop_gain * 256.0));

    recording      = 1'b0;
    lock_cycle     = -1;
    lock_drops     = 0;
    range_faults   = 0;
    model_integral = int'(fine_preset) * 4096;
    model_residue  = 0;
    model_faults   = 0;

    #(12.3);
    hresetb = 1'b1;
    write_presets();
    #(13.1);
    check("reset: FINE at preset", fine == fine_preset);
    check("reset: BAND at preset", band == band_preset);
    check("reset: M is 10", modulus == 4'd10);
    check("reset: no unknown output",
          (^{band, fine, modulus, csel, fsel, sync, lock, lol, hrdata}) !== 1'bx);
    resetb = 1'b1;

    @(posedge dut.run);
    @(posedge ckfb);
    rephase = 1'b1;
    wait (recording && cycle == Cycles);

    mean  = 0.0;
    rms   = 0.0;
    worst = 0;
    for (int i = Cycles - Settled; i < Cycles; i++) begin
      mean += skews[i] / Settled;
      rms  += skews[i] * skews[i] / Settled;
      if (errors[i] > worst)
        worst = errors[i];
      if (-errors[i] > worst)
        worst = -errors[i];
    end
    rms = $sqrt(rms);

    $display("FCW %0d + %0d/2^20 (%.3f MHz), BAND %0d, FINE preset %0d, ideal %.1f, KP %0d, KI %0d, G %0d",
             integer_part, fraction, f_target, band_code, fine_preset, ideal, kp, ki, fine_gain);
    $display("  lock at cycle %0d, last %0d cycles: max |e| %0d, skew mean %.1f ps, rms %.1f ps, FINE %0d",
             lock_cycle, Settled, worst, mean * 1000.0, rms * 1000.0, fine);
    check("LOCK rises", lock_cycle >= 0);
    check("LOCK stays", lock_drops == 0);
    check("|e| <= 2 over the settled cycles", worst <= MaxSettled);
    check("skew rms below one TDC step", rms < TdcStep);
    check("M within 5 to 10", range_faults == 0);
    check("FINE from FB k-1 and FB k-2", model_faults == 0);
  endtask

  // ------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------

  initial begin
    run_case(7, 314573, 8);
    run_case(6, 0, 5);
    run_case(8, 0, 9);
    $display("loop_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
