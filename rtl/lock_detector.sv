// Lock detector

module lock_detector (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       in_window,
  input  logic       tune_low,
  input  logic       tune_high,
  input  logic [7:0] period_gray,
  input  logic [9:0] lock_count,
  input  logic [5:0] drop_count,
  output logic       locked
);

  localparam logic [7:0] SLIP_CYCLES = 8'd100;

  logic [7:0] gray_meta, gray_sync;
  logic [7:0] periods, periods_start;
  logic [6:0] cycle;
  logic slip_valid, slip_fail, window_end, good;
  logic [9:0] streak;
  logic [5:0] misses;

  // Sample the divider's Gray count half a reference period away from the edges
  // In lock the divider edge lies within a few nanoseconds of the reference's rising edge, so the
  // first flop takes the falling edge and the count it sees never changes as it samples.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) gray_meta <= '0;
    else        gray_meta <= period_gray;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gray_sync <= '0;
    else        gray_sync <= gray_meta;

  // Convert to binary
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      periods[bit_index] = ^(gray_sync >> bit_index);

  // Check 100 divider periods in each 100 reference cycles
  assign window_end = cycle == 7'(SLIP_CYCLES - 1);
  assign slip_fail = window_end && slip_valid && (periods - periods_start) != SLIP_CYCLES;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle         <= '0;
      periods_start <= '0;
      slip_valid    <= 1'b0;
    end else if (!run) begin
      cycle         <= '0;
      periods_start <= periods;
      slip_valid    <= 1'b0;
    end else begin
      cycle <= window_end ? '0 : cycle + 7'd1;
      if (window_end) begin
        periods_start <= periods;
        slip_valid    <= 1'b1;
      end
    end

  // Take a cycle as good with the phase and vtune both inside their windows
  assign good = in_window && !tune_low && !tune_high;

  // Count good cycles to lock, misses to drop it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      streak <= '0;
      misses <= '0;
      locked <= 1'b0;
    end else if (!run) begin
      streak <= '0;
      misses <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      if (!good || slip_fail)     streak <= '0;
      else if (streak != 10'h3FF) streak <= streak + 10'd1;
      if (good && !slip_fail && {1'b0, streak} + 11'd1 >= {1'b0, lock_count}) locked <= 1'b1;
    end else begin
      misses <= good ? '0 : (misses == 6'h3F ? misses : misses + 6'd1);
      if (slip_fail || (!good && misses >= drop_count)) begin
        locked <= 1'b0;
        streak <= '0;
        misses <= '0;
      end
    end

endmodule
