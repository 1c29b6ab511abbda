// ============================================================================
// controller_activity.v    switching activity of the kit-cell controller
// ============================================================================

// Clock, reset and start follow bench/sensor_harness.spice and the reading
// decks, and the decisions and bias_ok are those that the sensor gave at the
// same clock edges, read from decisions.txt and bias_ok.txt (one level an edge
// from 3.5 us on).
`timescale 1ns/1ps

module controller_activity;

  localparam integer Edges = 90;

  reg clk = 0, rst_n = 0, start = 0, decision = 0, bias_ok = 0;
  reg levels [0:Edges-1];
  reg bias_levels [0:Edges-1];
  integer first_ns, last_ns, k;

  wire        enable, high, preamp_on, top_a, top_b, sample_a, sample_b;
  wire        connect_a, connect_b, short_bus, strobe, valid, error, busy;
  wire [9:0]  mid;
  wire [8:0]  up, down;
  wire [10:0] result;

  sensor_controller dut (
    .clk(clk), .rst_n(rst_n), .start(start), .decision(decision), .bias_ok(bias_ok),
    .enable(enable), .high(high), .preamp_on(preamp_on), .top_a(top_a), .top_b(top_b),
    .sample_a(sample_a), .sample_b(sample_b), .connect_a(connect_a), .connect_b(connect_b),
    .short_bus(short_bus), .mid(mid), .up(up), .down(down), .strobe(strobe),
    .result(result), .valid(valid), .error(error), .busy(busy)
  );

  // rising edges at 0.5 us + k us
  initial begin
    #500;
    forever begin
      clk = 1; #500;
      clk = 0; #500;
    end
  end

  initial begin
    $readmemb("decisions.txt", levels);
    $readmemb("bias_ok.txt", bias_levels);
    if (!$value$plusargs("first_ns=%d", first_ns)) $fatal(1, "no +first_ns");
    if (!$value$plusargs("last_ns=%d", last_ns)) $fatal(1, "no +last_ns");
    #1000 rst_n = 1;
    #300  start = 1;
    #1500 start = 0;
  end

  // each decision and bias_ok level from 0.4 us before its edge
  initial
    for (k = 0; k < Edges; k = k + 1) begin
      #(3100 + k * 1000 - $time);
      decision = levels[k];
      bias_ok  = bias_levels[k];
    end

  initial begin
    $dumpfile("activity.vcd");
    #(first_ns) $dumpvars(0, dut);
    #(last_ns - first_ns);
    $display("result_code = %0d", result);
    $display("valid = %0d", valid);
    $finish;
  end

endmodule
