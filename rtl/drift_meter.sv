// Phase drift meter

module drift_meter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [3:0]         settle,
  input  logic [6:0]         length,
  input  logic signed [19:0] phase_error,
  output logic               done,
  output logic signed [27:0] drift
);

  // Phase error in cycles with 16 fractional bits
  localparam logic signed [20:0] FIVE = 21'sd5 <<< 16;
  localparam logic signed [20:0] TEN  = 21'sd10 <<< 16;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t             phase;
  logic [6:0]         remaining;
  logic signed [19:0] previous;
  logic signed [27:0] sum;
  logic signed [20:0] difference;
  logic signed [20:0] step;
  logic signed [27:0] sum_next;

  // Unwrap one cycle's change, which stays within half the modulo
  assign difference = 21'(phase_error) - 21'(previous);

  always_comb begin
    if (difference >= FIVE)      step = difference - TEN;
    else if (difference < -FIVE) step = difference + TEN;
    else                         step = difference;
  end

  assign sum_next = sum + 28'(step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      remaining <= '0;
      previous  <= '0;
      sum       <= '0;
      done      <= 1'b0;
      drift     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase     <= SETTLE;
        remaining <= {3'd0, settle};
      end else begin
        case (phase)
          SETTLE: begin
            if (remaining == '0) begin
              phase     <= COUNT;
              remaining <= length;
              previous  <= phase_error;
              sum       <= '0;
            end else begin
              remaining <= remaining - 7'd1;
            end
          end
          COUNT: begin
            previous  <= phase_error;
            sum       <= sum_next;
            remaining <= remaining - 7'd1;
            if (remaining == 7'd1) begin
              phase <= IDLE;
              done  <= 1'b1;
              drift <= sum_next;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
