// Bias reference
`timescale 1ns/1fs

module bias_rn (
  input  logic en_bias,
  output logic bias_ok
);
  import model_params::*;

  initial bias_ok = 1'b0;

  // Currents reach 10 % of final bias_start after the enable, and stop with it
  always @(en_bias) begin
    if (!en_bias) bias_ok = 1'b0;
    else begin
      #(ns(bias_start));
      if (en_bias) bias_ok = 1'b1;
    end
  end

endmodule
