// Crevo sequencer

module crevo_sequencer (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               enable,
  input  logic [1:0]         mode,
  input  logic               stored,
  input  logic               recentre,
  input  logic               refine,
  input  logic [29:0]        fcw,
  input  logic [15:0]        bias_wait,
  input  logic [15:0]        inv_period,
  input  logic [19:0]        dco_gain,
  input  logic [4:0]         coarse_stored,
  input  logic [3:0]         acq_stored,
  input  logic [13:0]        track_stored,
  input  logic [15:0]        acq_equivalent,
  input  logic [15:0]        acq_step,
  input  logic               lock_lost_clear,

  input  logic signed [19:0] phase_error,
  input  logic [6:0]         tdc_ones,
  input  logic [1:0]         tdc_dither,
  input  logic [13:0]        track_word,
  input  logic               lock_raw,

  output logic [2:0]         state,
  output logic               bias_en,
  output logic               counter_rst_n,
  output logic               tdc_cal,
  output logic               refine_dithering,
  output logic               sweeping,
  output logic               dither_hold,
  output logic [4:0]         coarse_code,
  output logic [3:0]         acq_code,
  output logic [13:0]        preset_word,
  output logic               loop_closed,
  output logic               hold_codes,
  output logic               hold_run,
  output logic               detector_run,
  output logic               align,
  output logic               filter_clear,
  output logic               filter_run,
  output logic               lock_clear,
  output logic               lock_run,
  output logic [29:0]        fcw_detector,
  output logic signed [17:0] word_offset,
  output logic               locked,
  output logic               lock_lost,
  output logic               error,
  output logic [2:0]         error_cause,

  output logic               inv_period_load,
  output logic [15:0]        inv_period_value,
  output logic               gain_load,
  output logic [19:0]        dco_gain_value,
  output logic [15:0]        acq_equivalent_value,
  output logic [15:0]        acq_step_value,
  output logic               coarse_load,
  output logic               acq_load
);

  // States as read in STATUS
  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] BAND     = 3'd2;
  localparam logic [2:0] TDC_CAL  = 3'd3;
  localparam logic [2:0] GAIN_CAL = 3'd4;
  localparam logic [2:0] ACQUIRE  = 3'd5;
  localparam logic [2:0] TRACK    = 3'd6;
  localparam logic [2:0] ERROR    = 3'd7;

  // Error causes
  localparam logic [2:0] CAUSE_FCW       = 3'd1;
  localparam logic [2:0] CAUSE_BAND_LOW  = 3'd2;
  localparam logic [2:0] CAUSE_BAND_HIGH = 3'd3;
  localparam logic [2:0] CAUSE_HEADROOM  = 3'd4;
  localparam logic [2:0] CAUSE_GAIN      = 3'd5;
  localparam logic [2:0] CAUSE_ACQ_RAIL  = 3'd6;
  localparam logic [2:0] CAUSE_TIMEOUT   = 3'd7;

  // Modes
  localparam logic [1:0] MODE_FREE = 2'd1;
  localparam logic [1:0] MODE_HOLD = 2'd2;

  // FCW range 88/3 to 92/3 in Q6.24, and 10 us of reference cycles for lock
  localparam logic [29:0] FCW_MIN       = 30'h1d555556;
  localparam logic [29:0] FCW_MAX       = 30'h1eaaaaaa;
  localparam logic [10:0] LOCK_TIMEOUT  = 11'd1200;
  localparam logic [5:0]  RECENTRE_HIGH = 6'd56;
  localparam logic [5:0]  RECENTRE_LOW  = 6'd7;
  localparam logic [6:0]  COOLDOWN      = 7'd64;
  localparam logic [13:0] MID_WORD      = 14'h2000;

  // Sweep in TDC_CAL: the DCO at least 1/32 cycle a reference cycle off an integer,
  // fractions with denominators up to 23 checked, two acquisition codes a move, and
  // three tries in all
  localparam logic [23:0] SWEEP_DISTANCE = 24'h080000;
  localparam logic [4:0]  SWEEP_PLACES   = 5'd24;
  localparam logic [3:0]  SWEEP_MOVE     = 4'd2;
  localparam logic [1:0]  SWEEP_TRIES    = 2'd2;

  // Phases of the sweep
  localparam logic [2:0] SWEEP_METER  = 3'd0;
  localparam logic [2:0] SWEEP_CHECK  = 3'd1;
  localparam logic [2:0] SWEEP_WINDOW = 3'd2;
  localparam logic [2:0] SWEEP_SOLVE  = 3'd3;

  // Last move of the acquisition bank
  localparam logic [1:0] MOVED_UP   = 2'd1;
  localparam logic [1:0] MOVED_DOWN = 2'd2;

  // Smallest drift spans that GAIN_CAL takes, a quarter of those of the reset
  // DCO_GAIN (32 tracking codes) and ACQ_STEP (one acquisition code) over 64 cycles
  localparam logic signed [27:0] GAIN_SPAN_MIN = 28'sd40920;
  localparam logic signed [27:0] ACQ_SPAN_MIN  = 28'sd36704;

  // Largest tracking offset taken from ACQUIRE's drift, 20 codes
  localparam logic signed [48:0] ESTIMATE_LIMIT = 49'sd5120;

  logic [29:0]        fcw_active;
  logic [2:0]         current;
  logic [2:0]         step;
  logic               launched;
  logic [15:0]        timer;
  logic [10:0]        lock_timer;
  logic               lock_seen;
  logic               locked_before;
  logic               holding_before;
  logic [6:0]         cooldown;
  logic signed [2:0]  acq_pending;
  logic [12:0]        period_sum;
  logic signed [27:0] drift_low;
  logic signed [27:0] drift_high;
  logic signed [27:0] drift_acq;
  logic               sweep_run;
  logic signed [29:0] sweep_offset;
  logic [1:0]         sweep_tries;
  logic [2:0]         sweep_phase;
  logic [4:0]         check_denominator;
  logic [23:0]        check_sum;
  logic               swept;
  logic signed [27:0] drift_before;
  logic [1:0]         acq_moved;
  logic               acq_return;
  logic signed [17:0] acquire_offset;

  logic               holding;
  logic               align_pulse;
  logic               leaving_hold;
  logic               running;
  logic               fcw_illegal;
  logic               meter_start;
  logic               sequencer_meter_start;
  logic               meter_done;
  logic signed [27:0] drift;
  logic [3:0]         meter_settle;
  logic [6:0]         meter_length;
  logic               band_start;
  logic               band_measure_start;
  logic [4:0]         band_coarse;
  logic [3:0]         band_acq;
  logic               band_done;
  logic               band_error_low;
  logic               band_error_high;
  logic               band_error_headroom;
  logic               divider_start;
  logic [39:0]        dividend;
  logic [27:0]        divisor;
  logic               divider_done;
  logic [39:0]        quotient;
  logic               refine_run;
  logic               refine_done;
  logic               refine_usable;
  logic [39:0]        refine_spread;
  logic [27:0]        refine_slope;
  logic signed [16:0] fcw_dither;
  logic [23:0]        fraction;
  logic [23:0]        distance;
  logic               refine_divider_done;
  logic [39:0]        refine_quotient;
  logic [16:0]        inv_low;
  logic [16:0]        inv_high;
  logic               refined_sane;
  logic               sweep_open;
  logic signed [29:0] sweep_estimate;
  logic [29:0]        sweep_frequency;
  logic [23:0]        sweep_fraction;
  logic [23:0]        check_distance;
  logic [23:0]        check_limit;
  logic               check_failed;
  logic signed [40:0] offset_product;
  logic signed [40:0] offset_share;
  logic signed [17:0] scaled_period;

  logic signed [27:0] gain_span;
  logic signed [27:0] acq_span;
  logic signed [27:0] acq_threshold;
  logic signed [30:0] fcw_delta;
  logic signed [51:0] delta_product;
  logic signed [27:0] delta_word;
  logic signed [27:0] word_after;
  logic signed [27:0] one_code;
  logic signed [27:0] shifted [1:3];
  logic signed [2:0]  acq_shift;
  logic               above;
  logic               beyond;
  logic signed [27:0] offset_after;
  logic signed [17:0] offset_step;
  logic signed [4:0]  acq_after;
  logic signed [27:0] drift_size;
  logic signed [27:0] drift_before_size;
  logic               acq_reversed;
  logic               acq_back;
  logic signed [27:0] settled_drift;
  logic signed [48:0] settled_product;
  logic signed [48:0] settled_word;
  logic signed [17:0] offset_estimate;
  logic signed [28:0] centre_sum;
  logic signed [27:0] centre_drift;
  logic [27:0]        centre_size;
  logic [31:0]        acq_codes;
  logic [3:0]         acq_move;

  assign state       = current;
  assign holding     = mode == MODE_HOLD;
  assign running     = current == TRACK && step == 3'd1;
  assign fcw_illegal = fcw < FCW_MIN || fcw > FCW_MAX;

  // Align on the sample that leaves hold, so that the filter does not see the drift of the hold
  assign leaving_hold = running && holding_before && !holding;
  assign align        = align_pulse || leaving_hold;

  // Outputs of the loop
  assign loop_closed  = current == TRACK;
  assign hold_codes   = current == ERROR;
  assign hold_run     = running && holding;
  assign filter_run   = running && !holding;
  assign lock_run     = running && !holding;
  assign detector_run = current == BAND || current == TDC_CAL || current == GAIN_CAL ||
                        current == ACQUIRE || current == TRACK;

  // Keep the lock detector clear unless the loop runs in TRACK, so that a lock
  // from an earlier stay never shows at a new entry
  assign lock_clear   = !running || !enable;
  assign locked       = lock_raw && running && enable;

  // Hold the TDC start dither at zero in TRACK until the first lock of the stay.
  // At ss one TDC step is more than the lock window of 1/16 cycle, so a dither
  // position that reads one code off breaks the lock count, and the loop hunts
  // between such positions for microseconds before 64 good samples come.
  assign dither_hold  = current == TRACK && !lock_seen;
  assign error        = current == ERROR;

  // Share one drift meter between the band search and the calibrations
  assign meter_start = band_measure_start || sequencer_meter_start;

  always_comb begin
    meter_settle = 4'd8;
    meter_length = 7'd64;
    if (current == BAND)    meter_length = 7'd32;
    if (current == ACQUIRE) begin
      meter_settle = 4'd4;
      meter_length = 7'd16;
    end
    if (current == TDC_CAL) begin
      meter_settle = 4'd4;
      meter_length = 7'd32;
    end
  end

  drift_meter meter (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (meter_start),
    .settle      (meter_settle),
    .length      (meter_length),
    .phase_error (phase_error),
    .done        (meter_done),
    .drift       (drift)
  );

  band_search search (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (band_start),
    .measure_done   (meter_done && current == BAND),
    .drift          (drift),
    .measure_start  (band_measure_start),
    .coarse_code    (band_coarse),
    .acq_code       (band_acq),
    .done           (band_done),
    .error_low      (band_error_low),
    .error_high     (band_error_high),
    .error_headroom (band_error_headroom)
  );

  divider #(.WIDTH(40), .DIVISOR_WIDTH(28)) calibration_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divider_start),
    .dividend (dividend),
    .divisor  (divisor),
    .done     (divider_done),
    .quotient (quotient)
  );

  // Refine the TDC period while locked, from the slope of the TDC word against
  // R_R - R_V. Keep the TDC_CAL figure within 1/2048 of an integer FCW, where the
  // reference edge crosses the DCO period fewer than twice a window.
  assign fraction   = fcw_active[23:0];
  assign distance   = fraction[23] ? 24'(25'h1000000 - 25'(fraction)) : fraction;
  // Run before the first lock of a TRACK stay as well, because a TDC_CAL figure far
  // enough off keeps the fractional error above the lock window. A swept figure
  // needs no such run.
  assign sweep_open = current == TDC_CAL && step == 3'd4 && sweep_phase == SWEEP_WINDOW;
  assign sweeping   = sweep_run && sweep_open;
  assign refine_run = sweeping ||
                      (running && !holding && refine && period_sum != '0 && distance >= 24'h002000 &&
                       ((!lock_seen && !swept) || (lock_raw && cooldown == '0)));

  period_refine refiner (
    .clk         (clk),
    .rst_n       (rst_n),
    .run         (refine_run),
    .early       (!lock_seen),
    .sweep       (sweeping),
    .swept       (swept),
    .tdc_ones    (tdc_ones),
    .tdc_dither  (tdc_dither),
    .phase_error (phase_error),
    .inv_period  (inv_period),
    .track_word  (track_word),
    .dco_gain    (dco_gain),
    .fcw_dither  (fcw_dither),
    .dithering   (refine_dithering),
    .done        (refine_done),
    .usable      (refine_usable),
    .spread      (refine_spread),
    .slope       (refine_slope)
  );

  // Let the reference accumulator follow the open-loop DCO during the sweep, so
  // that the phase error stays within its modulo over the window
  assign fcw_detector = fcw_active + 30'(fcw_dither) + (sweep_open ? 30'(sweep_offset) : 30'd0);

  // Take the DCO frequency of the sweep from the drift over 32 cycles, in Q6.24
  assign sweep_estimate  = -(30'(drift) <<< 3);
  assign sweep_frequency = fcw_active + 30'(sweep_offset);
  assign sweep_fraction  = sweep_frequency[23:0];

  // Check that the window's places are not too few. Near a fraction p/q the DCO
  // visits q places, each drifting by N |q f - p| / q cycles over a window of N
  // cycles, which must make up the 24 of 64 bins that the refiner asks for. An
  // integer needs a wider distance, so that the sweep crosses the period often.
  assign check_distance = check_sum[23] ? 24'(25'h1000000 - 25'(check_sum)) : check_sum;

  always_comb begin
    check_limit = 24'(SWEEP_PLACES - check_denominator) << 9;
    if (check_denominator == 5'd1) check_limit = SWEEP_DISTANCE;
  end

  assign check_failed = check_distance < check_limit;

  // Scale the swept period from the sweep's frequency to FCW times FREF. The
  // factor FCW / (FCW + offset) is taken as 1 - offset / 30, which is within 0.02 %
  // for offsets up to 1/4 cycle a reference cycle over the FCW range.
  assign offset_product = 41'($signed({1'b0, refine_quotient[15:0]})) * 41'($signed(sweep_offset[24:0]));
  assign offset_share   = (offset_product >>> 5) + (offset_product >>> 9) + (offset_product >>> 13) +
                          (offset_product >>> 17);
  assign scaled_period  = 18'(refine_quotient[15:0]) - 18'(offset_share >>> 24);

  divider #(.WIDTH(40), .DIVISOR_WIDTH(28)) refine_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (refine_done && refine_usable),
    .dividend (refine_spread),
    .divisor  (refine_slope),
    .done     (refine_divider_done),
    .quotient (refine_quotient)
  );

  // Take a refined period only within 1/4 of the present one, which leaves room
  // for the 11 % error of TDC_CAL on the plant fitted at tt
  assign inv_low      = 17'(inv_period) - 17'(inv_period[15:2]);
  assign inv_high     = 17'(inv_period) + 17'(inv_period[15:2]);
  assign refined_sane = refine_quotient[39:16] == '0 && 17'(refine_quotient[15:0]) >= inv_low &&
                        17'(refine_quotient[15:0]) <= inv_high;

  // Gain calibration spans, where a higher code must give a smaller drift
  assign gain_span     = drift_low - drift_high;
  assign acq_span      = drift_high - drift_acq;
  assign acq_threshold = 28'(acq_step) <<< 3;

  // Predict the acquisition code from the drift at mid word, the mean of the
  // drifts at codes 16 and 48, over the drift of one acquisition code
  assign centre_sum   = 29'(drift_low) + 29'(drift_high);
  assign centre_drift = 28'(centre_sum >>> 1);
  assign centre_size  = centre_drift < 0 ? 28'(-centre_drift) : 28'(centre_drift);
  assign acq_codes    = quotient[39:8] + 32'(quotient[7]);
  assign acq_move     = acq_codes > 32'd7 ? 4'd7 : acq_codes[3:0];

  // Feed a FCW change forward in tracking codes with 8 fractional bits
  assign fcw_delta     = $signed({1'b0, fcw}) - $signed({1'b0, fcw_active});
  assign delta_product = 52'(fcw_delta) * 52'($signed({1'b0, dco_gain}));
  assign delta_word    = 28'(delta_product >>> 24);
  assign word_after    = $signed({14'd0, track_word}) + delta_word;

  // Move up to three acquisition codes when the word would leave the window
  // between the re-centring thresholds, and go back to BAND beyond that
  assign one_code   = 28'($signed({1'b0, acq_equivalent}));
  assign shifted[1] = word_after - one_code;
  assign shifted[2] = word_after - (one_code <<< 1);
  assign shifted[3] = word_after - (one_code <<< 1) - one_code;

  function automatic logic in_window(input logic signed [27:0] word);
    return word >= $signed({14'd0, RECENTRE_LOW + 6'd1, 8'd0}) && word < $signed({14'd0, RECENTRE_HIGH, 8'd0});
  endfunction

  assign above = word_after >= $signed({14'd0, RECENTRE_HIGH, 8'd0});

  always_comb begin
    beyond    = 1'b0;
    acq_shift = '0;
    if (in_window(word_after))                                   acq_shift = 3'sd0;
    else if (above && in_window(shifted[1]))                     acq_shift = 3'sd1;
    else if (above && in_window(shifted[2]))                     acq_shift = 3'sd2;
    else if (above && in_window(shifted[3]))                     acq_shift = 3'sd3;
    else if (!above && in_window(word_after + one_code))         acq_shift = -3'sd1;
    else if (!above && in_window(word_after + (one_code <<< 1))) acq_shift = -3'sd2;
    else if (!above && in_window(word_after + (one_code <<< 1) + one_code)) acq_shift = -3'sd3;
    else                                                         beyond = 1'b1;
  end

  // Settle ACQUIRE on the nearer of two codes once the drift changes sign, since
  // a target near half a step between them reads outside the threshold from both
  assign drift_size        = drift < 0 ? -drift : drift;
  assign drift_before_size = drift_before < 0 ? -drift_before : drift_before;
  assign acq_reversed      = (acq_moved == MOVED_UP && drift < -acq_threshold) ||
                             (acq_moved == MOVED_DOWN && drift > acq_threshold);
  assign acq_back          = acq_reversed && drift_before_size < drift_size;

  // Start TRACK with the tracking word offset by the last drift of ACQUIRE, in
  // codes with 8 fractional bits, so that the first gear does not have to take
  // out up to half an acquisition step. A drift over 16 cycles times DCO_GAIN
  // gives the offset after a shift of 20.
  assign settled_drift   = acq_back ? drift_before : drift;
  assign settled_product = 49'(settled_drift) * $signed({29'd0, dco_gain});
  assign settled_word    = settled_product >>> 20;

  always_comb begin
    if (settled_word > ESTIMATE_LIMIT)       offset_estimate = 18'(ESTIMATE_LIMIT);
    else if (settled_word < -ESTIMATE_LIMIT) offset_estimate = 18'(-ESTIMATE_LIMIT);
    else                                     offset_estimate = 18'(settled_word);
  end

  assign acq_after    = $signed({1'b0, acq_code}) + 5'(acq_shift);
  assign offset_after = 28'(word_offset) + delta_word - 28'(acq_shift) * one_code;
  assign offset_step  = $signed({2'b0, acq_equivalent});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current               <= IDLE;
      step                  <= '0;
      launched              <= 1'b0;
      timer                 <= '0;
      lock_timer            <= '0;
      lock_seen             <= 1'b0;
      locked_before         <= 1'b0;
      holding_before        <= 1'b0;
      cooldown              <= '0;
      acq_pending           <= '0;
      period_sum            <= '0;
      drift_low             <= '0;
      drift_high            <= '0;
      drift_acq             <= '0;
      sweep_run             <= 1'b0;
      sweep_offset          <= '0;
      sweep_tries           <= '0;
      sweep_phase           <= SWEEP_METER;
      check_denominator     <= '0;
      check_sum             <= '0;
      swept                 <= 1'b0;
      drift_before          <= '0;
      acq_moved             <= '0;
      acq_return            <= 1'b0;
      acquire_offset        <= '0;
      bias_en               <= 1'b0;
      counter_rst_n         <= 1'b0;
      tdc_cal               <= 1'b0;
      coarse_code           <= 5'd16;
      acq_code              <= 4'd8;
      preset_word           <= MID_WORD;
      align_pulse           <= 1'b0;
      filter_clear          <= 1'b0;
      fcw_active            <= 30'h1e000000;
      word_offset           <= '0;
      lock_lost             <= 1'b0;
      error_cause           <= '0;
      sequencer_meter_start <= 1'b0;
      band_start            <= 1'b0;
      divider_start         <= 1'b0;
      dividend              <= '0;
      divisor               <= '0;
      inv_period_load       <= 1'b0;
      inv_period_value      <= '0;
      gain_load             <= 1'b0;
      dco_gain_value        <= '0;
      acq_equivalent_value  <= '0;
      acq_step_value        <= '0;
      coarse_load           <= 1'b0;
      acq_load              <= 1'b0;
    end else begin
      sequencer_meter_start <= 1'b0;
      band_start            <= 1'b0;
      divider_start         <= 1'b0;
      align_pulse           <= 1'b0;
      filter_clear          <= 1'b0;
      inv_period_load       <= 1'b0;
      gain_load             <= 1'b0;
      coarse_load           <= 1'b0;
      acq_load              <= 1'b0;

      if (lock_lost_clear) lock_lost <= 1'b0;

      // Time the lock from the start of acquisition
      if (current == ACQUIRE || current == TRACK) begin
        if (lock_timer != LOCK_TIMEOUT) lock_timer <= lock_timer + 11'd1;
      end else begin
        lock_timer <= '0;
        lock_seen  <= 1'b0;
      end

      // Take a refined period while locked
      if (refine_divider_done && running && refined_sane) begin
        inv_period_load  <= 1'b1;
        inv_period_value <= refine_quotient[15:0];
      end

      if (!enable) begin
        current       <= IDLE;
        step          <= '0;
        launched      <= 1'b0;
        bias_en       <= 1'b0;
        counter_rst_n <= 1'b0;
        tdc_cal       <= 1'b0;
        coarse_code   <= coarse_stored;
        acq_code      <= acq_stored;
        preset_word   <= track_stored;
        fcw_active    <= fcw;
        word_offset   <= '0;
        lock_lost     <= 1'b0;
        error_cause   <= '0;
        period_sum    <= '0;
        sweep_run     <= 1'b0;
        swept         <= 1'b0;
        acquire_offset <= '0;

      // Flag a FCW out of range without a search
      end else if (fcw_illegal && mode != MODE_FREE && current != ERROR) begin
        current     <= ERROR;
        error_cause <= CAUSE_FCW;
        tdc_cal     <= 1'b0;
        sweep_run   <= 1'b0;

      // Set the codes from the registers in free run
      end else if (mode == MODE_FREE && current != ERROR) begin
        current       <= IDLE;
        bias_en       <= 1'b1;
        counter_rst_n <= 1'b1;
        tdc_cal       <= 1'b0;
        coarse_code   <= coarse_stored;
        acq_code      <= acq_stored;
        preset_word   <= track_stored;
        fcw_active    <= fcw;

      end else begin
        case (current)
          IDLE: begin
            current       <= BIAS;
            timer         <= bias_wait;
            bias_en       <= 1'b1;
            counter_rst_n <= 1'b0;
            coarse_code   <= coarse_stored;
            acq_code      <= acq_stored;
            preset_word   <= track_stored;
            fcw_active    <= fcw;
            period_sum    <= '0;
            swept         <= 1'b0;
            acquire_offset <= '0;
          end

          // Wait for the bias and the DCO, then release the counter
          BIAS: begin
            coarse_code <= coarse_stored;
            acq_code    <= acq_stored;
            preset_word <= track_stored;
            fcw_active  <= fcw;
            if (timer == '0) begin
              counter_rst_n <= 1'b1;
              step          <= '0;
              if (stored) begin
                current <= TRACK;
                timer   <= 16'd4;
              end else begin
                current    <= BAND;
                band_start <= 1'b1;
              end
            end else begin
              timer <= timer - 16'd1;
            end
          end

          BAND: begin
            coarse_code <= band_coarse;
            acq_code    <= band_acq;
            preset_word <= MID_WORD;
            if (fcw != fcw_active) begin
              fcw_active <= fcw;
              band_start <= 1'b1;
            end else if (band_done) begin
              if (band_error_low) begin
                current     <= ERROR;
                error_cause <= CAUSE_BAND_LOW;
              end else if (band_error_high) begin
                current     <= ERROR;
                error_cause <= CAUSE_BAND_HIGH;
              end else if (band_error_headroom) begin
                current     <= ERROR;
                error_cause <= CAUSE_HEADROOM;
              end else begin
                coarse_load <= 1'b1;
                current     <= TDC_CAL;
                step        <= '0;
                timer       <= 16'd8;
                tdc_cal     <= 1'b1;
                period_sum  <= '0;
                acq_code    <= 4'd8;
                swept       <= 1'b0;
              end
            end
          end

          // Average one DCO period in TDC steps over 16 cycles, then sweep
          TDC_CAL: begin
            preset_word <= MID_WORD;
            case (step)
              3'd0: begin
                if (timer == '0) begin
                  step  <= 3'd1;
                  timer <= 16'd16;
                end else begin
                  timer <= timer - 16'd1;
                end
              end
              3'd1: begin
                period_sum <= period_sum + 13'(tdc_ones);
                timer      <= timer - 16'd1;
                if (timer == 16'd1) begin
                  step    <= 3'd2;
                  tdc_cal <= 1'b0;
                end
              end
              3'd2: begin
                divider_start <= 1'b1;
                dividend      <= 40'h100000;
                divisor       <= 28'(period_sum);
                step          <= 3'd3;
              end
              3'd3: begin
                if (divider_done) begin
                  inv_period_load  <= 1'b1;
                  inv_period_value <= quotient[39:16] != '0 ? 16'hffff : quotient[15:0];
                  launched         <= 1'b0;
                  sweep_tries      <= '0;
                  sweep_phase      <= SWEEP_METER;
                  if (refine) begin
                    step <= 3'd4;
                  end else begin
                    current <= GAIN_CAL;
                    step    <= '0;
                  end
                end
              end

              // Sweep the DCO edge across the quantiser in open loop, with CAL low
              3'd4: begin
                case (sweep_phase)
                  // Measure the drift, which gives the DCO frequency
                  SWEEP_METER: begin
                    if (!launched) begin
                      sequencer_meter_start <= 1'b1;
                      launched              <= 1'b1;
                    end else if (meter_done) begin
                      launched          <= 1'b0;
                      sweep_offset      <= sweep_estimate;
                      check_sum         <= 24'(fcw_active + 30'(sweep_estimate));
                      check_denominator <= 5'd1;
                      sweep_phase       <= SWEEP_CHECK;
                    end
                  end

                  // Step through the denominators, and move the DCO two
                  // acquisition codes away from the nearest integer on a failure.
                  // Run the window anyway once the tries are used up, where the
                  // refiner's own bin count decides.
                  SWEEP_CHECK: begin
                    if (check_failed && sweep_tries != SWEEP_TRIES) begin
                      sweep_tries <= sweep_tries + 2'd1;
                      acq_code    <= sweep_fraction[23] ? acq_code - SWEEP_MOVE : acq_code + SWEEP_MOVE;
                      sweep_phase <= SWEEP_METER;
                    end else if (check_failed || check_denominator == SWEEP_PLACES - 5'd1) begin
                      sweep_run   <= 1'b1;
                      align_pulse <= 1'b1;
                      sweep_phase <= SWEEP_WINDOW;
                    end else begin
                      check_denominator <= check_denominator + 5'd1;
                      check_sum         <= check_sum + sweep_fraction;
                    end
                  end

                  // Fit one window, with the reference accumulator following the DCO
                  SWEEP_WINDOW: begin
                    if (refine_done) begin
                      sweep_run <= 1'b0;
                      if (refine_usable) begin
                        sweep_phase <= SWEEP_SOLVE;
                      end else begin
                        current <= GAIN_CAL;
                        step    <= '0;
                      end
                    end
                  end

                  // Take the period scaled from the sweep's frequency to FCW
                  default: begin
                    if (refine_divider_done) begin
                      if (refined_sane) begin
                        inv_period_load  <= 1'b1;
                        inv_period_value <= scaled_period[17:16] != '0 ? 16'hffff : scaled_period[15:0];
                        swept            <= 1'b1;
                      end
                      current <= GAIN_CAL;
                      step    <= '0;
                    end
                  end
                endcase
              end

              default: ;
            endcase
          end

          // Measure the drift at tracking codes 16 and 48, and one acquisition code up
          GAIN_CAL: begin
            case (step)
              3'd0, 3'd1, 3'd2: begin
                acq_code    <= step == 3'd2 ? 4'd9 : 4'd8;
                preset_word <= step == 3'd0 ? 14'h1000 : 14'h3000;
                if (!launched) begin
                  sequencer_meter_start <= 1'b1;
                  launched              <= 1'b1;
                end else if (meter_done) begin
                  if (step == 3'd0)      drift_low  <= drift;
                  else if (step == 3'd1) drift_high <= drift;
                  else                   drift_acq  <= drift;
                  step     <= step + 3'd1;
                  launched <= 1'b0;
                end
              end
              // Flag a weak or stuck bank rather than clamp its gain
              3'd3: begin
                if (gain_span < GAIN_SPAN_MIN || acq_span < ACQ_SPAN_MIN) begin
                  current     <= ERROR;
                  error_cause <= CAUSE_GAIN;
                end else begin
                  divider_start <= 1'b1;
                  dividend      <= 40'h800000000;
                  divisor       <= gain_span;
                  step          <= 3'd4;
                end
              end
              3'd4: begin
                if (divider_done) begin
                  if (quotient[39:20] != '0) begin
                    current     <= ERROR;
                    error_cause <= CAUSE_GAIN;
                  end else begin
                    dco_gain_value <= quotient[19:0];
                    divider_start  <= 1'b1;
                    dividend       <= {acq_span[26:0], 13'd0};
                    divisor        <= gain_span;
                    step           <= 3'd5;
                  end
                end
              end
              3'd5: begin
                if (divider_done) begin
                  if (quotient[39:16] != '0 || acq_span[27:22] != '0) begin
                    current     <= ERROR;
                    error_cause <= CAUSE_GAIN;
                  end else begin
                    acq_equivalent_value <= quotient[15:0];
                    acq_step_value       <= acq_span[21:6];
                    gain_load            <= 1'b1;
                    divider_start        <= 1'b1;
                    dividend             <= {4'd0, centre_size, 8'd0};
                    divisor              <= acq_span;
                    step                 <= 3'd6;
                  end
                end
              end
              default: begin
                if (divider_done) begin
                  current     <= ACQUIRE;
                  step        <= '0;
                  launched    <= 1'b0;
                  acq_code    <= centre_drift < 0 ? 4'd8 - acq_move : 4'd8 + acq_move;
                  preset_word <= MID_WORD;
                  acq_moved   <= '0;
                  acq_return  <= 1'b0;
                end
              end
            endcase
          end

          // Step the acquisition bank until the drift is within half a step
          ACQUIRE: begin
            if (lock_timer == LOCK_TIMEOUT) begin
              current     <= ERROR;
              error_cause <= CAUSE_TIMEOUT;
            end else if (acq_return) begin
              acq_return <= 1'b0;
              acq_load   <= 1'b1;
              current    <= TRACK;
              step       <= '0;
              timer      <= 16'd4;
            end else if (!launched) begin
              sequencer_meter_start <= 1'b1;
              launched              <= 1'b1;
            end else if (meter_done) begin
              launched       <= 1'b0;
              drift_before   <= drift;
              acquire_offset <= offset_estimate;

              // Go back one code when the previous one was nearer
              if (acq_reversed) begin
                if (acq_back) begin
                  acq_code   <= acq_moved == MOVED_UP ? acq_code - 4'd1 : acq_code + 4'd1;
                  acq_return <= 1'b1;
                end else begin
                  acq_load <= 1'b1;
                  current  <= TRACK;
                  step     <= '0;
                  timer    <= 16'd4;
                end
              end else if (drift > acq_threshold) begin
                if (acq_code == 4'd15) begin
                  current     <= ERROR;
                  error_cause <= CAUSE_ACQ_RAIL;
                end else begin
                  acq_code  <= acq_code + 4'd1;
                  acq_moved <= MOVED_UP;
                end
              end else if (drift < -acq_threshold) begin
                if (acq_code == 4'd0) begin
                  current     <= ERROR;
                  error_cause <= CAUSE_ACQ_RAIL;
                end else begin
                  acq_code  <= acq_code - 4'd1;
                  acq_moved <= MOVED_DOWN;
                end
              end else begin
                acq_load <= 1'b1;
                current  <= TRACK;
                step     <= '0;
                timer    <= 16'd4;
              end
            end
          end

          TRACK: begin
            // Keep the preset of the path taken, the stored word from BIAS or mid word from GAIN_CAL
            if (step == 3'd0) begin
              filter_clear   <= 1'b1;
              word_offset    <= acquire_offset;
              locked_before  <= 1'b0;
              holding_before <= 1'b0;
              cooldown       <= COOLDOWN;
              acq_pending    <= '0;
              if (timer == '0) begin
                align_pulse <= 1'b1;
                step        <= 3'd1;
              end else begin
                timer <= timer - 16'd1;
              end
            end else begin
              holding_before <= holding;

              locked_before <= lock_raw;
              if (lock_raw) lock_seen <= 1'b1;
              if (locked_before && !lock_raw && !holding) lock_lost <= 1'b1;

              if (cooldown != '0) cooldown <= cooldown - 7'd1;

              // Apply the acquisition step with its tracking offset
              acq_code    <= 4'($signed({1'b0, acq_code}) + 5'(acq_pending));
              acq_pending <= '0;

              if (!lock_seen && lock_timer == LOCK_TIMEOUT) begin
                current     <= ERROR;
                error_cause <= CAUSE_TIMEOUT;
              end else if (!holding) begin
                // Take a FCW write only once a pending acquisition step has been
                // applied, because its shift is checked against the present code
                if (fcw != fcw_active) begin
                  if (acq_pending == '0) begin
                    fcw_active <= fcw;
                    cooldown   <= COOLDOWN;
                    swept      <= 1'b0;
                    if (beyond || acq_after < 0 || acq_after > 5'sd15 ||
                        offset_after > 28'sd131071 || offset_after < -28'sd131072) begin
                      current    <= BAND;
                      band_start <= 1'b1;
                      period_sum <= '0;
                    end else begin
                      word_offset <= 18'(offset_after);
                      acq_pending <= acq_shift;
                    end
                  end
                end else if (recentre && cooldown == '0 && acq_pending == '0) begin
                  if (track_word[13:8] >= RECENTRE_HIGH && acq_code != 4'd15) begin
                    swept       <= 1'b0;
                    acq_pending <= 3'sd1;
                    word_offset <= word_offset - offset_step;
                    cooldown    <= COOLDOWN;
                  end else if (track_word[13:8] <= RECENTRE_LOW && acq_code != 4'd0) begin
                    swept       <= 1'b0;
                    acq_pending <= -3'sd1;
                    word_offset <= word_offset + offset_step;
                    cooldown    <= COOLDOWN;
                  end
                end
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
