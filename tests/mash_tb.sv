// MASH 1-1-1 testbench

`timescale 1ns / 1ps

module mash_tb #(
  parameter int NINT = 24,
  parameter int NUM = 23,
  parameter int DEN = 50,
  parameter int SEED = 0,
  parameter int CYCLES = 300,
  parameter int RESTART_AT = 0,
  parameter int RESTART_SEED = 0
);

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic restart = 1'b0;
  logic [15:0] seed = 16'(SEED);
  logic [4:0] ratio;

  mash111 #(.RESET_RATIO(5'(NINT))) dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .restart (restart),
    .nint    (5'(NINT)),
    .num     (16'(NUM)),
    .den     (16'(DEN)),
    .seed    (seed),
    .ratio   (ratio)
  );

  always #5 clk = ~clk;

  initial begin
    // Assert reset between clock edges
    #2 rst_n = 1'b0;
    #1 $display("reset %0d", ratio);

    // Release it between edges after a few cycles
    #29 rst_n = 1'b1;

    // Print the ratio after each rising edge
    for (int cycle = 1; cycle <= CYCLES; cycle++) begin
      @(posedge clk);
      #1 $display("cycle %0d %0d", cycle, ratio);
      if (cycle == RESTART_AT - 1) begin
        restart = 1'b1;
        seed = 16'(RESTART_SEED);
      end else begin
        restart = 1'b0;
      end
    end

    // Check that reset acts without a clock
    #2 rst_n = 1'b0;
    #1 $display("reset %0d", ratio);
    $display("done");
    $finish;
  end

endmodule
