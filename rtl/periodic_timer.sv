// ============================================================================
// periodic_timer.sv    ripple divider that requests one reading a millisecond
// ============================================================================

module periodic_timer (
  input  logic clk,
  input  logic rst_n,
  input  logic periodic,
  output logic request
);

  // Three divide-by-two stages and three divide-by-five counters make 1000
  // cycles. Each stage is clocked by the one before it, so only the first
  // flip-flop sees clk. The timer is held cleared while periodic is low; the
  // release is not synchronised, which can move only the first interval by
  // one cycle.
  logic run_n;

  assign run_n = rst_n & periodic;

  // ---------------------------------------------------------------- divide by eight
  logic [2:0] binary;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) binary[0] <= 1'b0;
    else        binary[0] <= ~binary[0];

  always_ff @(negedge binary[0] or negedge run_n)
    if (!run_n) binary[1] <= 1'b0;
    else        binary[1] <= ~binary[1];

  always_ff @(negedge binary[1] or negedge run_n)
    if (!run_n) binary[2] <= 1'b0;
    else        binary[2] <= ~binary[2];

  // ---------------------------------------------------------------- divide by 125
  // Each counter runs 0 to 4 and clocks the next as it wraps to 0. All
  // counters clear to 0, so the first request comes as periodic rises, and a
  // simulator that starts every bit at 0 starts in the cleared state. The
  // decode can glitch for a few nanoseconds after a rising clock edge, while
  // the clock gate's latch is closed and before start_sync samples it.
  logic [2:0] eighths, fortieths, two_hundredths;

  function automatic logic [2:0] next_five(input logic [2:0] count);
    next_five = (count == 3'd4) ? 3'd0 : count + 3'd1;
  endfunction

  always_ff @(negedge binary[2] or negedge run_n)
    if (!run_n) eighths <= '0;
    else        eighths <= next_five(eighths);

  always_ff @(negedge eighths[2] or negedge run_n)
    if (!run_n) fortieths <= '0;
    else        fortieths <= next_five(fortieths);

  always_ff @(negedge fortieths[2] or negedge run_n)
    if (!run_n) two_hundredths <= '0;
    else        two_hundredths <= next_five(two_hundredths);

  // high for 8 cycles in every 1000
  assign request = periodic && eighths == '0 && fortieths == '0 && two_hundredths == '0;

endmodule
