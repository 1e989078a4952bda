// Lock window
`timescale 1ns/1fs

module lock_window_rn (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic up,
  input  logic dn,
  output logic in_window
);
  import model_params::*;

  logic ref_late, div_late, up_sampled, dn_sampled;

  initial begin
    ref_late = 1'b0;
    div_late = 1'b0;
    up_sampled = 1'b0;
    dn_sampled = 1'b0;
  end

  // Delay both edges by the window delay
  // Each edge has its own delayed assignment, so that a pulse shorter than the delay still passes.
  always @(posedge ref_clk) ref_late <= #(ns(window_delay)) 1'b1;
  always @(negedge ref_clk) ref_late <= #(ns(window_delay)) 1'b0;
  always @(posedge div_clk) div_late <= #(ns(window_delay)) 1'b1;
  always @(negedge div_clk) div_late <= #(ns(window_delay)) 1'b0;

  // Sample UP and DN on the delayed edges
  always @(posedge ref_late) up_sampled <= up;
  always @(posedge div_late) dn_sampled <= dn;

  assign in_window = !up_sampled && !dn_sampled;

endmodule
