// TDC period refinement

module period_refine (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               early,
  input  logic               sweep,
  input  logic               swept,
  input  logic [6:0]         tdc_ones,
  input  logic [1:0]         tdc_dither,
  input  logic signed [19:0] phase_error,
  input  logic [15:0]        inv_period,
  input  logic [13:0]        track_word,
  input  logic [19:0]        dco_gain,
  output logic signed [16:0] fcw_dither,
  output logic               dithering,
  output logic               done,
  output logic               usable,
  output logic [39:0]        spread,
  output logic [27:0]        slope
);

  // Windows of 4096 cycles, the first three after each start with the dither. A
  // run that starts before lock opens with one dithered window of 512 cycles, so
  // that a TDC_CAL figure too far off to let the lock detector count can be
  // refined within the lock timeout. A sweep run in TDC_CAL takes one window of
  // 512 cycles without the dither, because the open loop's own frequency offset
  // already sweeps the DCO edge across the quantiser.
  localparam logic [1:0]         DITHERED    = 2'd3;
  localparam logic [39:0]        SPREAD_MIN  = 40'h0080000000;
  localparam logic [39:0]        SHORT_MIN   = 40'h0002000000;
  localparam logic signed [51:0] K_SUM       = 52'sd8386560;  // sum of k, 4096 x 4095 / 2
  localparam logic signed [51:0] SHORT_K_SUM = 52'sd130816;   // 512 x 511 / 2
  localparam int                 WIDTH       = 52;
  localparam int                 RADIX       = 13;
  localparam logic signed [25:0] FIVE        = 26'sd5 <<< 16;
  localparam logic signed [25:0] TEN         = 26'sd10 <<< 16;

  // Window state
  logic                   reciprocal_busy;
  logic [19:0]            gain_held;
  logic                   primed;
  logic                   short_window;
  logic                   open_window;
  logic [17:0]            reciprocal;
  logic                   reciprocal_valid;
  logic [11:0]            taken;
  logic [1:0]             windows;
  logic [13:0]            word_base;
  logic signed [25:0]     dither_sum;
  logic signed [44:0]     word_sum;
  logic                   out_of_range;
  logic signed [23:0]     previous_difference;
  logic signed [25:0]     unwrap;
  logic signed [26:0]     sum_u;
  logic [20:0]            sum_y;
  logic [38:0]            sum_uu;
  logic signed [35:0]     sum_uy;
  logic signed [38:0]     sum_uk;
  logic [33:0]            sum_ky;
  logic [63:0]            occupied;

  // Snapshot and solver state
  logic                   solving;
  logic [2:0]             solve_step;
  logic [5:0]             bits_left;
  logic                   product_negative;
  logic [WIDTH-1:0]       magnitude_a;
  logic [2*WIDTH-1:0]     product;
  logic                   final_usable;
  logic                   final_short;
  logic signed [26:0]     final_u;
  logic [18:0]            final_y;
  logic [38:0]            final_uu;
  logic signed [33:0]     final_uy;
  logic signed [38:0]     final_uk;
  logic [31:0]            final_ky;
  logic signed [51:0]     c_uu;
  logic signed [51:0]     c_uy;
  logic signed [51:0]     c_uk;
  logic signed [51:0]     c_ky;
  logic signed [51:0]     correction_y;

  logic                   reciprocal_start;
  logic                   reciprocal_done;
  logic [32:0]            reciprocal_quotient;
  logic                   rising;
  logic                   closing;
  logic [3:0]             window_bits;
  logic signed [51:0]     k_sum;
  logic [5:0]             inverse_shift;
  logic signed [23:0]     reference_minus_count;
  logic signed [25:0]     difference_step;
  logic signed [25:0]     unwrap_now;
  logic signed [25:0]     corrected;
  logic signed [13:0]     u;
  logic [26:0]            uu;
  logic [8:0]             ones_quarters;
  logic signed [22:0]     uy;
  logic signed [25:0]     uk;
  logic [20:0]            ky;
  logic signed [14:0]     word_step;
  logic signed [32:0]     word_term;
  logic [63:0]            occupied_next;
  logic [6:0]             occupied_count;
  logic signed [51:0]     operand_a;
  logic signed [51:0]     operand_b;
  logic [WIDTH+RADIX-1:0] partial;
  logic signed [2*WIDTH:0] signed_product;
  logic signed [2*WIDTH+3:0] scaled_product;
  logic signed [2*WIDTH+3:0] product_over_kk;
  logic signed [51:0]     shifted_product;
  logic                   shifted_fits;
  logic signed [51:0]     denominator;
  logic signed [51:0]     numerator;

  // Take 1/DCO_GAIN as 2^32 / DCO_GAIN whenever the gain changes
  assign reciprocal_start = !reciprocal_busy && dco_gain != gain_held;

  divider #(.WIDTH(33), .DIVISOR_WIDTH(20)) reciprocal_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (reciprocal_start),
    .dividend (33'h100000000),
    .divisor  (dco_gain),
    .done     (reciprocal_done),
    .quotient (reciprocal_quotient)
  );

  // Recover R_R - R_V from the error, in DCO cycles with 16 fractional bits
  assign reference_minus_count = 24'(phase_error) - $signed({1'b0, 23'(tdc_ones) * 23'(inv_period)});

  // Unwrap the error's modulo of ten cycles, which an open-loop sweep crosses when
  // its drift estimate is a little off. The closed loop never moves that far.
  assign difference_step = 26'(reference_minus_count) - 26'(previous_difference);

  always_comb begin
    unwrap_now = unwrap;
    if (taken == '0)                 unwrap_now = '0;
    else if (difference_step >= FIVE) unwrap_now = unwrap - TEN;
    else if (difference_step < -FIVE) unwrap_now = unwrap + TEN;
  end

  // Add the DCO's own phase, summed from the word against its value at the window
  // start, and take out the dither. The fit then sees where the DCO edge really
  // sits while the loop follows the error pattern of a wrong period, as it does
  // within 1/256 of an integer FCW. The starting word's error only adds a trend
  // in k, which the solver removes.
  assign corrected = 26'(reference_minus_count) + unwrap_now - 26'(dither_sum >>> 8) + 26'(word_sum >>> 16);
  assign u         = 14'(corrected >>> 8);
  assign uu        = 27'(28'(u) * 28'(u));

  // Count the TDC word in quarter steps with the start dither added back. The dither
  // repeats every four cycles, as R_R - R_V does at a fraction of 1/4 or 1/2, and the
  // fit would take it for slope. The sums are scaled back when a window closes.
  assign ones_quarters = {tdc_ones, 2'b00} + 9'(tdc_dither);
  assign uy        = 23'(u) * $signed({14'd0, ones_quarters});
  assign uk        = 26'(u) * $signed({14'd0, taken});
  assign ky        = 21'(taken) * 21'(ones_quarters);

  assign word_step = $signed({1'b0, track_word}) - $signed({1'b0, word_base});
  assign word_term = 33'(word_step) * $signed({15'd0, reciprocal});

  assign occupied_next = occupied | (64'd1 << reference_minus_count[15:10]);

  // Take a sweep when it visited at least 24 of the 64 bins. The open-loop DCO
  // frequency is often near a fraction whose denominator is below 64, whose
  // places are then less than a TDC step apart, and the start dither splits
  // each place into four.
  always_comb begin
    occupied_count = '0;
    for (int bin = 0; bin < 64; bin++) occupied_count = occupied_count + 7'(occupied_next[bin]);
  end

  // Ramp the reference phase up by one TDC step over half a window and back
  // down, so that the DCO edge sweeps the quantiser at fractions that repeat
  // within a few cycles
  assign dithering = run && primed && !sweep && (windows != DITHERED || short_window);
  assign rising    = short_window ? !taken[8] : !taken[11];

  always_comb begin
    fcw_dither = '0;
    if (dithering && short_window) fcw_dither = rising ? $signed({1'b0, inv_period}) : -$signed({1'b0, inv_period});
    else if (dithering)            fcw_dither = rising ? 17'($signed({1'b0, inv_period[15:3]})) : -17'($signed({1'b0, inv_period[15:3]}));
  end

  assign closing = run && primed && (short_window ? taken == 12'd511 : taken == '1);

  // Scale by the window length
  assign window_bits   = final_short ? 4'd9 : 4'd12;
  assign k_sum         = final_short ? SHORT_K_SUM : K_SUM;
  assign inverse_shift = final_short ? 6'd36 : 6'd48;

  // Pick the operands of each product
  always_comb begin
    case (solve_step)
      3'd0:    begin operand_a = 52'(final_u); operand_b = 52'(final_u); end
      3'd1:    begin operand_a = 52'(final_u); operand_b = $signed({33'd0, final_y}); end
      3'd2:    begin operand_a = 52'(final_u); operand_b = k_sum; end
      3'd3:    begin operand_a = k_sum;        operand_b = $signed({33'd0, final_y}); end
      3'd4:    begin operand_a = c_uk;         operand_b = c_ky; end
      default: begin operand_a = c_uk;         operand_b = c_uk; end
    endcase
  end

  // Multiply magnitudes by shift and add, 13 bits a cycle
  assign partial = (WIDTH+RADIX)'(product[2*WIDTH-1:WIDTH]) + (WIDTH+RADIX)'(magnitude_a) * (WIDTH+RADIX)'(product[RADIX-1:0]);

  assign signed_product  = product_negative ? -$signed({1'b0, product}) : $signed({1'b0, product});
  assign scaled_product  = (2*WIDTH+4)'(signed_product) * (2*WIDTH+4)'(12);
  assign product_over_kk = scaled_product >>> inverse_shift;
  assign shifted_product = 52'(product_over_kk);
  assign shifted_fits    = (product_over_kk >>> 51) == 0 || (product_over_kk >>> 51) == -1;

  // Remove the trend in k from u, with 1/C_kk taken as 12 / N^4
  assign denominator = c_uu - shifted_product;
  assign numerator   = correction_y - c_uy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reciprocal_busy  <= 1'b0;
      gain_held        <= '0;
      primed           <= 1'b0;
      short_window     <= 1'b0;
      open_window      <= 1'b0;
      reciprocal       <= '0;
      reciprocal_valid <= 1'b0;
      taken            <= '0;
      windows          <= '0;
      word_base        <= '0;
      dither_sum       <= '0;
      word_sum         <= '0;
      out_of_range     <= 1'b0;
      previous_difference <= '0;
      unwrap           <= '0;
      sum_u            <= '0;
      sum_y            <= '0;
      sum_uu           <= '0;
      sum_uy           <= '0;
      sum_uk           <= '0;
      sum_ky           <= '0;
      occupied         <= '0;
      solving          <= 1'b0;
      solve_step       <= '0;
      bits_left        <= '0;
      product_negative <= 1'b0;
      magnitude_a      <= '0;
      product          <= '0;
      final_usable     <= 1'b0;
      final_short      <= 1'b0;
      final_u          <= '0;
      final_y          <= '0;
      final_uu         <= '0;
      final_uy         <= '0;
      final_uk         <= '0;
      final_ky         <= '0;
      c_uu             <= '0;
      c_uy             <= '0;
      c_uk             <= '0;
      c_ky             <= '0;
      correction_y     <= '0;
      done             <= 1'b0;
      usable           <= 1'b0;
      spread           <= '0;
      slope            <= '0;
    end else begin
      done <= 1'b0;

      // Keep the reciprocal of the present gain
      if (reciprocal_start) begin
        reciprocal_busy <= 1'b1;
        gain_held       <= dco_gain;
      end else if (reciprocal_done) begin
        reciprocal_busy  <= 1'b0;
        reciprocal       <= reciprocal_quotient[17:0];
        reciprocal_valid <= reciprocal_quotient[32:18] == '0 && gain_held != '0;
      end

      // Start each run once the reciprocal is up to date
      if (!run) begin
        primed       <= 1'b0;
        short_window <= 1'b0;
        open_window  <= 1'b0;
      end else if (!primed && !reciprocal_busy && !reciprocal_start) begin
        primed       <= 1'b1;
        short_window <= sweep || (early && !swept);
        open_window  <= sweep;
        if (swept) windows <= DITHERED;
        word_base    <= track_word;
      end

      // Sum u, y, uu, uy, uk and ky over the window
      if (!run || !primed || closing) begin
        taken        <= '0;
        dither_sum   <= '0;
        word_sum     <= '0;
        out_of_range <= 1'b0;
        unwrap       <= '0;
        sum_u        <= '0;
        sum_y        <= '0;
        sum_uu       <= '0;
        sum_uy       <= '0;
        sum_uk       <= '0;
        sum_ky       <= '0;
        occupied     <= '0;
        if (!run) windows <= '0;
      end else begin
        taken        <= taken + 1'b1;
        previous_difference <= reference_minus_count;
        unwrap       <= unwrap_now;
        dither_sum   <= dither_sum + 26'(fcw_dither);
        word_sum     <= word_sum + 45'(word_term);
        out_of_range <= out_of_range || ((corrected >>> 21) != 0 && (corrected >>> 21) != -1) ||
                        ((word_sum >>> 40) != 0 && (word_sum >>> 40) != -1);
        sum_u        <= sum_u + 27'(u);
        sum_y        <= sum_y + 21'(ones_quarters);
        sum_uu       <= sum_uu + 39'(uu);
        sum_uy       <= sum_uy + 36'(uy);
        sum_uk       <= sum_uk + 39'(uk);
        sum_ky       <= sum_ky + 34'(ky);
        occupied     <= occupied_next;
      end

      // Close a window into the snapshot, then form C_uu, C_uy, C_uk and C_ky as
      // N S_ab - S_a S_b, and the spread and slope with the trend in k removed
      if (closing) begin
        word_base    <= track_word;
        short_window <= 1'b0;
        final_short  <= short_window;
        final_usable <= (dithering || &occupied_next || (open_window && occupied_count >= 7'd24)) &&
                        (reciprocal_valid || open_window) && !out_of_range;
        final_u      <= sum_u + 27'(u);
        final_y      <= 19'((sum_y + 21'(ones_quarters)) >> 2);
        final_uu     <= sum_uu + 39'(uu);
        final_uy     <= 34'((sum_uy + 36'(uy)) >>> 2);
        final_uk     <= sum_uk + 39'(uk);
        final_ky     <= 32'((sum_ky + 34'(ky)) >> 2);
        solving      <= 1'b1;
        solve_step   <= '0;
        bits_left    <= '0;
        if (windows != DITHERED && !short_window) windows <= windows + 2'd1;
      end else if (solving) begin
        if (bits_left == 6'd63) begin
          // Take the finished product
          bits_left  <= '0;
          solve_step <= solve_step + 3'd1;
          case (solve_step)
            3'd0: c_uu <= ($signed({13'd0, final_uu}) <<< window_bits) - 52'(signed_product);
            3'd1: c_uy <= (52'(final_uy) <<< window_bits) - 52'(signed_product);
            3'd2: c_uk <= (52'(final_uk) <<< window_bits) - 52'(signed_product);
            3'd3: c_ky <= ($signed({20'd0, final_ky}) <<< window_bits) - 52'(signed_product);
            3'd4: begin
              correction_y <= shifted_product;
              if (!shifted_fits) final_usable <= 1'b0;
            end
            default: begin
              solving <= 1'b0;
              done    <= 1'b1;
              spread  <= 40'(denominator >>> 4);
              slope   <= 28'(numerator >>> 12);
              usable  <= final_usable && shifted_fits && denominator >= 0 && (denominator >>> 44) == 0 &&
                         40'(denominator >>> 4) >= (final_short ? SHORT_MIN : SPREAD_MIN) && numerator > 0 &&
                         (numerator >>> 40) == 0;
            end
          endcase
        end else if (bits_left == '0) begin
          // Load the next product's magnitudes
          magnitude_a      <= operand_a[51] ? 52'(-operand_a) : 52'(operand_a);
          product          <= {52'd0, operand_b[51] ? 52'(-operand_b) : 52'(operand_b)};
          product_negative <= operand_a[51] ^ operand_b[51];
          bits_left        <= 6'(WIDTH / RADIX);
        end else begin
          product   <= {partial, product[WIDTH-1:RADIX]};
          bits_left <= bits_left == 6'd1 ? 6'd63 : bits_left - 6'd1;
        end
      end
    end
  end

endmodule
