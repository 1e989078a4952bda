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

  // Shift at the retimed edge's own instant
  // The retimed edge follows a rising ck, which is the tank's rising zero crossing, by divider_delay, so it sees
  // the same point of the coupled waveform in every period.
  always @(posedge ck)
    if (!fixed_instant && amplitude != 0.0) div_shift = amplitude * coupling_shift(frequency * divider_delay);

  // Fixed-instant form: the waveform at the ideal reference instant, as a bound
  // The model's ck rises at half-integer phase, hence the half cycle taken off.
  always @(posedge ref_clk)
    if (fixed_instant && amplitude != 0.0)
      div_shift = amplitude * coupling_shift(phase + frequency * (now() - edge_time) - 0.5);

endmodule
