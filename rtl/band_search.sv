// Band search

module band_search #(
  parameter int   SETTLE = 8,
  parameter int   CLEAR  = 4,
  parameter int   WINDOW = 256,
  parameter int   HOLD   = 10,
  parameter logic CODE_LOWERS_FREQUENCY = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        start,
  input  logic [4:0]  nint,
  input  logic [15:0] num,
  input  logic [15:0] den,
  input  logic [11:0] count,
  output logic        done,
  output logic        fail,
  output logic [4:0]  band,
  output logic        count_window,
  output logic        count_clear
);

  localparam int STEP_CYCLES = SETTLE + WINDOW + HOLD;
  localparam int TIMER_WIDTH = $clog2(STEP_CYCLES);
  localparam int FRACTION_BITS = 10;

  typedef enum logic [1:0] {IDLE, DIVIDE, MEASURE} phase_t;

  phase_t phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [3:0] iteration;
  logic [2:0] step;
  logic [15:0] remainder;
  logic [16:0] target;
  logic [4:0] code, trial;
  logic [4:0] last_trial, other;
  logic [16:0] last_count;
  logic [16:0] measured;
  logic above, keep;
  logic [16:0] last_distance, other_distance, spread, nearest;
  logic step_end;

  // Target 64 N in sixteenths of a count
  // 64 Nint is exact; 64 K / M is found by restoring division, one quotient bit a cycle.
  logic [16:0] doubled;
  assign doubled = {remainder, 1'b0};

  // Count of this step in sixteenths, and the decision
  assign measured = {1'b0, count, 4'b0000};
  assign above = measured > target;
  assign keep = CODE_LOWERS_FREQUENCY ? above : !above;
  assign step_end = timer == TIMER_WIDTH'(STEP_CYCLES - 1);

  // Trial code of each step
  always_comb begin
    if (step < 3'd5) trial = code | (5'b10000 >> step);
    else             trial = other;
  end

  // Distances from the target, and half the step between the two neighbours
  function automatic logic [16:0] distance(input logic [16:0] a, input logic [16:0] b);
    distance = a > b ? a - b : b - a;
  endfunction

  assign last_distance = distance(last_count, target);
  assign other_distance = distance(measured, target);
  assign spread = distance(last_count, measured);
  assign nearest = other_distance < last_distance ? other_distance : last_distance;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      timer        <= '0;
      iteration    <= '0;
      step         <= '0;
      remainder    <= '0;
      target       <= '0;
      code         <= '0;
      band         <= '0;
      last_trial   <= '0;
      last_count   <= '0;
      other        <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
      count_window <= 1'b0;
      count_clear  <= 1'b0;
    end else if (!run) begin
      phase        <= IDLE;
      done         <= 1'b0;
      count_window <= 1'b0;
      count_clear  <= 1'b0;
    end else begin
      done         <= 1'b0;
      count_window <= 1'b0;
      count_clear  <= 1'b0;
      if (start) begin
        phase     <= DIVIDE;
        iteration <= '0;
        remainder <= num;
        target    <= {2'b00, nint, 10'd0};
        fail      <= 1'b0;
      end else case (phase)
        IDLE: ;

        DIVIDE: begin
          // Shift one quotient bit into the target
          if (doubled >= {1'b0, den}) begin
            remainder <= 16'(doubled - {1'b0, den});
            target    <= target | (17'd1 << (FRACTION_BITS - 1 - int'(iteration)));
          end else begin
            remainder <= doubled[15:0];
          end
          iteration <= iteration + 4'd1;
          if (iteration == 4'(FRACTION_BITS - 1)) begin
            phase <= MEASURE;
            step  <= '0;
            timer <= '0;
            code  <= '0;
          end
        end

        MEASURE: begin
          timer <= step_end ? '0 : timer + 1'b1;
          band  <= trial;

          // Clear, then open the window
          count_clear  <= timer >= TIMER_WIDTH'(SETTLE - CLEAR - 2) && timer < TIMER_WIDTH'(SETTLE - 2);
          count_window <= timer >= TIMER_WIDTH'(SETTLE - 1) && timer < TIMER_WIDTH'(SETTLE + WINDOW - 1);

          if (step_end) begin
            step <= step + 3'd1;
            if (step < 3'd5) begin
              // Keep the bit while the band is still above the target
              if (keep) code <= trial;
              last_trial <= trial;
              last_count <= measured;
              if (step == 3'd4) begin
                if (keep) other <= trial == 5'd31 ? 5'd30 : trial + 5'd1;
                else      other <= trial - 5'd1;
              end
            end else begin
              // Keep the nearer neighbour, and fail beyond half the step plus two counts
              band  <= other_distance < last_distance ? other : last_trial;
              code  <= other_distance < last_distance ? other : last_trial;
              fail  <= {nearest, 1'b0} > spread + 17'd64;
              done  <= 1'b1;
              phase <= IDLE;
            end
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
