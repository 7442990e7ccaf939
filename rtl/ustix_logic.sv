// ============================================================================
// ustix_logic.sv  Loop logic top with host register port
// ============================================================================

// Pipeline at CKFB edge k. Edge k of DIV, FB and CKFB belongs to divider
// cycle k, and k0 is the first edge at which the MASH steps (n = k - k0).
//
//   Register     Written at edge k from               Used by
//   M            N + y of MASH step n+1               MMD at DIV k+1, cycle DIV k+1 to DIV k+2
//   CSEL, FSEL   rho = 1 - e after MASH step n        DTC at DIV k+1, edge FB k+1
//   dither       LFSR, with FSEL                      products at edge k+1, code of FB k+1 at k+2
//   residue      rho with FSEL                        LMS at edge k+3, with the code of FB k+1
//   FINE         proportional: code of FB k-1         DCO from edge k, first seen at FB k+1
//                integral: codes up to FB k-2
//   error        TDC code of FB k-1 (Q at edge k)     integral, LMS, lock and monitor at edge k+1
//   G            TDC code of FB k-2                   FSEL from edge k+1
//
// e after step n is the excess of DIV k0+1+n over the ideal edge, so the
// residue starts from zero at DIV k0+1. The filter takes codes from edge
// k0+2 on, the first of them from FB k0+1.

