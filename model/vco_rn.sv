// LC oscillator
`timescale 1ns/1fs

module vco_rn (
  input  logic       en,
  input  logic [4:0] band,
  input  real        vtune,
  input  real        drift,
  input  logic       ps_out,
  output logic       ck,
  output real        phase,
  output real        edge_time,
  output real        frequency
);
  import model_params::*;

  real next_edge, kick;

  initial begin
    ck = 1'b0;
    phase = 0.0;
    edge_time = 0.0;
    frequency = 0.0;
    kick = 0.0;
  end

  // Collect the phase kicks of the divider's transitions
  // A kick moves the next scheduled edge, at most half a cycle after it arrives.
  always @(posedge ps_out) kick += reverse_rise;
  always @(negedge ps_out) kick += reverse_fall;

  // Half-cycle steps at the frequency of the present band and vtune
  // Each edge is scheduled from the exact time of the one before, so the rounding of a delay to the time
  // precision never accumulates.
  always begin
    wait (en);
    #(ns(vco_start));
    edge_time = now();
    kick = 0.0;
    while (en) begin
      frequency = tank_frequency(band, vtune) * (1.0 + drift);
      next_edge = edge_time + (0.5 - kick) / frequency;
      kick = 0.0;
      #(ns(next_edge - now()));
      edge_time = next_edge;
      phase = phase + 0.5;
      ck = ~ck;
    end
    ck = 1'b0;
    frequency = 0.0;
  end

endmodule
