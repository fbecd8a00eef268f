// TDC start dither

module tdc_dither (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       scramble,
  output logic [1:0] dither
);

  logic [8:0] sequence_bits;

  // Step a 9-bit maximal-length sequence while scrambling
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        sequence_bits <= 9'h1;
    else if (scramble) sequence_bits <= {sequence_bits[7:0], sequence_bits[8] ^ sequence_bits[4]};
  end

  // Count reference cycles, or take two bits of the sequence, and hold zero while
  // disabled. The open-loop sweep scrambles the word, because a count would repeat
  // with the DCO's places whenever four cycles move the DCO edge by a simple
  // fraction of a period, and the dither loads' error would then bias the fit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                  dither <= '0;
    else if (enable && scramble) dither <= {sequence_bits[4], sequence_bits[0]};
    else if (enable)             dither <= dither + 2'd1;
    else                         dither <= '0;
  end

endmodule
