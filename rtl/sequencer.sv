// ============================================================================
// sequencer.sv  Start-up, calibration order, lock and recovery
// ============================================================================

module sequencer (
    input  logic               CKFB,
    input  logic               RESETB,
    input  logic               track,
    input  logic               close,
    input  logic               lms_on,
    input  logic [5:0]         band_preset,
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
    input  logic [5:0]         band_trial,
    input  logic [21:0]        centre,
    input  logic [15:0]        gain_span,
    output logic [3:0]         state,
    output logic [5:0]         band,
    output logic signed [9:0]  shift,
    output logic [8:0]         step_up,
    output logic [8:0]         step_down,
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
  localparam logic [3:0] StateNeighbour = 4'd14;

  localparam logic [1:0] TaskSearch  = 2'd0;
  localparam logic [1:0] TaskGain    = 2'd1;
  localparam logic [1:0] TaskTdc     = 2'd2;
  localparam logic [1:0] TaskRescale = 2'd3;

  localparam logic [6:0]  BiasCycles = 7'd100;
  localparam logic [4:0]  LossRun    = 5'd16;
  localparam logic [11:0] SettleRun  = 12'd64;
  localparam logic [11:0] PullLimit  = 12'd1023;
  localparam logic [11:0] ProbeLimit = 12'd255;
  localparam logic [11:0] RailRun    = 12'd64;
  localparam logic [9:0]  FineBottom = 10'd154;   // 15% of the FINE range
  localparam logic [9:0]  FineLow    = 10'd307;   // 30%
  localparam logic [9:0]  FineHigh   = 10'd716;   // 70%
  localparam logic [9:0]  FineTop    = 10'd870;   // 85%
  localparam logic [9:0]  FineFloor  = 10'd51;    // 5%
  localparam logic [9:0]  FineCeil   = 10'd972;   // 95%
  localparam logic [9:0]  FineMid    = 10'd512;
  localparam logic [21:0] MidScale   = {10'd512, 12'd0};
  localparam logic [9:0]  LockLimit  = 10'd1023;
  localparam logic [1:0]  MoveLimit  = 2'd3;
  localparam logic [6:0]  HopHold    = 7'd127;

  // Band step in FINE codes near 700 MHz, a little above the typical
  // corner's (about 160, slow about 260, fast about 110). The first move of
  // the band check then overshoots by at most half a step at the slow
  // corner, and every later move off the rails is one band, so the check
  // cannot cycle.
  localparam logic [8:0]  BandStep   = 9'd200;
  localparam logic [9:0]  TwoSteps   = 10'd300;   // 1.5 steps
  localparam logic [9:0]  ThreeSteps = 10'd500;   // 2.5 steps
  localparam logic [8:0]  StepMin    = 9'd8;

  localparam logic signed [14:0] TargetLow   = 15'sd307;
  localparam logic signed [14:0] TargetHigh  = 15'sd716;
  localparam logic signed [14:0] TargetTop   = 15'sd1023;
  localparam logic signed [18:0] PreloadMax  = 19'sd8191;
  localparam logic signed [18:0] PreloadMin  = -19'sd8192;

  logic [6:0]         bias_count;
  logic [11:0]        run_length;
  logic [11:0]        pull_length;
  logic [1:0]         moves;
  logic               railed;
  logic [9:0]         offset;
  logic [2:0]         count;
  logic [5:0]         band_above;
  logic [5:0]         band_below;
  logic [1:0]         probe;
  logic               settled;
  logic [5:0]         home_band;
  logic [9:0]         home_fine;
  logic [9:0]         probe_low;
  logic               check_single;
  logic               check_down;
  logic [8:0]         first_guess;
  logic [10:0]        probe_high;
  logic signed [10:0] difference;
  logic signed [10:0] measured;
  logic               measured_good;
  logic [8:0]         step_here;
  logic signed [5:0]  slope;
  logic signed [10:0] slope_raw;
  logic signed [10:0] above_raw;
  logic signed [10:0] below_raw;
  logic [8:0]         step_above;
  logic [8:0]         step_below;
  logic               steps_known;
  logic [8:0]         shift_step;
  logic [1:0]         hop;
  logic               hop_up;
  logic [6:0]         hold_off;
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
  // Band moves
  // ------------------------------------------------------------------

  // The band check's first move covers the FINE offset from mid-scale at
  // the nominal step, and every later move is one band. A railed FINE
  // hides how far the band is off, so it moves three bands first and two
  // after that.
  assign railed     = (fine < FineFloor) || (fine > FineCeil);
  assign offset     = (fine > FineMid) ? fine - FineMid : FineMid - fine;
  assign count      = (moves != 2'd0)                     ? {1'b0, railed, !railed}
                    : (railed || offset >= ThreeSteps)    ? 3'd3
                    : (offset >= TwoSteps)                ? 3'd2
                    :                                       3'd1;
  assign band_above = (band > 6'd63 - {3'd0, count}) ? 6'd63 : band + {3'd0, count};
  assign band_below = (band < {3'd0, count})         ? 6'd0  : band - {3'd0, count};

  // Move of the settled FINE from the home band's, or in the band check
  // from the FINE before the check's last move, which is kept in its place
  assign difference    = $signed({1'b0, home_fine}) - $signed({1'b0, fine});
  assign measured      = ((probe == 2'd0) ? check_down : probe[1]) ? -difference : difference;
  assign measured_good = settled && !railed
                      && measured >= $signed({2'd0, StepMin}) && measured <= 11'sd511;

  // Preloads of the neighbours. The upper one takes the move of FINE that
  // a single band move of the check made, where it started off the rails,
  // or else the nominal step, and the lower one the step just measured
  // where it holds.
  assign first_guess   = (moves != 2'd0 && check_single && home_fine != 10'd0 && home_fine != 10'd1023
                          && measured_good) ? measured[8:0] : BandStep;
  assign probe_low     = (fine > {1'b0, first_guess}) ? fine - {1'b0, first_guess} : 10'd0;
  assign probe_high    = {1'b0, home_fine} + (measured_good ? {1'b0, measured[9:0]} : {2'b00, first_guess});
  assign slope_raw     = $signed({2'b00, step_up}) - $signed({2'b00, step_down});

  // Step to the band above and below the present one. The capacitance is
  // linear in the code, so the step in FINE codes moves by about the same
  // amount from one band to the next. A step that would leave 0 to 511
  // codes keeps the present one.
  assign above_raw  = $signed({2'b00, step_here}) + 11'(slope);
  assign below_raw  = $signed({2'b00, step_here}) - 11'(slope);
  assign step_above = (above_raw[10:9] == 2'b00) ? above_raw[8:0] : step_here;
  assign step_below = (below_raw[10:9] == 2'b00) ? below_raw[8:0] : step_here;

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
                                       || state == StateTdc || state == StateRescale
                                       || state == StateNeighbour);

  // While in reset the filter holds the preset FINE
  assign filter_load = (state == StateReset) || load_pulse;
  assign load_value  = (state == StateReset) ? {fine_preset, 12'd0} : load_register;

  // ------------------------------------------------------------------
  // States
  // ------------------------------------------------------------------

  always_ff @(posedge CKFB or negedge RESETB) begin
    if (!RESETB) begin
      state             <= StateReset;
      band              <= 6'd0;
      shift             <= '0;
      step_up           <= '0;
      step_down         <= '0;
      moves             <= '0;
      probe             <= '0;
      settled           <= 1'b0;
      home_band         <= '0;
      home_fine         <= '0;
      check_single      <= 1'b0;
      check_down        <= 1'b0;
      step_here         <= BandStep;
      slope             <= '0;
      steps_known       <= 1'b0;
      shift_step        <= BandStep;
      hop               <= '0;
      hop_up            <= 1'b0;
      hold_off          <= '0;
      load_pulse        <= 1'b0;
      load_register     <= MidScale;
      calibration_start <= 1'b0;
      calibration_abort <= 1'b0;
      calibration_task  <= TaskSearch;
      calibrated        <= 1'b0;
      bias_count        <= '0;
      run_length        <= '0;
      pull_length       <= '0;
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
          probe       <= '0;
          step_here   <= BandStep;
          slope       <= '0;
          steps_known <= 1'b0;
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
          band        <= band_trial;
          probe       <= '0;
          step_here   <= BandStep;
          slope       <= '0;
          steps_known <= 1'b0;
          if (calibration_done) begin
            sync        <= 1'b1;
            moves       <= '0;
            run_length  <= '0;
            pull_length <= '0;
            state       <= StatePullIn;
          end
        end

        // Pull-in ends after a run of codes inside the TDC range. It is cut
        // short where FINE has railed, since the band check must then move
        // the band, and for a neighbour, whose FINE may rail.
        StatePullIn: begin
          pull_length <= pull_length + 12'd1;
          run_length  <= (saturated || slipped) ? 12'd0 : run_length + 12'd1;
          if (run_length == SettleRun || pull_length == PullLimit
              || (probe != 2'd0 && pull_length == ProbeLimit)
              || (pull_length >= RailRun && railed)) begin
            settled <= (run_length == SettleRun);
            state   <= (probe != 2'd0) ? StateNeighbour : StateBandCheck;
          end
        end

        // The settled FINE picks the band and moves it towards mid-scale.
        // The steps to both neighbours are then measured, unless a retune
        // kept them. After a retune the loop goes on to lock with its gains.
        StateBandCheck: begin
          run_length  <= '0;
          pull_length <= '0;
          if (moves != MoveLimit && fine > FineHigh && band != 6'd63) begin
            band          <= band_above;
            moves         <= moves + 2'd1;
            home_fine     <= fine;
            check_single  <= (count == 3'd1);
            check_down    <= 1'b0;
            steps_known   <= 1'b0;
            load_pulse    <= 1'b1;
            load_register <= MidScale;
            state         <= StatePullIn;
          end else if (moves != MoveLimit && fine < FineLow && band != 6'd0) begin
            band          <= band_below;
            moves         <= moves + 2'd1;
            home_fine     <= fine;
            check_single  <= (count == 3'd1);
            check_down    <= 1'b1;
            steps_known   <= 1'b0;
            load_pulse    <= 1'b1;
            load_register <= MidScale;
            state         <= StatePullIn;
          end else if (retuning && steps_known) begin
            retuning <= 1'b0;
            state    <= StateLocking;
          end else if (retuning && railed) begin
            load_pulse        <= 1'b1;
            load_register     <= MidScale;
            calibration_start <= 1'b1;
            calibration_task  <= TaskSearch;
            state             <= StateSearch;
          end else if (railed) begin
            failed <= 1'b1;
            state  <= StateLocking;
          end else begin
            home_band     <= band;
            home_fine     <= fine;
            step_up       <= '0;
            step_down     <= '0;
            load_pulse    <= 1'b1;
            state         <= StatePullIn;
            probe         <= 2'd1;
            load_register <= {probe_low, 12'd0};

            // The top band has no band above, so its own pull-in gives no step
            if (band != 6'd63)
              band <= band + 6'd1;
          end
        end

        // Band step to each neighbour from the settled FINE in it. A step
        // that did not settle, or whose FINE railed, is taken from the
        // other, or from the nominal step if both failed.
        StateNeighbour: begin
          run_length  <= '0;
          pull_length <= '0;
          case (probe)
            2'd1: begin
              step_up <= measured_good ? measured[8:0] : 9'd0;
              if (home_band != 6'd0) begin
                band          <= home_band - 6'd1;
                probe         <= 2'd2;
                load_pulse    <= 1'b1;
                load_register <= {(probe_high > 11'd1023) ? 10'd1023 : probe_high[9:0], 12'd0};
                state         <= StatePullIn;
              end else begin
                probe <= 2'd3;
              end
            end
            2'd2: begin
              step_down <= measured_good ? measured[8:0] : 9'd0;
              probe     <= 2'd3;
            end
            default: begin
              band          <= home_band;
              probe         <= '0;
              load_pulse    <= 1'b1;
              load_register <= {home_fine, 12'd0};
              step_here     <= (step_up != 9'd0) ? step_up : (step_down != 9'd0) ? step_down : BandStep;
              // A band's step differs from its neighbour's by the unit's
              // share of the capacitance, a few percent, so a difference of
              // more than 15 codes is the FINE curve's and is dropped
              slope         <= (step_up == 9'd0 || step_down == 9'd0
                                || slope_raw[10:4] != {7{slope_raw[10]}}) ? 6'sd0 : slope_raw[5:0];
              steps_known   <= 1'b1;
              if (retuning) begin
                retuning <= 1'b0;
                state    <= StateLocking;
              end else begin
                calibration_start <= 1'b1;
                calibration_task  <= TaskGain;
                state             <= StateGain;
              end
            end
          endcase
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
          pending    <= 1'b0;
          shifted    <= 1'b0;
          target     <= moved;
          shift_step <= step_here;
          state      <= StateShift;
        end

        // A band move is checked on the settled FINE, as at start-up. The
        // target is in FINE codes at the gain where it was measured, and the
        // DCO gain grows with the frequency as the band step does, so in
        // those codes the step grows by about 3% a band.
        StateShift: begin
          if (target > TargetHigh && band != 6'd63) begin
            band       <= band + 6'd1;
            target     <= target - $signed({6'd0, shift_step});
            shift_step <= shift_step + {5'd0, shift_step[8:5]};
            step_here  <= step_above;
            shifted    <= 1'b1;
          end else if (target < TargetLow && band != 6'd0) begin
            band       <= band - 6'd1;
            target     <= target + $signed({6'd0, shift_step - {5'd0, shift_step[8:5]}});
            shift_step <= shift_step - {5'd0, shift_step[8:5]};
            step_here  <= step_below;
            shifted    <= 1'b1;
          end else begin
            load_pulse    <= 1'b1;
            load_register <= {target_clamped, integral[11:0]};
            if (shifted) begin
              retuning    <= 1'b1;
              moves       <= '0;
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

      // Band step while locked. The integral takes the pair's band step
      // through the filter's dither register at the next edge, so the band
      // moves an edge later, at the edge where FINE takes the step.
      if (hold_off != 7'd0)
        hold_off <= hold_off - 7'd1;
      case (hop)
        2'd1: begin
          shift <= '0;
          hop   <= 2'd2;
        end
        2'd2: begin
          band      <= hop_up ? band + 6'd1 : band - 6'd1;
          step_here <= hop_up ? step_above : step_below;
          hold_off  <= HopHold;
          hop       <= 2'd0;
        end
        default: if (state == StateLocked && hold_off == 7'd0 && !saturated && !slipped
                     && !pending && !word_change && !reference_lost) begin
          if (fine > FineTop && band != 6'd63) begin
            shift  <= -$signed({1'b0, step_here});
            hop_up <= 1'b1;
            hop    <= 2'd1;
          end else if (fine < FineBottom && band != 6'd0) begin
            shift  <= $signed({1'b0, step_below});
            hop_up <= 1'b0;
            hop    <= 2'd1;
          end
        end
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
