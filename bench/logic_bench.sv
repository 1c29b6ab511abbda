// ============================================================================
// logic_bench.sv    self-checking controller bench around the model
// ============================================================================

`timescale 1ns / 1ps

module logic_bench;

  // ---------------------------------------------------------------- controller and model
  `include "sensor_harness.svh"

  // rising edges at 0.5 us + k us, as in the reading deck
  initial begin
    clk = 1'b0;
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  initial begin
    #200ms;
    $display("logic_bench: stopped by the watchdog at %t", $realtime);
    $fatal(1, "logic_bench: watchdog");
  end

  // ---------------------------------------------------------------- expected figures
  localparam int  ReadingCycles = 68;
  localparam int  HoldA1        = 20;
  localparam int  HoldA2        = 47;
  localparam int  HoldB1        = 27;
  localparam int  HoldB2        = 54;
  localparam int  Strobes       = 20;
  localparam real Boltzmann     = 1.380649e-23;
  localparam real Charge        = 1.602176634e-19;
  localparam real ResultVolts   = 125e-6;

  // Each conversion is quantized to a whole code, so with the model's nominal
  // parameters (no offset, noise or mismatch) c1 - c2 lies within one code of
  // dVBE / 0.125 mV. One code is 0.5 LSB of the reading, about 0.5 C.
  localparam real Tolerance     = 1.0;

  function automatic real expected_result(input real temperature);
    real ideality;
    ideality = model.ideality_n0 * (1.0 + model.ideality_alpha * (temperature - 27.0));
    return ideality * Boltzmann * (temperature + 273.15) / Charge * $ln(model.mirror_ratio)
         / ResultVolts;
  endfunction

  // ---------------------------------------------------------------- report
  int failures = 0;
  int cases    = 0;

  task automatic report(input string name, input bit passed, input string detail);
    cases++;
    if (!passed) failures++;
    $display("%s %s: %s", passed ? "PASS" : "MISS", name, detail);
  endtask

  // ---------------------------------------------------------------- trace
  // Switch levels in the middle of every busy cycle of the running reading.
  bit   tracing = 1'b0;
  int   cycle;
  int   strobe_count;
  logic trace_high  [0:127];
  logic trace_top_a [0:127];
  logic trace_top_b [0:127];

  always @(negedge clk)
    if (tracing && busy === 1'b1) begin
      if (cycle < 128) begin
        trace_high[cycle]  = high;
        trace_top_a[cycle] = top_a;
        trace_top_b[cycle] = top_b;
      end
      cycle++;
    end

  always @(posedge strobe) if (tracing) strobe_count++;

  // Cycle in which the nth opening (0 first) of top_a (plate 0) or top_b
  // (plate 1) took effect, or -1.
  function automatic int opening(input int plate, input int nth);
    int found;
    logic earlier, later;
    found = 0;
    opening = -1;
    for (int k = 1; k < cycle && k < 128; k++) begin
      earlier = plate == 0 ? trace_top_a[k - 1] : trace_top_b[k - 1];
      later   = plate == 0 ? trace_top_a[k]     : trace_top_b[k];
      if (earlier === 1'b1 && later === 1'b0) begin
        if (found == nth && opening < 0) opening = k;
        found++;
      end
    end
  endfunction

  // ---------------------------------------------------------------- stimulus
  // A start request rises 0.3 us after a falling clock edge and lasts 1.5 us,
  // as in the reading deck.
  int restart_cycle = -1;

  task automatic request;
    @(negedge clk);
    #300 start = 1'b1;
    #1500 start = 1'b0;
  endtask

  always @(negedge clk)
    if (tracing && restart_cycle >= 0 && cycle == restart_cycle) begin
      #300 start = 1'b1;
      #1500 start = 1'b0;
    end

  // One reading from idle, traced until busy falls or 120 cycles pass.
  task automatic run_reading;
    bit seen;
    cycle        = 0;
    strobe_count = 0;
    tracing      = 1'b1;
    seen         = 1'b0;
    request();
    for (int n = 0; n < 120; n++) begin
      @(negedge clk);
      if (busy === 1'b1) seen = 1'b1;
      else if (seen) break;
    end
    tracing       = 1'b0;
    restart_cycle = -1;
    repeat (2) @(negedge clk);
  endtask

  // ---------------------------------------------------------------- checks
  function automatic string switches;
    return $sformatf("enable %b high %b preamp_on %b top %b%b sample %b%b connect %b%b short %b mid %b up %b down %b strobe %b busy %b",
                     enable, high, preamp_on, top_a, top_b, sample_a, sample_b,
                     connect_a, connect_b, short_bus, mid, up, down, strobe, busy);
  endfunction

  function automatic bit switches_idle;
    return enable === 1'b0 && high === 1'b0 && preamp_on === 1'b0
        && top_a === 1'b1 && top_b === 1'b1 && sample_a === 1'b0 && sample_b === 1'b0
        && connect_a === 1'b0 && connect_b === 1'b0 && short_bus === 1'b0
        && mid === 10'h3ff && up === 9'h000 && down === 9'h000
        && strobe === 1'b0 && busy === 1'b0;
  endfunction

  // Idle in both halves of a clock cycle, since the strobe follows the clock.
  task automatic check_idle(input string name);
    bit    idle;
    string seen;
    @(posedge clk);
    #100 idle = switches_idle();
    seen = switches();
    @(negedge clk);
    #100 idle &= switches_idle();
    if (idle) seen = switches();
    report({"idle_after_", name}, idle, seen);
  endtask

  function automatic string outcome(input real expected);
    return $sformatf("result %0d, expected %.2f, valid %b, error %b, %0d cycles",
                     result, expected, valid, error, cycle);
  endfunction

  function automatic bit reading_good(input real expected);
    real difference;
    difference = $itor(result) - expected;
    return cycle == ReadingCycles && valid === 1'b1 && error === 1'b0
        && !$isunknown(result) && difference <= Tolerance && difference >= -Tolerance;
  endfunction

  task automatic check_reading(input string name, input real temperature);
    real expected;
    celsius  = temperature;
    bias_ua  = 0.5;
    expected = expected_result(temperature);
    run_reading();
    report(name, reading_good(expected), outcome(expected));
    check_idle(name);
  endtask

  task automatic check_sequence;
    int a1, a2, b1, b2;
    a1 = opening(0, 0);
    a2 = opening(0, 1);
    b1 = opening(1, 0);
    b2 = opening(1, 1);
    report("reading_timing",
           cycle == ReadingCycles && a1 == HoldA1 && a2 == HoldA2 && b1 == HoldB1 && b2 == HoldB2
           && opening(0, 2) < 0 && opening(1, 2) < 0 && strobe_count == Strobes,
           $sformatf("%0d cycles, top_a opens in cycles %0d and %0d, top_b in %0d and %0d, %0d strobes",
                     cycle, a1, a2, b1, b2, strobe_count));

    // The current during the last cycle before each top plate opens is the
    // one that the array holds.
    if (a1 < 1 || a2 < 1 || b1 < 1 || b2 < 1)
      report("current_order", 1'b0, "a top plate did not open twice");
    else
      report("current_order",
             trace_high[a1 - 1] === 1'b0 && trace_high[b1 - 1] === 1'b1
             && trace_high[a2 - 1] === 1'b1 && trace_high[b2 - 1] === 1'b0,
             $sformatf("high at sample A and B: conversion 1 %b %b, conversion 2 %b %b",
                       trace_high[a1 - 1], trace_high[b1 - 1], trace_high[a2 - 1], trace_high[b2 - 1]));
  endtask


  // ---------------------------------------------------------------- thermal monitor
  // Levels are set from the nominal model's result at a temperature, and
  // each case starts from reset with the monitor's settings of that case.
  localparam int  PeriodCycles = 1000;
  localparam real Clock        = 1000.0;

  function automatic int level_at(input real temperature);
    return $rtoi(expected_result(temperature) + 0.5);
  endfunction

  // temperature at which the nominal model reads a given result
  function automatic real celsius_for(input real target);
    real low, high, middle;
    low  = -80.0;
    high = 260.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (expected_result(middle) < target) low = middle;
      else                                  high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  task automatic restart(input logic [10:0] warn_at, input logic [10:0] shutdown_at,
                         input logic [4:0] band, input logic [1:0] count, input logic [1:0] block);
    @(negedge clk);
    rst_n          = 1'b0;
    periodic       = 1'b0;
    warn_level     = warn_at;
    shutdown_level = shutdown_at;
    hysteresis     = band;
    persist        = count;
    average        = block;
    bias_ua        = 0.5;
    #2000 rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  // One reading started by start, returned once busy has fallen.
  task automatic take_reading(input real temperature, input real bias);
    celsius = temperature;
    bias_ua = bias;
    request();
    wait (busy === 1'b1);
    wait (busy === 1'b0);
    repeat (2) @(negedge clk);
  endtask

  function automatic string flags;
    return $sformatf("result %0d valid %b warn %b shutdown %b fault %b", result, valid, warn,
                     shutdown, fault);
  endfunction

  function automatic bit flags_are(input logic warn_expected, input logic shutdown_expected,
                                   input logic fault_expected);
    return warn === warn_expected && shutdown === shutdown_expected && fault === fault_expected;
  endfunction

  // Busy rises a fixed time after each request, so its rising edges keep
  // the timer's interval.
  realtime busy_rises [0:7];
  int      busy_count = 0;

  always @(posedge busy) begin
    if (busy_count < 8) busy_rises[busy_count] = $realtime;
    busy_count++;
  end

  task automatic check_periodic;
    bit    exact, silent;
    string seen;
    restart(11'd2047, 11'd2047, 5'd0, 2'd0, 2'd0);
    celsius = 27.0;
    busy_count = 0;
    @(negedge clk) periodic = 1'b1;
    wait (busy_count == 4);
    exact = 1'b1;
    seen  = "busy rises at";
    for (int k = 0; k < 4; k++) seen = {seen, $sformatf(" %.1f us", busy_rises[k] / 1000.0)};
    for (int k = 1; k < 4; k++)
      if (busy_rises[k] - busy_rises[k - 1] != PeriodCycles * Clock) exact = 1'b0;
    exact &= busy_rises[0] - $realtime < 10 * Clock;
    report("periodic_interval", exact && valid === 1'b1, {seen, ", ", flags()});

    // A start in the bit cycles of a timed reading is ignored.
    wait (busy === 1'b1);
    repeat (30) @(negedge clk);
    #300 start = 1'b1;
    #1500 start = 1'b0;
    wait (busy_count == 6);
    report("start_during_periodic",
           busy_rises[4] - busy_rises[3] == PeriodCycles * Clock
           && busy_rises[5] - busy_rises[4] == PeriodCycles * Clock,
           $sformatf("busy rises %.1f us and %.1f us after the one before",
                     (busy_rises[4] - busy_rises[3]) / 1000.0,
                     (busy_rises[5] - busy_rises[4]) / 1000.0));

    // Periodic low stops the timer.
    wait (busy === 1'b0);
    @(negedge clk) periodic = 1'b0;
    repeat (2 * PeriodCycles) @(negedge clk);
    silent = busy_count == 6;
    report("periodic_off", silent,
           $sformatf("%0d readings started in %0d cycles after periodic fell",
                     busy_count - 6, 2 * PeriodCycles));
  endtask

  // Icarus pads the shorter string of a ?: operator with spaces.
  function automatic string only_if(input bit condition, input string text);
    if (condition) return text;
    return "";
  endfunction

  function automatic string flag_name(input bit shutdown_flag);
    if (shutdown_flag) return "shutdown";
    return "warn";
  endfunction

  // A flag rises after persist + 1 readings at or above its level, not
  // after one fewer, and falls only below its level less the hysteresis.
  task automatic check_persist(input bit shutdown_flag, input logic [1:0] count);
    int    level;
    bit    early, raised;
    string name;
    level = level_at(100.0);
    name  = $sformatf("%s_persist_%0d", flag_name(shutdown_flag), count + 1);
    if (shutdown_flag) restart(11'd2047, 11'(level), 5'd8, count, 2'd0);
    else               restart(11'(level), 11'd2047, 5'd8, count, 2'd0);
    early = 1'b0;
    for (int k = 0; k < count; k++) begin
      take_reading(110.0, 0.5);
      if (warn !== 1'b0 || shutdown !== 1'b0) early = 1'b1;
    end
    take_reading(110.0, 0.5);
    raised = shutdown_flag ? flags_are(1'b0, 1'b1, 1'b0) : flags_are(1'b1, 1'b0, 1'b0);
    report(name, !early && raised,
           $sformatf("level %0d, a flag after %0d readings %b, then %s", level, count, early,
                     flags()));
  endtask

  task automatic check_hysteresis(input bit shutdown_flag);
    int    level, band;
    bit    held, fell;
    real   in_band, under_band;
    string seen;
    level  = level_at(100.0);
    band   = 16;
    in_band = celsius_for(level - band / 2);
    under_band  = celsius_for(level - band - 4);
    if (shutdown_flag) restart(11'd2047, 11'(level), 5'(band), 2'd1, 2'd0);
    else               restart(11'(level), 11'd2047, 5'(band), 2'd1, 2'd0);
    repeat (2) take_reading(110.0, 0.5);
    held = shutdown_flag ? shutdown === 1'b1 : warn === 1'b1;
    seen = $sformatf("level %0d less %0d: raised %b", level, band, held);
    repeat (3) begin
      take_reading(in_band, 0.5);
      held &= shutdown_flag ? shutdown === 1'b1 : warn === 1'b1;
      seen = {seen, $sformatf(", %0d holds %b", result, shutdown_flag ? shutdown : warn)};
    end
    take_reading(under_band, 0.5);
    fell = shutdown_flag ? shutdown === 1'b0 : warn === 1'b0;
    seen = {seen, $sformatf(", %0d falls %b", result, fell)};
    report({flag_name(shutdown_flag), "_hysteresis"}, held && fell, seen);
  endtask

  // One reading over both levels among cool ones, with persist 2.
  task automatic check_noisy_reading;
    int  level;
    bit  quiet;
    string seen;
    level = level_at(100.0);
    restart(11'(level), 11'(level), 5'd8, 2'd1, 2'd0);
    quiet = 1'b1;
    seen  = "results";
    for (int k = 0; k < 5; k++) begin
      take_reading(k % 2 == 0 ? 90.0 : 110.0, 0.5);
      quiet &= flags_are(1'b0, 1'b0, 1'b0);
      seen = {seen, $sformatf(" %0d", result)};
    end
    report("noisy_reading", quiet, {seen, ", ", flags()});
  endtask

  // Failed readings raise fault, and warn with it, after persist + 1
  // readings, and a valid reading clears fault.
  task automatic check_fault(input string name, input real bias);
    bit    early, raised, cleared;
    string seen;
    restart(11'd2047, 11'd2047, 5'd0, 2'd2, 2'd0);
    early = 1'b0;
    repeat (2) begin
      take_reading(27.0, bias);
      if (warn !== 1'b0 || fault !== 1'b0) early = 1'b1;
    end
    take_reading(27.0, bias);
    raised = flags_are(1'b1, 1'b0, 1'b1) && valid === 1'b0;
    seen   = $sformatf("after 3 readings %s", flags());
    take_reading(27.0, 0.5);
    cleared = flags_are(1'b0, 1'b0, 1'b0) && valid === 1'b1;
    seen    = {seen, $sformatf(", after a good one %s", flags())};
    report(name, !early && raised && cleared, {only_if(early, "raised early, "), seen});
  endtask

  // A level changed between readings counts from the next reading.
  task automatic check_level_change;
    bit    ok;
    string seen;
    restart(11'(level_at(100.0)), 11'd2047, 5'd0, 2'd0, 2'd0);
    take_reading(90.0, 0.5);
    ok   = warn === 1'b0;
    seen = $sformatf("at 90 C with the 100 C level %b", warn);
    warn_level = 11'(level_at(80.0));
    repeat (5) @(negedge clk);
    ok  &= warn === 1'b0;
    seen = {seen, $sformatf(", level moved to 80 C %b", warn)};
    take_reading(90.0, 0.5);
    ok  &= warn === 1'b1;
    seen = {seen, $sformatf(", next reading %b", warn)};
    warn_level = 11'(level_at(120.0));
    repeat (5) @(negedge clk);
    ok  &= warn === 1'b1;
    take_reading(90.0, 0.5);
    ok  &= warn === 1'b0;
    seen = {seen, $sformatf(", level moved to 120 C and one reading %b", warn)};
    report("level_change", ok, seen);
  endtask

  // result_fine is the exact mean of the last block of valid results, with
  // four fraction bits, and holds between blocks. One failed reading sits in
  // each block and must not count.
  task automatic check_average(input logic [1:0] setting);
    int    size, taken, sum, expected, misses;
    string seen;
    size = setting == 2'd0 ? 1 : setting == 2'd1 ? 4 : 16;
    restart(11'd2047, 11'd2047, 5'd0, 2'd0, setting);
    sum    = 0;
    taken  = 0;
    misses = 0;
    expected = 0;
    for (int k = 0; k < 2 * size + 2; k++) begin
      if (k == 1) take_reading(27.0, 0.0);
      else        take_reading(20.0 + 3.7 * k, 0.5);
      if (valid === 1'b1) begin
        sum += result;
        taken++;
        if (taken == size) begin
          expected = sum * 16 / size;
          sum   = 0;
          taken = 0;
        end
      end
      if (fine_valid !== (expected != 0) || result_fine !== 15'(expected)) misses++;
    end
    seen = $sformatf("block of %0d: result_fine %0d (%.4f), expected %0d, %0d mismatched readings",
                     size, result_fine, result_fine / 16.0, expected, misses);
    report($sformatf("average_%0d", size), misses == 0 && expected != 0, seen);
  endtask

  task automatic check_average_reset;
    bit    cleared;
    int    sum;
    string seen;
    restart(11'd2047, 11'd2047, 5'd0, 2'd0, 2'd2);
    repeat (5) take_reading(60.0, 0.5);
    @(negedge clk) rst_n = 1'b0;
    #1 cleared = result_fine === 15'd0 && fine_valid === 1'b0
              && flags_are(1'b0, 1'b0, 1'b0);
    #2000 rst_n = 1'b1;
    repeat (2) @(negedge clk);
    sum = 0;
    for (int k = 0; k < 16; k++) begin
      take_reading(30.0 + k, 0.5);
      sum += result;
    end
    seen = $sformatf("cleared %b, after 16 readings result_fine %0d, expected %0d",
                     cleared, result_fine, sum);
    report("average_reset", cleared && fine_valid === 1'b1 && result_fine === 15'(sum), seen);
  endtask

  // A die above the range: every reading fails only the high end of the
  // range check and counts as at or above both levels.
  task automatic check_over_range;
    bit    early, raised;
    string seen;
    restart(11'(level_at(140.0)), 11'(level_at(110.0)), 5'd8, 2'd1, 2'd0);
    take_reading(160.0, 0.5);
    early = warn !== 1'b0 || shutdown !== 1'b0 || fault !== 1'b0;
    seen  = $sformatf("first reading %s", flags());
    take_reading(160.0, 0.5);
    raised = flags_are(1'b1, 1'b1, 1'b0) && valid === 1'b0 && error === 1'b1;
    seen   = {seen, $sformatf(", second %s error %b", flags(), error)};
    report("over_range_160", !early && raised, seen);
  endtask

  // The level lies just below the range's top, so three of the four
  // readings that must raise shutdown are over the range.
  task automatic check_ramp;
    int    level, above, raised_after;
    string seen;
    level = level_at(145.0);
    restart(11'd2047, 11'(level), 5'd8, 2'd3, 2'd0);
    above        = 0;
    raised_after = 0;
    seen = $sformatf("level %0d:", level);
    for (real temperature = 100.0; temperature < 191.0; temperature += 10.0) begin
      take_reading(temperature, 0.5);
      if (valid === 1'b0 || result >= level) above++;
      if (shutdown === 1'b1 && raised_after == 0) raised_after = above;
      seen = {seen, $sformatf(" %.0f C %0d%s%s", temperature, result, only_if(!valid, " (over)"),
                              only_if(shutdown, " shutdown"))};
    end
    report("ramp_shutdown", raised_after == 4, seen);
  endtask

  task automatic check_reset_flags;
    restart(11'd0, 11'd0, 5'd0, 2'd0, 2'd2);
    report("flags_after_reset",
           flags_are(1'b0, 1'b0, 1'b0) && fine_valid === 1'b0 && result_fine === 15'd0,
           $sformatf("%s fine_valid %b result_fine %0d", flags(), fine_valid, result_fine));
  endtask

  // ---------------------------------------------------------------- cases
  initial begin
    real expected;
    bit  quiet;
    bit  cleared;

    start          = 1'b0;
    rst_n          = 1'b0;
    periodic       = 1'b0;
    warn_level     = 11'd2047;
    shutdown_level = 11'd2047;
    hysteresis     = 5'd0;
    persist        = 2'd0;
    average        = 2'd0;
    celsius  = 27.0;
    bias_ua  = 0.5;
    #2000 rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // readings over temperature
    check_reading("reading_m40", -40.0);
    check_reading("reading_125", 125.0);
    check_reading("reading_27", 27.0);
    check_sequence();

    // A missing bias starves the sensor and fails the range check. A
    // leftover of 10 nA still gives a reading in range, so only the
    // bias-present check can void it.
    celsius = 27.0;
    bias_ua = 0.0;
    run_reading();
    report("missing_bias", cycle == ReadingCycles && valid === 1'b0 && error === 1'b1, outcome(0.0));
    check_idle("missing_bias");

    bias_ua = 0.01;
    run_reading();
    report("bias_leftover_10na", cycle == ReadingCycles && valid === 1'b0 && error === 1'b1,
           outcome(expected_result(27.0)));
    check_idle("bias_leftover_10na");

    // A second request in the bit cycles of conversion 1 changes nothing,
    // and no reading follows.
    bias_ua       = 0.5;
    expected      = expected_result(27.0);
    restart_cycle = 33;
    run_reading();
    quiet = 1'b1;
    repeat (10) begin
      @(negedge clk);
      if (busy !== 1'b0) quiet = 1'b0;
    end
    report("start_while_busy", reading_good(expected) && quiet,
           {outcome(expected), quiet ? ", no reading follows" : ", another reading followed"});
    check_idle("start_while_busy");

    // Reset in the bit cycles of conversion 1, away from any clock edge.
    // Every switch must be idle at once, and the next reading must be good.
    cycle        = 0;
    strobe_count = 0;
    tracing      = 1'b1;
    request();
    for (int n = 0; n < 60 && cycle < 35; n++) @(negedge clk);
    #123 rst_n = 1'b0;
    #1 cleared = switches_idle() && valid === 1'b0 && error === 1'b0 && result === 11'd0;
    report("reset_mid_reading", cycle >= 35 && cleared,
           $sformatf("reset in cycle %0d: %s, valid %b, error %b, result %0d",
                     cycle, switches(), valid, error, result));
    tracing = 1'b0;
    repeat (2) @(negedge clk);
    #300 rst_n = 1'b1;
    check_idle("reset_mid_reading");

    check_reading("reading_after_reset", 27.0);

    // thermal monitor
    check_reset_flags();
    check_periodic();
    for (int count = 0; count < 4; count++) begin
      check_persist(1'b0, 2'(count));
      check_persist(1'b1, 2'(count));
    end
    check_hysteresis(1'b0);
    check_hysteresis(1'b1);
    check_noisy_reading();
    check_fault("fault_no_bias", 0.0);
    check_fault("fault_bias_10na", 0.01);
    check_level_change();
    check_average(2'd0);
    check_average(2'd1);
    check_average(2'd2);
    check_average_reset();
    check_over_range();
    check_ramp();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
