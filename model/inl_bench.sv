// ============================================================================
// inl_bench.sv    first conversion of the model over a dVBE sweep
// ============================================================================

`timescale 1ns / 1ps

module inl_bench;

  // ---------------------------------------------------------------- controller and model
  `include "sensor_harness.svh"

  initial clk = 1'b0;
  always #500 clk = ~clk;

  // ---------------------------------------------------------------- sweep
  // The sensor is replaced by two voltages whose difference is the input.
  // Each point runs conversion 1 alone, and a reset ends the reading there.
  real    from_mv, to_mv, common_v, input_v;
  int     points, out;
  string  codes_path;
  logic [9:0] code;

  initial begin
    if (!$value$plusargs("sweep_from_mv=%f", from_mv)) $fatal(1, "inl_bench: no +sweep_from_mv");
    if (!$value$plusargs("sweep_to_mv=%f", to_mv))     $fatal(1, "inl_bench: no +sweep_to_mv");
    if (!$value$plusargs("sweep_points=%d", points))   $fatal(1, "inl_bench: no +sweep_points");
    if (!$value$plusargs("celsius=%f", celsius))       $fatal(1, "inl_bench: no +celsius");
    if (!$value$plusargs("codes=%s", codes_path))      $fatal(1, "inl_bench: no +codes");
    if (points < 2) $fatal(1, "inl_bench: at least two points");
    bias_ua  = 0.5;
    common_v = 0.70;
    out = $fopen(codes_path, "w");
    if (out == 0) $fatal(1, "inl_bench: cannot write %s", codes_path);

    rst_n          = 1'b0;
    start          = 1'b0;
    periodic       = 1'b0;
    warn_level     = '0;
    shutdown_level = '0;
    hysteresis     = '0;
    persist        = '0;
    average        = '0;
    #2000;
    for (int k = 0; k < points; k++) begin
      input_v = 1e-3 * (from_mv + (to_mv - from_mv) * k / (points - 1));
      model.sense_given = 1'b1;
      model.sense_1x_v  = common_v;
      model.sense_16x_v = common_v + input_v;

      @(negedge clk) rst_n = 1'b1;
      @(negedge clk) start = 1'b1;
      repeat (2) @(negedge clk);
      start = 1'b0;

      for (int b = 9; b >= 0; b--) begin
        @(negedge strobe);
        code[b] = decision;
      end
      $fdisplay(out, "%.9f %0d", 1e3 * input_v, code);

      @(negedge clk) rst_n = 1'b0;
      @(negedge clk);
    end
    $fclose(out);
    $display("inl_bench: %0d conversions", points);
    $finish;
  end

endmodule
