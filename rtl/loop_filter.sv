// Loop filter

module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               sample_valid,
  input  logic [3:0]         gear1_alpha,
  input  logic [3:0]         gear1_rho,
  input  logic [3:0]         gear2_alpha,
  input  logic [3:0]         gear2_rho,
  input  logic signed [19:0] phase_error,
  input  logic [15:0]        gear_cycles,
  input  logic               hold_high,
  input  logic               hold_low,
  output logic signed [21:0] tune
);

  // Work with 28 fractional bits to keep every shift exact
  localparam int FRACTION_GAIN = 12;
  localparam logic signed [35:0] INTEGRAL_MAX = 36'sh07fffffff;
  localparam logic signed [35:0] INTEGRAL_MIN = -36'sh080000000;
  localparam logic signed [35:0] TUNE_MAX     = 36'sh001fffff << 10;
  localparam logic signed [35:0] TUNE_MIN     = -(36'sh00200000 << 10);

  logic signed [31:0] integral;
  logic [15:0]        sample_count;
  logic               gear_two;

  logic signed [35:0] error_wide;
  logic signed [35:0] proportional_one;
  logic signed [35:0] proportional_two;
  logic signed [35:0] integral_one;
  logic signed [35:0] integral_two;
  logic               gear_change;
  logic               wind_up;
  logic signed [35:0] integral_step;
  logic signed [35:0] integral_sum;
  logic signed [31:0] integral_next;
  logic signed [35:0] output_sum;

  // Scale by 2^-shift against the 28 fractional bits, where shifts past 12 drop bits
  function automatic logic signed [35:0] scale(input logic signed [35:0] value, input logic [3:0] shift);
    if (shift <= 4'(FRACTION_GAIN)) return value <<< (4'(FRACTION_GAIN) - shift);
    else                            return value >>> (shift - 4'(FRACTION_GAIN));
  endfunction

  // Scale the error for both gears
  assign error_wide       = 36'(phase_error);
  assign proportional_one = scale(error_wide, gear1_alpha);
  assign proportional_two = scale(error_wide, gear2_alpha);
  assign integral_one     = scale(error_wide, gear1_rho);
  assign integral_two     = scale(error_wide, gear2_rho);

  // The gear change moves the difference of the proportional terms into the
  // integral, so this sample's output equals what gear one would have given.
  assign gear_change = sample_valid && !gear_two && gear_cycles != 16'd0 && sample_count == gear_cycles;

  // Hold the integrator while the word sits clamped at the rail that the error pushes towards
  assign wind_up = (hold_high && phase_error > 0) || (hold_low && phase_error < 0);

  always_comb begin
    if (wind_up)       integral_step = '0;
    else if (gear_two) integral_step = integral_two;
    else               integral_step = integral_one;

    if (gear_change)
      integral_sum = 36'(integral) + integral_step + proportional_one - proportional_two;
    else
      integral_sum = 36'(integral) + integral_step;

    if (integral_sum > INTEGRAL_MAX)      integral_next = 32'(INTEGRAL_MAX);
    else if (integral_sum < INTEGRAL_MIN) integral_next = 32'(INTEGRAL_MIN);
    else                                  integral_next = 32'(integral_sum);
  end

  // Add the proportional path and drop to 18 fractional bits
  always_comb begin
    output_sum = (gear_two || gear_change ? proportional_two : proportional_one) + 36'(integral_next);
    if (!sample_valid)              tune = '0;
    else if (output_sum > TUNE_MAX) tune = 22'(TUNE_MAX >>> 10);
    else if (output_sum < TUNE_MIN) tune = 22'(TUNE_MIN >>> 10);
    else                            tune = 22'(output_sum >>> 10);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral     <= '0;
      sample_count <= '0;
      gear_two     <= 1'b0;
    end else if (clear) begin
      integral     <= '0;
      sample_count <= '0;
      gear_two     <= 1'b0;
    end else if (sample_valid) begin
      integral <= integral_next;
      if (sample_count != 16'hffff) sample_count <= sample_count + 16'd1;
      if (gear_change)              gear_two     <= 1'b1;
    end
  end

endmodule
