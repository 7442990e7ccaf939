// ============================================================================
// ustix_logic.sv  Loop logic top with host register port
// ============================================================================

// Pipeline at CKFB edge k. Edge k of DIV, FB and CKFB belongs to divider
// cycle k, and k0 is the first edge at which the MASH steps (n = k - k0).
//
//   Register     Written at edge k from               Used by
//   M            N + y of MASH step n+1               MMD at DIV k+1, cycle DIV k+1 to DIV k+2
//   CSEL, FSEL   rho = 1 - e after MASH step n        DTC at DIV k+1, edge FB k+1
//   dither       LFSR, with FSEL                      filter at edge k+2, with the code of FB k+1
//   FINE         TDC code of FB k-1 (Q at edge k)     DCO from edge k, first seen at FB k+1
//   CODE         TDC code of FB k-1 (Q at edge k)     LOCK at edge k+1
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
    output logic [3:0]  BAND,
    output logic [9:0]  FINE,
    output logic [3:0]  M,
    output logic [3:0]  CSEL,
    output logic [7:0]  FSEL,
    output logic        SYNC,
    output logic        LOCK,
    output logic        LOL,
    output logic [15:0] HRDATA
);

  localparam logic [3:0] ResetModulus = 4'd10;
  localparam logic [3:0] ResetCoarse  = 4'd8;
  localparam logic [7:0] ResetFine    = 8'd0;
  localparam logic [3:0] MidCode      = 4'd7;
  localparam logic [3:0] StateClosed  = 4'd8;
  localparam logic [3:0] LossCycles   = 4'd8;
  localparam int         StatusWidth  = 9;

  typedef struct packed {
    logic [23:0] fcw;
    logic        close;
    logic        dither_enable;
    logic        lms_enable;
    logic [3:0]  band;
    logic [9:0]  fine;
    logic [9:0]  gain;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [9:0]  tdc;
  } config_t;

  localparam int ConfigWidth = $bits(config_t);

  config_t           host_config;
  config_t           config_held;
  // The loop closes at release whatever CLOSE holds until the sequencer
  // reads it, and LMS_EN waits for the LMS
  /* verilator lint_off UNUSEDSIGNAL */
  config_t           loop_config;
  /* verilator lint_on UNUSEDSIGNAL */
  logic              host_changed;
  logic              config_pending;
  logic              config_busy;
  logic              config_capture;

  logic [StatusWidth-1:0] loop_status;
  logic [StatusWidth-1:0] status_held;
  logic [StatusWidth-1:0] host_status;
  // The status is sent at every chance, so its busy flag is not needed
  /* verilator lint_off UNUSEDSIGNAL */
  logic              status_busy;
  /* verilator lint_on UNUSEDSIGNAL */
  logic              status_capture;

  logic [1:0]        reference_phase;
  logic [1:0]        reference_phase_sync;
  logic [1:0]        reference_phase_last;
  logic [3:0]        reference_idle;
  logic              reference_lost;

  logic [3:0]        start;
  logic              run;
  logic              track;
  logic signed [2:0] y;
  logic [15:0]       rho;
  logic [3:0]        modulus;
  logic [3:0]        modulus_q;
  logic [3:0]        csel;
  logic [7:0]        fsel;
  logic [3:0]        dither;
  logic [3:0]        dither_q;
  logic [3:0]        count;
  logic [3:0]        code;
  logic [9:0]        fine;
  logic              lock;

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
      .close              (host_config.close),
      .dither_enable      (host_config.dither_enable),
      .lms_enable         (host_config.lms_enable),
      .band_preset        (host_config.band),
      .fine_preset        (host_config.fine),
      .gain_preset        (host_config.gain),
      .kp_preset          (host_config.kp),
      .ki_preset          (host_config.ki),
      .tdc_preset         (host_config.tdc),
      .changed            (host_changed),
      .lock               (host_status[0]),
      .lol                (host_status[1]),
      .reference_lost     (host_status[2]),
      .lms_failed         (host_status[3]),
      .calibration_failed (host_status[4]),
      .state              (host_status[8:5])
  );

  // ------------------------------------------------------------------
  // Configuration to the loop (HCLK to CKFB)
  // ------------------------------------------------------------------

  // A write during a transfer leaves the word pending, and the whole image
  // is sent again once the transfer is acknowledged
  always_ff @(posedge HCLK or negedge HRESETB) begin
    if (!HRESETB)
      config_pending <= 1'b0;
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

  // ------------------------------------------------------------------
  // Status to the host (CKFB to HCLK)
  // ------------------------------------------------------------------

  assign loop_status = {StateClosed, 2'b00, reference_lost, LOL, LOCK};

  handshake #(.Width(StatusWidth)) u_status (
      .source_clock       (CKFB),
      .source_resetb      (RESETB),
      .send               (1'b1),
      .source_data        (loop_status),
      .busy               (status_busy),
      .held               (status_held),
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

  // ------------------------------------------------------------------
  // Reference activity (CKR to CKFB)
  // ------------------------------------------------------------------

  // A two-bit Gray count on CKR changes at every CKFB sample unless CKFB
  // runs at exactly four reference periods, which it never does
  always_ff @(posedge CKR or negedge RESETB) begin
    if (!RESETB)
      reference_phase <= 2'b00;
    else
      reference_phase <= {reference_phase[0], ~reference_phase[1]};
  end

  sync2 #(.Width(2)) u_reference (
      .clock  (CKFB),
      .resetb (RESETB),
      .in     (reference_phase),
      .out    (reference_phase_sync)
  );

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
  // Modulus
  // ------------------------------------------------------------------

  mash2 u_mash (
      .CKFB   (CKFB),
      .RESETB (RESETB),
      .enable (run),
      .alpha  (loop_config.fcw[19:0]),
      .y      (y),
      .rho    (rho)
  );

  assign modulus = loop_config.fcw[23:20] + 4'(y);

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      modulus_q <= ResetModulus;
    else if (!run)
      modulus_q <= ResetModulus;
    else
      modulus_q <= modulus;
  end

  // ------------------------------------------------------------------
  // DTC codes
  // ------------------------------------------------------------------

  residue_split u_split (
      .CKFB      (CKFB),
      .RESETB    (RESETB),
      .enable    (run),
      .rho       (rho),
      .gain      (loop_config.gain),
      .dither_en (loop_config.dither_enable),
      .tdc_step  (loop_config.tdc),
      .csel      (csel),
      .fsel      (fsel),
      .dither    (dither)
  );

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      dither_q <= '0;
    else
      dither_q <= dither;
  end

  // ------------------------------------------------------------------
  // TDC code
  // ------------------------------------------------------------------

  always_comb begin
    count = '0;
    for (int i = 0; i < 14; i++)
      count = count + {3'b000, Q[i]};
  end

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB)
      code <= MidCode;
    else
      code <= count;
  end

  // ------------------------------------------------------------------
  // Loop filter and lock
  // ------------------------------------------------------------------

  loop_filter u_filter (
      .CKFB        (CKFB),
      .RESETB      (RESETB),
      .enable      (track),
      .count       (count),
      .dither      (dither_q),
      .kp          (loop_config.kp),
      .ki          (loop_config.ki),
      .fine_preset (loop_config.fine),
      .fine        (fine)
  );

  lock_detect u_lock (
      .CKFB   (CKFB),
      .RESETB (RESETB),
      .enable (track && !reference_lost),
      .code   (code),
      .LOCK   (lock)
  );

  // ------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------

  // The codes that start the DCO, MMD and DTC are selected by level, so they
  // hold their presets while reset is asserted even before the first CKFB
  // edge, and in two-state simulators that see no edge on RESETB at start.
  assign M    = run ? modulus_q : ResetModulus;
  assign CSEL = run ? csel : ResetCoarse;
  assign FSEL = run ? fsel : ResetFine;
  assign FINE = run ? fine : host_config.fine;
  assign BAND = run ? loop_config.band : host_config.band;
  assign SYNC = 1'b0;
  assign LOCK = lock;
  assign LOL  = reference_lost;

endmodule
