// Coarse band search

module band_search (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               measure_done,
  input  logic signed [27:0] drift,
  output logic               measure_start,
  output logic [4:0]         coarse_code,
  output logic [3:0]         acq_code,
  output logic               done,
  output logic               error_low,
  output logic               error_high,
  output logic               error_headroom
);

  typedef enum logic [2:0] {IDLE, SEARCH, FINAL, EDGE} phase_t;

  phase_t     phase;
  logic [4:0] result;
  logic [2:0] bit_index;
  logic       slow;
  logic       faster;

  // A negative drift means that the DCO runs ahead of the reference
  assign faster = drift < 0;

  // Try the next bit, then measure the result at mid and at the acquisition rail
  always_comb begin
    coarse_code = result;
    acq_code    = 4'd8;
    if (phase == SEARCH) coarse_code = result | (5'd1 << bit_index);
    if (phase == EDGE)   acq_code    = slow ? 4'd15 : 4'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      result         <= '0;
      bit_index      <= '0;
      slow           <= 1'b0;
      measure_start  <= 1'b0;
      done           <= 1'b0;
      error_low      <= 1'b0;
      error_high     <= 1'b0;
      error_headroom <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      done          <= 1'b0;

      if (start) begin
        phase          <= SEARCH;
        result         <= '0;
        bit_index      <= 3'd4;
        measure_start  <= 1'b1;
        error_low      <= 1'b0;
        error_high     <= 1'b0;
        error_headroom <= 1'b0;
      end else if (measure_done) begin
        case (phase)
          SEARCH: begin
            if (!faster) result <= result | (5'd1 << bit_index);
            if (bit_index == 3'd0) phase <= FINAL;
            else                   bit_index <= bit_index - 3'd1;
            measure_start <= 1'b1;
          end

          // Stop at a rail that the last comparison points past
          FINAL: begin
            slow <= !faster;
            if (result == 5'd31 && !faster) begin
              error_high <= 1'b1;
              phase      <= IDLE;
              done       <= 1'b1;
            end else if (result == 5'd0 && faster) begin
              error_low <= 1'b1;
              phase     <= IDLE;
              done      <= 1'b1;
            end else begin
              phase         <= EDGE;
              measure_start <= 1'b1;
            end
          end

          // Check that the acquisition bank can reach the reference on its side
          EDGE: begin
            error_headroom <= slow != faster;
            phase          <= IDLE;
            done           <= 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
