// nicfracn real-number model
`timescale 1ns/1fs

module nicfracn_model #(
  parameter logic [3:0] LAST_STATE = 4'd8
) (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        lock,
  output logic        lock_lost,
  input  logic        linear_pump,
  input  real         couple_amplitude,
  input  logic        couple_fixed_instant,
  input  real         vco_drift
);

  logic in_window, count_window, count_clear;
  logic [11:0] count;
  logic en_bias, en_vco, en_cp, offset_en, preset, div_hold;
  logic [4:0] band, ratio;
  logic [2:0] pump_code;
  logic bias_ok, vco_on, ck, ps_out, div_clk, up, dn, current_event, tune_low, tune_high;
  real vtune, cp, current, phase, edge_time, frequency, div_shift;

  assign vco_on = en_vco && bias_ok;

  nicfracn_logic logic_top (
    .rst_n, .ref_clk, .in_window, .tune_low, .tune_high, .count, .count_window, .count_clear,
    .en_bias, .en_vco, .en_cp, .offset_en, .preset, .div_hold, .band, .pump_code,
    .div_clk, .ratio,
    .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .lock, .lock_lost
  );

  bias_rn bias (.en_bias, .bias_ok);

  vco_rn vco (.en(vco_on), .band, .vtune, .drift(vco_drift), .ps_out, .ck, .phase, .edge_time, .frequency);

  coupling_rn coupling (.ck, .ref_clk, .phase, .edge_time, .frequency, .amplitude(couple_amplitude),
                        .fixed_instant(couple_fixed_instant), .div_shift);

  divider_rn divider (.ck, .ratio, .running(vco_on), .hold(div_hold), .div_shift, .ps_out, .div_clk);

  freq_counter_rn freq_counter (.ps_out, .count_window, .count_clear, .count);

  pfd_cp_rn pfd_cp (.ref_clk, .div_clk, .en_cp, .offset_en, .pump_code, .bias_ok, .linear(linear_pump),
                    .up, .dn, .current, .current_event);

  lock_window_rn lock_window (.ref_clk, .div_clk, .up, .dn, .in_window);

  vtune_monitor_rn monitor (.en(bias_ok), .vtune, .tune_low, .tune_high);

  loop_filter_rn loop_filter (.current, .current_event, .preset, .sample(ck), .vtune, .cp);

  // Sequencer inside its states, OFF (0) to REF_WAIT (LAST_STATE), once reset has been applied
  logic reset_seen = 1'b0;
  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge ref_clk)
    if (rst_n && reset_seen)
      assert (logic_top.state_code <= LAST_STATE)
      else $fatal(1, "nicfracn_model: sequencer state %0d outside its states at %0t", logic_top.state_code, $realtime);

  // Sequencer out of LOCKED by the edge after one at which its detector was unlocked
  logic detector_unlocked = 1'b0;
  always @(posedge ref_clk) begin
    if (rst_n && reset_seen && detector_unlocked)
      assert (logic_top.control.state != 4'd6)
      else $fatal(1, "nicfracn_model: sequencer LOCKED with its detector unlocked at %0t", $realtime);
    detector_unlocked = !logic_top.control.detector_locked;
  end

endmodule
