// Logic reset testbench

`timescale 1ns / 1ps

module reset_tb #(
  parameter int RELEASE_NS = 200,
  parameter int WATCH_NS = 5000
);

  localparam int OUTPUT_BITS = 41;

  logic rst_n = 1'b0;
  logic ref_clk = 1'b0, div_clk = 1'b0, pclk = 1'b0;
  logic in_window = 1'b0, tune_low = 1'b0, tune_high = 1'b0;
  logic [11:0] count = '0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [15:0] pwdata = '0;

  logic count_window, count_clear, en_bias, en_vco, en_cp, offset_en, preset, div_hold;
  logic [4:0] band, ratio;
  logic [2:0] pump_code;
  logic [15:0] prdata;
  logic pready, pslverr, lock, lock_lost;
  logic [OUTPUT_BITS-1:0] outputs, unknown;

  nicfracn_logic dut (.*);

  // Three unrelated clocks
  always #5.0 ref_clk = ~ref_clk;
  always #5.13 div_clk = ~div_clk;
  always #7.7 pclk = ~pclk;

  assign outputs = {count_window, count_clear, en_bias, en_vco, en_cp, offset_en, preset, div_hold, band, pump_code,
                    ratio, prdata, pready, pslverr, lock, lock_lost};

  initial begin
    int unknowns;
    unknown = '0;

    // Hold reset with every clock running, then release it between edges
    #(RELEASE_NS) rst_n = 1'b1;

    // Look at every output bit each nanosecond
    repeat (WATCH_NS) begin
      #1;
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    end

    unknowns = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (unknown[bit_index]) begin
        unknowns++;
        $display("unknown output bit %0d", bit_index);
      end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
