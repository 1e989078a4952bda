// Pulse-swallow divider with prescaler 4/5 and retimer
`timescale 1ns/1fs

module divider_rn (
  input  logic       ck,
  input  logic [4:0] ratio,
  input  logic       running,
  input  logic       hold,
  input  real        div_shift,
  output logic       ps_out,
  output logic       div_clk
);
  import model_params::*;

  int unsigned program_count, swallow_count;
  int unsigned cycle, modulus, prescaler_cycle;
  int unsigned periods;

  initial begin
    ps_out = 1'b0;
    div_clk = 1'b0;
    program_count = 4;
    swallow_count = 0;
    cycle = 0;
    modulus = 4;
    prescaler_cycle = 0;
    periods = 0;
  end

  // Count oscillator edges
  // div_shift moves the rising div_clk edge by the coupling, and is zero without it.
  always @(posedge ck) begin
    if (cycle == 0) begin

      // Load P and S at the edge that starts a divider period, so N = 4P + S
      // The counters load the top bit of P as 1, since r4 is 1 for every legal ratio. While held, they load at
      // every prescaler edge and the retimer holds div_clk high, so the first rising edge after the release
      // comes a whole period after the last of those loads.
      if (hold || prescaler_cycle == 0) begin
        // A 5-bit ratio cannot pass 31, so only the lower bound needs a check
        if (running && periods >= 1 && !hold)
          assert (ratio >= 5'd16)
          else $fatal(1, "divider_rn: ratio %0d outside 16 to 31 at %0t", ratio, $realtime);
        if (periods < 1) periods++;
        prescaler_cycle = 0;
        program_count = {1'b1, ratio[3:2]};
        swallow_count = ratio[1:0];
        div_clk <= #(ns(divider_delay + div_shift)) 1'b1;
      end
      if (!hold && prescaler_cycle == program_count / 2) div_clk <= #(ns(divider_delay)) 1'b0;

      // Divide by 5 for the first S prescaler cycles, by 4 for the rest
      modulus = (prescaler_cycle < swallow_count) ? 5 : 4;
      ps_out <= 1'b1;
    end
    if (cycle == 2) ps_out <= 1'b0;

    cycle++;
    if (cycle == modulus) begin
      cycle = 0;
      prescaler_cycle++;
      if (prescaler_cycle == program_count) prescaler_cycle = 0;
    end
  end

  // The first period after the oscillator starts is a partial one, which the logic's divider domain ends in
  // reset, so the range check starts at the second load.
  always @(negedge running) periods = 0;

endmodule
