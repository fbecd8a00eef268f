// Tracking bank dither

module sigma_delta #(
  parameter bit RESET_CODE = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic [13:0] track_word,
  output logic [5:0]  track_code
);

  logic [7:0] residue;
  logic [8:0] sum;
  logic [6:0] code_sum;

  // Add the carry of the fraction
  assign sum      = {1'b0, residue} + {1'b0, track_word[7:0]};
  assign code_sum = {1'b0, track_word[13:8]} + {6'd0, sum[8]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)     residue <= '0;
    else if (!hold) residue <= sum[7:0];
  end

  // The co-simulated core leaves the code register without reset. It loads the
  // preset word on every edge while reset is low, and the DCO sees the preset
  // from the first edge. The top resets it to mid code.
  generate
    if (RESET_CODE) begin : reset_code
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     track_code <= 6'd32;
        else if (!hold) track_code <= code_sum[6] ? 6'd63 : code_sum[5:0];
      end
    end else begin : free_code
      always_ff @(posedge clk) begin
        if (!hold) track_code <= code_sum[6] ? 6'd63 : code_sum[5:0];
      end
    end
  endgenerate

endmodule
