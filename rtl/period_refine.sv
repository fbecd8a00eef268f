// TDC period refinement

module period_refine (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic [6:0]         tdc_ones,
  input  logic signed [19:0] phase_error,
  input  logic [15:0]        inv_period,
  output logic signed [13:0] fcw_dither,
  output logic               done,
  output logic               usable,
  output logic [39:0]        spread,
  output logic [27:0]        slope
);

  // Windows of 4096 cycles, the first three after each start with the dither
  localparam int          WINDOW_BITS = 12;
  localparam logic [1:0]  DITHERED    = 2'd3;
  localparam logic [39:0] SPREAD_MIN  = 40'h0080000000;

  logic [WINDOW_BITS-1:0] taken;
  logic [1:0]             windows;
  logic                   primed;
  logic signed [23:0]     sum_x;
  logic [18:0]            sum_y;
  logic [32:0]            sum_xx;
  logic signed [30:0]     sum_xy;
  logic [63:0]            occupied;

  logic                   closing;
  logic                   closing_dithered;
  logic                   closing_dense;
  logic signed [23:0]     final_x;
  logic [18:0]            final_y;
  logic [32:0]            final_xx;
  logic signed [30:0]     final_xy;

  logic                   dithering;
  logic signed [23:0]     reference_minus_count;
  logic signed [10:0]     x;
  logic [20:0]            xx;
  logic signed [17:0]     xy;
  logic [63:0]            occupied_next;
  logic signed [45:0]     x_squared;
  logic signed [44:0]     x_times_y;
  logic signed [45:0]     denominator;
  logic signed [45:0]     numerator;

  // Recover R_R - R_V from the error, in DCO cycles with 8 fractional bits
  assign reference_minus_count = 24'(phase_error) - $signed({1'b0, 23'(tdc_ones) * 23'(inv_period)});
  assign x  = 11'(reference_minus_count >>> 8);
  assign xx = 21'(22'(x) * 22'(x));
  assign xy = 18'(x) * $signed({11'd0, tdc_ones});

  assign occupied_next = occupied | (64'd1 << x[7:2]);

  // Ramp the reference phase up by one TDC step over half a window and back
  // down, so that the DCO edge sweeps the quantiser at fractions that repeat
  // within a few cycles. The loop follows the ramp, and the fit sees it in x.
  assign dithering  = run && primed && windows != DITHERED;
  assign fcw_dither = !dithering ? '0 :
                      !taken[WINDOW_BITS-1] ? $signed({1'b0, inv_period[15:3]}) : -$signed({1'b0, inv_period[15:3]});

  // Form N Sxx - Sx^2 and Sx Sy - N Sxy
  assign x_squared   = 46'(final_x) * 46'(final_x);
  assign x_times_y   = 45'(final_x) * $signed({26'd0, final_y});
  assign denominator = $signed({1'b0, final_xx, 12'd0}) - x_squared;
  assign numerator   = 46'(x_times_y) - 46'($signed({final_xy, 12'd0}));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taken            <= '0;
      windows          <= '0;
      primed           <= 1'b0;
      sum_x            <= '0;
      sum_y            <= '0;
      sum_xx           <= '0;
      sum_xy           <= '0;
      occupied         <= '0;
      closing          <= 1'b0;
      closing_dithered <= 1'b0;
      closing_dense    <= 1'b0;
      final_x          <= '0;
      final_y          <= '0;
      final_xx         <= '0;
      final_xy         <= '0;
      done             <= 1'b0;
      usable           <= 1'b0;
      spread           <= '0;
      slope            <= '0;
    end else begin
      done    <= 1'b0;
      closing <= 1'b0;

      // Scale the sums for the divider and decide whether the fit is usable
      if (closing) begin
        done   <= 1'b1;
        spread <= 40'(denominator >>> 4);
        slope  <= 28'(numerator >>> 12);
        usable <= (closing_dithered || closing_dense) && (denominator >>> 44) == 0 &&
                  40'(denominator >>> 4) >= SPREAD_MIN && numerator > 0 && (numerator >>> 40) == 0;
      end

      // Skip the first cycle of each run, whose error predates the run
      if (!run) begin
        primed   <= 1'b0;
        taken    <= '0;
        windows  <= '0;
        sum_x    <= '0;
        sum_y    <= '0;
        sum_xx   <= '0;
        sum_xy   <= '0;
        occupied <= '0;
      end else if (!primed) begin
        primed <= 1'b1;
      end else if (taken == '1) begin
        closing          <= 1'b1;
        closing_dithered <= dithering;
        closing_dense    <= &occupied_next;
        final_x          <= sum_x + 24'(x);
        final_y          <= sum_y + 19'(tdc_ones);
        final_xx         <= sum_xx + 33'(xx);
        final_xy         <= sum_xy + 31'(xy);
        taken            <= '0;
        sum_x            <= '0;
        sum_y            <= '0;
        sum_xx           <= '0;
        sum_xy           <= '0;
        occupied         <= '0;
        if (windows != DITHERED) windows <= windows + 2'd1;
      end else begin
        taken    <= taken + 1'b1;
        sum_x    <= sum_x + 24'(x);
        sum_y    <= sum_y + 19'(tdc_ones);
        sum_xx   <= sum_xx + 33'(xx);
        sum_xy   <= sum_xy + 31'(xy);
        occupied <= occupied_next;
      end
    end
  end

endmodule