module ustix_logic (
    input  logic        CKFB,
    input  logic        CKR,
    input  logic        HCLK,
    input  logic        RESETB,
    input  logic        HRESETB,
    input  logic [13:0] Q,
    input  logic        HWRITE,
    input  logic [4:0]  HADDR,
    input  logic [15:0] HWDATA,
    output logic [5:0]  BAND,
    output logic [9:0]  FINE,
    output logic [3:0]  M,
    output logic [3:0]  CSEL,
    output logic [7:0]  FSEL,
    output logic        SYNC,
    output logic        LOCK,
    output logic        LOL,
    output logic [15:0] HRDATA
);

  localparam logic [3:0]  ResetModulus = 4'd10;
  localparam logic [3:0]  ResetCoarse  = 4'd8;
  localparam logic [7:0]  ResetFine    = 8'd0;
  localparam logic [3:0]  LossCycles   = 4'd4;
  localparam logic [15:0] SquareLimit  = 16'd1024;   // 4 TDC steps squared
  localparam logic [24:0] Sixteenth    = 25'h010000;
  localparam logic [24:0] Eighth       = 25'h020000;
  localparam logic [23:0] UpwardBelow  = 24'h610000;

  // The close bit and the band and FINE presets act only while the loop
  // does not track, so they are read straight from the registers
  typedef struct packed {
    logic [23:0] fcw;
    logic        dither_enable;
    logic        lms_enable;
    logic [9:0]  gain;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [9:0]  tdc;
  } config_t;

  // The sticky causes travel beside the status, not in it
  typedef struct packed {
    logic [3:0]  state;
    logic        lol;
    logic        lock;
    logic [15:0] count;
    logic [7:0]  windows;
    logic [15:0] mean;
    logic [15:0] square;
    logic [9:0]  gain;
    logic [7:0]  coarse_step;
    logic [9:0]  tdc_step;
    logic [15:0] gain_span;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [8:0]  step_up;
    logic [8:0]  step_down;
  } status_t;

  localparam int ConfigWidth = $bits(config_t);
  localparam int StatusWidth = $bits(status_t);

  config_t            host_config;
  config_t            config_held;
  config_t            loop_config;
  logic               close_preset;
  logic [5:0]         band_preset;
  logic [9:0]         fine_preset;
  logic               host_changed;
  logic               config_pending;
  logic               config_busy;
  logic               config_capture;
  logic               word_written;
  logic               word_change;
  logic signed [24:0] word_step;

  status_t            loop_status;
  status_t            status_held;
  status_t            host_status;
  logic               status_busy;
  logic               status_capture;
  logic [2:0]         causes;
  logic [2:0]         causes_kept;
  logic [2:0]         causes_held;
  logic [2:0]         causes_sent;

  logic [1:0]         reference_phase;
  logic [12:0]        reference_count;
  logic [1:0]         reference_phase_sync;
  logic [1:0]         reference_phase_last;
  logic [1:0]         reference_edges;
  logic [3:0]         reference_idle;
  logic               reference_lost;
  logic               window_short;
  logic               window_long;

  logic [3:0]         start;
  logic               run;
  logic               track;
  logic [23:0]        fcw;
  logic [23:0]        fcw_last;
  logic signed [2:0]  y;
  logic [15:0]        rho;
  logic [3:0]         modulus;
  logic [3:0]         modulus_q;
  logic [3:0]         csel;
  logic [7:0]         fsel;
  logic [3:0]         dither;
  logic               coarse_dither;
  logic               coarse_dither_r;
  logic               coarse_dither_q;
  logic               coarse_on_r;
  logic [7:0]         residue;
  logic [3:0]         count;

  logic [3:0]         state;
  logic [5:0]         band;
  logic signed [9:0]  band_shift;
  logic [8:0]         step_up;
  logic [8:0]         step_down;
  logic               divide_by_ten;
  logic               filter_enable;
  logic               filter_hold;
  logic               filter_load;
  logic [21:0]        load_value;
  logic               calibration_start;
  logic               calibration_abort;
  logic [1:0]         calibration_task;
  logic               calibrated;
  logic               lms_enable;
  logic               lms_load;
  logic               lock_enable;
  logic               lock_expired;
  logic               monitor_restart;
  logic               sync;
  logic               sequence_failed;

  logic               calibration_done;
  logic               calibration_failed;
  logic [5:0]         band_trial;
  logic [1:0]         offset;
  logic               coarse_on;
  logic [7:0]         coarse_step;
  logic [9:0]         tdc_calibrated;
  logic [7:0]         kp_calibrated;
  logic [7:0]         ki_calibrated;
  logic [15:0]        gain_span;
  logic [21:0]        centre;

  logic [7:0]         kp;
  logic [7:0]         ki;
  logic [9:0]         tdc_step;
  logic signed [10:0] error;
  logic               saturated;
  logic               slipped;
  logic [21:0]        integral;
  logic [9:0]         fine;
  logic [9:0]         gain;
  logic               lms_clamped;
  logic               lock;
  logic               lol;
  logic [15:0]        monitor_count;
  logic [7:0]         monitor_windows;
  logic               monitor_error;
  logic               monitor_finished;
  logic               lms_failed;
  logic signed [15:0] monitor_mean;
  logic [15:0]        monitor_square;

  // ------------------------------------------------------------------
  // Register port (HCLK)
  // ------------------------------------------------------------------

  regs u_regs (
      .HCLK               (HCLK),
      .HRESETB            (HRESETB),
      .HWRITE             (HWRITE),
      .HADDR              (HADDR),
      .HWDATA             (HWDATA),
      .HRDATA             (HRDATA),
      .fcw                (host_config.fcw),
      .close              (close_preset),
      .dither_enable      (host_config.dither_enable),
      .lms_enable         (host_config.lms_enable),
      .band_preset        (band_preset),
      .fine_preset        (fine_preset),
      .gain_preset        (host_config.gain),
      .kp_preset          (host_config.kp),
      .ki_preset          (host_config.ki),
      .tdc_preset         (host_config.tdc),
      .changed            (host_changed),
      .lock               (host_status.lock),
      .lol                (host_status.lol),
      .reference_lost     (causes_sent[0]),
      .lms_failed         (causes_sent[1]),
      .calibration_failed (causes_sent[2]),
      .state              (host_status.state),
      .monitor_count      (host_status.count),
      .monitor_windows    (host_status.windows),
      .monitor_mean       (host_status.mean),
      .monitor_square     (host_status.square),
      .gain               (host_status.gain),
      .coarse_step        (host_status.coarse_step),
      .tdc_step           (host_status.tdc_step),
      .gain_span          (host_status.gain_span),
      .kp                 (host_status.kp),
      .ki                 (host_status.ki),
      .band               (host_status.band),
      .fine               (host_status.fine),
      .step_up            (host_status.step_up),
      .step_down          (host_status.step_down)
  );

  // ------------------------------------------------------------------
  // Configuration to the loop (HCLK to CKFB)
  // ------------------------------------------------------------------

  // A write during a transfer leaves the word pending, and the whole image
  // is sent again once the transfer is acknowledged. A reset of the port
  // alone sends the registers' reset image, so the loop runs on what the
  // host reads back.
  always_ff @(posedge HCLK or negedge HRESETB) begin
    if (!HRESETB)
      config_pending <= 1'b1;
    else if (host_changed)
      config_pending <= 1'b1;
    else if (!config_busy)
      config_pending <= 1'b0;
  end

  handshake #(.Width(ConfigWidth)) u_config (
      .source_clock       (HCLK),
      .source_resetb      (HRESETB),
      .send               (config_pending),
      .source_data        (host_config),
      .busy               (config_busy),
      .held               (config_held),
      .destination_clock  (CKFB),
      .destination_resetb (RESETB),
      .destination_enable (track),
      .capture            (config_capture)
  );

  // Until the loop tracks, the image is taken straight from the registers.
  // Those were written while RESETB was low and are static here, so the
  // path is a false path and the words are in force at the release.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      loop_config <= '0;
    else if (!track)
      loop_config <= host_config;
    else if (config_capture)
      loop_config <= config_held;
  end

  // A word from the host, apart from the moves of the gain measurement
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      word_written <= 1'b0;
    else
      word_written <= track && config_capture && (config_held.fcw != loop_config.fcw);
  end

  // ------------------------------------------------------------------
  // Status to the host (CKFB to HCLK)
  // ------------------------------------------------------------------

  // A cause is kept until a snapshot takes it, and the snapshot is held
  // until the host side has taken it, so a short cause always reaches STATUS
  assign causes = {sequence_failed, lms_failed, reference_lost};

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      causes_kept <= '0;
    else if (status_busy)
      causes_kept <= causes_kept | causes;
    else
      causes_kept <= '0;
  end

  // Concatenated in the field order of status_t
  assign loop_status = {
      state,
      lol,
      lock,
      monitor_count,
      monitor_windows,
      monitor_mean,
      monitor_square,
      gain,
      coarse_step,
      tdc_step,
      gain_span,
      kp,
      ki,
      BAND,
      FINE,
      step_up,
      step_down
  };

  // The status is sent at every chance
  handshake #(.Width(StatusWidth + 3)) u_status (
      .source_clock       (CKFB),
      .source_resetb      (RESETB),
      .send               (1'b1),
      .source_data        ({causes_kept | causes, loop_status}),
      .busy               (status_busy),
      .held               ({causes_held, status_held}),
      .destination_clock  (HCLK),
      .destination_resetb (HRESETB),
      .destination_enable (1'b1),
      .capture            (status_capture)
  );

  always_ff @(posedge HCLK or negedge HRESETB) begin
    if (!HRESETB)
      host_status <= '0;
    else if (status_capture)
      host_status <= status_held;
  end

  // The sticky flags of STATUS are set once for each snapshot taken
  assign causes_sent = status_capture ? causes_held : 3'd0;

  // ------------------------------------------------------------------
  // Reference counts (CKR to CKFB)
  // ------------------------------------------------------------------

  // CKR's falling edges are counted, which at lock fall half a reference
  // period from CKFB, so the samples never race the count. The Gray pair
  // gives the edges between CKFB edges, and bits 6 and 12 of the binary
  // count time the 64- and 4,096-cycle windows.
  always_ff @(negedge CKR or negedge RESETB) begin
    if (!RESETB) begin
      reference_phase <= 2'b00;
      reference_count <= '0;
    end else begin
      reference_phase <= {reference_phase[0], ~reference_phase[1]};
      reference_count <= reference_count + 13'd1;
    end
  end

  sync2 #(.Width(4)) u_reference (
      .clock  (CKFB),
      .resetb (RESETB),
      .in     ({reference_count[12], reference_count[6], reference_phase}),
      .out    ({window_long, window_short, reference_phase_sync})
  );

  always_comb begin
    logic [1:0] now;
    logic [1:0] last;
    now             = {reference_phase_sync[1], ^reference_phase_sync};
    last            = {reference_phase_last[1], ^reference_phase_last};
    reference_edges = now - last;
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      reference_phase_last <= 2'b00;
      reference_idle       <= '0;
    end else begin
      reference_phase_last <= reference_phase_sync;
      if (reference_phase_sync != reference_phase_last)
        reference_idle <= '0;
      else if (reference_idle != LossCycles)
        reference_idle <= reference_idle + 4'd1;
    end
  end

  assign reference_lost = (reference_idle == LossCycles);

  // ------------------------------------------------------------------
  // Reset release
  // ------------------------------------------------------------------

  // RESETB is asynchronous, so its release is synchronised by two flops
  // before the MASH runs, and the filter waits two more edges for the
  // first TDC code of the MASH sequence.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      start <= '0;
    else
      start <= {start[2:0], 1'b1};
  end

  assign run   = start[1];
  assign track = start[3];

  // ------------------------------------------------------------------
  // Sequencer and calibration
  // ------------------------------------------------------------------

  sequencer u_sequencer (
      .CKFB               (CKFB),
      .RESETB             (RESETB),
      .track              (start[2]),
      .close              (close_preset),
      .lms_on             (loop_config.lms_enable),
      .band_preset        (band_preset),
      .fine_preset        (fine_preset),
      .integral           (integral),
      .saturated          (saturated),
      .slipped            (slipped),
      .reference_lost     (reference_lost),
      .lock               (lock),
      .lol                (lol),
      .word_change        (word_change),
      .word_written       (word_written),
      .word_step          (word_step),
      .calibration_done   (calibration_done),
      .calibration_failed (calibration_failed),
      .band_trial         (band_trial),
      .centre             (centre),
      .gain_span          (gain_span),
      .state              (state),
      .band               (band),
      .shift              (band_shift),
      .step_up            (step_up),
      .step_down          (step_down),
      .divide_by_ten      (divide_by_ten),
      .filter_enable      (filter_enable),
      .filter_hold        (filter_hold),
      .filter_load        (filter_load),
      .load_value         (load_value),
      .calibration_start  (calibration_start),
      .calibration_abort  (calibration_abort),
      .calibration_task   (calibration_task),
      .calibrated         (calibrated),
      .lms_enable         (lms_enable),
      .lms_load           (lms_load),
      .lock_enable        (lock_enable),
      .lock_expired       (lock_expired),
      .monitor_restart    (monitor_restart),
      .sync               (sync),
      .failed             (sequence_failed)
  );

  calibration u_calibration (
      .CKFB          (CKFB),
      .RESETB        (RESETB),
      .start         (calibration_start),
      .restart       (calibration_abort),
      .task_code     (calibration_task),
      .window        (window_short),
      .fcw           (loop_config.fcw),
      .integral      (integral[21:6]),
      .saturated     (saturated),
      .slipped       (slipped),
      .error         (error),
      .coarse_dither (coarse_dither_q),
      .gain          (gain),
      .tdc_preset    (loop_config.tdc),
      .done          (calibration_done),
      .failed        (calibration_failed),
      .band_trial    (band_trial),
      .offset        (offset),
      .coarse_on     (coarse_on),
      .coarse_step   (coarse_step),
      .tdc_step      (tdc_calibrated),
      .kp            (kp_calibrated),
      .ki            (ki_calibrated),
      .gain_span     (gain_span),
      .centre        (centre)
  );

  assign kp       = calibrated ? kp_calibrated  : loop_config.kp;
  assign ki       = calibrated ? ki_calibrated  : loop_config.ki;
  assign tdc_step = calibrated ? tdc_calibrated : loop_config.tdc;

  // ------------------------------------------------------------------
  // Modulus
  // ------------------------------------------------------------------

  // The gain measurement moves the word by 2^-4 either way, or to 2^-3
  // above it below 6.0625, so that M stays within 5 to 10
  always_comb begin
    case (offset)
      2'd1:    fcw = (loop_config.fcw < UpwardBelow) ? loop_config.fcw
                                                     : loop_config.fcw - Sixteenth[23:0];
      2'd2:    fcw = (loop_config.fcw < UpwardBelow) ? loop_config.fcw + Eighth[23:0]
                                                     : loop_config.fcw + Sixteenth[23:0];
      default: fcw = loop_config.fcw;
    endcase
  end

  mash2 u_mash (
      .CKFB   (CKFB),
      .RESETB (RESETB),
      .enable (run && !divide_by_ten),
      .alpha  (fcw[19:0]),
      .y      (y),
      .rho    (rho)
  );

  assign modulus = fcw[23:20] + 4'(y);

  // Every move of the word in use, by the host or by the gain measurement,
  // is passed to the sequencer for its preload. The last word and the step
  // load only when they move (the step is zero once the word holds), so
  // their flops can take a gated clock.
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      fcw_last    <= '0;
      word_change <= 1'b0;
      word_step   <= '0;
    end else begin
      word_change <= track && (fcw != fcw_last);
      if (fcw != fcw_last)
        fcw_last <= fcw;
      if (fcw != fcw_last || word_step != '0)
        word_step <= $signed({1'b0, fcw}) - $signed({1'b0, fcw_last});
    end
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      modulus_q <= ResetModulus;
    else if (!run || divide_by_ten)
      modulus_q <= ResetModulus;
    else
      modulus_q <= modulus;
  end

  // ------------------------------------------------------------------
  // DTC codes
  // ------------------------------------------------------------------

  residue_split u_split (
      .CKFB          (CKFB),
      .RESETB        (RESETB),
      .enable        (run && !divide_by_ten),
      .rho           (rho),
      .gain          (gain),
      .dither_en     (loop_config.dither_enable || coarse_on),
      .tdc_step      (tdc_step),
      .coarse_en     (coarse_on),
      .csel          (csel),
      .fsel          (fsel),
      .dither        (dither),
      .coarse_dither (coarse_dither),
      .residue       (residue)
  );

  // The dithers written with FSEL at edge k meet the code of FB k+1 at
  // edge k+2, and its registered error at edge k+3 in the calibration
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      coarse_dither_r <= 1'b0;
      coarse_dither_q <= 1'b0;
      coarse_on_r     <= 1'b0;
    end else begin
      coarse_dither_r <= coarse_dither;
      coarse_dither_q <= coarse_dither_r;
      coarse_on_r     <= coarse_on;
    end
  end

  // ------------------------------------------------------------------
  // Loop filter and LMS
  // ------------------------------------------------------------------

  always_comb begin
    count = '0;
    for (int i = 0; i < 14; i++)
      count = count + {3'b000, Q[i]};
  end

  loop_filter u_filter (
      .CKFB            (CKFB),
      .RESETB          (RESETB),
      .enable          (filter_enable),
      .hold            (filter_hold),
      .load            (filter_load),
      .load_value      (load_value),
      .count           (count),
      .reference_edges (reference_edges),
      .dither          (dither),
      .coarse_on       (coarse_on_r),
      .coarse_dither   (coarse_dither),
      .coarse_step     (coarse_step),
      .kp              (kp),
      .ki              (ki),
      .shift           (band_shift),
      .error           (error),
      .saturated       (saturated),
      .slipped         (slipped),
      .integral        (integral),
      .fine            (fine)
  );

  lms u_lms (
      .CKFB        (CKFB),
      .RESETB      (RESETB),
      .enable      (lms_enable),
      .load        (lms_load),
      .gain_preset (loop_config.gain),
      .residue     (residue),
      .error       (error),
      .gain        (gain),
      .failed      (lms_clamped)
  );

  // ------------------------------------------------------------------
  // Lock and monitor
  // ------------------------------------------------------------------

  lock_detect u_lock (
      .CKFB           (CKFB),
      .RESETB         (RESETB),
      .enable         (lock_enable),
      .error          (error),
      .saturated      (saturated),
      .monitor_error  (monitor_error),
      .reference_lost (reference_lost && track),
      .expired        (lock_expired),
      .LOCK           (lock),
      .LOL            (lol)
  );

  monitor u_monitor (
      .CKFB        (CKFB),
      .RESETB      (RESETB),
      .enable      (run),
      .window      (window_long),
      .restart     (monitor_restart),
      .modulus     (modulus_q),
      .expected    (fcw[23:8]),
      .error       (error),
      .count       (monitor_count),
      .windows     (monitor_windows),
      .count_error (monitor_error),
      .finished    (monitor_finished),
      .mean        (monitor_mean),
      .square      (monitor_square)
  );

  // The LMS has failed when G reaches a clamp, or when a whole window in
  // lock leaves the mean square of the code above four steps squared
  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      lms_failed <= 1'b0;
    else
      lms_failed <= lms_clamped
                 || (lms_failed && lock)
                 || (monitor_finished && lock && monitor_square > SquareLimit);
  end

  // ------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------

  // The codes that start the DCO, MMD and DTC are selected by level, so they
  // hold their presets while reset is asserted even before the first CKFB
  // edge, and in two-state simulators that see no edge on RESETB at start.
  assign M    = run ? modulus_q : ResetModulus;
  assign CSEL = run ? csel : ResetCoarse;
  assign FSEL = run ? fsel : ResetFine;
  assign FINE = run ? fine : fine_preset;
  assign BAND = run ? band : band_preset;
  assign SYNC = run && sync;
  assign LOCK = lock;
  assign LOL  = lol;

endmodule
