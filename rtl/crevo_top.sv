// Crevo logic top

module crevo_top #(
  parameter int TDC_STAGES = 66
) (
  input  logic                  fref,
  input  logic                  rst_n,
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [7:0]            paddr,
  input  logic [31:0]           pwdata,
  output logic [31:0]           prdata,
  output logic                  pready,
  output logic                  pslverr,
  input  logic [TDC_STAGES-1:0] tdc_code,
  input  logic [4:0]            count_code,
  output logic                  tdc_cal,
  output logic                  bias_en,
  output logic                  counter_rst_n,
  output logic [4:0]            coarse_code,
  output logic [3:0]            acq_code,
  output logic [5:0]            track_code,
  output logic [1:0]            tdc_dither,
  output logic                  locked,
  output logic                  lock_lost,
  output logic                  error,
  output logic [2:0]            state
);

  // Every flop runs on the falling FREF edge, as in crevo_core
  logic clk;
  assign clk = ~fref;

  logic [TDC_STAGES-1:0] tdc_sample;
  logic [4:0]            count_sample;
  logic [6:0]            tdc_ones;
  logic [1:0]            dither_sample;

  logic               enable;
  logic [1:0]         mode;
  logic               stored;
  logic               recentre;
  logic               refine;
  logic               tdc_dither_enable;
  logic               refine_dithering;
  logic               sweeping;
  logic               dither_hold;
  logic [29:0]        fcw;
  logic [3:0]         gear1_alpha;
  logic [3:0]         gear1_rho;
  logic [3:0]         gear2_alpha;
  logic [3:0]         gear2_rho;
  logic [7:0]         lock_count;
  logic [15:0]        gear_cycles;
  logic [15:0]        bias_wait;
  logic [15:0]        inv_period;
  logic [19:0]        dco_gain;
  logic [4:0]         coarse_stored;
  logic [3:0]         acq_stored;
  logic [13:0]        track_stored;
  logic [15:0]        acq_equivalent;
  logic [15:0]        acq_step;
  logic               lock_lost_clear;

  logic [2:0]         error_cause;
  logic [13:0]        preset_word;
  logic               loop_closed;
  logic               hold_codes;
  logic               hold_run;
  logic               detector_run;
  logic               align;
  logic               filter_clear;
  logic               filter_run;
  logic               filter_valid;
  logic signed [19:0] filter_error;
  logic               lock_clear;
  logic               lock_run;
  logic [29:0]        fcw_detector;
  logic signed [17:0] word_offset;
  logic               inv_period_load;
  logic [15:0]        inv_period_value;
  logic               gain_load;
  logic [19:0]        dco_gain_value;
  logic [15:0]        acq_equivalent_value;
  logic [15:0]        acq_step_value;
  logic               coarse_load;
  logic               acq_load;

  logic signed [19:0] raw_error;
  logic signed [19:0] detector_error;
  logic signed [19:0] phase_error;
  logic signed [21:0] tune;
  logic [13:0]        loop_word;
  logic [13:0]        dither_word;
  logic               clamp_high;
  logic               clamp_low;
  logic               held_high;
  logic               held_low;
  logic               at_rail;
  logic               lock_raw;

  function automatic logic [6:0] count_ones(input logic [TDC_STAGES-1:0] word);
    logic [6:0] total;
    total = '0;
    for (int i = 0; i < TDC_STAGES; i++) total = total + {6'd0, word[i]};
    return total;
  endfunction

  // Capture the measurement
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tdc_sample   <= '0;
      dither_sample <= '0;
      count_sample <= '0;
    end else begin
      tdc_sample   <= tdc_code;
      dither_sample <= tdc_dither;
      count_sample <= count_code;
    end
  end

  assign tdc_ones = count_ones(tdc_sample);

  crevo_registers registers (
    .clk                  (clk),
    .rst_n                (rst_n),
    .psel                 (psel),
    .penable              (penable),
    .pwrite               (pwrite),
    .paddr                (paddr),
    .pwdata               (pwdata),
    .prdata               (prdata),
    .pready               (pready),
    .pslverr              (pslverr),
    .enable               (enable),
    .mode                 (mode),
    .stored               (stored),
    .recentre             (recentre),
    .refine               (refine),
    .tdc_dither_enable    (tdc_dither_enable),
    .fcw                  (fcw),
    .gear1_alpha          (gear1_alpha),
    .gear1_rho            (gear1_rho),
    .gear2_alpha          (gear2_alpha),
    .gear2_rho            (gear2_rho),
    .lock_count           (lock_count),
    .gear_cycles          (gear_cycles),
    .bias_wait            (bias_wait),
    .inv_period           (inv_period),
    .dco_gain             (dco_gain),
    .coarse_stored        (coarse_stored),
    .acq_stored           (acq_stored),
    .track_stored         (track_stored),
    .acq_equivalent       (acq_equivalent),
    .acq_step             (acq_step),
    .lock_lost_clear      (lock_lost_clear),
    .state                (state),
    .locked               (locked),
    .lock_lost            (lock_lost),
    .error                (error),
    .error_cause          (error_cause),
    .coarse_code          (coarse_code),
    .acq_code             (acq_code),
    .track_code           (track_code),
    .phase_error          (phase_error),
    .inv_period_load      (inv_period_load),
    .inv_period_value     (inv_period_value),
    .gain_load            (gain_load),
    .dco_gain_value       (dco_gain_value),
    .acq_equivalent_value (acq_equivalent_value),
    .acq_step_value       (acq_step_value),
    .coarse_load          (coarse_load),
    .coarse_value         (coarse_code),
    .acq_load             (acq_load),
    .acq_value            (acq_code)
  );

  crevo_sequencer sequencer (
    .clk                  (clk),
    .rst_n                (rst_n),
    .enable               (enable),
    .mode                 (mode),
    .stored               (stored),
    .recentre             (recentre),
    .refine               (refine),
    .fcw                  (fcw),
    .bias_wait            (bias_wait),
    .inv_period           (inv_period),
    .dco_gain             (dco_gain),
    .coarse_stored        (coarse_stored),
    .acq_stored           (acq_stored),
    .track_stored         (track_stored),
    .acq_equivalent       (acq_equivalent),
    .acq_step             (acq_step),
    .lock_lost_clear      (lock_lost_clear),
    .phase_error          (detector_error),
    .tdc_ones             (tdc_ones),
    .tdc_dither           (dither_sample),
    .track_word           (loop_word),
    .lock_raw             (lock_raw),
    .state                (state),
    .bias_en              (bias_en),
    .counter_rst_n        (counter_rst_n),
    .tdc_cal              (tdc_cal),
    .refine_dithering     (refine_dithering),
    .sweeping             (sweeping),
    .dither_hold          (dither_hold),
    .coarse_code          (coarse_code),
    .acq_code             (acq_code),
    .preset_word          (preset_word),
    .loop_closed          (loop_closed),
    .hold_codes           (hold_codes),
    .hold_run             (hold_run),
    .detector_run         (detector_run),
    .align                (align),
    .filter_clear         (filter_clear),
    .filter_run           (filter_run),
    .lock_clear           (lock_clear),
    .lock_run             (lock_run),
    .fcw_detector         (fcw_detector),
    .word_offset          (word_offset),
    .locked               (locked),
    .lock_lost            (lock_lost),
    .error                (error),
    .error_cause          (error_cause),
    .inv_period_load      (inv_period_load),
    .inv_period_value     (inv_period_value),
    .gain_load            (gain_load),
    .dco_gain_value       (dco_gain_value),
    .acq_equivalent_value (acq_equivalent_value),
    .acq_step_value       (acq_step_value),
    .coarse_load          (coarse_load),
    .acq_load             (acq_load)
  );

  phase_detector #(.TDC_STAGES(TDC_STAGES)) detector (
    .clk          (clk),
    .rst_n        (rst_n),
    .sample_valid (detector_run),
    .align        (align),
    .tdc_code     (tdc_sample),
    .count_code   (count_sample),
    .fcw          (fcw_detector),
    .inv_period   (inv_period),
    .phase_offset (20'sd0),
    .phase_error  (raw_error)
  );

  // Read each TDC code at its middle, half a step above its lower edge. A code
  // counts the whole steps of the interval, so without this the error of a DCO
  // edge inside one step reads 0 or a whole step. At ss a whole step is more
  // than the lock window of 1/16 cycle, and near an integer FCW the loop then
  // rests at the edge of the step and the lock count restarts at every crossing.
  assign detector_error = raw_error + 20'(inv_period >> 1);

  // Run the filter on a zero error in hold. Its integral then stays as the
  // loop left it and is its whole output, so the sigma-delta keeps dithering
  // the tracking bank at the locked mean word instead of freezing one code.
  assign filter_valid = filter_run || hold_run;
  assign filter_error = hold_run ? 20'sd0 : detector_error;

  loop_filter filter (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (filter_clear),
    .sample_valid (filter_valid),
    .gear1_alpha  (gear1_alpha),
    .gear1_rho    (gear1_rho),
    .gear2_alpha  (gear2_alpha),
    .gear2_rho    (gear2_rho),
    .phase_error  (filter_error),
    .gear_cycles  (gear_cycles),
    .hold_high    (held_high),
    .hold_low     (held_low),
    .tune         (tune)
  );

  gain_normaliser normaliser (
    .tune         (tune),
    .dco_gain     (dco_gain),
    .track_preset (preset_word),
    .word_offset  (word_offset),
    .track_word   (loop_word),
    .clamp_high   (clamp_high),
    .clamp_low    (clamp_low),
    .at_rail      (at_rail)
  );

  // Remember a clamped word, so that the integrator does not wind up against the rail
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_high <= 1'b0;
      held_low  <= 1'b0;
    end else if (filter_clear) begin
      held_high <= 1'b0;
      held_low  <= 1'b0;
    end else if (filter_run) begin
      held_high <= clamp_high;
      held_low  <= clamp_low;
    end
  end

  assign dither_word = loop_closed ? loop_word : preset_word;

  sigma_delta #(.RESET_CODE(1'b1)) dither (
    .clk        (clk),
    .rst_n      (rst_n),
    .hold       (hold_codes),
    .track_word (dither_word),
    .track_code (track_code)
  );

  lock_detector lock (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (lock_clear),
    .sample_valid (lock_run),
    .phase_error  (detector_error),
    .lock_count   (lock_count),
    .at_rail      (at_rail),
    .locked       (lock_raw)
  );

  // Hold the start dither off while the refinement dithers the reference phase. At a
  // fraction of 1/4 or 1/2 both patterns repeat together, and the quantisation of the
  // TDC word then no longer averages out of the fit.
  tdc_dither start_dither (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (tdc_dither_enable && !refine_dithering && !dither_hold),
    .scramble (sweeping),
    .dither   (tdc_dither)
  );

  // Report the error of the sample just used
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            phase_error <= '0;
    else if (detector_run) phase_error <= detector_error;
  end

endmodule
