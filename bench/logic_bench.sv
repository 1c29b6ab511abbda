// ============================================================================
// logic_bench.sv    self-checking controller bench around the model
// ============================================================================

`timescale 1ns / 1ps

module logic_bench;

  // ---------------------------------------------------------------- controller and model
  logic        clk, rst_n, start;
  logic        decision, bias_ok;
  logic        enable, high, preamp_on, top_a, top_b, sample_a, sample_b;
  logic        connect_a, connect_b, short_bus, strobe;
  logic [9:0]  mid;
  logic [8:0]  up, down;
  logic [10:0] result;
  logic        valid, error, busy;
  logic        periodic;
  logic [10:0] warn_level, shutdown_level;
  logic [4:0]  hysteresis;
  logic [1:0]  persist, average;
  logic        warn, shutdown, fault, fine_valid;
  logic [14:0] result_fine;
  real         celsius, bias_ua;

  sensor_controller controller (.*);
  sensor_model      model (.*);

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
    #20ms;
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

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
