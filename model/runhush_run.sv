`timescale 1ns / 1ps

module runhush_run;

  parameter real GAIN = 1.0;
  parameter real OFFSET = 0.0;
  parameter real TRIM_STEP = 0.0;
  parameter real RESET_STEP = 0.0;
  parameter real FOLLOWER_STEP = 0.0;
  parameter real GAIN_CHOP = 1.0;
  parameter real OFFSET_CHOP = 0.0;
  parameter real TRIM_STEP_CHOP = 0.0;
  parameter real RESET_STEP_CHOP = 0.0;
  parameter real FOLLOWER_STEP_CHOP = 0.0;
  parameter real STATE_OFFSET_CHOP = 0.0;
  parameter real VOUT_MIN = 0.2;
  parameter real VOUT_MAX = 1.4;
  parameter real OTA_GAIN_LOW = 1e12;
  parameter real OTA_GAIN_REF = 1e12;
  parameter real OTA_GAIN_HIGH = 1e12;
  parameter real NOISE_DENSITY = 0.0;
  parameter real KTC_RMS = 0.0;
  parameter real SAMPLE_RATE = 1e6;
  parameter int NOISE = 0;
  parameter int SEED = 1;
  parameter real VIN_DIFF = 9.375e-3;
  parameter int CODE = 16;
  parameter int CHOP = 0;
  parameter int CYCLES = 64;
  parameter int TRACE = 0;

  localparam logic [4:0] TRIM = CODE;
  localparam logic CHOPPED = CHOP != 0;

  real vin, vref, vout;
  logic clk = 1'b0;
  logic rst = 1'b1;

  runhush #(
    .GAIN(GAIN), .OFFSET(OFFSET), .TRIM_STEP(TRIM_STEP), .RESET_STEP(RESET_STEP), .FOLLOWER_STEP(FOLLOWER_STEP),
    .GAIN_CHOP(GAIN_CHOP), .OFFSET_CHOP(OFFSET_CHOP), .TRIM_STEP_CHOP(TRIM_STEP_CHOP),
    .RESET_STEP_CHOP(RESET_STEP_CHOP), .FOLLOWER_STEP_CHOP(FOLLOWER_STEP_CHOP), .STATE_OFFSET_CHOP(STATE_OFFSET_CHOP),
    .VOUT_MIN(VOUT_MIN), .VOUT_MAX(VOUT_MAX),
    .OTA_GAIN_LOW(OTA_GAIN_LOW), .OTA_GAIN_REF(OTA_GAIN_REF), .OTA_GAIN_HIGH(OTA_GAIN_HIGH), .NOISE_DENSITY(NOISE_DENSITY), .KTC_RMS(KTC_RMS),
    .SAMPLE_RATE(SAMPLE_RATE), .NOISE(NOISE), .SEED(SEED)
  ) dut (
    .VIN(vin), .VREF(vref), .VOUT(vout), .CLK(clk), .RST(rst),
    .TRIM4(TRIM[4]), .TRIM3(TRIM[3]), .TRIM2(TRIM[2]), .TRIM1(TRIM[1]), .TRIM0(TRIM[0]), .CHOP(CHOPPED), .EN(1'b1)
  );

  // clock high from 0.5 us in each period
  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  initial begin
    if (CODE < 0 || CODE > 31) $fatal(1, "CODE %0d is outside 0 to 31", CODE);
    if (CYCLES < 1) $fatal(1, "CYCLES %0d must be at least 1", CYCLES);
    if (CHOP != 0 && CHOP != 1) $fatal(1, "CHOP %0d is neither 0 nor 1", CHOP);
    vref = 0.6;
    vin = vref + VIN_DIFF;
    #2200 rst = 1'b0;
  end

  // phase 1 ends 10 ns before each CLK fall, the first after reset at 2.99 us
  initial begin
    #2990;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      if (TRACE != 0) $display("cycle %0d %.9e", cycle, vout);
      #1000;
    end
    if (TRACE != 0) $display("cycle %0d %.9e", CYCLES, vout);
    $display("vout = %.9e", vout);
    $finish(0);
  end

endmodule
