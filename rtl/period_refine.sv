// TDC period refinement

module period_refine (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [6:0]  tdc_ones,
  input  logic [5:0]  half_period,
  output logic        done,
  output logic [15:0] travel,
  output logic [10:0] cycles
);

  // Cycles summed before each update
  localparam logic [9:0] WINDOW = 10'd512;

  logic [6:0]         ones_before;
  logic               primed;
  logic               fresh;
  logic [9:0]         waiting;
  logic signed [16:0] sum;
  logic [9:0]         taken;
  logic signed [7:0]  step;
  logic [7:0]         step_size;
  logic               wrap;
  logic signed [16:0] sum_next;
  logic [10:0]        taken_next;

  // Steps larger than half a period are the reference crossing a DCO edge
  assign step      = 8'(tdc_ones) - 8'(ones_before);
  assign step_size = step < 0 ? 8'(-step) : 8'(step);
  assign wrap      = step_size > {2'd0, half_period};

  assign sum_next   = sum + 17'(step);
  assign taken_next = 11'(taken) + 11'(waiting) + 11'd1;

  // Sum the word's travel from one code change to another between crossings, so
  // that the ends of each stretch sit on code boundaries and add no rounding
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones_before <= '0;
      primed      <= 1'b0;
      fresh       <= 1'b1;
      waiting     <= '0;
      sum         <= '0;
      taken       <= '0;
      done        <= 1'b0;
      travel      <= '0;
      cycles      <= '0;
    end else begin
      done <= 1'b0;
      if (!run) begin
        primed  <= 1'b0;
        fresh   <= 1'b1;
        waiting <= '0;
        sum     <= '0;
        taken   <= '0;
      end else begin
        ones_before <= tdc_ones;
        primed      <= 1'b1;
        if (primed) begin
          if (wrap || waiting == '1) begin
            fresh   <= 1'b1;
            waiting <= '0;
          end else if (step == 0) begin
            waiting <= waiting + 10'd1;
          end else begin
            fresh   <= 1'b0;
            waiting <= '0;
            if (!fresh) begin
              if (taken_next >= 11'(WINDOW)) begin
                done   <= 1'b1;
                travel <= sum_next < 0 ? 16'(-sum_next) : 16'(sum_next);
                cycles <= taken_next;
                sum    <= '0;
                taken  <= '0;
              end else begin
                sum   <= sum_next;
                taken <= 10'(taken_next);
              end
            end
          end
        end
      end
    end
  end

endmodule
