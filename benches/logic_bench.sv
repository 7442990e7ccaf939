// ============================================================================
// logic_bench.sv  Self-checking loop logic around the block models
// ============================================================================

`timescale 1ns / 1fs

module logic_bench;

  localparam real CkfbDelay  = 0.2;
  localparam real HostPeriod = 20.0;
  localparam real ResetNs    = 50.0;
  localparam real LockLimit  = 25000.0;   // ns from RESETB's release

  // Register addresses
  localparam logic [4:0] FcwLo      = 5'h00;
  localparam logic [4:0] FcwHi      = 5'h01;
  localparam logic [4:0] Ctrl       = 5'h02;
  localparam logic [4:0] BandFine   = 5'h03;
  localparam logic [4:0] Gain       = 5'h04;
  localparam logic [4:0] KpKi       = 5'h05;
  localparam logic [4:0] Tdc        = 5'h06;
  localparam logic [4:0] Status     = 5'h08;
  localparam logic [4:0] Count      = 5'h09;
  localparam logic [4:0] Windows    = 5'h0A;
  localparam logic [4:0] GainLive   = 5'h0D;
  localparam logic [4:0] Coarse     = 5'h0E;
  localparam logic [4:0] Span       = 5'h10;
  localparam logic [4:0] KpKiLive   = 5'h11;
  localparam logic [4:0] BandLive   = 5'h12;

  localparam logic [15:0] Close     = 16'h0001;
  localparam logic [15:0] DitherOn  = 16'h0002;
  localparam logic [15:0] LmsOn     = 16'h0004;

  // ------------------------------------------------------------------
  // Settings from the runner
  // ------------------------------------------------------------------

  string test_case;
  int    fcw_word;
  int    band_preset;
  int    fine_preset;
  int    gain_preset;
  int    kp_preset;
  int    ki_preset;
  int    tdc_preset;
  int    gain_ideal;
  real   tdc_step_ps;
  real   ref_period;
  int    word_next;
  real   coarse_ideal;
  int    ramp_count;
  real   ramp_at[8];
  real   ramp_celsius[8];

  initial begin
    ref_period = 10.0;
    ramp_count = 0;
    word_next  = 0;
    void'($value$plusargs("case=%s", test_case));
    void'($value$plusargs("fcw=%d", fcw_word));
    void'($value$plusargs("band=%d", band_preset));
    void'($value$plusargs("fine=%d", fine_preset));
    void'($value$plusargs("gain=%d", gain_preset));
    void'($value$plusargs("kp=%d", kp_preset));
    void'($value$plusargs("ki=%d", ki_preset));
    void'($value$plusargs("tdc=%d", tdc_preset));
    void'($value$plusargs("gain_ideal=%d", gain_ideal));
    void'($value$plusargs("tdc_step_ps=%f", tdc_step_ps));
    void'($value$plusargs("ref_period_ns=%f", ref_period));
    void'($value$plusargs("word_next=%d", word_next));
    void'($value$plusargs("coarse_ideal=%f", coarse_ideal));
    void'($value$plusargs("ramp_count=%d", ramp_count));
    for (int i = 0; i < ramp_count && i < 8; i++) begin
      real value;
      void'($value$plusargs($sformatf("ramp_at%0d=%%f", i), value));
      ramp_at[i] = value;
      void'($value$plusargs($sformatf("ramp_c%0d=%%f", i), value));
      ramp_celsius[i] = value;
    end
  end

  // ------------------------------------------------------------------
  // Blocks and logic
  // ------------------------------------------------------------------

  logic        resetb;
  logic        hresetb;
  logic        hclk    = 1'b0;
  logic        hwrite  = 1'b0;
  logic [4:0]  haddr   = '0;
  logic [15:0] hwdata  = '0;
  logic [15:0] hrdata;
  logic [3:0]  band;
  logic [9:0]  fine;
  logic [3:0]  modulus;
  logic [3:0]  csel;
  logic [7:0]  fsel;
  logic [3:0]  csel_used;
  logic [7:0]  fsel_used;
  logic        sync;
  logic        lock;
  logic        lol;
  logic [13:0] q;
  logic        p0_tick;
  logic        div;
  logic        fb;
  logic        ref_clock;
  logic        ref_start = 1'b0;
  wire         ckfb;
  real         temperature;
  real         p0_edge;
  real         period;
  real         launch_edge;
  real         ref_time = 5.0;
  real         ref_last;
  real         ref_next;
  real         ref_period_out;
  real         skew_ps;
  real         ref_used;

  assign #(CkfbDelay) ckfb = fb;

  always #(HostPeriod / 2.0) hclk = ~hclk;

  reference_model u_ref (
      .rephase      (ref_start),
      .rephase_time (ref_time),
      .REF        (ref_clock),
      .last_edge  (ref_last),
      .next_edge  (ref_next),
      .period     (ref_period_out)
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
      .ref_period (ref_period_out),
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

  // Both resets fall at power-up, so the flops see their reset edge
  initial begin
    #0.0001;
    ref_start = 1'b1;
    resetb    = 1'b0;
    hresetb   = 1'b0;
  end

  // ------------------------------------------------------------------
  // Die temperature
  // ------------------------------------------------------------------

  initial begin
    #0.00001;
    forever begin
      temperature = u_dco.corner_temp;
      if (ramp_count > 0) begin
        temperature = ramp_celsius[0];
        for (int i = 1; i < ramp_count; i++)
          if ($realtime >= ramp_at[i - 1])
            temperature = ($realtime >= ramp_at[i]) ? ramp_celsius[i]
                        : ramp_celsius[i - 1] + (ramp_celsius[i] - ramp_celsius[i - 1])
                          * ($realtime - ramp_at[i - 1]) / (ramp_at[i] - ramp_at[i - 1]);
      end
      #50.0;
    end
  end

  // ------------------------------------------------------------------
  // Watches
  // ------------------------------------------------------------------

  int  modulus_faults = 0;
  int  csel_faults    = 0;
  int  lol_rises      = 0;
  int  lock_rises     = 0;
  real lock_time      = -1.0;
  real release_time   = -1.0;

  always @(modulus)
    if (resetb === 1'b1 && (modulus === 4'bx || modulus < 4'd5 || modulus > 4'd10))
      modulus_faults++;

  always @(csel)
    if (resetb === 1'b1 && ^csel === 1'bx)
      csel_faults++;

  always @(posedge lol)
    lol_rises++;

  // FB and CKFB edges are numbered alike, edge k of CKFB following FB k
  localparam int Depth = 4096;

  int fb_index      = 0;
  int ckfb_index    = 0;
  int ones_at[Depth];
  int fine_at[Depth];
  int integral_at[Depth];

  always @(posedge fb) begin
    fb_index++;
    #0.001;
    ones_at[fb_index % Depth] = $countones(u_tdc.code);
  end

  always @(posedge ckfb) begin
    ckfb_index++;
    #0.5;
    fine_at[ckfb_index % Depth] = int'(fine);
    integral_at[ckfb_index % Depth] = int'(dut.integral);
  end

  always @(posedge lock) begin
    lock_rises++;
    if (lock_time < 0.0)
      lock_time = $realtime;
  end

  // ------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    checks++;
    if (!ok)
      failures++;
    $display("CHECK %s %s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // ------------------------------------------------------------------
  // Host port
  // ------------------------------------------------------------------

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge hclk);
    hwrite = 1'b1;
    haddr  = address;
    hwdata = data;
    @(negedge hclk);
    hwrite = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] data);
    @(negedge hclk);
    haddr = address;
    @(negedge hclk);
    data = hrdata;
  endtask

  // A status snapshot takes a few HCLK and CKFB cycles to cross
  task automatic read_settled(input logic [4:0] address, output logic [15:0] data);
    repeat (8) @(negedge hclk);
    read_register(address, data);
  endtask

  task automatic write_word(input int word);
    write_register(FcwLo, 16'(word));
    write_register(FcwHi, 16'(word >> 16));
  endtask

  task automatic write_presets(input logic [15:0] control);
    write_word(fcw_word);
    write_register(BandFine, {2'd0, 10'(fine_preset), 4'(band_preset)});
    write_register(Gain, 16'(gain_preset));
    write_register(KpKi, {8'(ki_preset), 8'(kp_preset)});
    write_register(Tdc, 16'(tdc_preset));
    write_register(Ctrl, control);
  endtask

  // ------------------------------------------------------------------
  // Start and waits
  // ------------------------------------------------------------------

  task automatic start(input logic [15:0] control);
    resetb = 1'b0;
    #(HostPeriod);
    hresetb = 1'b1;
    write_presets(control);
    #(ResetNs);
    resetb       = 1'b1;
    release_time = $realtime;
  endtask

  task automatic wait_lock(input real limit_ns, output bit locked);
    real give_up;
    give_up = $realtime + limit_ns;
    while (lock !== 1'b1 && $realtime < give_up)
      #(ref_period);
    locked = (lock === 1'b1);
  endtask

  task automatic run_for(input real time_ns);
    #(time_ns);
  endtask

  // $realtime raises no event, so a time is waited for by a delay
  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  task automatic wait_unlock(input real limit_ns);
    real give_up;
    give_up = $realtime + limit_ns;
    while (lock === 1'b1 && $realtime < give_up)
      #(ref_period);
  endtask

  task automatic wait_windows(input logic [7:0] target, input real limit_ns);
    real give_up;
    give_up = $realtime + limit_ns;
    while (dut.monitor_windows != target && $realtime < give_up)
      #(100.0 * ref_period);
  endtask

  // ------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------

  task automatic cold_start(input string label);
    bit          locked;
    logic [15:0] status;
    logic [15:0] gains;
    logic [15:0] span;
    logic [15:0] coarse;
    start(DitherOn | LmsOn);
    wait_lock(LockLimit, locked);
    check({label, ": locks within 25 us"}, locked,
          $sformatf("lock %.2f us after release", ($realtime - release_time) * 1.0e-3));
    read_settled(Status, status);
    read_register(KpKiLive, gains);
    read_register(Span, span);
    read_register(Coarse, coarse);
    check({label, ": no calibration failure"}, !status[5],
          $sformatf("STATUS %h, KP %0d, KI %0d, CAL_SPAN %0d, CAL_STEP %0d (presets KP %0d, KI %0d)",
                    status, gains[7:0], gains[15:8], span, coarse, kp_preset, ki_preset));
    run_for(5000.0);
    check({label, ": LOCK holds"}, lock === 1'b1 && lol === 1'b0 && lock_rises == 1);
    check({label, ": M within 5 to 10"}, modulus_faults == 0 && csel_faults == 0);
  endtask


  task automatic close_start(input logic [15:0] control, input string label);
    bit locked;
    start(Close | control);
    wait_lock(10000.0, locked);
    check({label, ": locks from loop closure"}, locked,
          $sformatf("lock %.2f us after release", ($realtime - release_time) * 1.0e-3));
  endtask

  task automatic lms_case(input string label, input real length_ns);
    logic [15:0] value;
    real         ratio;
    close_start(DitherOn | LmsOn, label);
    run_for(length_ns);
    read_settled(GainLive, value);
    ratio = real'(value) / real'(gain_ideal);
    check({label, ": G within 3% of the model's"}, ratio > 0.97 && ratio < 1.03,
          $sformatf("G %0d from %0d, model %0d (%.3f)", value, gain_preset, gain_ideal, ratio));
    read_settled(Status, value);
    check({label, ": no LMS failure, LOCK held"}, !value[3] && lock === 1'b1 && lol_rises == 0,
          $sformatf("STATUS %h", value));
  endtask

  task automatic lms_integer();
    logic [15:0] value;
    close_start(DitherOn | LmsOn, "lms_integer");
    run_for(60000.0);
    read_settled(GainLive, value);
    check("lms_integer: G unchanged near its clamp", value == 16'(gain_preset),
          $sformatf("G %0d from %0d", value, gain_preset));
    read_settled(Status, value);
    check("lms_integer: LMS_FAIL clear", !value[3], $sformatf("STATUS %h", value));
  endtask

  task automatic calibration_fails();
    bit          locked;
    logic [15:0] value;
    start(DitherOn | LmsOn);
    wait_lock(40000.0, locked);
    read_settled(Status, value);
    check("cal_fail: CAL_FAIL set", value[5], $sformatf("STATUS %h", value));
    check("cal_fail: no LOCK", !locked);
  endtask

  task automatic reference_loss();
    bit          locked;
    int          held;
    logic [15:0] value;
    close_start(DitherOn, "ref_loss");
    wait_until(u_ref.stop_from + 200.0);
    held = int'(fine);
    check("ref_loss: LOL and no LOCK", lol === 1'b1 && lock === 1'b0);
    run_for(u_ref.stop_length - 400.0);
    check("ref_loss: FINE held", int'(fine) == held, $sformatf("FINE %0d, held %0d", fine, held));
    wait_until(u_ref.stop_from + u_ref.stop_length);
    wait_lock(10000.0, locked);
    check("ref_loss: relocks on return", locked,
          $sformatf("%.2f us after return", ($realtime - u_ref.stop_from - u_ref.stop_length) * 1.0e-3));
    run_for(500.0);
    check("ref_loss: LOL clears", lol === 1'b0);
    read_settled(Status, value);
    check("ref_loss: REF_LOSS sticky", value[2], $sformatf("STATUS %h", value));
  endtask

  task automatic reference_flag();
    logic [15:0] value;
    close_start(DitherOn, "ref_flag");
    wait_until(u_ref.stop_from + 1000.0);
    read_settled(Status, value);
    check("ref_flag: REF_LOSS and LOL read over HCLK, reference stopped",
          value[2] && value[1] && !value[0], $sformatf("STATUS %h", value));
    write_register(Status, 16'h0004);
    read_settled(Status, value);
    check("ref_flag: REF_LOSS set again while the reference is away", value[2],
          $sformatf("STATUS %h", value));
  endtask

  task automatic word_change(input string label, input real settle_ns);
    bit          locked;
    int          rises;
    real         written;
    logic [15:0] value;
    close_start(DitherOn | LmsOn, label);
    run_for(2000.0);
    rises = lock_rises;
    write_word(word_next);
    written = $realtime;
    wait_unlock(2000.0);
    wait_lock(settle_ns, locked);
    check({label, ": relocks at the new word"}, locked && lock_rises == rises + 1,
          $sformatf("%.2f us after the write", ($realtime - written) * 1.0e-3));
    check({label, ": no LOL"}, lol_rises == 0);
    read_settled(FcwHi, value);
    check({label, ": word taken"}, value == 16'(word_next >> 16), $sformatf("FCW_HI %h", value));
  endtask

  task automatic word_refused();
    logic [15:0] value;
    int          state_before;
    close_start(DitherOn, "word_refused");
    run_for(2000.0);
    write_word(32'h880000);
    read_settled(FcwHi, value);
    check("word_refused: old word kept", value == 16'(fcw_word >> 16), $sformatf("FCW_HI %h", value));
    read_settled(Status, value);
    check("word_refused: FCW_ERROR set, still locked", value[4] && value[0] && value[11:8] == 4'd9,
          $sformatf("STATUS %h", value));
    write_register(Status, 16'h0010);
    read_settled(Status, value);
    check("word_refused: FCW_ERROR cleared by a one", !value[4], $sformatf("STATUS %h", value));
  endtask

  task automatic quiet_windows();
    bit          locked;
    logic [15:0] first;
    logic [15:0] value;
    real         reading;
    close_start(DitherOn | LmsOn, "lol_quiet");
    read_settled(Windows, first);
    wait_windows(8'(first + 2), 130000.0);
    check("lol_quiet: two full windows after LOCK without LOL", lol_rises == 0 && lock === 1'b1);
    read_settled(Count, value);
    reading = real'(value) / 4096.0 * 1000.0 / ref_period;
    check("lol_quiet: monitor reading within 0.1%",
          $abs(reading / (1000.0 / period) - 1.0) < 0.001,
          $sformatf("%.4f MHz against %.4f MHz", reading, 1000.0 / period));
    $display("monitor_error_pct = %.5f", 100.0 * $abs(reading / (1000.0 / period) - 1.0));
    write_word(word_next);
    wait_unlock(2000.0);
    wait_lock(10000.0, locked);
    read_settled(Windows, first);
    wait_windows(8'(first + 2), 130000.0);
    check("lol_quiet: two full windows after a word change without LOL",
          locked && lol_rises == 0 && lock === 1'b1);
  endtask

  task automatic fine_latency();
    int step_edge;
    int move_edge;
    int first;
    close_start(16'h0000, "fine_latency");
    wait_until(ref_time + (u_ref.step_edge - 3) * ref_period);
    first = fb_index;
    #(10.0 * ref_period);
    step_edge = -1;
    move_edge = -1;
    for (int k = first; k < fb_index; k++)
      if (step_edge < 0 && (ones_at[k % Depth] > 9 || ones_at[k % Depth] < 5))
        step_edge = k;
    for (int k = first; k < ckfb_index; k++)
      if (move_edge < 0 && (fine_at[k % Depth] - fine_at[(k - 1) % Depth] > 4
                            || fine_at[(k - 1) % Depth] - fine_at[k % Depth] > 4))
        move_edge = k;
    check("fine_latency: FINE moves at the second CKFB edge after the sample",
          step_edge > 0 && move_edge == step_edge + 1,
          $sformatf("sample at FB %0d, FINE moves at CKFB %0d", step_edge, move_edge));
  endtask

  // The step of a code of three TDC steps or more stands well above the
  // integral's moves at a quiet integer channel without dither
  task automatic integral_latency();
    int step_edge;
    int move_edge;
    int first;
    int least;
    close_start(16'h0000, "integral_latency");
    wait_until(ref_time + (u_ref.step_edge - 3) * ref_period);
    first = fb_index;
    #(10.0 * ref_period);
    least     = ki_preset * 40;
    step_edge = -1;
    move_edge = -1;
    for (int k = first; k < fb_index; k++)
      if (step_edge < 0 && (ones_at[k % Depth] > 9 || ones_at[k % Depth] < 5))
        step_edge = k;
    for (int k = first; k < ckfb_index; k++)
      if (move_edge < 0 && (integral_at[k % Depth] - integral_at[(k - 1) % Depth] > least
                            || integral_at[(k - 1) % Depth] - integral_at[k % Depth] > least))
        move_edge = k;
    check("integral_latency: the integral moves at the third CKFB edge after the sample",
          step_edge > 0 && move_edge == step_edge + 2,
          $sformatf("sample at FB %0d, integral moves at CKFB %0d", step_edge, move_edge));
  endtask

  task automatic close_bit();
    logic [15:0] value;
    int          bands;
    bit          locked;
    start(Close | DitherOn);
    #(20.0 * ref_period);
    read_register(Status, value);
    check("close_bit: no band search", value[11:8] == 4'd8 || value[11:8] == 4'd9,
          $sformatf("STATUS %h", value));
    wait_lock(5000.0, locked);
    check("close_bit: locks within 5 us on the presets", locked && band == 4'(band_preset),
          $sformatf("%.2f us, BAND %0d", ($realtime - release_time) * 1.0e-3, band));
  endtask

  task automatic coarse_step();
    bit          locked;
    logic [15:0] value;
    real         ratio;
    start(DitherOn | LmsOn);
    wait_lock(LockLimit, locked);
    read_settled(Coarse, value);
    ratio = real'(value) / 16.0 / coarse_ideal;
    check("tdc_fast: TDC step within 5% of the model's", ratio > 0.95 && ratio < 1.05,
          $sformatf("%.2f steps a coarse step, model %.2f", real'(value) / 16.0, coarse_ideal));
    check("tdc_fast: locks with no LOL", locked && lol_rises == 0);
  endtask

  task automatic band_target(input string label);
    bit          locked;
    logic [15:0] value;
    start(DitherOn | LmsOn);
    wait_lock(LockLimit, locked);
    check({label, ": locks within 25 us"}, locked);
    read_settled(BandLive, value);
    check({label, ": FINE within 20 to 80%"}, value[13:4] >= 10'd205 && value[13:4] <= 10'd818,
          $sformatf("BAND %0d FINE %0d", value[3:0], value[13:4]));
  endtask

  task automatic word_then_ramp();
    bit  locked;
    int  low;
    int  high;
    close_start(DitherOn | LmsOn, "word_temp");
    write_word(word_next);
    wait_unlock(2000.0);
    wait_lock(10000.0, locked);
    check("word_temp: relocks after the word change", locked);
    low  = 1023;
    high = 0;
    while ($realtime < ramp_at[ramp_count - 1]) begin
      #(ref_period * 10.0);
      if (int'(fine) < low)
        low = int'(fine);
      if (int'(fine) > high)
        high = int'(fine);
    end
    check("word_temp: no LOL through the ramp", lol_rises == 0 && lock === 1'b1,
          $sformatf("FINE %0d to %0d", low, high));
    check("word_temp: FINE off its rails", low > 30 && high < 993);
  endtask

  initial begin
    #1.0;
    if (test_case == "cold_6p0" || test_case == "cold_8p0" || test_case == "cold_6p01")
      cold_start(test_case);
    else if (test_case == "lms_0p3" || test_case == "lms_2m10")
      lms_case(test_case, 60000.0);
    else if (test_case == "lms_integer")
      lms_integer();
    else if (test_case == "cal_fail")
      calibration_fails();
    else if (test_case == "ref_loss")
      reference_loss();
    else if (test_case == "ref_flag")
      reference_flag();
    else if (test_case == "word_change")
      word_change(test_case, 10000.0);
    else if (test_case == "fast_retune")
      word_change(test_case, 10000.0);
    else if (test_case == "word_refused")
      word_refused();
    else if (test_case == "lol_quiet")
      quiet_windows();
    else if (test_case == "fine_latency")
      fine_latency();
    else if (test_case == "integral_latency")
      integral_latency();
    else if (test_case == "close_bit")
      close_bit();
    else if (test_case == "tdc_fast")
      coarse_step();
    else if (test_case.substr(0, 4) == "band_")
      band_target(test_case);
    else if (test_case == "word_temp")
      word_then_ramp();
    else
      $fatal(1, "logic_bench: unknown case %s", test_case);

    $display("case %s: %0d checks, %0d failed", test_case, checks, failures);
    $finish;
  end

endmodule
