// ============================================================================
// sensor_controller.sv    swap-and-average SAR sequencer of the sensor
// ============================================================================

module sensor_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        decision,
  input  logic        bias_ok,

  output logic        enable,
  output logic        high,
  output logic        preamp_on,
  output logic        top_a,
  output logic        top_b,
  output logic        sample_a,
  output logic        sample_b,
  output logic        connect_a,
  output logic        connect_b,
  output logic        short_bus,
  output logic [9:0]  mid,
  output logic [8:0]  up,
  output logic [8:0]  down,
  output logic        strobe,

  output logic [10:0] result,
  output logic        valid,
  output logic        error,
  output logic        busy
);

  // ---------------------------------------------------------------- phases
  // One stage a clock cycle. Conversion 1 runs stages 0 to 40; conversion 2
  // re-enters at stage 14, so it skips the warm-up and is 27 cycles long.
  localparam int Stages    = 41;
  localparam int Reenter   = 14;
  localparam int HoldA     = 20;
  localparam int JoinB     = 21;
  localparam int HoldB     = 27;
  localparam int ShortBus  = 28;
  localparam int ToMid     = 29;
  localparam int FirstBit  = 30;
  localparam int LastBit   = 39;
  localparam int IdleCycle = 40;

  localparam logic [9:0] Zero    = 10'd512;
  localparam int         LowEnd  = 400;
  localparam int         HighEnd = 850;

  // ---------------------------------------------------------------- start synchroniser
  // The only registers on the free-running clock. They take the falling edge,
  // so that start_go is steady half a cycle around the rising edge at which
  // the registers behind the clock gate, whose clock comes later, load it.
  logic [2:0] start_sync;
  logic       start_go;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], start};

  assign start_go = start_sync[1] & ~start_sync[2] & ~busy;

  // ---------------------------------------------------------------- clock gates
  logic gated_clk;
  logic strobe_window;

  clock_gate register_gate (
    .clk       (clk),
    .enable    (busy | start_go),
    .gated_clk (gated_clk)
  );

  // The strobe gate runs on the inverted clock, so the strobe is high in the
  // second half of each bit cycle and cannot glitch.
  clock_gate strobe_gate (
    .clk       (~clk),
    .enable    (strobe_window),
    .gated_clk (strobe)
  );

  // ---------------------------------------------------------------- shared shift register
  logic [Stages-1:0] stage_q, stage_d;
  logic              second_q, second_d;

  always_comb begin
    stage_d  = stage_q << 1;
    second_d = second_q;
    if (start_go) begin
      stage_d  = Stages'(1);
      second_d = 1'b0;
    end else if (stage_q[IdleCycle]) begin
      stage_d  = second_q ? '0 : Stages'(1) << Reenter;
      second_d = 1'b1;
    end
  end

  assign strobe_window = |stage_q[LastBit:FirstBit];

  // ---------------------------------------------------------------- code register
  // Bit 9 - k takes the decision of the strobe in stage FirstBit + k.
  logic [9:0] code_q, code_d;
  logic [9:0] first_code_q;

  always_comb begin
    code_d = code_q;
    for (int k = 0; k < 10; k++)
      if (stage_q[FirstBit + k]) code_d[9 - k] = decision;
  end

  // ---------------------------------------------------------------- bias-present flag
  // bias_ok is sampled in every cycle from hold A of conversion 1, after the
  // warm-up, to the end of conversion 2, and one low sample voids the reading.
  // It is not synchronised: it moves only when the bias fails, and the flag
  // holds whatever a late sample resolves to until the next cycle samples again.
  logic bias_window;
  logic bias_lost_q, bias_lost_d;

  assign bias_window = second_q ? |stage_q : |stage_q[IdleCycle:HoldA];
  assign bias_lost_d = start_go ? 1'b0 : bias_lost_q | (bias_window & ~bias_ok);

  // ---------------------------------------------------------------- switch decode
  logic        busy_d;
  logic        high_d;
  logic        top_a_d, top_b_d, sample_a_d, sample_b_d;
  logic        connect_a_d, connect_b_d, short_bus_d;
  logic [9:0]  mid_d;
  logic [8:0]  up_d, down_d;

  function automatic logic in_stages(input logic [Stages-1:0] stage, input int first, input int last);
    in_stages = 1'b0;
    for (int s = first; s <= last; s++) in_stages |= stage[s];
  endfunction

  always_comb begin
    busy_d      = |stage_d;
    high_d      = second_d ? in_stages(stage_d, Reenter, JoinB)
                           : in_stages(stage_d, JoinB, IdleCycle);
    top_a_d     = !busy_d || in_stages(stage_d, 0, HoldA - 1) || stage_d[IdleCycle];
    top_b_d     = !busy_d || in_stages(stage_d, 0, HoldB - 1) || stage_d[IdleCycle];
    sample_a_d  = in_stages(stage_d, 0, ShortBus);
    sample_b_d  = in_stages(stage_d, JoinB, ShortBus);
    connect_a_d = in_stages(stage_d, 0, HoldA);
    connect_b_d = in_stages(stage_d, JoinB, HoldB);
    short_bus_d = stage_d[ShortBus];

    // Bit i leaves vmid in stage FirstBit + 9 - i and returns at the idle cycle.
    mid_d[9] = !busy_d || in_stages(stage_d, ToMid, IdleCycle);
    for (int i = 0; i < 9; i++) begin
      logic switched;
      switched  = in_stages(stage_d, FirstBit + 9 - i, LastBit);
      mid_d[i]  = !busy_d || (in_stages(stage_d, ToMid, IdleCycle) && !switched);
      up_d[i]   = switched && !code_d[i + 1];
      down_d[i] = switched &&  code_d[i + 1];
    end
  end

  // The preamp stays biased through the whole reading. Switched off at the
  // idle cycle, its source node floats and drifts for tens of microseconds,
  // which couples onto plate A alone while A holds and B samples.
  assign enable    = busy;
  assign preamp_on = busy;

  // ---------------------------------------------------------------- registers behind the gate
  logic [11:0] difference;
  logic        in_range;
  logic        passed;

  assign difference = {2'b00, first_code_q} - {2'b00, code_d};
  assign in_range   = (first_code_q > Zero) && (code_d < Zero)
                   && ($signed(difference) >= LowEnd) && ($signed(difference) <= HighEnd);
  assign passed     = in_range && !bias_lost_d;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      stage_q      <= '0;
      second_q     <= 1'b0;
      code_q       <= '0;
      first_code_q <= '0;
      bias_lost_q  <= 1'b0;
      busy         <= 1'b0;
      high         <= 1'b0;
      top_a        <= 1'b1;
      top_b        <= 1'b1;
      sample_a     <= 1'b0;
      sample_b     <= 1'b0;
      connect_a    <= 1'b0;
      connect_b    <= 1'b0;
      short_bus    <= 1'b0;
      mid          <= '1;
      up           <= '0;
      down         <= '0;
      result       <= '0;
      valid        <= 1'b0;
      error        <= 1'b0;
    end else begin
      stage_q     <= stage_d;
      second_q    <= second_d;
      code_q      <= code_d;
      bias_lost_q <= bias_lost_d;
      busy        <= busy_d;
      high        <= high_d;
      top_a       <= top_a_d;
      top_b       <= top_b_d;
      sample_a    <= sample_a_d;
      sample_b    <= sample_b_d;
      connect_a   <= connect_a_d;
      connect_b   <= connect_b_d;
      short_bus   <= short_bus_d;
      mid         <= mid_d;
      up          <= up_d;
      down        <= down_d;

      if (stage_q[IdleCycle] && !second_q)
        first_code_q <= code_d;

      if (stage_q[IdleCycle] && second_q) begin
        result <= difference[10:0];
        valid  <= passed;
        error  <= !passed;
      end
    end

endmodule
