// ============================================================================
// sensor_controller.sv    swap-and-average SAR sequencer of the sensor
// ============================================================================

module sensor_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        decision,
  input  logic        bias_ok,

  input  logic        periodic,
  input  logic [10:0] warn_level,
  input  logic [10:0] shutdown_level,
  input  logic [4:0]  hysteresis,
  input  logic [1:0]  persist,
  input  logic [1:0]  average,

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
  output logic        busy,

  output logic        warn,
  output logic        shutdown,
  output logic        fault,
  output logic [14:0] result_fine,
  output logic        fine_valid
);

  // ---------------------------------------------------------------- stages
  // One stage a clock cycle. Conversion 1 runs stages 0 to 40; conversion 2
  // re-enters at stage 14, so it skips the warm-up and is 27 cycles long.
  localparam logic [5:0] Reenter   = 6'd14;
  localparam logic [5:0] HoldA     = 6'd20;
  localparam logic [5:0] JoinB     = 6'd21;
  localparam logic [5:0] HoldB     = 6'd27;
  localparam logic [5:0] ShortBus  = 6'd28;
  localparam logic [5:0] ToMid     = 6'd29;
  localparam logic [5:0] FirstBit  = 6'd30;
  localparam logic [5:0] LastBit   = 6'd39;
  localparam logic [5:0] IdleCycle = 6'd40;

  localparam logic [9:0]  Zero    = 10'd512;
  localparam logic [11:0] LowEnd  = 12'd400;
  localparam logic [11:0] HighEnd = 12'd850;

  logic [5:0] stage_q, stage_d;
  logic       second_q, second_d;
  logic       busy_d;

  function automatic logic in_stages(input logic [5:0] stage, input logic [5:0] first,
                                     input logic [5:0] last);
    in_stages = (stage >= first) && (stage <= last);
  endfunction

  // ---------------------------------------------------------------- clock gates
  // The start request opens the register gate itself, so that no register
  // sees the clock between readings. start is asynchronous, and the gate's
  // latch can go metastable and pass a late or short edge. Between readings
  // every register except start_sync[0] has its own value at its D input, so
  // such an edge can only disturb that first stage, which the two stages
  // behind it resolve.
  logic [2:0] start_sync;
  logic       start_go;
  logic       gated_clk, bit_clk, result_clk, monitor_clk;
  logic       bit_cycle, result_cycle, monitor_cycle;
  logic       timer_request, start_request;

  // The timer's request lasts 8 cycles and passes through the same
  // synchroniser as start.
  periodic_timer timer (
    .clk      (clk),
    .rst_n    (rst_n),
    .periodic (periodic),
    .request  (timer_request)
  );

  assign start_request = start | timer_request;

  clock_gate register_gate (
    .clk       (clk),
    .enable    (start_request | (|start_sync) | busy),
    .gated_clk (gated_clk)
  );

  // Bit and result registers load only in the bit cycles and at the last
  // decision, so they sit behind gates of their own on the gated clock.
  assign bit_cycle    = busy && in_stages(stage_q, FirstBit, LastBit);
  assign result_cycle  = busy && (stage_q == LastBit);
  assign monitor_cycle = result_cycle && second_q;

  clock_gate bit_gate (
    .clk       (gated_clk),
    .enable    (bit_cycle),
    .gated_clk (bit_clk)
  );

  clock_gate result_gate (
    .clk       (gated_clk),
    .enable    (result_cycle),
    .gated_clk (result_clk)
  );

  clock_gate monitor_gate (
    .clk       (gated_clk),
    .enable    (monitor_cycle),
    .gated_clk (monitor_clk)
  );

  // The strobe is high in the second half of each bit cycle. bit_cycle
  // rises at a rising edge, in a race with the inverted clock's fall that
  // the routed controller loses by picoseconds at the fast corner, so it is
  // also gated by its own copy taken at the falling edge. At every edge of
  // the gated clock at most one input of the gate then rises, and it is
  // low whenever the gated clock stands still.
  logic bit_window;

  always_ff @(negedge gated_clk or negedge rst_n)
    if (!rst_n) bit_window <= 1'b0;
    else        bit_window <= bit_cycle;

  assign strobe = bit_cycle & bit_window & ~gated_clk;

  // ---------------------------------------------------------------- start synchroniser
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], start_request};

  assign start_go = start_sync[1] & ~start_sync[2] & ~busy;

  // ---------------------------------------------------------------- stage counter
  always_comb begin
    stage_d  = stage_q + 6'd1;
    second_d = second_q;
    busy_d   = busy;
    if (start_go) begin
      stage_d  = '0;
      second_d = 1'b0;
      busy_d   = 1'b1;
    end else if (!busy) begin
      stage_d  = stage_q;
    end else if (stage_q == IdleCycle) begin
      stage_d  = second_q ? 6'd0 : Reenter;
      second_d = !second_q;
      busy_d   = !second_q;
    end
  end

  // ---------------------------------------------------------------- bias-present flag
  // bias_ok is sampled in every cycle from hold A of conversion 1, after the
  // warm-up, to the last decision of conversion 2, and one low sample voids
  // the reading. It is not synchronised: it moves only when the bias fails,
  // and the flag holds whatever a late sample resolves to until the next
  // cycle samples again.
  logic bias_window;
  logic bias_lost_q, bias_lost_d;

  assign bias_window = busy && (second_q || stage_q >= HoldA);
  assign bias_lost_d = start_go ? 1'b0 : bias_lost_q | (bias_window & ~bias_ok);

  // ---------------------------------------------------------------- switch decode
  logic high_d, top_a_d, top_b_d, sample_a_d, sample_b_d;
  logic connect_a_d, connect_b_d, short_bus_d;

  always_comb begin
    high_d      = busy_d && (second_d ? in_stages(stage_d, Reenter, JoinB)
                                      : in_stages(stage_d, JoinB, IdleCycle));
    top_a_d     = !busy_d || in_stages(stage_d, 6'd0, HoldA - 6'd1) || stage_d == IdleCycle;
    top_b_d     = !busy_d || in_stages(stage_d, 6'd0, HoldB - 6'd1) || stage_d == IdleCycle;
    sample_a_d  = busy_d && in_stages(stage_d, 6'd0, ShortBus);
    sample_b_d  = busy_d && in_stages(stage_d, JoinB, ShortBus);
    connect_a_d = busy_d && in_stages(stage_d, 6'd0, HoldA);
    connect_b_d = busy_d && in_stages(stage_d, JoinB, HoldB);
    short_bus_d = busy_d && stage_d == ShortBus;
  end

  // A bit is at vmid whenever it is neither sampling nor switched to a
  // reference. Only one input of each gate moves at any edge, so mid is
  // glitch-free without a register of its own.
  assign mid = ~({10{sample_a}} | {1'b0, up | down});

  // The preamp stays biased through the whole reading. Switched off at the
  // idle cycle, its source node floats and drifts for tens of microseconds,
  // which couples onto plate A alone while A holds and B samples.
  assign enable    = busy;
  assign preamp_on = busy;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      stage_q     <= '0;
      second_q    <= 1'b0;
      busy        <= 1'b0;
      bias_lost_q <= 1'b0;
      high        <= 1'b0;
      top_a       <= 1'b1;
      top_b       <= 1'b1;
      sample_a    <= 1'b0;
      sample_b    <= 1'b0;
      connect_a   <= 1'b0;
      connect_b   <= 1'b0;
      short_bus   <= 1'b0;
    end else begin
      stage_q     <= stage_d;
      second_q    <= second_d;
      busy        <= busy_d;
      bias_lost_q <= bias_lost_d;
      high        <= high_d;
      top_a       <= top_a_d;
      top_b       <= top_b_d;
      sample_a    <= sample_a_d;
      sample_b    <= sample_b_d;
      connect_a   <= connect_a_d;
      connect_b   <= connect_b_d;
      short_bus   <= short_bus_d;
    end

  // ---------------------------------------------------------------- bit registers
  // Bit i leaves vmid in stage LastBit - i with the decision of the stage
  // before, and every bit returns to vmid at the idle cycle. Each decision
  // is held only in up and down, so down[8:0] is the code above its LSB.
  always_ff @(posedge bit_clk or negedge rst_n)
    if (!rst_n) begin
      up   <= '0;
      down <= '0;
    end else if (stage_q == LastBit) begin
      up   <= '0;
      down <= '0;
    end else begin
      for (int i = 0; i < 9; i++)
        if (stage_q == LastBit - 6'd1 - 6'(i)) begin
          up[i]   <= !decision;
          down[i] <= decision;
        end
    end

  // ---------------------------------------------------------------- result registers
  // The code is complete with the last decision, so the result is loaded at
  // the edge into the idle cycle of conversion 2.
  logic [9:0]  code;
  logic [9:0]  first_code_q;
  logic [11:0] difference;
  logic        straddles;
  logic        in_range;
  logic        over_range;
  logic        passed;

  assign code       = {down, decision};
  assign difference = {2'b00, first_code_q} - {2'b00, code};
  assign straddles  = (first_code_q > Zero) && (code < Zero) && !difference[11];
  assign in_range   = straddles && (difference >= LowEnd) && (difference <= HighEnd);
  assign passed     = in_range && !bias_lost_d;

  // Both codes on their own side of zero, the bias present, and the
  // difference above the range's top: a die hotter than about 152 C.
  assign over_range = straddles && !bias_lost_d && (difference > HighEnd);

  always_ff @(posedge result_clk or negedge rst_n)
    if (!rst_n) begin
      first_code_q <= '0;
      result       <= '0;
      valid        <= 1'b0;
      error        <= 1'b0;
    end else if (!second_q) begin
      first_code_q <= code;
    end else begin
      result <= difference[10:0];
      valid  <= passed;
      error  <= !passed;
    end

  // ---------------------------------------------------------------- thermal monitor
  thermal_monitor monitor (
    .clk            (monitor_clk),
    .rst_n          (rst_n),
    .reading        (difference[10:0]),
    .passed         (passed),
    .over_range     (over_range),
    .warn_level     (warn_level),
    .shutdown_level (shutdown_level),
    .hysteresis     (hysteresis),
    .persist        (persist),
    .average        (average),
    .warn           (warn),
    .shutdown       (shutdown),
    .fault          (fault),
    .result_fine    (result_fine),
    .fine_valid     (fine_valid)
  );

endmodule
