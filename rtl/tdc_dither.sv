// TDC start dither

module tdc_dither (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  output logic [1:0] dither
);

  // Count reference cycles, and hold zero while disabled
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      dither <= '0;
    else if (enable) dither <= dither + 2'd1;
    else             dither <= '0;
  end

endmodule
