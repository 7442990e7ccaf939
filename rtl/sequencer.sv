// ============================================================================
// sequencer.sv  Start-up, calibration order, lock and recovery
// ============================================================================

module sequencer (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               track,
    input  logic               close,
    input  logic               lms_on,
    input  logic [3:0]         band_preset,
    input  logic [9:0]         fine_preset,
    input  logic [21:0]        integral,
    input  logic               saturated,
    input  logic               slipped,
    input  logic               reference_lost,
    input  logic               lock,
    input  logic               lol,
    input  logic               word_change,
    input  logic               word_written,
    input  logic signed [24:0] word_step,
    input  logic               calibration_done,
    input  logic               calibration_failed,
    input  logic [3:0]         band_trial,
    input  logic [21:0]        centre,
    input  logic [15:0]        gain_span,
    output logic [3:0]         state,
    output logic [3:0]         band,
    output logic               divide_by_ten,
    output logic               filter_enable,
    output logic               filter_hold,
    output logic               filter_load,
    output logic [21:0]        load_value,
    output logic               calibration_start,
    output logic               calibration_abort,
    output logic [1:0]         calibration_task,
    output logic               calibrated,
    output logic               lms_enable,
    output logic               lms_load,
    output logic               lock_enable,
    output logic               lock_expired,
    output logic               monitor_restart,
    output logic               sync,
    output logic               failed
);

  localparam logic [3:0] StateReset     = 4'd0;
  localparam logic [3:0] StateBiasWait  = 4'd1;
  localparam logic [3:0] StateSearch    = 4'd2;
  localparam logic [3:0] StatePullIn    = 4'd3;
  localparam logic [3:0] StateBandCheck = 4'd4;
  localparam logic [3:0] StateGain      = 4'd5;
  localparam logic [3:0] StateTdc       = 4'd6;
  localparam logic [3:0] StateRescale   = 4'd7;
  localparam logic [3:0] StateLocking   = 4'd8;
  localparam logic [3:0] StateLocked    = 4'd9;
  localparam logic [3:0] StateHold      = 4'd10;
  localparam logic [3:0] StateRetune    = 4'd11;
  localparam logic [3:0] StateRestart   = 4'd12;
  localparam logic [3:0] StateShift     = 4'd13;

  localparam logic [1:0] TaskSearch  = 2'd0;
  localparam logic [1:0] TaskGain    = 2'd1;
  localparam logic [1:0] TaskTdc     = 2'd2;
  localparam logic [1:0] TaskRescale = 2'd3;

  localparam logic [6:0]  BiasCycles = 7'd100;
  localparam logic [4:0]  LossRun    = 5'd16;
  localparam logic [11:0] SettleRun  = 12'd64;
  localparam logic [11:0] PullLimit  = 12'd1023;
  localparam logic [9:0]  FineLow    = 10'd307;   // 30% of the FINE range
  localparam logic [9:0]  FineHigh   = 10'd716;   // 70%
  localparam logic [9:0]  FineFloor  = 10'd51;    // 5%
  localparam logic [9:0]  FineCeil   = 10'd972;   // 95%
  localparam logic [21:0] MidScale   = {10'd512, 12'd0};
  localparam logic [9:0]  LockLimit  = 10'd1023;

  // Band step in FINE codes of the typical corner's band set (slow 490,
  // fast 316). The band check after the pull-in takes up the difference.
  localparam logic signed [14:0] BandStep    = 15'sd355;
  localparam logic signed [14:0] TargetLow   = 15'sd307;
  localparam logic signed [14:0] TargetHigh  = 15'sd716;
  localparam logic signed [14:0] TargetTop   = 15'sd1023;
  localparam logic signed [18:0] PreloadMax  = 19'sd8191;
  localparam logic signed [18:0] PreloadMin  = -19'sd8192;

  logic [6:0]         bias_count;
  logic [11:0]        run_length;
  logic [11:0]        pull_length;
  logic               stepped;
  logic               retuning;
  logic               shifted;
  logic               calibrating;
  logic [9:0]         lock_wait;
  logic               pending;
  logic               gain_pending;
  logic [9:0]         fine;
  // The product's fraction of a FINE code is dropped
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [34:0] preload;
  /* verilator lint_on UNUSEDSIGNAL */
  logic               product_busy;
  logic               product_ready;
  logic signed [18:0] preload_codes;
  logic signed [13:0] preload_fine;
  logic               preload_ready;
  logic signed [14:0] moved;
  logic [9:0]         moved_clamped;
  logic signed [14:0] target;
  logic [9:0]         target_clamped;
  logic               lock_last;
  logic [4:0]         loss_length;
  logic               load_pulse;
  logic [21:0]        load_register;

  assign fine = integral[21:12];

  // ------------------------------------------------------------------
  // Word change preload
  // ------------------------------------------------------------------

  // The integral moves by the word step times 100 MHz / K, where the span
  // is 32 times the integral's move for a step of 2^-3. The product takes
  // 16 edges, is saturated into FINE codes at the next, and FINE is read
  // when it is applied.
  multiplier u_preload (
      .CKFB         (CKFB),
      .RESETB       (RESETB),
      .start        (word_change),
      .multiplicand (19'(word_step >>> 6)),
      .scale        (gain_span),
      .busy         (product_busy),
      .product      (preload)
  );

  assign product_ready  = !word_change && !product_busy;
  assign preload_codes  = preload[34:16];

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      preload_fine  <= '0;
      preload_ready <= 1'b0;
    end else begin
      preload_ready <= product_ready;
      if (preload_codes > PreloadMax)
        preload_fine <= PreloadMax[13:0];
      else if (preload_codes < PreloadMin)
        preload_fine <= PreloadMin[13:0];
      else
        preload_fine <= preload_codes[13:0];
    end
  end

  assign moved          = $signed({5'd0, fine}) + 15'(preload_fine);
  assign moved_clamped  = (moved < 0)         ? 10'd0
                        : (moved > TargetTop) ? 10'd1023
                        :                       moved[9:0];
  assign target_clamped = (target < 0)         ? 10'd0
                        : (target > TargetTop) ? 10'd1023
                        :                        target[9:0];

  // ------------------------------------------------------------------
  // Controls by state
  // ------------------------------------------------------------------

  assign divide_by_ten = (state == StateBiasWait) || (state == StateSearch)
                      || (state == StateRestart);
  assign filter_enable = !divide_by_ten && (state != StateReset);
  assign filter_hold   = (state == StateHold);
  assign lock_enable   = (state == StateLocking) || (state == StateLocked);
  assign lms_enable    = lms_on && lock_enable;
  assign lms_load      = (state == StateReset) || !lms_on;
  assign calibrating   = !retuning && (state == StateSearch || state == StatePullIn
                                       || state == StateBandCheck || state == StateGain
                                       || state == StateTdc || state == StateRescale);

  // While in reset the filter holds the preset FINE
  assign filter_load = (state == StateReset) || load_pulse;
  assign load_value  = (state == StateReset) ? {fine_preset, 12'd0} : load_register;

  // ------------------------------------------------------------------
  // States
  // ------------------------------------------------------------------

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      state             <= StateReset;
      band              <= 4'd0;
      load_pulse        <= 1'b0;
      load_register     <= MidScale;
      calibration_start <= 1'b0;
      calibration_abort <= 1'b0;
      calibration_task  <= TaskSearch;
      calibrated        <= 1'b0;
      bias_count        <= '0;
      run_length        <= '0;
      pull_length       <= '0;
      stepped           <= 1'b0;
      retuning          <= 1'b0;
      shifted           <= 1'b0;
      target            <= '0;
      lock_wait         <= '0;
      lock_expired      <= 1'b0;
      pending           <= 1'b0;
      gain_pending      <= 1'b0;
      failed            <= 1'b0;
      monitor_restart   <= 1'b0;
      sync              <= 1'b0;
      lock_last         <= 1'b0;
      loss_length       <= '0;
    end else begin
      load_pulse        <= 1'b0;
      calibration_start <= 1'b0;
      calibration_abort <= 1'b0;
      lock_expired      <= 1'b0;
      sync              <= 1'b0;
      lock_last         <= lock;
      monitor_restart   <= word_change || (lock && !lock_last) || reference_lost;

      // A lost reference also saturates the TDC, so LOL restarts the
      // search only once it has stood for LossRun locked edges without one.
      // The run starts afresh at every entry to the locked state.
      if (!lol || reference_lost || state != StateLocked)
        loss_length <= '0;
      else if (loss_length != LossRun)
        loss_length <= loss_length + 5'd1;

      if (state != StateLocking)
        lock_wait <= '0;
      else if (lock_wait != LockLimit)
        lock_wait <= lock_wait + 10'd1;

      if (word_change && (state == StateLocking || state == StateLocked || state == StateHold))
        pending <= 1'b1;
      if (word_change && state == StateGain)
        gain_pending <= 1'b1;

      case (state)

        StateReset: begin
          band        <= band_preset;
          calibrated  <= 1'b0;
          failed      <= 1'b0;
          pending     <= 1'b0;
          bias_count  <= '0;
          if (track)
            state <= close ? StateLocking : StateBiasWait;
        end

        StateBiasWait: begin
          bias_count <= bias_count + 7'd1;
          if (bias_count == BiasCycles) begin
            retuning          <= 1'b0;
            load_pulse        <= 1'b1;
            load_register     <= MidScale;
            calibration_start <= 1'b1;
            calibration_task  <= TaskSearch;
            state             <= StateSearch;
          end
        end

        // The divider restarts on a reference edge before the pull-in, so
        // FB starts a few DCO cycles after a reference edge, not at random
        StateSearch: begin
          band <= band_trial;
          if (calibration_done) begin
            sync        <= 1'b1;
            stepped     <= 1'b0;
            run_length  <= '0;
            pull_length <= '0;
            state       <= StatePullIn;
          end
        end

        // Pull-in ends after a run of codes inside the TDC range
        StatePullIn: begin
          pull_length <= pull_length + 12'd1;
          run_length  <= (saturated || slipped) ? 12'd0 : run_length + 12'd1;
          if (run_length == SettleRun || pull_length == PullLimit)
            state <= StateBandCheck;
        end

        // The settled FINE picks the band, with one step towards mid-scale.
        // After a retune the loop goes on to lock with the gains it has.
        StateBandCheck: begin
          run_length  <= '0;
          pull_length <= '0;
          if (!stepped && fine > FineHigh && band != 4'd15) begin
            band          <= band + 4'd1;
            stepped       <= 1'b1;
            load_pulse    <= 1'b1;
            load_register <= MidScale;
            state         <= StatePullIn;
          end else if (!stepped && fine < FineLow && band != 4'd0) begin
            band          <= band - 4'd1;
            stepped       <= 1'b1;
            load_pulse    <= 1'b1;
            load_register <= MidScale;
            state         <= StatePullIn;
          end else if (retuning) begin
            retuning <= 1'b0;
            state    <= StateLocking;
          end else if (fine >= FineLow && fine <= FineHigh) begin
            calibration_start <= 1'b1;
            calibration_task  <= TaskGain;
            state             <= StateGain;
          end else if (fine >= FineFloor && fine <= FineCeil) begin
            calibration_start <= 1'b1;
            calibration_task  <= TaskGain;
            state             <= StateGain;
          end else begin
            failed <= 1'b1;
            state  <= StateLocking;
          end
        end

        // A move of the word by the gain measurement is preloaded with the
        // span in hand, which is the reset value before the first run
        StateGain: if (gain_pending && preload_ready) begin
          gain_pending  <= 1'b0;
          load_pulse    <= 1'b1;
          load_register <= {moved_clamped, integral[11:0]};
        end else if (calibration_done) begin
          gain_pending <= 1'b0;
          if (calibration_failed) begin
            failed <= 1'b1;
            state  <= StateLocking;
          end else begin
            load_pulse        <= 1'b1;
            load_register     <= centre;
            calibration_start <= 1'b1;
            calibration_task  <= TaskTdc;
            state             <= StateTdc;
          end
        end

        StateTdc: if (calibration_done) begin
          if (calibration_failed) begin
            failed <= 1'b1;
            state  <= StateLocking;
          end else begin
            calibration_start <= 1'b1;
            calibration_task  <= TaskRescale;
            state             <= StateRescale;
          end
        end

        StateRescale: if (calibration_done) begin
          if (calibration_failed)
            failed <= 1'b1;
          else
            calibrated <= 1'b1;
          state <= StateLocking;
        end

        // A loss of lock, or no lock within LockLimit edges, restarts the
        // band search. The timeout also raises LOL.
        StateLocking, StateLocked: begin
          if (reference_lost) begin
            state <= StateHold;
          end else if (pending || word_change) begin
            state <= StateRetune;
          end else if ((state == StateLocked && loss_length == LossRun)
                       || (state == StateLocking && lock_wait == LockLimit)) begin
            lock_expired      <= (state == StateLocking);
            retuning          <= 1'b0;
            load_pulse        <= 1'b1;
            load_register     <= MidScale;
            calibrated        <= 1'b0;
            failed            <= 1'b0;
            calibration_start <= 1'b1;
            calibration_task  <= TaskSearch;
            state             <= StateSearch;
          end else if (lock) begin
            state <= StateLocked;
          end
        end

        // FINE is frozen until the reference returns
        StateHold: if (!reference_lost)
          state <= StateLocking;

        // The preloaded FINE is a target well beyond the range, and the band
        // then steps one band an edge until the target lies inside 30 to 70%
        StateRetune: if (preload_ready) begin
          pending <= 1'b0;
          shifted <= 1'b0;
          target  <= moved;
          state   <= StateShift;
        end

        // A band move is checked on the settled FINE, as at start-up
        StateShift: begin
          if (target > TargetHigh && band != 4'd15) begin
            band    <= band + 4'd1;
            target  <= target - BandStep;
            shifted <= 1'b1;
          end else if (target < TargetLow && band != 4'd0) begin
            band    <= band - 4'd1;
            target  <= target + BandStep;
            shifted <= 1'b1;
          end else begin
            load_pulse    <= 1'b1;
            load_register <= {target_clamped, integral[11:0]};
            if (shifted) begin
              retuning    <= 1'b1;
              stepped     <= 1'b0;
              run_length  <= '0;
              pull_length <= '0;
              state       <= StatePullIn;
            end else begin
              state <= StateLocking;
            end
          end
        end

        // A word written during calibration aborts the task in hand and
        // starts again from the band search on the new word. A word written
        // during a retune starts a band search that keeps the gains.
        StateRestart: begin
          load_pulse        <= 1'b1;
          load_register     <= MidScale;
          calibration_start <= 1'b1;
          calibration_task  <= TaskSearch;
          state             <= StateSearch;
        end

        default: state <= StateReset;

      endcase

      // The preload of a retune holds only for the word that FINE settled
      // on, so a further word during a retune is found by a band search
      if ((word_written && calibrating)
          || (word_change && (state == StateRetune || state == StateShift || retuning))) begin
        calibration_abort <= 1'b1;
        calibration_start <= 1'b0;
        gain_pending      <= 1'b0;
        load_pulse        <= 1'b0;
        pending           <= 1'b0;
        state             <= StateRestart;
      end

      if (!track)
        state <= StateReset;
    end
  end

endmodule
