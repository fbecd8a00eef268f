// DCO gain normaliser

module gain_normaliser (
  input  logic signed [21:0] tune,
  input  logic [19:0]        dco_gain,
  input  logic [13:0]        track_preset,
  input  logic signed [17:0] word_offset,
  output logic [13:0]        track_word,
  output logic               clamp_high,
  output logic               clamp_low,
  output logic               at_rail
);

  localparam logic signed [25:0] WORD_MAX = 26'sd16383;

  logic signed [42:0] product;
  logic signed [42:0] rounded;
  logic signed [25:0] offset;
  logic signed [25:0] sum;

  // Scale to tracking codes and round to 8 fractional bits
  assign product = tune * $signed({1'b0, dco_gain});
  assign rounded = product + (43'sd1 <<< 17);
  assign offset  = 26'(rounded >>> 18);

  // Add the preset and the feed-forward, and clamp to the bank
  assign sum = offset + $signed({12'd0, track_preset}) + 26'(word_offset);

  assign clamp_low  = sum < 0;
  assign clamp_high = sum > WORD_MAX;

  always_comb begin
    if (clamp_low)       track_word = '0;
    else if (clamp_high) track_word = '1;
    else                 track_word = sum[13:0];
  end

  assign at_rail = track_word == '0 || track_word == '1;

endmodule
