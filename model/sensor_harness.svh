// ============================================================================
// sensor_harness.svh    controller and model joined by their ports
// ============================================================================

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
