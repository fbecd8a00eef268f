// Phase detector

module phase_detector #(
  parameter int TDC_STAGES = 66
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               sample_valid,
  input  logic               align,
  input  logic [TDC_STAGES-1:0] tdc_code,
  input  logic [4:0]         count_code,
  input  logic [29:0]        fcw,
  input  logic [15:0]        inv_period,
  input  logic signed [19:0] phase_offset,
  output logic signed [19:0] phase_error
);

  // Phases in DCO cycles, 16 or 24 fractional bits
  localparam logic signed [23:0] FIVE      = 24'sd5 <<< 16;
  localparam logic signed [23:0] TEN       = 24'sd10 <<< 16;
  localparam logic signed [23:0] FIFTEEN   = 24'sd15 <<< 16;
  localparam logic [21:0]        EPS_LIMIT = 22'(TEN) - 22'd1;
  localparam logic [29:0]        FCW_TEN   = 30'd10 << 24;

  logic [27:0] reference_phase;

  function automatic logic [6:0] count_ones(input logic [TDC_STAGES-1:0] word);
    logic [6:0] total;
    total = '0;
    for (int i = 0; i < TDC_STAGES; i++) total = total + {6'd0, word[i]};
    return total;
  endfunction

  // Decode the Johnson state
  function automatic logic [3:0] johnson_count(input logic [4:0] code);
    logic [3:0] ones;
    ones = '0;
    for (int i = 0; i < 5; i++) ones = ones + {3'd0, code[i]};
    return code[4] ? 4'd10 - ones : ones;
  endfunction

  logic [6:0]         tdc_ones;
  logic [21:0]        fraction_raw;
  logic [21:0]        fraction;
  logic signed [23:0] counted;
  logic signed [23:0] difference;
  logic signed [19:0] wrapped;
  logic signed [23:0] aligned;
  logic [27:0]        fcw_step;
  logic [27:0]        phase_now;
  logic [28:0]        phase_sum;
  logic [27:0]        phase_next;

  // Decode the TDC and the counter capture
  assign tdc_ones     = count_ones(tdc_code);
  assign fraction_raw = 22'(tdc_ones) * 22'(inv_period);
  assign fraction     = fraction_raw > EPS_LIMIT ? EPS_LIMIT : fraction_raw;
  assign counted      = {4'd0, johnson_count(count_code), 16'd0};

  // Form R_R - R_V + eps and wrap it to [-5, 5)
  assign difference = 24'(reference_phase[27:8]) - counted + 24'(fraction);

  always_comb begin
    if (difference >= FIFTEEN)    wrapped = 20'(difference - (TEN <<< 1));
    else if (difference >= FIVE)  wrapped = 20'(difference - TEN);
    else if (difference < -FIVE)  wrapped = 20'(difference + TEN);
    else                          wrapped = 20'(difference);
  end

  // Pick R_R so that this sample reads exactly phase_offset
  always_comb begin
    aligned = counted - 24'(fraction) + 24'(phase_offset);
    if (aligned < -TEN)       aligned = aligned + (TEN <<< 1);
    else if (aligned < 0)     aligned = aligned + TEN;
    else if (aligned >= TEN)  aligned = aligned - TEN;
  end

  assign phase_error = align ? phase_offset : wrapped;

  // Reduce FCW modulo 10 with parallel compares
  always_comb begin
    fcw_step = fcw[27:0];
    for (int k = 1; k < 7; k++)
      if (fcw >= 30'(k) * FCW_TEN) fcw_step = 28'(fcw - 30'(k) * FCW_TEN);
  end

  // Advance the reference accumulator modulo 10
  assign phase_now  = align ? {aligned[19:0], 8'd0} : reference_phase;
  assign phase_sum  = {1'b0, phase_now} + {1'b0, fcw_step};
  assign phase_next = phase_sum >= 29'(FCW_TEN) ? 28'(phase_sum - 29'(FCW_TEN)) : phase_sum[27:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            reference_phase <= '0;
    else if (sample_valid) reference_phase <= phase_next;
  end

endmodule
