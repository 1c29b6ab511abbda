// ============================================================================
// controller_activity.v    switching activity of the kit-cell controller
// ============================================================================

// Clock and reset follow bench/sensor_harness.spice. start stays low and
// periodic is high from time zero, as in the supply deck, so the timer's
// first request starts the reading. The decisions and bias_ok are those that
// the sensor gave at the same clock edges, read from decisions.txt and
// bias_ok.txt (one level an edge from 3.5 us on).
`timescale 1ns/1ps

module controller_activity;

  localparam integer Edges = 90;

  reg clk = 0, rst_n = 0, start = 0, decision = 0, bias_ok = 0, periodic = 1;
  reg [10:0] warn_level = 0, shutdown_level = 0;
  reg [4:0]  hysteresis = 0;
  reg [1:0]  persist = 0, average = 0;
  reg levels [0:Edges-1];
  reg bias_levels [0:Edges-1];
  integer first_ns, last_ns, setting, k;
  integer readings = 0, first_busy_ns = 0, period_ns = 0;
  reg dumping;

  wire        enable, high, preamp_on, top_a, top_b, sample_a, sample_b;
  wire        connect_a, connect_b, short_bus, strobe, valid, error, busy;
  wire        warn, shutdown, fault, fine_valid;
  wire [9:0]  mid;
  wire [8:0]  up, down;
  wire [10:0] result;
  wire [14:0] result_fine;

  sensor_controller dut (
    .clk(clk), .rst_n(rst_n), .start(start), .decision(decision), .bias_ok(bias_ok),
    .periodic(periodic), .warn_level(warn_level), .shutdown_level(shutdown_level),
    .hysteresis(hysteresis), .persist(persist), .average(average),
    .enable(enable), .high(high), .preamp_on(preamp_on), .top_a(top_a), .top_b(top_b),
    .sample_a(sample_a), .sample_b(sample_b), .connect_a(connect_a), .connect_b(connect_b),
    .short_bus(short_bus), .mid(mid), .up(up), .down(down), .strobe(strobe),
    .result(result), .valid(valid), .error(error), .busy(busy),
    .warn(warn), .shutdown(shutdown), .fault(fault), .result_fine(result_fine),
    .fine_valid(fine_valid)
  );

  // ---------------------------------------------------------------- monitor settings
  initial begin
    if ($value$plusargs("periodic=%d", setting))       periodic       = setting;
    if ($value$plusargs("warn_level=%d", setting))     warn_level     = setting;
    if ($value$plusargs("shutdown_level=%d", setting)) shutdown_level = setting;
    if ($value$plusargs("hysteresis=%d", setting))     hysteresis     = setting;
    if ($value$plusargs("persist=%d", setting))        persist        = setting;
    if ($value$plusargs("average=%d", setting))        average        = setting;
  end

  // ---------------------------------------------------------------- clock, reset, decisions
  // rising edges at 0.5 us + k us
  initial begin
    #500;
    forever begin
      clk = 1; #500;
      clk = 0; #500;
    end
  end

  initial #1000 rst_n = 1;

  initial begin
    $readmemb("decisions.txt", levels);
    $readmemb("bias_ok.txt", bias_levels);
  end

  // each decision and bias_ok level from 0.4 us before its edge
  initial
    for (k = 0; k < Edges; k = k + 1) begin
      #(3100 + k * 1000 - $time);
      decision = levels[k];
      bias_ok  = bias_levels[k];
    end

  // ---------------------------------------------------------------- readings started
  always @(posedge busy) begin
    if (readings == 0) first_busy_ns = $time;
    if (readings == 1) period_ns = $time - first_busy_ns;
    readings = readings + 1;
  end

  // ---------------------------------------------------------------- activity window
  // Without +first_ns nothing is dumped, which the timer's period check uses.
  initial begin
    if (!$value$plusargs("last_ns=%d", last_ns)) $fatal(1, "no +last_ns");
    dumping = $value$plusargs("first_ns=%d", first_ns);
    if (dumping) begin
      $dumpfile("activity.vcd");
      #(first_ns) $dumpvars(0, dut);
    end
    #(last_ns - $time);
    $display("result_code = %0d", result);
    $display("valid = %0d", valid);
    $display("readings = %0d", readings);
    $display("first_busy_ns = %0d", first_busy_ns);
    $display("period_ns = %0d", period_ns);
    $finish;
  end

endmodule
