// MASH 1-1-1 modulator

module mash111 #(
  parameter int WIDTH = 16,
  parameter logic [4:0] RESET_RATIO = 5'd24
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,
  input  logic [4:0]       nint,
  input  logic [WIDTH-1:0] num,
  input  logic [WIDTH-1:0] den,
  input  logic [WIDTH-1:0] seed,
  output logic [4:0]       ratio
);

  // First-order stage, {carry, residue} of a sum that wraps at the modulus
  function automatic logic [WIDTH:0] accumulate(input logic [WIDTH-1:0] state,
                                                input logic [WIDTH-1:0] step,
                                                input logic [WIDTH-1:0] modulus);
    logic [WIDTH:0] sum;
    sum = {1'b0, state} + {1'b0, step};
    if (sum >= {1'b0, modulus}) accumulate = {1'b1, sum[WIDTH-1:0] - modulus};
    else                        accumulate = {1'b0, sum[WIDTH-1:0]};
  endfunction

  logic rst_meta, rst_sync, load;
  logic [WIDTH-1:0] acc1, acc2, acc3;
  logic [WIDTH-1:0] e1, e2, e3;
  logic carry1, carry2, carry3;
  logic signed [3:0] c1, c2, c3, c2_1, c3_1, c3_2;
  logic signed [3:0] y;
  logic signed [6:0] next_ratio;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // Cascade, each stage fed by the residue of the one before
  assign {carry1, e1} = accumulate(acc1, num, den);
  assign {carry2, e2} = accumulate(acc2, e1, den);
  assign {carry3, e3} = accumulate(acc3, e2, den);
  assign c1 = {3'b000, carry1};
  assign c2 = {3'b000, carry2};
  assign c3 = {3'b000, carry3};

  // Noise-cancelling recombination
  assign y = c1 + (c2 - c2_1) + (c3 - 2 * c3_1 + c3_2);
  assign next_ratio = $signed({2'b00, nint}) + 7'(y);

  // Load the start state one cycle after reset release
  // The seed is a port, not a constant, so it is loaded synchronously rather than by the reset.
  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) load <= 1'b1;
    else           load <= 1'b0;

  // State registers
  always_ff @(posedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      acc1 <= '0;
      acc2 <= '0;
      acc3 <= '0;
      c2_1 <= '0;
      c3_1 <= '0;
      c3_2 <= '0;
    end else if (load || restart) begin
      acc1 <= '0;
      acc2 <= '0;
      acc3 <= seed;
      c2_1 <= '0;
      c3_1 <= '0;
      c3_2 <= '0;
    end else begin
      acc1 <= e1;
      acc2 <= e2;
      acc3 <= e3;
      c2_1 <= c2;
      c3_1 <= c3;
      c3_2 <= c3_1;
    end
  end

  // Ratio register
  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync)  ratio <= RESET_RATIO;
    else if (!load) ratio <= next_ratio[4:0];

`ifndef SYNTHESIS
  // Flag a ratio outside the divider range
  always @(posedge clk)
    if (!load && (next_ratio < 16 || next_ratio > 31))
      $error("mash111: ratio %0d outside 16..31", next_ratio);
`endif

endmodule
