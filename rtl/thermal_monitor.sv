// ============================================================================
// thermal_monitor.sv    over-temperature flags and averaged result
// ============================================================================

module thermal_monitor (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [10:0] reading,
  input  logic        passed,
  input  logic        over_range,

  input  logic [10:0] warn_level,
  input  logic [10:0] shutdown_level,
  input  logic [4:0]  hysteresis,
  input  logic [1:0]  persist,
  input  logic [1:0]  average,

  output logic        warn,
  output logic        shutdown,
  output logic        fault,
  output logic [14:0] result_fine,
  output logic        fine_valid
);

  // clk has one edge a reading, at the end of conversion 2, where reading,
  // passed and over_range hold that reading's outcome. A reading over the
  // top of the range counts as hot for both levels. A failed reading counts
  // neither as hot nor as cool, so it holds every flag and hot count.
  logic failed;

  assign failed = !passed && !over_range;

  // ---------------------------------------------------------------- level flags
  // Flag 0 is warn and flag 1 is shutdown. persist + 1 readings in a row at
  // or above a level raise its flag.
  logic [10:0] level [2];

  assign level[0] = warn_level;
  assign level[1] = shutdown_level;

  for (genvar k = 0; k < 2; k++) begin : flags
    logic [1:0] count;
    logic       raised, hot, cool;

    assign hot  = over_range || (passed && reading >= level[k]);
    assign cool = passed && {1'b0, reading} + 12'(hysteresis) < {1'b0, level[k]};

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        count  <= '0;
        raised <= 1'b0;
      end else if (hot) begin
        if (count >= persist) raised <= 1'b1;
        else                  count  <= count + 2'd1;
      end else if (passed) begin
        count <= '0;
        if (cool) raised <= 1'b0;
      end
  end

  assign shutdown = flags[1].raised;

  // ---------------------------------------------------------------- fault
  logic [1:0] fault_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fault_count <= '0;
      fault       <= 1'b0;
    end else if (failed) begin
      if (fault_count >= persist) fault       <= 1'b1;
      else                        fault_count <= fault_count + 2'd1;
    end else begin
      fault_count <= '0;
      if (passed) fault <= 1'b0;
    end

  // A blind sensor must not look cool.
  assign warn = flags[0].raised | fault;

  // ---------------------------------------------------------------- averaged result
  // A running sum of the valid readings of a block of 1, 4 or 16, cleared
  // after each block. The block's size is taken at its first reading, so a
  // change of average waits for the next block. result_fine carries four
  // fraction bits, so the mean is the sum shifted left by 4, 2 or 0.
  logic [14:0] sum, total;
  logic [3:0]  count;
  logic [1:0]  block_average, started_average;
  logic        block_full;

  assign block_average = (count == 4'd0) ? average : started_average;
  assign total         = sum + 15'(reading);

  always_comb
    case (block_average)
      2'd0:    block_full = 1'b1;
      2'd1:    block_full = (count == 4'd3);
      default: block_full = (count == 4'd15);
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum             <= '0;
      count           <= '0;
      started_average <= '0;
      result_fine     <= '0;
      fine_valid      <= 1'b0;
    end else if (passed) begin
      started_average <= block_average;
      if (block_full) begin
        case (block_average)
          2'd0:    result_fine <= {total[10:0], 4'b0000};
          2'd1:    result_fine <= {total[12:0], 2'b00};
          default: result_fine <= total;
        endcase
        fine_valid <= 1'b1;
        sum        <= '0;
        count      <= '0;
      end else begin
        sum   <= total;
        count <= count + 4'd1;
      end
    end

endmodule
