// Crevo reset test

`timescale 1ns / 1ps

module reset_test;

  localparam int TDC_STAGES = 66;

  logic                  fref = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  psel = 1'b0;
  logic                  penable = 1'b0;
  logic                  pwrite = 1'b0;
  logic [7:0]            paddr = '0;
  logic [31:0]           pwdata = '0;
  logic [TDC_STAGES-1:0] tdc_code = '0;
  logic [4:0]            count_code = '0;
  logic [31:0]           prdata;
  logic                  pready;
  logic                  pslverr;
  logic                  tdc_cal;
  logic                  bias_en;
  logic                  counter_rst_n;
  logic [4:0]            coarse_code;
  logic [3:0]            acq_code;
  logic [5:0]            track_code;
  logic [1:0]            tdc_dither;
  logic                  locked;
  logic                  lock_lost;
  logic                  error;
  logic [2:0]            state;

  integer unknowns = 0;
  integer address;

  crevo_top #(.TDC_STAGES(TDC_STAGES)) dut (.*);

  // Run FREF at 120 MHz
  always #4.1667 fref = ~fref;

  function automatic integer count_unknown(input logic [63:0] value, input integer width);
    integer total;
    total = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) total = total + 1;
    return total;
  endfunction

  task automatic check_outputs(input string when);
    integer found;
    found = count_unknown({pready, pslverr, tdc_cal, bias_en, counter_rst_n, coarse_code, acq_code, track_code,
                           tdc_dither, locked, lock_lost, error, state}, 28) + count_unknown({32'd0, prdata}, 32);
    $display("reset: %0d unknown output bits %s", found, when);
    unknowns = unknowns + found;
  endtask

  // Read one register with a setup and an access cycle
  task automatic read_register(input logic [7:0] where);
    integer found;
    @(posedge fref);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = where;
    @(posedge fref);
    penable = 1'b1;
    #1;
    found = count_unknown({32'd0, prdata}, 32) + count_unknown({63'd0, pslverr}, 1);
    $display("reset: register 0x%02h reads 0x%08h, %0d unknown bits", where, prdata, found);
    unknowns = unknowns + found;
    @(negedge fref);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    // Check the counter on a word with known unknowns
    if (count_unknown({60'd0, 4'b1x0z}, 4) != 2 || count_unknown(64'd0, 64) != 0) begin
      $display("reset: the unknown-bit count fails its own check");
      $finish;
    end

    // Hold reset over a few FREF cycles
    repeat (4) @(posedge fref);
    check_outputs("in reset");

    // Release it between edges and read every register
    @(posedge fref);
    #1 rst_n = 1'b1;
    repeat (2) @(negedge fref);
    #1 check_outputs("after reset");
    for (address = 0; address <= 8'h2c; address = address + 4) read_register(8'(address));
    check_outputs("after the reads");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
