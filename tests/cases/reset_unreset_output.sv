// ============================================================================
// reset_unreset_output.sv    reset test case with one output left unreset
// ============================================================================

// count is loaded only while busy and has no reset, so it is unknown after
// reset in all four of its bits.
module reset_unreset_output (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision,
  output logic       busy,
  output logic [3:0] count
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) busy <= 1'b0;
    else        busy <= start | (busy & ~decision);

  always_ff @(posedge clk)
    if (busy) count <= count + 4'd1;

endmodule
