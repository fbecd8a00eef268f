// Lock detector

module lock_detector (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               sample_valid,
  input  logic signed [19:0] phase_error,
  input  logic [7:0]         lock_count,
  input  logic               at_rail,
  output logic               locked
);

  // Thresholds of 1/16 and 1/4 cycle
  localparam logic signed [19:0] NEAR_LIMIT = 20'sd4096;
  localparam logic signed [19:0] FAR_LIMIT  = 20'sd16384;
  localparam logic [2:0]         LOSS_COUNT = 3'd4;

  logic [7:0] good_run;
  logic [2:0] bad_run;
  logic       near;
  logic       far;
  logic [7:0] good_next;

  assign near      = phase_error > -NEAR_LIMIT && phase_error < NEAR_LIMIT && !at_rail;
  assign far       = phase_error > FAR_LIMIT || phase_error < -FAR_LIMIT;
  assign good_next = good_run == 8'hff ? good_run : good_run + 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_run <= '0;
      bad_run  <= '0;
      locked   <= 1'b0;
    end else if (clear) begin
      good_run <= '0;
      bad_run  <= '0;
      locked   <= 1'b0;
    end else if (sample_valid) begin
      good_run <= near ? good_next : '0;
      bad_run  <= far ? (bad_run == LOSS_COUNT ? bad_run : bad_run + 3'd1) : '0;

      if (at_rail || (far && bad_run + 3'd1 >= LOSS_COUNT))
        locked <= 1'b0;
      else if (near && good_next >= lock_count)
        locked <= 1'b1;
    end
  end

endmodule
