// Crevo loop logic

module crevo_core #(
  parameter int TDC_STAGES = 66
) (
  input  logic               fref,
  input  logic               rst_n,
  input  logic [TDC_STAGES-1:0] tdc_code,
  input  logic [4:0]         count_code,
  input  logic [29:0]        fcw,
  input  logic [15:0]        inv_period,
  input  logic [19:0]        dco_gain,
  input  logic [13:0]        track_preset,
  input  logic [4:0]         coarse_preset,
  input  logic [3:0]         acq_preset,
  input  logic signed [19:0] phase_offset,
  input  logic [7:0]         lock_count,
  input  logic [15:0]        gear_cycles,
  input  logic               tdc_dither_enable,
  output logic [4:0]         coarse_code,
  output logic [3:0]         acq_code,
  output logic [5:0]         track_code,
  output logic               locked,
  output logic signed [19:0] phase_error,
  output logic [1:0]         tdc_dither
);

  // Every flop runs on the falling FREF edge. The TDC word and the counter
  // capture settle within a few ns of the rising edge, and the bank codes then
  // change half a reference period before the next measurement.
  logic clk;
  assign clk = ~fref;

  logic [TDC_STAGES-1:0] tdc_sample;
  logic [4:0]         count_sample;
  logic [1:0]         warmup;
  logic               sample_valid;
  logic               align;
  logic signed [19:0] detector_error;
  logic signed [21:0] tune;
  logic [13:0]        track_word;
  logic               at_rail;
  logic               clamp_high;
  logic               clamp_low;
  logic               held_high;
  logic               held_low;

  // Capture the measurement
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tdc_sample   <= '0;
      count_sample <= '0;
    end else begin
      tdc_sample   <= tdc_code;
      count_sample <= count_code;
    end
  end

  // Skip the first capture after reset, which may predate the counter's reset
  // release. The next sample aligns the reference phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                warmup <= '0;
    else if (warmup != 2'd3)   warmup <= warmup + 2'd1;
  end

  assign sample_valid = warmup[1];
  assign align        = warmup == 2'd2;

  phase_detector #(.TDC_STAGES(TDC_STAGES)) detector (
    .clk          (clk),
    .rst_n        (rst_n),
    .sample_valid (sample_valid),
    .align        (align),
    .tdc_code     (tdc_sample),
    .count_code   (count_sample),
    .fcw          (fcw),
    .inv_period   (inv_period),
    .phase_offset (phase_offset),
    .phase_error  (detector_error)
  );

  loop_filter filter (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (1'b0),
    .sample_valid (sample_valid),
    .gear1_alpha  (4'd3),
    .gear1_rho    (4'd8),
    .gear2_alpha  (4'd5),
    .gear2_rho    (4'd12),
    .phase_error  (detector_error),
    .gear_cycles  (gear_cycles),
    .hold_high    (held_high),
    .hold_low     (held_low),
    .tune         (tune)
  );

  gain_normaliser normaliser (
    .tune         (tune),
    .dco_gain     (dco_gain),
    .track_preset (track_preset),
    .word_offset  (18'sd0),
    .track_word   (track_word),
    .clamp_high   (clamp_high),
    .clamp_low    (clamp_low),
    .at_rail      (at_rail)
  );

  // Remember a clamped word, so that the integrator does not wind up against the rail
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_high <= 1'b0;
      held_low  <= 1'b0;
    end else if (sample_valid) begin
      held_high <= clamp_high;
      held_low  <= clamp_low;
    end
  end

  sigma_delta dither (
    .clk          (clk),
    .rst_n        (rst_n),
    .hold         (1'b0),
    .track_word   (track_word),
    .track_code   (track_code)
  );

  lock_detector lock (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (1'b0),
    .sample_valid (sample_valid),
    .phase_error  (detector_error),
    .lock_count   (lock_count),
    .at_rail      (at_rail),
    .locked       (locked)
  );

  // Hold the preset bands
  always_ff @(posedge clk) begin
    coarse_code <= coarse_preset;
    acq_code    <= acq_preset;
  end

  // Step the TDC start delay every reference cycle. The pattern sits at a quarter of the
  // reference rate, far above the loop bandwidth, so the loop filter averages it out.
  tdc_dither start_dither (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (tdc_dither_enable),
    .scramble (1'b0),
    .dither   (tdc_dither)
  );

  // Report the error of the sample just used
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            phase_error <= '0;
    else if (sample_valid) phase_error <= detector_error;
  end

endmodule
