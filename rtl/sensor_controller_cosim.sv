// ============================================================================
// sensor_controller_cosim.sv    one-vector wrapper for ngspice d_cosim
// ============================================================================

// vlnggen reorders ports, so the controller is seen through one input vector
// and two output vectors, listed in that order. Its shim shifts a 32-bit int,
// so no vector may be wider than 32 bits.
module sensor_controller_cosim (
  input  logic [4:0]  inputs,
  output logic [31:0] outputs_1,
  output logic [20:0] outputs_2
);

  logic        enable, high, preamp_on, top_a, top_b;
  logic        sample_a, sample_b, connect_a, connect_b, short_bus, strobe;
  logic [9:0]  mid;
  logic [8:0]  up, down;
  logic [10:0] result;
  logic        valid, error, busy;

  sensor_controller controller (
    .clk       (inputs[4]),
    .rst_n     (inputs[3]),
    .start     (inputs[2]),
    .decision  (inputs[1]),
    .bias_ok   (inputs[0]),
    .enable    (enable),
    .high      (high),
    .preamp_on (preamp_on),
    .top_a     (top_a),
    .top_b     (top_b),
    .sample_a  (sample_a),
    .sample_b  (sample_b),
    .connect_a (connect_a),
    .connect_b (connect_b),
    .short_bus (short_bus),
    .mid       (mid),
    .up        (up),
    .down      (down),
    .strobe    (strobe),
    .result    (result),
    .valid     (valid),
    .error     (error),
    .busy      (busy)
  );

  assign {outputs_1, outputs_2} = {enable, high, preamp_on, top_a, top_b,
                    sample_a, sample_b, connect_a, connect_b, short_bus,
                    mid, up, down, strobe,
                    result, valid, error, busy};

endmodule
