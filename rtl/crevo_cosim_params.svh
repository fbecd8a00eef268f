// Loop configuration for crevo_cosim

localparam real FCW           = 30.0;   // DCO cycles per reference cycle
localparam real INV_PERIOD    = 0.045;  // TDC step over the DCO period
localparam real DCO_GAIN      = 600.0;  // tracking codes per cycle per reference cycle
localparam real TRACK_PRESET  = 32.0;   // tracking word before the loop closes
localparam int  COARSE_PRESET = 16;
localparam int  ACQ_PRESET    = 8;
localparam real PHASE_OFFSET  = 0.15;   // DCO cycles at the first sample
localparam int  LOCK_COUNT    = 64;
localparam int  GEAR_CYCLES   = 0;      // 0 stays in gear one
localparam int  TDC_DITHER    = 1;      // start dither on
