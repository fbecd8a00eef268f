// Crevo register block

module crevo_registers (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [7:0]         paddr,
  input  logic [31:0]        pwdata,
  output logic [31:0]        prdata,
  output logic               pready,
  output logic               pslverr,

  output logic               enable,
  output logic [1:0]         mode,
  output logic               stored,
  output logic               recentre,
  output logic               refine,
  output logic               tdc_dither_enable,
  output logic [29:0]        fcw,
  output logic [3:0]         gear1_alpha,
  output logic [3:0]         gear1_rho,
  output logic [3:0]         gear2_alpha,
  output logic [3:0]         gear2_rho,
  output logic [7:0]         lock_count,
  output logic [15:0]        gear_cycles,
  output logic [15:0]        bias_wait,
  output logic [15:0]        inv_period,
  output logic [19:0]        dco_gain,
  output logic [4:0]         coarse_stored,
  output logic [3:0]         acq_stored,
  output logic [13:0]        track_stored,
  output logic [15:0]        acq_equivalent,
  output logic [15:0]        acq_step,
  output logic               lock_lost_clear,

  input  logic [2:0]         state,
  input  logic               locked,
  input  logic               lock_lost,
  input  logic               error,
  input  logic [2:0]         error_cause,
  input  logic [4:0]         coarse_code,
  input  logic [3:0]         acq_code,
  input  logic [5:0]         track_code,
  input  logic signed [19:0] phase_error,

  input  logic               inv_period_load,
  input  logic [15:0]        inv_period_value,
  input  logic               gain_load,
  input  logic [19:0]        dco_gain_value,
  input  logic [15:0]        acq_equivalent_value,
  input  logic [15:0]        acq_step_value,
  input  logic               coarse_load,
  input  logic [4:0]         coarse_value,
  input  logic               acq_load,
  input  logic [3:0]         acq_value
);

  // Byte addresses
  localparam logic [7:0] CONTROL     = 8'h00;
  localparam logic [7:0] FCW         = 8'h04;
  localparam logic [7:0] GAINS       = 8'h08;
  localparam logic [7:0] LOCK        = 8'h0c;
  localparam logic [7:0] BIAS_WAIT   = 8'h10;
  localparam logic [7:0] STATUS      = 8'h14;
  localparam logic [7:0] INV_PERIOD  = 8'h18;
  localparam logic [7:0] DCO_GAIN    = 8'h1c;
  localparam logic [7:0] BANDS       = 8'h20;
  localparam logic [7:0] ACQ_STEP    = 8'h24;
  localparam logic [7:0] CODES       = 8'h28;
  localparam logic [7:0] PHASE_ERROR = 8'h2c;

  logic        access;
  logic        write;
  logic        mapped;
  logic        writable;
  logic [31:0] read_value;

  assign access = psel && penable;

  always_comb begin
    mapped   = 1'b1;
    writable = 1'b1;
    case (paddr)
      CONTROL, FCW, GAINS, LOCK, BIAS_WAIT, STATUS, INV_PERIOD, DCO_GAIN, BANDS, ACQ_STEP: ;
      CODES, PHASE_ERROR: writable = 1'b0;
      default: begin
        mapped   = 1'b0;
        writable = 1'b0;
      end
    endcase
  end

  assign write   = access && pwrite && writable;
  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && !writable));

  // Only the lock-lost bit of STATUS takes a write, and writing 1 clears it
  assign lock_lost_clear = write && paddr == STATUS && pwdata[4];

  // Write settings from the bus
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      mode        <= 2'd0;
      stored      <= 1'b0;
      recentre    <= 1'b1;
      refine      <= 1'b1;
      tdc_dither_enable <= 1'b1;
      fcw         <= 30'h1e000000;
      gear1_alpha <= 4'd3;
      gear1_rho   <= 4'd8;
      gear2_alpha <= 4'd5;
      gear2_rho   <= 4'd12;
      lock_count  <= 8'd64;
      gear_cycles <= 16'd64;
      bias_wait   <= 16'd240;
    end else if (write) begin
      case (paddr)
        CONTROL: begin
          enable   <= pwdata[0];
          mode     <= pwdata[2:1];
          stored   <= pwdata[3];
          recentre <= pwdata[4];
          refine   <= pwdata[5];
          tdc_dither_enable <= pwdata[6];
        end
        FCW: fcw <= pwdata[29:0];
        GAINS: begin
          gear1_alpha <= pwdata[3:0];
          gear1_rho   <= pwdata[7:4];
          gear2_alpha <= pwdata[11:8];
          gear2_rho   <= pwdata[15:12];
        end
        LOCK: begin
          lock_count  <= pwdata[7:0];
          gear_cycles <= pwdata[31:16];
        end
        BIAS_WAIT: bias_wait <= pwdata[15:0];
        default: ;
      endcase
    end
  end

  // Keep the calibration results, where the sequencer's result wins over the bus
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inv_period     <= 16'd2949;
      dco_gain       <= 20'h33400;
      coarse_stored  <= 5'd16;
      acq_stored     <= 4'd8;
      track_stored   <= 14'h2000;
      acq_equivalent <= 16'h1d00;
      acq_step       <= 16'h08f6;
    end else begin
      if (inv_period_load)                      inv_period <= inv_period_value;
      else if (write && paddr == INV_PERIOD)    inv_period <= pwdata[15:0];

      if (gain_load) begin
        dco_gain       <= dco_gain_value;
        acq_equivalent <= acq_equivalent_value;
        acq_step       <= acq_step_value;
      end else if (write && paddr == DCO_GAIN) begin
        dco_gain <= pwdata[19:0];
      end else if (write && paddr == ACQ_STEP) begin
        acq_equivalent <= pwdata[15:0];
        acq_step       <= pwdata[31:16];
      end

      if (coarse_load)                 coarse_stored <= coarse_value;
      else if (write && paddr == BANDS) coarse_stored <= pwdata[4:0];

      if (acq_load)                    acq_stored <= acq_value;
      else if (write && paddr == BANDS) acq_stored <= pwdata[11:8];

      if (write && paddr == BANDS) track_stored <= pwdata[29:16];
    end
  end

  // Read back
  always_comb begin
    case (paddr)
      CONTROL:     read_value = {25'd0, tdc_dither_enable, refine, recentre, stored, mode, enable};
      FCW:         read_value = {2'd0, fcw};
      GAINS:       read_value = {16'd0, gear2_rho, gear2_alpha, gear1_rho, gear1_alpha};
      LOCK:        read_value = {gear_cycles, 8'd0, lock_count};
      BIAS_WAIT:   read_value = {16'd0, bias_wait};
      STATUS:      read_value = {21'd0, error_cause, 2'd0, error, lock_lost, locked, state};
      INV_PERIOD:  read_value = {16'd0, inv_period};
      DCO_GAIN:    read_value = {12'd0, dco_gain};
      BANDS:       read_value = {2'd0, track_stored, 4'd0, acq_stored, 3'd0, coarse_stored};
      ACQ_STEP:    read_value = {acq_step, acq_equivalent};
      CODES:       read_value = {10'd0, track_code, 4'd0, acq_code, 3'd0, coarse_code};
      PHASE_ERROR: read_value = 32'(phase_error);
      default:     read_value = '0;
    endcase
  end

  assign prdata = psel ? read_value : '0;

endmodule
