// Tuning voltage monitor
`timescale 1ns/1fs

module vtune_monitor_rn (
  input  logic en,
  input  real  vtune,
  output logic tune_low,
  output logic tune_high
);
  import model_params::*;

  logic low_next, high_next;

  initial begin
    tune_low = 1'b0;
    tune_high = 1'b0;
    low_next = 1'b0;
    high_next = 1'b0;
  end

  // Compare with both window edges after the comparators' delay
  // A new delayed assignment is made only when a decision changes, because vtune moves at every oscillator edge.
  always @(vtune or en) begin
    if ((en && vtune < monitor_low_v) != low_next) begin
      low_next = en && vtune < monitor_low_v;
      tune_low <= #(ns(monitor_delay)) low_next;
    end
    if ((en && vtune > monitor_high_v) != high_next) begin
      high_next = en && vtune > monitor_high_v;
      tune_high <= #(ns(monitor_delay)) high_next;
    end
  end

endmodule
