`timescale 1ns / 1ps

module runhush #(
  parameter real GAIN = 1.0,
  parameter real OFFSET = 0.0,
  parameter real TRIM_STEP = 0.0,
  parameter real RESET_STEP = 0.0,
  parameter real FOLLOWER_STEP = 0.0,
  parameter real GAIN_CHOP = 1.0,
  parameter real OFFSET_CHOP = 0.0,
  parameter real TRIM_STEP_CHOP = 0.0,
  parameter real RESET_STEP_CHOP = 0.0,
  parameter real FOLLOWER_STEP_CHOP = 0.0,
  parameter real STATE_OFFSET_CHOP = 0.0,
  parameter real VOUT_MIN = 0.2,
  parameter real VOUT_MAX = 1.4,
  parameter real OTA_GAIN_LOW = 1e12,
  parameter real OTA_GAIN_REF = 1e12,
  parameter real OTA_GAIN_HIGH = 1e12,
  parameter real NOISE_DENSITY = 0.0,
  parameter real KTC_RMS = 0.0,
  parameter real SAMPLE_RATE = 1e6,
  parameter int NOISE = 0,
  parameter int SEED = 1
) (
  input real VIN,
  input real VREF,
  output real VOUT,
  input logic CLK,
  input logic RST,
  input logic TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
  input logic CHOP,
  input logic EN
);

  localparam real NAN = 0.0 / 0.0;
  localparam real TWO_PI = 6.283185307179586;

  // an estimate, because devices are silent in transient and ngspice has no periodic noise
  // analysis: the OTA's .noise density taken as white to half the sample rate, and the
  // sampled kT/C estimate, both at the input
  localparam real NOISE_RMS = GAIN * $sqrt(KTC_RMS * KTC_RMS + NOISE_DENSITY * NOISE_DENSITY * SAMPLE_RATE / 2.0);

  wire [4:0] code = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

  bit released = 0;
  logic clock_was = 1'bx;
  logic chop_was = 1'bx;
  logic en_was = 1'bx;
  bit [63:0] state = SEED;

  // chopper state, +1 in A and -1 in B, and the charge on cf as VOUT less that state's offset
  int chopper = 1;
  real charge = 0.0;

  // Icarus 13 returns 1 for $isunknown of a concatenation, so the reduction is used instead
  function automatic bit unknown(input logic [8:0] pins);
    return (^pins) === 1'bx;
  endfunction

  // splitmix64 in place of $random, whose first draws from small seeds are near zero and
  // alike from seed to seed
  function automatic real uniform();
    bit [63:0] word;
    state = state + 64'h9e3779b97f4a7c15;
    word = state;
    word = (word ^ (word >> 30)) * 64'hbf58476d1ce4e5b9;
    word = (word ^ (word >> 27)) * 64'h94d049bb133111eb;
    word = word ^ (word >> 31);
    return (real'(word >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = TWO_PI * uniform();
    return radius * $cos(angle);
  endfunction

  // CHOP high selects the chopped mode's terms, and CHOP low leaves the chopper in state A with no state offset
  function automatic real gain();
    return CHOP ? GAIN_CHOP : GAIN;
  endfunction

  function automatic real state_offset();
    return CHOP ? STATE_OFFSET_CHOP : 0.0;
  endfunction

  function automatic real error_step(input logic [4:0] value);
    integer index;
    index = value;
    if (CHOP) return OFFSET_CHOP + (index - 16) * TRIM_STEP_CHOP;
    return OFFSET + (index - 16) * TRIM_STEP;
  endfunction

  // open-loop gain at VOUT, ln A taken as straight between VOUT_MIN, VREF and VOUT_MAX
  function automatic real ota_gain(input real level, input real reference);
    real position;
    if (level >= reference) begin
      position = (level - reference) / (VOUT_MAX - reference);
      if (position > 1.0) position = 1.0;
      return $exp($ln(OTA_GAIN_REF) + position * ($ln(OTA_GAIN_HIGH) - $ln(OTA_GAIN_REF)));
    end
    position = (reference - level) / (reference - VOUT_MIN);
    if (position > 1.0) position = 1.0;
    return $exp($ln(OTA_GAIN_REF) + position * ($ln(OTA_GAIN_LOW) - $ln(OTA_GAIN_REF)));
  endfunction

  // charge left on the summing node by a finite gain, so the step shrinks with VOUT - VREF
  function automatic real leak(input real level, input real reference);
    return gain() / ota_gain(level, reference) * (level - reference);
  endfunction

  // a NaN passes through both comparisons, so an unknown level stays unknown
  function automatic real limited(input real level);
    if (level > VOUT_MAX) return VOUT_MAX;
    if (level < VOUT_MIN) return VOUT_MIN;
    return level;
  endfunction

  // the OTA is a follower in reset, and its output carries the trim DAC's offset at the code
  function automatic real reset_level(input logic [4:0] value, input real reference);
    integer index;
    index = value;
    if (CHOP) return reference + RESET_STEP_CHOP + (index - 16) * FOLLOWER_STEP_CHOP;
    return reference + RESET_STEP + (index - 16) * FOLLOWER_STEP;
  endfunction

  // evaluate once before the first wait, so pins driven at time zero are seen whatever the order
  always begin
    if (unknown({CLK, RST, CHOP, EN, code})) begin
      charge = NAN;
      VOUT = NAN;
    end else if (!EN) begin
      // powered down: VOUT is not driven, and the macro is held in reset
      released = 0;
      chopper = 1;
      charge = NAN;
      VOUT = NAN;
    end else if (RST || en_was === 1'b0) begin
      // a rising EN ends a reset as a falling RST does, so the release waits for the next CLK rise
      released = 0;
      chopper = 1;
      VOUT = reset_level(code, VREF);
      charge = VOUT - state_offset();
    end else if ((^chop_was) !== 1'bx && CHOP !== chop_was) begin
      // a change of mode outside reset returns the chopper to state A over the same charge
      chopper = 1;
      VOUT = limited(charge + state_offset());
    end else if ((^clock_was) !== 1'bx && CLK !== clock_was) begin
      if (CLK && !released) begin
        released = 1;
      end else if (CLK && CHOP) begin
        chopper = -chopper;
        VOUT = limited(charge + chopper * state_offset());
      end else if (!CLK && released) begin
        VOUT = limited(VOUT + gain() * (VIN - VREF) + error_step(code) + gain() * chopper * state_offset()
                       - leak(VOUT, VREF) + (NOISE != 0 ? NOISE_RMS * normal() : 0.0));
        charge = VOUT - chopper * state_offset();
      end
    end
    clock_was = CLK;
    chop_was = CHOP;
    en_was = EN;
    @(CLK, RST, CHOP, EN, code, VREF);
  end

endmodule
