// ============================================================================
// reset_all_outputs.sv    reset test case with every output reset
// ============================================================================

module reset_all_outputs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision,
  output logic       busy,
  output logic [3:0] count
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy  <= 1'b0;
      count <= 4'd0;
    end else begin
      busy <= start | (busy & ~decision);
      if (busy) count <= count + 4'd1;
    end

endmodule
