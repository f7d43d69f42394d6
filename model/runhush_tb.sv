`timescale 1ns / 1ps

module runhush_tb;

  localparam real VREF = 0.6;
  localparam real VIN_DIFF = 9.375e-3;
  localparam real GAIN = 0.998909;
  localparam real OFFSET = 347.5e-6;
  localparam real TRIM_STEP = 408.4e-6;
  localparam real RESET_STEP = 0.4545e-3;
  localparam real FOLLOWER_STEP = 406.4e-6;
  localparam real GAIN_CHOP = 0.9982;
  localparam real OFFSET_CHOP = 118.5e-6;
  localparam real TRIM_STEP_CHOP = 102.3e-6;
  localparam real RESET_STEP_CHOP = 1.372e-3;
  localparam real FOLLOWER_STEP_CHOP = 101.1e-6;
  localparam real STATE_OFFSET_CHOP = 0.845e-3;
  localparam real NOISE_DENSITY = 30.25e-9;
  localparam real KTC_RMS = 45.52e-6;
  localparam real SAMPLE_RATE = 1e6;
  localparam real NARROW_MIN = 0.25;
  localparam real NARROW_MAX = 1.25;
  localparam real LIMIT_STEP = 0.14;
  localparam int NOISE_CYCLES = 4096;
  localparam real EXACT = 1e-9;
  localparam real GAIN_AT_LOW = 1000.0;
  localparam real GAIN_AT_REF = 4000.0;
  localparam real GAIN_AT_HIGH = 2000.0;
  localparam real NOISE_SIGMA = GAIN * $sqrt(KTC_RMS * KTC_RMS + NOISE_DENSITY * NOISE_DENSITY * SAMPLE_RATE / 2.0);

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic [4:0] code = 5'd16;
  real vin, vref;

  logic [4:0] probe_code = 5'd16;
  logic probe_rst = 1'b1;
  logic probe_clk = 1'b0;
  logic chop = 1'b1;
  logic probe_chop = 1'b1;
  logic en = 1'b1;
  logic probe_en = 1'b1;

  real unit_out, typed_out, narrow_out, leaky_out;
  real noisy_out, noisy_again_out, noisy_other_out, quiet_out;
  real trim_probe_out, rst_probe_out, clk_probe_out;
  real chopped_out, unchopped_out, chop_probe_out;
  real powered_out, en_probe_out;
  int compared = 0;
  int unequal = 0;

  int passed = 0;
  int failed = 0;

  // instances
  runhush unit (
    .VIN(vin), .VREF(vref), .VOUT(unit_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .OFFSET(OFFSET), .TRIM_STEP(TRIM_STEP), .RESET_STEP(RESET_STEP),
            .FOLLOWER_STEP(FOLLOWER_STEP)) typed (
    .VIN(vin), .VREF(vref), .VOUT(typed_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.VOUT_MIN(NARROW_MIN), .VOUT_MAX(NARROW_MAX)) narrow (
    .VIN(vin), .VREF(vref), .VOUT(narrow_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.OTA_GAIN_LOW(GAIN_AT_LOW), .OTA_GAIN_REF(GAIN_AT_REF), .OTA_GAIN_HIGH(GAIN_AT_HIGH)) leaky (
    .VIN(vin), .VREF(vref), .VOUT(leaky_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .RESET_STEP(RESET_STEP), .NOISE_DENSITY(NOISE_DENSITY), .KTC_RMS(KTC_RMS),
            .SAMPLE_RATE(SAMPLE_RATE), .NOISE(1), .SEED(11)) noisy (
    .VIN(vin), .VREF(vref), .VOUT(noisy_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .RESET_STEP(RESET_STEP), .NOISE_DENSITY(NOISE_DENSITY), .KTC_RMS(KTC_RMS),
            .SAMPLE_RATE(SAMPLE_RATE), .NOISE(1), .SEED(11)) noisy_again (
    .VIN(vin), .VREF(vref), .VOUT(noisy_again_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .RESET_STEP(RESET_STEP), .NOISE_DENSITY(NOISE_DENSITY), .KTC_RMS(KTC_RMS),
            .SAMPLE_RATE(SAMPLE_RATE), .NOISE(1), .SEED(12)) noisy_other (
    .VIN(vin), .VREF(vref), .VOUT(noisy_other_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .RESET_STEP(RESET_STEP), .NOISE_DENSITY(NOISE_DENSITY), .KTC_RMS(KTC_RMS),
            .SAMPLE_RATE(SAMPLE_RATE), .NOISE(0), .SEED(11)) quiet (
    .VIN(vin), .VREF(vref), .VOUT(quiet_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.RESET_STEP(RESET_STEP)) trim_probe (
    .VIN(vin), .VREF(vref), .VOUT(trim_probe_out), .CLK(clk), .RST(rst),
    .TRIM4(probe_code[4]), .TRIM3(probe_code[3]), .TRIM2(probe_code[2]), .TRIM1(probe_code[1]),
    .TRIM0(probe_code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.RESET_STEP(RESET_STEP)) rst_probe (
    .VIN(vin), .VREF(vref), .VOUT(rst_probe_out), .CLK(clk), .RST(probe_rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.RESET_STEP(RESET_STEP)) clk_probe (
    .VIN(vin), .VREF(vref), .VOUT(clk_probe_out), .CLK(probe_clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .OFFSET(OFFSET), .TRIM_STEP(TRIM_STEP), .RESET_STEP(RESET_STEP),
            .FOLLOWER_STEP(FOLLOWER_STEP), .GAIN_CHOP(GAIN_CHOP), .OFFSET_CHOP(OFFSET_CHOP),
            .TRIM_STEP_CHOP(TRIM_STEP_CHOP), .RESET_STEP_CHOP(RESET_STEP_CHOP),
            .FOLLOWER_STEP_CHOP(FOLLOWER_STEP_CHOP), .STATE_OFFSET_CHOP(STATE_OFFSET_CHOP)) chopped (
    .VIN(vin), .VREF(vref), .VOUT(chopped_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(chop), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .OFFSET(OFFSET), .TRIM_STEP(TRIM_STEP), .RESET_STEP(RESET_STEP),
            .FOLLOWER_STEP(FOLLOWER_STEP), .GAIN_CHOP(GAIN_CHOP), .OFFSET_CHOP(OFFSET_CHOP),
            .TRIM_STEP_CHOP(TRIM_STEP_CHOP), .RESET_STEP_CHOP(RESET_STEP_CHOP),
            .FOLLOWER_STEP_CHOP(FOLLOWER_STEP_CHOP), .STATE_OFFSET_CHOP(STATE_OFFSET_CHOP)) unchopped (
    .VIN(vin), .VREF(vref), .VOUT(unchopped_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(1'b1)
  );

  runhush #(.RESET_STEP_CHOP(RESET_STEP_CHOP), .STATE_OFFSET_CHOP(STATE_OFFSET_CHOP)) chop_probe (
    .VIN(vin), .VREF(vref), .VOUT(chop_probe_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(probe_chop), .EN(1'b1)
  );

  runhush #(.GAIN(GAIN), .OFFSET(OFFSET), .TRIM_STEP(TRIM_STEP), .RESET_STEP(RESET_STEP),
            .FOLLOWER_STEP(FOLLOWER_STEP)) powered (
    .VIN(vin), .VREF(vref), .VOUT(powered_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(en)
  );

  runhush #(.RESET_STEP(RESET_STEP)) en_probe (
    .VIN(vin), .VREF(vref), .VOUT(en_probe_out), .CLK(clk), .RST(rst),
    .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CHOP(1'b0), .EN(probe_en)
  );

  // clock high from 0.5 us in each period
  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  // with CHOP low the chopped terms must change nothing, so the two outputs stay equal through the whole bench
  always @(clk) begin
    #1;
    compared++;
    if (unchopped_out != typed_out) unequal++;
  end

  // checks
  function automatic bit is_nan(input real value);
    return value != value;
  endfunction

  function automatic bit is_finite(input real value);
    return !is_nan(value) && value < 1e300 && value > -1e300;
  endfunction

  task automatic check(input string name, input bit condition, input string detail);
    if (condition) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_value(input string name, input real got, input real expected, input real tolerance);
    check(name, is_finite(got) && got - expected <= tolerance && expected - got <= tolerance,
          $sformatf("%.9f V, expected %.9f V within %.1e V", got, expected, tolerance));
  endtask

  task automatic check_nan(input string name, input real got);
    check(name, is_nan(got), $sformatf("%.9f V, expected NaN", got));
  endtask

  task automatic wait_until(input real time_ns);
    #(time_ns - $realtime);
  endtask

  // RST falls 0.2 us after a CLK fall, so the first step is 0.8 us later
  task automatic restart();
    @(negedge clk);
    #100 rst = 1'b1;
    @(negedge clk);
    #200 rst = 1'b0;
  endtask

  // returns at the end of the phase 1 after the last step, where inputs may change safely
  task automatic steps(input int count);
    repeat (count) @(negedge clk);
    #990;
  endtask

  // held in the middle of each phase 2 and read at the end of the phase 1 after it
  task automatic chopped_cycle(input string label, input int count, input real start, input real rise);
    real state_step;
    state_step = GAIN_CHOP * STATE_OFFSET_CHOP;
    @(negedge clk);
    #250;
    if (count % 2 == 1) begin
      check_value($sformatf("%s, held phase 2 after %0d", label, count), chopped_out,
                  start + count * rise + state_step, EXACT);
      #740;
      check_value($sformatf("%s, phase 1 after %0d, odd", label, count), chopped_out,
                  start + count * rise + state_step - 2.0 * STATE_OFFSET_CHOP, EXACT);
    end else begin
      check_value($sformatf("%s, held phase 2 after %0d", label, count), chopped_out,
                  start + count * rise - 2.0 * STATE_OFFSET_CHOP, EXACT);
      #740;
      check_value($sformatf("%s, phase 1 after %0d, even", label, count), chopped_out, start + count * rise, EXACT);
    end
  endtask

  task automatic slope_at(input logic [4:0] value, input int count, output real slope);
    real start;
    code = value;
    restart();
    start = typed_out;
    steps(count);
    slope = (typed_out - start) / count;
  endtask

  initial begin
    real expected, slope_16, slope_20, slope_3, noise, noise_was, step, sum, sum_squares, rms, mean;
    real start, rise, level;
    int same, differ, same_other, central;

    vref = VREF;
    vin = VREF + VIN_DIFF;

    // reset
    wait_until(1000);
    check_value("reset unit", unit_out, VREF, EXACT);
    check_value("reset typed", typed_out, VREF + RESET_STEP, EXACT);
    probe_code = 5'b10x00;
    probe_rst = 1'bz;
    probe_clk = 1'bx;
    probe_chop = 1'bx;
    probe_en = 1'bx;
    #50;
    check_nan("reset unknown TRIM2", trim_probe_out);
    check_nan("reset floating RST", rst_probe_out);
    check_nan("reset unknown CLK", clk_probe_out);
    check_nan("reset unknown CHOP", chop_probe_out);
    check_nan("reset unknown EN", en_probe_out);
    probe_chop = 1'bz;
    probe_en = 1'bz;
    #10;
    check_nan("reset floating CHOP", chop_probe_out);
    check_nan("reset floating EN", en_probe_out);
    probe_code = 5'd16;
    probe_rst = 1'b1;
    probe_clk = 1'b0;
    probe_chop = 1'b1;
    probe_en = 1'b1;
    #50;
    check_value("reset known TRIM again", trim_probe_out, VREF + RESET_STEP, EXACT);
    check_value("reset known RST again", rst_probe_out, VREF + RESET_STEP, EXACT);
    check_value("reset known CLK again", clk_probe_out, VREF + RESET_STEP, EXACT);
    check_value("reset known CHOP again", chop_probe_out, VREF + RESET_STEP_CHOP, EXACT);
    check_value("reset known EN again", en_probe_out, VREF + RESET_STEP, EXACT);

    // release while CLK is low
    wait_until(2200);
    rst = 1'b0;
    wait_until(2990);
    check_value("release at 2.2 us, no step before 3.0 us", unit_out, VREF, EXACT);
    wait_until(3010);
    check_value("release at 2.2 us, step at 3.0 us", unit_out, VREF + VIN_DIFF, EXACT);

    // release while CLK is high
    wait_until(3200);
    rst = 1'b1;
    wait_until(3700);
    rst = 1'b0;
    wait_until(4010);
    check_value("release at 3.7 us, no step at 4.0 us", unit_out, VREF, EXACT);
    wait_until(4990);
    check_value("release at 3.7 us, no step before 5.0 us", unit_out, VREF, EXACT);
    wait_until(5010);
    check_value("release at 3.7 us, step at 5.0 us", unit_out, VREF + VIN_DIFF, EXACT);

    // 64 cycles
    restart();
    steps(64);
    check_value("64 cycles unit", unit_out, 1.2, 1e-6);
    check("64 cycles leaky below unit", leaky_out < unit_out - 64 * 0.3e-3 / GAIN_AT_HIGH,
          $sformatf("%.9f V, expected below %.9f V", leaky_out, unit_out - 64 * 0.3e-3 / GAIN_AT_HIGH));
    expected = VREF + RESET_STEP + 64 * (GAIN * VIN_DIFF + OFFSET);
    check_value("64 cycles typed", typed_out, expected, EXACT);

    // code dependence
    vin = VREF;
    slope_at(5'd16, 8, slope_16);
    slope_at(5'd20, 8, slope_20);
    slope_at(5'd3, 8, slope_3);
    check_value("offset step at code 16", slope_16, OFFSET, EXACT);
    check_value("slope code 20 less code 16", slope_20 - slope_16, 4 * TRIM_STEP, EXACT);
    check_value("slope code 3 less code 16", slope_3 - slope_16, -13 * TRIM_STEP, EXACT);

    // reset level at the code ends, then a change of code while in reset
    code = 5'd0;
    restart();
    check_value("reset level at code 0", typed_out, VREF + RESET_STEP - 16 * FOLLOWER_STEP, EXACT);
    check_value("reset level at code 0 unit", unit_out, VREF, EXACT);
    steps(1);
    check_value("first step at code 0", typed_out - (VREF + RESET_STEP - 16 * FOLLOWER_STEP),
                OFFSET - 16 * TRIM_STEP, EXACT);
    code = 5'd31;
    restart();
    check_value("reset level at code 31", typed_out, VREF + RESET_STEP + 15 * FOLLOWER_STEP, EXACT);
    steps(1);
    rst = 1'b1;
    code = 5'd3;
    #10;
    check_value("reset level after code 31 to 3", typed_out, VREF + RESET_STEP - 13 * FOLLOWER_STEP, EXACT);
    code = 5'd16;
    #10;
    check_value("reset level at code 16", typed_out, VREF + RESET_STEP, EXACT);

    // output limits
    vin = VREF + LIMIT_STEP;
    restart();
    steps(8);
    check("upper limit unit", unit_out == 1.4, $sformatf("%.12f V, expected exactly 1.4 V", unit_out));
    check("upper limit narrow", narrow_out == NARROW_MAX,
          $sformatf("%.12f V, expected exactly %.12f V", narrow_out, NARROW_MAX));
    vin = VREF - LIMIT_STEP;
    steps(1);
    check_value("off the upper limit unit", unit_out, 1.4 - LIMIT_STEP, EXACT);
    check_value("off the upper limit narrow", narrow_out, NARROW_MAX - LIMIT_STEP, EXACT);
    check_value("leak at the upper limit", leaky_out, 1.4 - LIMIT_STEP - 0.8 / GAIN_AT_HIGH, EXACT);
    steps(12);
    check("lower limit unit", unit_out == 0.2, $sformatf("%.12f V, expected exactly 0.2 V", unit_out));
    check("lower limit narrow", narrow_out == NARROW_MIN,
          $sformatf("%.12f V, expected exactly %.12f V", narrow_out, NARROW_MIN));
    vin = VREF + LIMIT_STEP;
    steps(1);
    check_value("off the lower limit unit", unit_out, 0.2 + LIMIT_STEP, EXACT);
    check_value("off the lower limit narrow", narrow_out, NARROW_MIN + LIMIT_STEP, EXACT);
    check_value("leak at the lower limit", leaky_out, 0.2 + LIMIT_STEP + 0.4 / GAIN_AT_LOW, EXACT);

    // chopped mode: reset in state A, then the state offset alternates from the first phase 2
    vin = VREF + VIN_DIFF;
    code = 5'd16;
    restart();
    start = VREF + RESET_STEP_CHOP;
    rise = GAIN_CHOP * VIN_DIFF + OFFSET_CHOP;
    check_value("chopped reset level in state A", chopped_out, start, EXACT);
    for (int count = 1; count <= 4; count++) chopped_cycle("chopped", count, start, rise);
    steps(8);
    check_value("chopped phase 1 after 12, even", chopped_out, start + 12 * rise, EXACT);

    // released while CLK is high, the first phase 2 still runs in state A
    @(negedge clk);
    #100 rst = 1'b1;
    @(posedge clk);
    #200 rst = 1'b0;
    check_value("chopped reset level, released while CLK is high", chopped_out, start, EXACT);
    @(posedge clk);
    #1;
    check_value("chopped release edge keeps state A", chopped_out, start, EXACT);
    chopped_cycle("chopped, released while CLK is high", 1, start, rise);
    chopped_cycle("chopped, released while CLK is high", 2, start, rise);

    // reset level and offset step at code 0, an even count at VIN = VREF
    vin = VREF;
    code = 5'd0;
    restart();
    start = VREF + RESET_STEP_CHOP - 16 * FOLLOWER_STEP_CHOP;
    check_value("chopped reset level at code 0", chopped_out, start, EXACT);
    check_value("reset level at code 0, CHOP low", typed_out, VREF + RESET_STEP - 16 * FOLLOWER_STEP, EXACT);
    steps(2);
    check_value("chopped offset step at code 0", (chopped_out - start) / 2, OFFSET_CHOP - 16 * TRIM_STEP_CHOP, EXACT);

    // CHOP falls in state B: the state offset leaves VOUT, and the steps are the unchopped ones
    code = 5'd16;
    restart();
    start = VREF + RESET_STEP_CHOP;
    steps(1);
    level = start + OFFSET_CHOP + (GAIN_CHOP - 1.0) * STATE_OFFSET_CHOP;
    chop = 1'b0;
    #1;
    check_value("CHOP falls in state B", chopped_out, level, EXACT);
    steps(1);
    check_value("CHOP low, an unchopped step", chopped_out, level + OFFSET, EXACT);
    chop = 1'b1;
    #1;
    check_value("CHOP rises in state A", chopped_out, level + OFFSET + STATE_OFFSET_CHOP, EXACT);
    rst = 1'b1;
    #1;
    check_value("chopped reset after a change of mode", chopped_out, start, EXACT);
    rst = 1'b0;

    // power cycle: EN low in reset, EN high with RST high, then released as after any reset
    vin = VREF + VIN_DIFF;
    code = 5'd16;
    restart();
    rise = GAIN * VIN_DIFF + OFFSET;
    rst = 1'b1;
    @(negedge clk);
    #100 en = 1'b0;
    #10;
    check_nan("power-down in reset, VOUT not driven", powered_out);
    steps(3);
    check_nan("power-down with CLK running, VOUT not driven", powered_out);
    en = 1'b1;
    #10;
    check_value("EN rises with RST high, reset level", powered_out, VREF + RESET_STEP, EXACT);
    @(negedge clk);
    #200 rst = 1'b0;
    #10;
    check_value("released after a power cycle, no step yet", powered_out, VREF + RESET_STEP, EXACT);
    steps(12);
    check_value("twelve steps after a power cycle", powered_out, VREF + RESET_STEP + 12 * rise, EXACT);

    // EN falls in the middle of an integration, and the rise that follows is a reset with RST low
    @(negedge clk);
    #600 en = 1'b0;
    #10;
    check_nan("EN falls in phase 1, VOUT not driven", powered_out);
    steps(2);
    check_nan("EN low through two clocks, still not driven", powered_out);
    @(negedge clk);
    #200 en = 1'b1;
    #10;
    check_value("EN rises with RST low, reset level", powered_out, VREF + RESET_STEP, EXACT);
    wait_until($realtime + 270);
    check_value("EN rises with RST low, no step before the next CLK rise", powered_out, VREF + RESET_STEP, EXACT);
    steps(4);
    check_value("four steps after the release that EN's rise waited for", powered_out,
                VREF + RESET_STEP + 4 * rise, EXACT);

    // noise
    vin = VREF;
    restart();
    noise_was = noisy_out - quiet_out;
    sum = 0.0;
    sum_squares = 0.0;
    same = 0;
    differ = 0;
    same_other = 0;
    central = 0;
    for (int cycle = 1; cycle <= NOISE_CYCLES; cycle++) begin
      steps(1);
      noise = noisy_out - quiet_out;
      step = noise - noise_was;
      noise_was = noise;
      sum += step;
      sum_squares += step * step;
      if (step < NOISE_SIGMA && step > -NOISE_SIGMA) central++;
      if (noisy_again_out == noisy_out) same++;
      else differ++;
      if (noisy_other_out == noisy_out) same_other++;
    end
    mean = sum / NOISE_CYCLES;
    rms = $sqrt(sum_squares / NOISE_CYCLES);
    check("noise rms a step", rms > 0.9 * NOISE_SIGMA && rms < 1.1 * NOISE_SIGMA,
          $sformatf("%.3f uV over %0d cycles, expected %.3f uV within 10 %%", rms * 1e6, NOISE_CYCLES, NOISE_SIGMA * 1e6));
    check("noise mean a step", mean < 0.1 * NOISE_SIGMA && mean > -0.1 * NOISE_SIGMA,
          $sformatf("%.3f uV, expected zero within %.3f uV", mean * 1e6, 0.1 * NOISE_SIGMA * 1e6));
    // 68.3 % of normal draws fall within one sigma, 57.7 % of uniform ones
    check("noise share within one sigma", central > 0.633 * NOISE_CYCLES && central < 0.733 * NOISE_CYCLES,
          $sformatf("%.1f %%, expected 68.3 %% within 5 points", 100.0 * central / NOISE_CYCLES));
    check("noise same seed", differ == 0, $sformatf("%0d of %0d cycles differ", differ, NOISE_CYCLES));
    check("noise other seed", same_other == 0,
          $sformatf("%0d of %0d cycles equal the first seed's", same_other, NOISE_CYCLES));

    check("CHOP low unchanged", compared > 8000 && unequal == 0,
          $sformatf("%0d of %0d samples differ from the model without the chopped terms", unequal, compared));

    $display("checks: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish(0);
  end

endmodule
