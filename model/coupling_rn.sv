// Oscillator coupling onto the divider output
`timescale 1ns/1fs

module coupling_rn (
  input  logic ck,
  input  logic ref_clk,
  input  real  phase,
  input  real  edge_time,
  input  real  frequency,
  input  real  amplitude,
  input  logic fixed_instant,
  output real  div_shift
);
  import model_params::*;

  initial div_shift = 0.0;

  // Edge shift from the oscillator's phase where the divider edge crosses its threshold
  // The retimed edge follows an oscillator edge by divider_delay, so its own phase is taken there.
  always @(posedge ck)
    if (!fixed_instant) div_shift = amplitude * $sin(2.0 * PI * frequency * divider_delay);

  // Fixed-instant form: the phase at the ideal reference instant, as a bound
  always @(posedge ref_clk)
    if (fixed_instant) div_shift = amplitude * $sin(2.0 * PI * (phase + frequency * (now() - edge_time)));

endmodule
