// Sequential divider

module divider #(
  parameter int WIDTH         = 40,
  parameter int DIVISOR_WIDTH = 28
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [WIDTH-1:0]         dividend,
  input  logic [DIVISOR_WIDTH-1:0] divisor,
  output logic                     done,
  output logic [WIDTH-1:0]         quotient
);

  localparam int COUNT_WIDTH = $clog2(WIDTH + 1);

  logic [DIVISOR_WIDTH-1:0] divisor_held;
  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [WIDTH-1:0]         shift;
  logic [COUNT_WIDTH-1:0]   bits_left;
  logic [DIVISOR_WIDTH:0]   shifted;
  logic                     fits;
  logic [DIVISOR_WIDTH-1:0] remainder_next;
  logic [DIVISOR_WIDTH:0]   shifted_second;
  logic                     fits_second;
  logic [DIVISOR_WIDTH-1:0] remainder_second;
  logic                     pair;

  // Bring down the next two dividend bits and try each subtraction in turn
  assign shifted          = {remainder, shift[WIDTH-1]};
  assign fits             = shifted >= {1'b0, divisor_held};
  assign remainder_next   = fits ? DIVISOR_WIDTH'(shifted - {1'b0, divisor_held}) : shifted[DIVISOR_WIDTH-1:0];
  assign shifted_second   = {remainder_next, shift[WIDTH-2]};
  assign fits_second      = shifted_second >= {1'b0, divisor_held};
  assign remainder_second = fits_second ? DIVISOR_WIDTH'(shifted_second - {1'b0, divisor_held})
                                        : shifted_second[DIVISOR_WIDTH-1:0];
  assign pair             = bits_left >= COUNT_WIDTH'(2);

  // A zero divisor gives all ones, which the caller clamps
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor_held <= '0;
      remainder    <= '0;
      shift        <= '0;
      bits_left    <= '0;
      done         <= 1'b0;
      quotient     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        divisor_held <= divisor;
        remainder    <= '0;
        shift        <= dividend;
        bits_left    <= COUNT_WIDTH'(WIDTH);
      end else if (pair) begin
        remainder <= remainder_second;
        shift     <= {shift[WIDTH-3:0], fits, fits_second};
        bits_left <= bits_left - COUNT_WIDTH'(2);
        if (bits_left == COUNT_WIDTH'(2)) begin
          done     <= 1'b1;
          quotient <= {shift[WIDTH-3:0], fits, fits_second};
        end
      end else if (bits_left != '0) begin
        remainder <= remainder_next;
        shift     <= {shift[WIDTH-2:0], fits};
        bits_left <= bits_left - 1'b1;
        done      <= 1'b1;
        quotient  <= {shift[WIDTH-2:0], fits};
      end
    end
  end

endmodule
