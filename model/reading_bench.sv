// ============================================================================
// reading_bench.sv    whole readings of the model and the controller
// ============================================================================

`timescale 1ns / 1ps

module reading_bench;

  // ---------------------------------------------------------------- controller and model
  `include "sensor_harness.svh"

  initial clk = 1'b0;
  always #500 clk = ~clk;

  // ---------------------------------------------------------------- conversions before quantisation
  // The DAC state after its last switching is the code less its last
  // decision. The plate difference left at the last strobe, in bit-0 steps
  // of the same conversion, places the input between two such states.
  real level [2];

  task automatic convert(input int index);
    int state;
    repeat (model.Decisions) @(negedge strobe);
    if (model.strobes != model.Decisions || model.bit0_step <= 0.0)
      $fatal(1, "reading_bench: conversion %0d took %0d decisions, bit-0 step %g V",
             index + 1, model.strobes, model.bit0_step);
    state = 0;
    for (int b = 0; b < model.Decisions - 1; b++)
      if (model.strobe_decision[b]) state += 1 << (model.Decisions - 1 - b);
    level[index] = state + model.strobe_difference[model.Decisions - 1] / model.bit0_step;
  endtask

  // ---------------------------------------------------------------- readings
  // result is c1 - c2 in units of half an LSB, printed as read. With
  // +average=N the monitor averages blocks of 1, 4 or 16 readings (N of 0, 1
  // or 2), and each reading also prints result_fine, in sixteenths of a
  // result unit, and its valid. A second line gives both conversions before
  // quantisation, in codes, and the reading from them in LSB.
  int readings;
  int average_setting;

  initial begin
    if (!$value$plusargs("celsius=%f", celsius)) $fatal(1, "reading_bench: no +celsius");
    if (!$value$plusargs("bias_ua=%f", bias_ua)) bias_ua = 0.5;
    if (!$value$plusargs("readings=%d", readings)) readings = 1;
    if (!$value$plusargs("average=%d", average_setting)) average_setting = 0;

    periodic       = 1'b0;
    warn_level     = '0;
    shutdown_level = '0;
    hysteresis     = '0;
    persist        = '0;
    average        = 2'(average_setting);

    rst_n = 1'b0;
    start = 1'b0;
    #2200 rst_n = 1'b1;
    for (int k = 0; k < readings; k++) begin
      @(negedge clk) start = 1'b1;
      repeat (2) @(negedge clk);
      start = 1'b0;
      wait (busy);
      convert(0);
      convert(1);
      wait (!busy);
      @(negedge clk);
      if ($isunknown(result) || $isunknown(valid) || $isunknown(error)
          || $isunknown(result_fine) || $isunknown(fine_valid))
        $fatal(1, "reading_bench: unknown result");
      $display("reading %0d: result_code = %0d valid = %0d error = %0d result_fine = %0d fine_valid = %0d",
               k, $signed(result), valid, error, result_fine, fine_valid);
      $display("reading %0d before quantisation: u1 = %.6f u2 = %.6f reading_lsb = %.6f",
               k, level[0], level[1], (level[0] - level[1]) / 2.0);
    end
    $finish;
  end

endmodule
