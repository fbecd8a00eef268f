// Crevo logic for d_cosim

// The ports are one vector each way, because vlnggen lists separate ports in
// its own order. Bit 0 of a d_cosim port list is the top bit of the vector.
module crevo_cosim (
  input  logic [72:0] din,
  output logic [29:0] dout
);

  `include "crevo_cosim_params.svh"

  function automatic int to_fixed(input real value, input real scale);
    return $rtoi(value * scale + (value < 0.0 ? -0.5 : 0.5));
  endfunction

  localparam logic [29:0]        FCW_CODE    = 30'(to_fixed(FCW, 16777216.0));
  localparam logic [15:0]        INV_CODE    = 16'(to_fixed(INV_PERIOD, 65536.0));
  localparam logic [19:0]        GAIN_CODE   = 20'(to_fixed(DCO_GAIN, 256.0));
  localparam logic [13:0]        TRACK_CODE  = 14'(to_fixed(TRACK_PRESET, 256.0));
  localparam logic signed [19:0] OFFSET_CODE = 20'(to_fixed(PHASE_OFFSET, 65536.0));

  logic [4:0]         coarse_code;
  logic [3:0]         acq_code;
  logic [5:0]         track_code;
  logic               locked;
  logic signed [19:0] phase_error;
  logic signed [13:0] error_coarse;
  logic [11:0]        error_out;
  logic [1:0]         tdc_dither;

  crevo_core core (
    .fref          (din[72]),
    .rst_n         (din[71]),
    .count_code    (din[70:66]),
    .tdc_code      (din[65:0]),
    .fcw           (FCW_CODE),
    .inv_period    (INV_CODE),
    .dco_gain      (GAIN_CODE),
    .track_preset  (TRACK_CODE),
    .coarse_preset (5'(COARSE_PRESET)),
    .acq_preset    (4'(ACQ_PRESET)),
    .phase_offset  (OFFSET_CODE),
    .lock_count    (8'(LOCK_COUNT)),
    .gear_cycles   (16'(GEAR_CYCLES)),
    .tdc_dither_enable (1'(TDC_DITHER)),
    .coarse_code   (coarse_code),
    .acq_code      (acq_code),
    .track_code    (track_code),
    .locked        (locked),
    .phase_error   (phase_error),
    .tdc_dither    (tdc_dither)
  );

  // Saturate the error to 12 bits of 1/1024 cycle
  assign error_coarse = 14'(phase_error >>> 6);

  always_comb begin
    if (error_coarse > 14'sd2047)       error_out = 12'h7ff;
    else if (error_coarse < -14'sd2048) error_out = 12'h800;
    else                                error_out = error_coarse[11:0];
  end

  assign dout = {coarse_code, acq_code, track_code, locked, error_out, tdc_dither};

endmodule
