// ============================================================================
// monitor_ramp.sv    thermal monitor flags over a temperature ramp
// ============================================================================

`timescale 1ns / 1ps

module monitor_ramp;

  // ---------------------------------------------------------------- controller and model
  `include "sensor_harness.svh"

  initial clk = 1'b0;
  always #500 clk = ~clk;

  // ---------------------------------------------------------------- ramp
  // Each line of the ramp file holds the die temperature and the bias
  // current of one reading. The timer starts every reading, and the next
  // line is applied as the reading before it ends.
  int  ramp_file, readings, setting;
  real ramp_celsius [0:511];
  real ramp_bias    [0:511];

  initial begin
    string path;
    if (!$value$plusargs("ramp=%s", path)) $fatal(1, "monitor_ramp: no +ramp");
    ramp_file = $fopen(path, "r");
    if (ramp_file == 0) $fatal(1, "monitor_ramp: cannot open %s", path);
    readings = 0;
    while (readings < 512 && $fscanf(ramp_file, "%f %f", ramp_celsius[readings],
                                     ramp_bias[readings]) == 2)
      readings++;
    $fclose(ramp_file);
    if (readings == 0) $fatal(1, "monitor_ramp: empty ramp");

    if (!$value$plusargs("warn_level=%d", setting)) $fatal(1, "monitor_ramp: no +warn_level");
    warn_level = 11'(setting);
    if (!$value$plusargs("shutdown_level=%d", setting)) $fatal(1, "monitor_ramp: no +shutdown_level");
    shutdown_level = 11'(setting);
    if (!$value$plusargs("hysteresis=%d", setting)) $fatal(1, "monitor_ramp: no +hysteresis");
    hysteresis = 5'(setting);
    if (!$value$plusargs("persist=%d", setting)) $fatal(1, "monitor_ramp: no +persist");
    persist = 2'(setting);
    average = 2'd0;

    start    = 1'b0;
    periodic = 1'b0;
    celsius  = ramp_celsius[0];
    bias_ua  = ramp_bias[0];
    rst_n    = 1'b0;
    #2200 rst_n = 1'b1;
    @(negedge clk) periodic = 1'b1;

    for (int k = 0; k < readings; k++) begin
      celsius = ramp_celsius[k];
      bias_ua = ramp_bias[k];
      wait (busy === 1'b1);
      wait (busy === 1'b0);
      @(negedge clk);
      if ($isunknown(result) || $isunknown(valid) || $isunknown(warn) || $isunknown(shutdown)
          || $isunknown(fault))
        $fatal(1, "monitor_ramp: unknown outputs after reading %0d", k);
      $display("ramp %0d: celsius = %.3f bias_ua = %.3f result = %0d valid = %0d warn = %0d shutdown = %0d fault = %0d",
               k, celsius, bias_ua, result, valid, warn, shutdown, fault);
    end
    $finish;
  end

endmodule
