// ============================================================================
// regs.sv  Host register port on HCLK
// ============================================================================

module regs (
    input  logic        HCLK,
    input  logic        HRESETB,
    input  logic        HWRITE,
    input  logic [4:0]  HADDR,
    input  logic [15:0] HWDATA,
    output logic [15:0] HRDATA,

    output logic [23:0] fcw,
    output logic        close,
    output logic        dither_enable,
    output logic        lms_enable,
    output logic [5:0]  band_preset,
    output logic [9:0]  fine_preset,
    output logic [9:0]  gain_preset,
    output logic [7:0]  kp_preset,
    output logic [7:0]  ki_preset,
    output logic [9:0]  tdc_preset,
    output logic        changed,

    input  logic        lock,
    input  logic        lol,
    input  logic        reference_lost,
    input  logic        lms_failed,
    input  logic        calibration_failed,
    input  logic [3:0]  state,

    input  logic [15:0] monitor_count,
    input  logic [7:0]  monitor_windows,
    input  logic [15:0] monitor_mean,
    input  logic [15:0] monitor_square,
    input  logic [9:0]  gain,
    input  logic [7:0]  coarse_step,
    input  logic [9:0]  tdc_step,
    input  logic [15:0] gain_span,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [5:0]  band,
    input  logic [9:0]  fine,
    input  logic [8:0]  step_up,
    input  logic [8:0]  step_down
);

  // ------------------------------------------------------------------
  // Addresses and reset values
  // ------------------------------------------------------------------

  localparam logic [4:0] AddrFcwLo      = 5'h00;
  localparam logic [4:0] AddrFcwHi      = 5'h01;
  localparam logic [4:0] AddrCtrl       = 5'h02;
  localparam logic [4:0] AddrBandFine   = 5'h03;
  localparam logic [4:0] AddrGain       = 5'h04;
  localparam logic [4:0] AddrKpKi       = 5'h05;
  localparam logic [4:0] AddrTdc        = 5'h06;
  localparam logic [4:0] AddrStatus     = 5'h08;
  localparam logic [4:0] AddrCount      = 5'h09;
  localparam logic [4:0] AddrWindows    = 5'h0A;
  localparam logic [4:0] AddrMean       = 5'h0B;
  localparam logic [4:0] AddrSquare     = 5'h0C;
  localparam logic [4:0] AddrGainLive   = 5'h0D;
  localparam logic [4:0] AddrCoarse     = 5'h0E;
  localparam logic [4:0] AddrTdcLive    = 5'h0F;
  localparam logic [4:0] AddrSpan       = 5'h10;
  localparam logic [4:0] AddrKpKiLive   = 5'h11;
  localparam logic [4:0] AddrBandLive   = 5'h12;
  localparam logic [4:0] AddrStepUp     = 5'h13;
  localparam logic [4:0] AddrStepDown   = 5'h14;

  // Typical presets of the first transistor loop at 730 MHz. The band
  // preset keeps the fast corner's DCO below 1.33 GHz at any FINE.
  localparam logic [23:0] ResetFcw      = 24'h74CCCD;
  localparam logic [2:0]  ResetCtrl     = 3'b110;
  localparam logic [5:0]  ResetBand     = 6'd52;
  localparam logic [9:0]  ResetFine     = 10'd560;
  localparam logic [9:0]  ResetGain     = 10'd555;
  localparam logic [7:0]  ResetKp       = 8'd52;
  localparam logic [7:0]  ResetKi       = 8'd39;
  localparam logic [9:0]  ResetTdc      = 10'd98;

  logic [15:0] fcw_low;
  logic [23:0] fcw_next;
  logic        fcw_valid;
  logic        write_fcw;
  logic        fcw_error;
  logic        reference_loss;
  logic        lms_failure;
  logic        calibration_failure;
  logic [15:0] status;

  // ------------------------------------------------------------------
  // Frequency word
  // ------------------------------------------------------------------

  // FCW_LO is staged and takes effect with the next FCW_HI write
  assign fcw_next  = {HWDATA[7:0], fcw_low};
  assign fcw_valid = (fcw_next[23:20] == 4'd6) || (fcw_next[23:20] == 4'd7)
                  || (fcw_next == 24'h800000);
  assign write_fcw = HWRITE && (HADDR == AddrFcwHi);

  // ------------------------------------------------------------------
  // Writes
  // ------------------------------------------------------------------

  always_ff @(posedge HCLK or negedge HRESETB) begin
    if (!HRESETB) begin
      fcw_low                                  <= ResetFcw[15:0];
      fcw                                      <= ResetFcw;
      {lms_enable, dither_enable, close}       <= ResetCtrl;
      band_preset                              <= ResetBand;
      fine_preset                              <= ResetFine;
      gain_preset                              <= ResetGain;
      kp_preset                                <= ResetKp;
      ki_preset                                <= ResetKi;
      tdc_preset                               <= ResetTdc;
      changed                                  <= 1'b0;
    end else begin
      changed <= 1'b0;
      if (HWRITE) begin
        case (HADDR)
          AddrFcwLo:    fcw_low <= HWDATA;
          AddrFcwHi:    if (fcw_valid) begin
                          fcw     <= fcw_next;
                          changed <= 1'b1;
                        end
          AddrCtrl:     begin
                          {lms_enable, dither_enable, close} <= HWDATA[2:0];
                          changed <= 1'b1;
                        end
          AddrBandFine: begin
                          {band_preset[5:4], fine_preset, band_preset[3:0]} <= HWDATA;
                          changed <= 1'b1;
                        end
          AddrGain:     begin
                          gain_preset <= HWDATA[9:0];
                          changed     <= 1'b1;
                        end
          AddrKpKi:     begin
                          {ki_preset, kp_preset} <= HWDATA;
                          changed <= 1'b1;
                        end
          AddrTdc:      begin
                          tdc_preset <= HWDATA[9:0];
                          changed    <= 1'b1;
                        end
          default:      ;
        endcase
      end
    end
  end

  // ------------------------------------------------------------------
  // Sticky flags
  // ------------------------------------------------------------------

  // The causes come once for each status snapshot that carries them. A one
  // written to a flag's bit of STATUS clears it, unless a snapshot with its
  // cause arrives at the same edge.
  always_ff @(posedge HCLK or negedge HRESETB) begin
    if (!HRESETB) begin
      reference_loss      <= 1'b0;
      lms_failure         <= 1'b0;
      fcw_error           <= 1'b0;
      calibration_failure <= 1'b0;
    end else begin
      if (HWRITE && HADDR == AddrStatus) begin
        if (HWDATA[2]) reference_loss      <= 1'b0;
        if (HWDATA[3]) lms_failure         <= 1'b0;
        if (HWDATA[4]) fcw_error           <= 1'b0;
        if (HWDATA[5]) calibration_failure <= 1'b0;
      end
      if (reference_lost)
        reference_loss <= 1'b1;
      if (lms_failed)
        lms_failure <= 1'b1;
      if (write_fcw && !fcw_valid)
        fcw_error <= 1'b1;
      if (calibration_failed)
        calibration_failure <= 1'b1;
    end
  end

  // ------------------------------------------------------------------
  // Reads
  // ------------------------------------------------------------------

  assign status = {4'd0, state, 2'd0, calibration_failure, fcw_error,
                   lms_failure, reference_loss, lol, lock};

  always_ff @(posedge HCLK or negedge HRESETB) begin
    if (!HRESETB)
      HRDATA <= '0;
    else
      case (HADDR)
        AddrFcwLo:    HRDATA <= fcw[15:0];
        AddrFcwHi:    HRDATA <= {8'd0, fcw[23:16]};
        AddrCtrl:     HRDATA <= {13'd0, lms_enable, dither_enable, close};
        AddrBandFine: HRDATA <= {band_preset[5:4], fine_preset, band_preset[3:0]};
        AddrGain:     HRDATA <= {6'd0, gain_preset};
        AddrKpKi:     HRDATA <= {ki_preset, kp_preset};
        AddrTdc:      HRDATA <= {6'd0, tdc_preset};
        AddrStatus:   HRDATA <= status;
        AddrCount:    HRDATA <= monitor_count;
        AddrWindows:  HRDATA <= {8'd0, monitor_windows};
        AddrMean:     HRDATA <= monitor_mean;
        AddrSquare:   HRDATA <= monitor_square;
        AddrGainLive: HRDATA <= {6'd0, gain};
        AddrCoarse:   HRDATA <= {8'd0, coarse_step};
        AddrTdcLive:  HRDATA <= {6'd0, tdc_step};
        AddrSpan:     HRDATA <= gain_span;
        AddrKpKiLive: HRDATA <= {ki, kp};
        AddrBandLive: HRDATA <= {band[5:4], fine, band[3:0]};
        AddrStepUp:   HRDATA <= {7'd0, step_up};
        AddrStepDown: HRDATA <= {7'd0, step_down};
        default:      HRDATA <= '0;
      endcase
  end

endmodule
