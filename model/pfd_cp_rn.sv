// Phase detector and charge pump
`timescale 1ns/1fs

module pfd_cp_rn (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       en_cp,
  input  logic       offset_en,
  input  logic [2:0] pump_code,
  input  logic       bias_ok,
  input  logic       linear,
  output logic       up,
  output logic       dn,
  output real        current,
  output logic       current_event
);
  import model_params::*;

  real scale, up_current, down_current;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    current = 0.0;
    current_event = 1'b0;
  end

  // Both flops reset pump_overlap after the later edge, so both currents flow for that time
  task automatic reset_after_overlap();
    fork
      begin
        #(ns(pump_overlap));
        up = 1'b0;
        dn = 1'b0;
      end
    join_none
  endtask

  // Tristate detector, held in reset while the pump is off
  always @(posedge ref_clk)
    if (en_cp && !up) begin
      up = 1'b1;
      if (dn) reset_after_overlap();
    end

  always @(posedge div_clk)
    if (en_cp && !dn) begin
      dn = 1'b1;
      if (up) reset_after_overlap();
    end

  always @(negedge en_cp) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Pump current into the filter, scaled by the code
  // With linear set, up and down both take their mean, which leaves the modulator's own lines alone.
  always @(up or dn or en_cp or offset_en or pump_code or bias_ok or linear) begin
    scale = real'(pump_code) / real'(pump_code_fit);
    up_current = linear ? 0.5 * (pump_up + pump_down) : pump_up;
    down_current = linear ? 0.5 * (pump_up + pump_down) : pump_down;
    if (!en_cp || !bias_ok) current = 0.0;
    else current = scale * ((up ? up_current : 0.0) - (dn ? down_current : 0.0) - (offset_en ? pump_offset : 0.0));
    current_event = ~current_event;
  end

endmodule
