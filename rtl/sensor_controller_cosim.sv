// ============================================================================
// sensor_controller_cosim.sv    vector wrapper for ngspice d_cosim
// ============================================================================

// vlnggen reorders ports by their width class, so the controller is seen
// through input and output vectors of 17 to 32 bits each, listed in order.
// Its shim shifts a 32-bit int, so no vector may be wider than 32 bits.
module sensor_controller_cosim (
  input  logic [19:0] inputs_1,
  input  logic [16:0] inputs_2,
  output logic [31:0] outputs_1,
  output logic [20:0] outputs_2,
  output logic [18:0] outputs_3
);

  logic        enable, high, preamp_on, top_a, top_b;
  logic        sample_a, sample_b, connect_a, connect_b, short_bus, strobe;
  logic [9:0]  mid;
  logic [8:0]  up, down;
  logic [10:0] result;
  logic        valid, error, busy;
  logic        clk, rst_n, start, decision, bias_ok, periodic;
  logic [10:0] warn_level, shutdown_level;
  logic [4:0]  hysteresis;
  logic [1:0]  persist, average;
  logic        warn, shutdown, fault, fine_valid;
  logic [14:0] result_fine;

  assign {clk, rst_n, start, decision, bias_ok, periodic, persist, average, hysteresis,
          warn_level, shutdown_level} = {inputs_1, inputs_2};

  sensor_controller controller (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (start),
    .decision       (decision),
    .bias_ok        (bias_ok),
    .periodic       (periodic),
    .warn_level     (warn_level),
    .shutdown_level (shutdown_level),
    .hysteresis     (hysteresis),
    .persist        (persist),
    .average        (average),
    .enable         (enable),
    .high           (high),
    .preamp_on      (preamp_on),
    .top_a          (top_a),
    .top_b          (top_b),
    .sample_a       (sample_a),
    .sample_b       (sample_b),
    .connect_a      (connect_a),
    .connect_b      (connect_b),
    .short_bus      (short_bus),
    .mid            (mid),
    .up             (up),
    .down           (down),
    .strobe         (strobe),
    .result         (result),
    .valid          (valid),
    .error          (error),
    .busy           (busy),
    .warn           (warn),
    .shutdown       (shutdown),
    .fault          (fault),
    .result_fine    (result_fine),
    .fine_valid     (fine_valid)
  );

  assign {outputs_1, outputs_2, outputs_3} = {enable, high, preamp_on, top_a, top_b,
                    sample_a, sample_b, connect_a, connect_b, short_bus,
                    mid, up, down, strobe,
                    result, valid, error, busy,
                    warn, shutdown, fault, result_fine, fine_valid};

endmodule
