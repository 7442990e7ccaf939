// ============================================================================
// logic_bench.sv  Self-checking loop logic around the block models
// ============================================================================

`timescale 1ns / 1fs

module logic_bench;

  localparam real CkfbDelay  = 0.2;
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
  localparam logic [4:0] TdcLive    = 5'h0F;
  localparam logic [4:0] Span       = 5'h10;
  localparam logic [4:0] KpKiLive   = 5'h11;
  localparam logic [4:0] BandLive   = 5'h12;
  localparam logic [4:0] StepUp     = 5'h13;
  localparam logic [4:0] StepDown   = 5'h14;

  localparam logic [15:0] Close     = 16'h0001;
  localparam logic [15:0] DitherOn  = 16'h0002;
  localparam logic [15:0] LmsOn     = 16'h0004;

  // Sequencer states
  localparam logic [3:0] Search     = 4'd2;
  localparam logic [3:0] PullIn     = 4'd3;
  localparam logic [3:0] BandCheck  = 4'd4;
  localparam logic [3:0] GainState  = 4'd5;
  localparam logic [3:0] Locked     = 4'd9;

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
  real   host_period;
  int    parity;
  int    write_state;
  int    kp_cold;
  int    ki_cold;
  int    span_cold;
  int    step_cold;
  int    band_cold;
  int    fine_cold;
  real   window_lead;
  real   window_stop;

  initial begin
    ref_period  = 10.0;
    host_period = 20.0;
    ramp_count  = 0;
    word_next   = 0;
    parity      = 0;
    write_state = -1;
    window_lead = 0.0;
    window_stop = 0.0;
    void'($value$plusargs("host_period_ns=%f", host_period));
    void'($value$plusargs("parity=%d", parity));
    void'($value$plusargs("write_state=%d", write_state));
    void'($value$plusargs("kp_cold=%d", kp_cold));
    void'($value$plusargs("ki_cold=%d", ki_cold));
    void'($value$plusargs("span_cold=%d", span_cold));
    void'($value$plusargs("step_cold=%d", step_cold));
    void'($value$plusargs("band_cold=%d", band_cold));
    void'($value$plusargs("fine_cold=%d", fine_cold));
    void'($value$plusargs("window_lead_ns=%f", window_lead));
    void'($value$plusargs("window_stop_ns=%f", window_stop));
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

  // The host clock can be held low once for a given time, which moves
  // its phase against CKFB
  real hclk_pause = 0.0;

  initial begin
    #0.00002;
    forever begin
      #(host_period / 2.0) hclk = 1'b1;
      #(host_period / 2.0) hclk = 1'b0;
      if (hclk_pause > 0.0) begin
        #(hclk_pause);
        hclk_pause = 0.0;
      end
    end
  end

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

  // Sequencer entries to the band search, calibration failures, and the
  // state that each host word meets
  int searches      = 0;
  int cal_failures  = 0;
  int written_state = -1;
  int written_index = -1;

  always @(dut.state)
    if (dut.state == Search)
      searches++;

  always @(posedge dut.sequence_failed)
    cal_failures++;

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

  always @(posedge ckfb)
    if (dut.word_written === 1'b1) begin
      written_state = int'(dut.state);
      written_index = ckfb_index;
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

  // BAND[5:4] sit above FINE in the band and FINE registers
  function automatic int band_of(input logic [15:0] value);
    return int'({value[15:14], value[3:0]});
  endfunction

  task automatic write_word(input int word);
    write_register(FcwLo, 16'(word));
    write_register(FcwHi, 16'(word >> 16));
  endtask

  task automatic write_presets(input logic [15:0] control);
    write_word(fcw_word);
    write_register(BandFine, {2'(band_preset >> 4), 10'(fine_preset), 4'(band_preset)});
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
    #(host_period);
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
    read_register(BandLive, status);
    $display("calibrated kp=%0d ki=%0d span=%0d step=%0d band=%0d fine=%0d", gains[7:0], gains[15:8],
             span, coarse, band_of(status), status[13:4]);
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
    run_for(3000.0);
    read_settled(Status, value);
    check("ref_loss: one relock, no band search, still locked",
          lock === 1'b1 && lock_rises == 2 && searches == 0 && value[11:8] == Locked,
          $sformatf("LOCK rises %0d, searches %0d, STATUS %h", lock_rises, searches, value));
    read_register(KpKiLive, value);
    check("ref_loss: closure presets kept", value == {8'(ki_preset), 8'(kp_preset)},
          $sformatf("KP %0d KI %0d, presets %0d and %0d", value[7:0], value[15:8], kp_preset,
                    ki_preset));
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
    check("close_bit: locks within 5 us on the presets", locked && band == 6'(band_preset),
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

  // The band check leaves FINE within 30 to 70% of its range at lock
  task automatic band_target(input string label);
    bit          locked;
    logic [15:0] value;
    start(DitherOn | LmsOn);
    wait_lock(LockLimit, locked);
    check({label, ": locks within 25 us"}, locked,
          $sformatf("lock %.2f us after release", ($realtime - release_time) * 1.0e-3));
    read_settled(BandLive, value);
    check({label, ": FINE within 30 to 70%"}, value[13:4] >= 10'd307 && value[13:4] <= 10'd716,
          $sformatf("BAND %0d FINE %0d, integral %0d", band_of(value), value[13:4],
                    dut.integral[21:12]));
    run_for(3000.0);
    check({label, ": LOCK holds"}, lock === 1'b1 && lol_rises == 0);
  endtask

  // The die heats or cools through several band steps after a cold start,
  // and the band steps while locked keep LOCK with FINE inside 15 to 85%
  task automatic temperature_bands(input string label);
    bit          locked;
    int          low;
    int          high;
    int          first_band;
    int          moves;
    int          last_band;
    logic [15:0] up;
    logic [15:0] down;
    start(DitherOn | LmsOn);
    wait_lock(LockLimit, locked);
    check({label, ": locks within 25 us"}, locked,
          $sformatf("lock %.2f us after release", ($realtime - release_time) * 1.0e-3));
    read_register(StepUp, up);
    read_register(StepDown, down);
    check({label, ": both band steps measured"}, up != 16'd0 && down != 16'd0,
          $sformatf("up %0d down %0d FINE codes", up, down));
    first_band = int'(band);
    last_band  = first_band;
    moves      = 0;
    low        = 1023;
    high       = 0;
    while ($realtime < ramp_at[ramp_count - 1] + 2000.0) begin
      #(ref_period);
      if (int'(band) != last_band) begin
        moves++;
        last_band = int'(band);
      end
      if ($realtime > ramp_at[ramp_count - 2]) begin
        if (int'(dut.integral[21:12]) < low)
          low = int'(dut.integral[21:12]);
        if (int'(dut.integral[21:12]) > high)
          high = int'(dut.integral[21:12]);
      end
    end
    check({label, ": at least two band steps"}, moves >= 2,
          $sformatf("BAND %0d to %0d in %0d steps", first_band, last_band, moves));
    check({label, ": no LOL, LOCK held"}, lol_rises == 0 && lock === 1'b1 && lock_rises == 1,
          $sformatf("LOL rises %0d, LOCK rises %0d", lol_rises, lock_rises));
    check({label, ": integral's FINE within 14 to 86% through the ramp"}, low >= 143 && high <= 880,
          $sformatf("FINE %0d to %0d", low, high));
  endtask

  // A word change over several bands after a cold start, whose preload
  // steps the band by the measured steps
  task automatic word_bands();
    bit          locked;
    int          band_before;
    logic [15:0] value;
    start(DitherOn | LmsOn);
    wait_lock(LockLimit, locked);
    check("word_bands: locks within 25 us", locked);
    run_for(2000.0);
    band_before = int'(band);
    relock_at("word_bands: 6.2 to 7.8", word_next, 20000.0);
    read_settled(BandLive, value);
    check("word_bands: three bands or more without a band search, FINE within 30 to 70%",
          band_of(value) - band_before >= 3 && searches == 1
          && value[13:4] >= 10'd307 && value[13:4] <= 10'd716,
          $sformatf("BAND %0d to %0d, FINE %0d, searches %0d", band_before, band_of(value), value[13:4],
                    searches));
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

  task automatic relock_at(input string label, input int word, input real limit_ns);
    bit          locked;
    real         written;
    logic [15:0] value;
    write_word(word);
    written = $realtime;
    wait_unlock(2000.0);
    wait_lock(limit_ns, locked);
    read_settled(BandLive, value);
    check({label, ": relocks, FINE within 20 to 80%"},
          locked && value[13:4] >= 10'd205 && value[13:4] <= 10'd818,
          $sformatf("%.2f us after the write, BAND %0d FINE %0d",
                    ($realtime - written) * 1.0e-3, band_of(value), value[13:4]));
    check({label, ": no LOL"}, lol_rises == 0 && lol === 1'b0);
  endtask

  task automatic word_span();
    close_start(DitherOn | LmsOn, "word_span");
    run_for(2000.0);
    relock_at("word_span: 6.0 to 8.0", word_next, 20000.0);
    run_for(2000.0);
    relock_at("word_span: 8.0 to 6.0", fcw_word, 20000.0);
  endtask

  // A second word during the first one's pull-in, whose preload no longer
  // holds, is found by a band search that keeps the gains
  task automatic word_retune();
    bit          locked;
    int          second;
    real         give_up;
    logic [15:0] value;
    close_start(DitherOn | LmsOn, "word_retune");
    run_for(2000.0);
    second = fcw_word + 32'h100000;
    write_word(word_next);
    give_up = $realtime + 5000.0;
    while (dut.state != PullIn && $realtime < give_up)
      #(ref_period);
    check("word_retune: the band moves through a pull-in", dut.state == PullIn,
          $sformatf("state %0d", dut.state));
    #(30.0 * ref_period);
    write_word(second);
    wait_lock(20000.0, locked);
    read_settled(BandLive, value);
    check("word_retune: relocks at 7.0 after one band search, FINE within 20 to 80%",
          locked && searches == 1 && dut.loop_config.fcw == 24'(second)
          && value[13:4] >= 10'd205 && value[13:4] <= 10'd818,
          $sformatf("searches %0d, BAND %0d FINE %0d", searches, band_of(value), value[13:4]));
    run_for(3000.0);
    read_settled(KpKiLive, value);
    check("word_retune: LOCK holds, no LOL, closure gains kept",
          lock === 1'b1 && lol_rises == 0 && value == {8'(ki_preset), 8'(kp_preset)},
          $sformatf("KP %0d KI %0d, presets %0d and %0d", value[7:0], value[15:8], kp_preset,
                    ki_preset));
  endtask

  task automatic lock_timeout();
    bit          locked;
    real         give_up;
    logic [15:0] value;
    start(Close | DitherOn | LmsOn);
    give_up = $realtime + 15000.0;
    while (lol !== 1'b1 && $realtime < give_up)
      #(ref_period);
    check("lock_timeout: LOL from the locking state, no LOCK",
          lol === 1'b1 && lock_rises == 0,
          $sformatf("LOL %.2f us after release", ($realtime - release_time) * 1.0e-3));
    #(5.0 * ref_period);
    check("lock_timeout: band search restarted", searches == 1, $sformatf("searches %0d", searches));
    wait_lock(LockLimit, locked);
    read_settled(Status, value);
    check("lock_timeout: locks after the search", locked && !value[5] && !value[1],
          $sformatf("%.2f us after release, STATUS %h", ($realtime - release_time) * 1.0e-3, value));
  endtask

  task automatic port_reset();
    string       label;
    bit          locked;
    logic [15:0] low;
    logic [15:0] high;
    logic [15:0] gains;
    logic [15:0] gains_live;
    logic [15:0] step;
    logic [15:0] step_live;
    logic [15:0] gain_value;
    logic [15:0] control;
    label = test_case;
    close_start(DitherOn | LmsOn, label);
    run_for(2000.0);
    if (int'(dut.u_config.request) != parity) begin
      write_register(Ctrl, DitherOn | LmsOn);
      repeat (20) @(negedge hclk);
    end
    check({label, ": configuration toggle as set"}, int'(dut.u_config.request) == parity,
          $sformatf("toggle %0d", dut.u_config.request));
    hresetb = 1'b0;
    #100.0;
    hresetb = 1'b1;
    wait_unlock(2000.0);
    wait_lock(10000.0, locked);
    run_for(1000.0);
    read_register(FcwLo, low);
    read_register(FcwHi, high);
    read_register(KpKi, gains);
    read_register(KpKiLive, gains_live);
    read_register(Tdc, step);
    read_register(TdcLive, step_live);
    read_register(Gain, gain_value);
    read_register(Ctrl, control);
    check({label, ": loop runs on the image read back"},
          dut.loop_config.fcw == {high[7:0], low} && gains_live == gains && step_live == step
          && 16'(dut.loop_config.gain) == gain_value
          && dut.loop_config.dither_enable == control[1] && dut.loop_config.lms_enable == control[2],
          $sformatf("FCW %h%h loop %h, KP/KI %h loop %h, TDC %0d loop %0d, G %0d loop %0d",
                    high[7:0], low, dut.loop_config.fcw, gains, gains_live, step, step_live,
                    gain_value, dut.loop_config.gain));
    check({label, ": relocks at the reset word, M within 5 to 10"},
          locked && lock === 1'b1 && lol_rises == 0 && modulus_faults == 0 && csel_faults == 0,
          $sformatf("LOCK %b, LOL rises %0d, M faults %0d", lock, lol_rises, modulus_faults));
  endtask

  // The write is aimed so that the sequencer sees the word in the state
  // given. A band check lasts one edge, so the write is timed from the
  // pull-in's run of codes, with the host clock held once to set its phase.
  localparam int WriteLatency = 9;

  int aim_index = -1;

  // Each wait gives up after 30 us, and the state that the word met then
  // fails its check
  localparam real StateLimit = 30000.0;

  task automatic write_in_state(input logic [3:0] target);
    bit paused;
    write_register(FcwLo, 16'(word_next));
    if (target == BandCheck) begin
      fork
        wait (dut.state == PullIn && dut.u_sequencer.run_length == 12'd40);
        #(StateLimit);
      join_any
      disable fork;
      aim_index = ckfb_index + 64 - 40 + 2;
      paused    = 1'b0;
      forever begin
        @(negedge hclk);
        if (aim_index - ckfb_index <= WriteLatency)
          break;
        if (!paused && ((aim_index - ckfb_index - WriteLatency) % 2) != 0) begin
          @(posedge hclk);
          hclk_pause = ref_period;
          paused     = 1'b1;
        end
      end
      hwrite = 1'b1;
      haddr  = FcwHi;
      hwdata = 16'(word_next >> 16);
      @(negedge hclk);
      hwrite = 1'b0;
    end else if (target == GainState) begin
      fork
        wait (dut.state == target && dut.offset == 2'd2);
        #(StateLimit);
      join_any
      disable fork;
      write_register(FcwHi, 16'(word_next >> 16));
    end else begin
      fork
        wait (dut.state == target);
        #(StateLimit);
      join_any
      disable fork;
      #(20.0 * ref_period);
      write_register(FcwHi, 16'(word_next >> 16));
    end
  endtask

  // DCO gain of the model's static table about a band and FINE, in MHz a code
  function automatic real table_gain(input int band_code, input int fine_code);
    return (u_dco.static_mhz(band_code, real'(fine_code + 16))
            - u_dco.static_mhz(band_code, real'(fine_code - 16))) / 32.0;
  endfunction

  task automatic calibration_write();
    string       label;
    bit          locked;
    int          rises;
    int          searched;
    logic [15:0] status;
    logic [15:0] gains;
    logic [15:0] span;
    logic [15:0] coarse;
    logic [15:0] where;
    real         scale;
    real         written;
    label = test_case;
    start(DitherOn | LmsOn);
    write_in_state(4'(write_state));
    written  = $realtime;
    searched = searches;
    wait_lock(LockLimit + 20000.0, locked);
    check({label, ": word met the state"}, written_state == write_state,
          $sformatf("state %0d at CKFB %0d, aimed at %0d (CKFB %0d)", written_state, written_index,
                    write_state, aim_index));
    check({label, ": calibration restarted, locks on the new word"},
          locked && searches > searched && dut.loop_config.fcw == 24'(word_next),
          $sformatf("%.2f us after the write, searches %0d before and %0d after",
                    ($realtime - written) * 1.0e-3, searched, searches));
    read_settled(Status, status);
    read_register(KpKiLive, gains);
    read_register(Span, span);
    read_register(Coarse, coarse);
    read_register(BandLive, where);

    // The word may lie in the windows of two bands, so the cold start's
    // span and gains are moved by the table's gain ratio of the two points
    scale = table_gain(band_cold, fine_cold) / table_gain(band_of(where), int'(where[13:4]));
    check({label, ": gains within 5% of a cold start at the word"},
          $abs(real'(gains[7:0]) / (kp_cold * scale) - 1.0) <= 0.05
          && $abs(real'(gains[15:8]) / (ki_cold * scale) - 1.0) <= 0.05
          && $abs(real'(span) / (span_cold * scale) - 1.0) <= 0.05
          && $abs(real'(coarse) / real'(step_cold) - 1.0) <= 0.05,
          $sformatf("KP %0d KI %0d CAL_SPAN %0d CAL_STEP %0d at BAND %0d FINE %0d, cold start %0d %0d %0d %0d at BAND %0d FINE %0d, gain ratio %.3f",
                    gains[7:0], gains[15:8], span, coarse, band_of(where), where[13:4], kp_cold, ki_cold,
                    span_cold, step_cold, band_cold, fine_cold, scale));
    check({label, ": CAL_FAIL never set"}, cal_failures == 0 && !status[5],
          $sformatf("STATUS %h", status));
  endtask

  // Four short losses at host clock phases a quarter period apart
  localparam int Losses = 4;

  task automatic short_loss();
    string       label;
    bit          locked;
    int          seen;
    int          kept;
    int          cleared;
    real         length;
    logic [15:0] value;
    label   = test_case;
    length  = u_ref.stop_length;
    seen    = 0;
    kept    = 0;
    cleared = 0;
    close_start(DitherOn, label);
    wait_until(u_ref.stop_from);
    for (int i = 0; i < Losses; i++) begin
      if (i > 0) begin
        u_ref.stop_from = $realtime + 2000.0 + i * (host_period / 4.0 + 0.3);
        wait_until(u_ref.stop_from);
      end
      wait_until(u_ref.stop_from + length + 100.0);
      read_settled(Status, value);
      seen += int'(value[2]);
      read_settled(Status, value);
      kept += int'(value[2]);
      wait_lock(10000.0, locked);
      write_register(Status, 16'h0004);
      read_settled(Status, value);
      cleared += int'(!value[2]);
    end
    check({label, ": every loss seen by the loop"}, lol_rises == Losses,
          $sformatf("LOL rises %0d of %0d", lol_rises, Losses));
    check({label, ": REF_LOSS reads 1 after each loss"}, seen == Losses,
          $sformatf("%0d of %0d", seen, Losses));
    check({label, ": REF_LOSS still 1 on a second read"}, kept == Losses,
          $sformatf("%0d of %0d", kept, Losses));
    check({label, ": REF_LOSS cleared by a one"}, cleared == Losses,
          $sformatf("%0d of %0d", cleared, Losses));
  endtask

  task automatic window_loss();
    bit          locked;
    int          first;
    int          left;
    logic [15:0] value;
    real         boundary;
    real         reading;
    close_start(DitherOn | LmsOn, "window_stop");
    run_for(2000.0);

    // The window in progress is a partial one after LOCK, so the stop is
    // placed before the end of the whole window that follows it
    left     = 4096 - int'(dut.reference_count[11:0]);
    boundary = $realtime + (left + 4096) * ref_period;
    u_ref.stop_length = window_stop;
    u_ref.stop_from   = boundary - window_lead;
    first = int'(dut.monitor_windows);
    wait_until(u_ref.stop_from + u_ref.stop_length + window_lead + 500.0);
    check("window_stop: the window across the stop is not counted",
          int'(dut.monitor_windows) == first,
          $sformatf("windows %0d, %0d before, count %0d", dut.monitor_windows, first,
                    dut.monitor_count));
    wait_lock(10000.0, locked);
    wait_windows(8'(first + 1), 130000.0);
    read_settled(Count, value);
    reading = real'(value) / 4096.0 * 1000.0 / ref_period;
    check("window_stop: next reading within 0.1%",
          $abs(reading / (1000.0 / period) - 1.0) < 0.001,
          $sformatf("%0d, %.4f MHz against %.4f MHz", value, reading, 1000.0 / period));
  endtask

  // A case that hangs ends without its summary, which the runner fails
  real stop_limit;

  initial begin
    stop_limit = 0.0;
    void'($value$plusargs("stop_ns=%f", stop_limit));
    if (stop_limit <= 0.0)
      $fatal(1, "logic_bench: no stop_ns");
    #(2.0 * stop_limit);
    $display("logic_bench: case %s still running at %.1f us", test_case, $realtime * 1.0e-3);
    $finish;
  end

  initial begin
    #1.0;
    if (test_case == "cold_6p0" || test_case == "cold_8p0" || test_case == "cold_6p01"
        || test_case == "cold_7p4" || test_case == "cold_7p9")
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
    else if (test_case == "temp_bands" || test_case == "temp_cool")
      temperature_bands(test_case);
    else if (test_case == "word_bands")
      word_bands();
    else if (test_case == "word_temp")
      word_then_ramp();
    else if (test_case == "word_span")
      word_span();
    else if (test_case == "word_retune")
      word_retune();
    else if (test_case == "lock_timeout")
      lock_timeout();
    else if (test_case == "hreset_odd" || test_case == "hreset_even")
      port_reset();
    else if (test_case.substr(0, 3) == "cal_" && test_case != "cal_fail")
      calibration_write();
    else if (test_case == "loss_60ns" || test_case == "loss_300ns")
      short_loss();
    else if (test_case == "window_stop")
      window_loss();
    else
      $fatal(1, "logic_bench: unknown case %s", test_case);

    $display("case %s: %0d checks, %0d failed", test_case, checks, failures);
    $finish;
  end

endmodule
