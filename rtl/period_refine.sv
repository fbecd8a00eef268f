// TDC period refinement

module period_refine (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [6:0]  tdc_ones,
  input  logic [5:0]  half_period,
  output logic        done,
  output logic [12:0] estimate_sum
);

  // Estimates summed before each update
  localparam logic [4:0] LAST = 5'd31;

  logic [6:0]        ones_one;
  logic [6:0]        ones_two;
  logic [1:0]        history;
  logic [4:0]        taken;
  logic [12:0]       sum;
  logic signed [8:0] step_now;
  logic signed [8:0] step_before;
  logic signed [9:0] jump;
  logic [7:0]        estimate;
  logic [7:0]        half;
  logic              wrap_now;
  logic              wrap_before;

  function automatic logic [8:0] magnitude(input logic signed [8:0] value);
    return value < 0 ? 9'(-value) : 9'(value);
  endfunction

  // Find the reference edge crossing a DCO edge, where the word jumps by one period
  assign half        = {2'd0, half_period};
  assign step_now    = 9'(tdc_ones) - 9'(ones_one);
  assign step_before = 9'(ones_one) - 9'(ones_two);
  assign wrap_now    = magnitude(step_now) > {1'b0, half};
  assign wrap_before = magnitude(step_before) > {1'b0, half};

  // The jump less the ordinary step is one period in TDC steps
  assign jump     = 10'(step_before) - 10'(step_now);
  assign estimate = jump < 0 ? 8'(-jump) : 8'(jump);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones_one     <= '0;
      ones_two     <= '0;
      history      <= '0;
      taken        <= '0;
      sum          <= '0;
      done         <= 1'b0;
      estimate_sum <= '0;
    end else begin
      done <= 1'b0;
      if (!run) begin
        history <= '0;
      end else begin
        ones_one <= tdc_ones;
        ones_two <= ones_one;
        if (history != 2'd2) history <= history + 2'd1;

        if (history == 2'd2 && wrap_now && !wrap_before) begin
          if (taken == LAST) begin
            taken        <= '0;
            sum          <= '0;
            done         <= 1'b1;
            estimate_sum <= sum + 13'(estimate);
          end else begin
            taken <= taken + 5'd1;
            sum   <= sum + 13'(estimate);
          end
        end
      end
    end
  end

endmodule
