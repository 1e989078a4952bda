// Model block testbench
`timescale 1ns/1fs

module model_blocks_tb;
  import model_params::*;

  string parameters_path, coupling_path;
  real probes[6] = '{0.0, 0.25, 0.5625, 0.999, -0.25, 1.25};

  // Oscillator at a fixed band and vtune
  logic vco_en = 1'b0;
  logic [4:0] vco_band = 5'd11;
  real vco_vtune = 0.8;
  logic ck;
  real vco_phase, vco_edge_time, vco_frequency;
  vco_rn vco (.en(vco_en), .band(vco_band), .vtune(vco_vtune), .drift(0.0), .ps_out(1'b0), .ck, .phase(vco_phase),
              .edge_time(vco_edge_time), .frequency(vco_frequency));

  // Two more oscillators, the second kicked by bench transitions
  logic still_ck, kicked_ck, kicks = 1'b0;
  real still_phase, still_edge, still_frequency, kicked_phase, kicked_edge, kicked_frequency;
  vco_rn still (.en(vco_en), .band(vco_band), .vtune(vco_vtune), .drift(0.0), .ps_out(1'b0), .ck(still_ck), .phase(still_phase),
                .edge_time(still_edge), .frequency(still_frequency));
  vco_rn kicked (.en(vco_en), .band(vco_band), .vtune(vco_vtune), .drift(0.0), .ps_out(kicks), .ck(kicked_ck),
                 .phase(kicked_phase), .edge_time(kicked_edge), .frequency(kicked_frequency));

  // Divider on that oscillator
  logic [4:0] ratio = 5'd27;
  logic ps_out, div_clk, hold = 1'b0;
  divider_rn divider (.ck, .ratio, .running(vco_en), .hold, .div_shift(0.0), .ps_out, .div_clk);

  // Detector, pump and lock window on bench edges
  logic ref_edge = 1'b0, div_edge = 1'b0, en_cp = 1'b0, offset_en = 1'b0, up, dn, current_event, in_window;
  real current;
  pfd_cp_rn pfd_cp (.ref_clk(ref_edge), .div_clk(div_edge), .en_cp, .offset_en, .pump_code(3'd4), .bias_ok(1'b1),
                    .linear(1'b0), .up, .dn, .current, .current_event);
  lock_window_rn lock_window (.ref_clk(ref_edge), .div_clk(div_edge), .up, .dn, .in_window);

  // Filter driven by a bench current and sampled by a bench clock
  real filter_current = 0.0, vtune, cp, sample_time;
  logic filter_event = 1'b0, filter_preset = 1'b1, sample = 1'b0;
  loop_filter_rn loop_filter (.current(filter_current), .current_event(filter_event), .preset(filter_preset),
                              .sample, .vtune, .cp);

  // Count oscillator edges in each divider period
  int edges_in_period = 0;
  string divider_tag = "divider";
  always @(posedge ck) edges_in_period++;
  always @(posedge div_clk) begin
    $display("%s %0d %0d %.15e %.15e", divider_tag, ratio, edges_in_period, now(), vco_edge_time);
    edges_in_period = 0;
  end

  // Pump charge and pulse widths
  real charge = 0.0, last_change = 0.0, held = 0.0, up_rise, dn_rise;
  always @(current_event) begin
    charge += held * (now() - last_change);
    last_change = now();
    held = current;
  end
  always @(posedge up) up_rise = now();
  always @(negedge up) $display("up_width %.15e", now() - up_rise);
  always @(posedge dn) dn_rise = now();
  always @(negedge dn) $display("dn_width %.15e", now() - dn_rise);

  task automatic pair(input real ref_time, input real div_time);
    fork
      begin #(ns(ref_time - now())); ref_edge = 1'b1; #2; ref_edge = 1'b0; end
      begin #(ns(div_time - now())); div_edge = 1'b1; #2; div_edge = 1'b0; end
    join
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameters_path)) $fatal(1, "model_blocks_tb: +params=FILE missing");
    load(parameters_path);

    // Oscillator and divider, with three rising and three falling transitions kicking a copy
    if (!$value$plusargs("reverse_rise=%f", reverse_rise)) reverse_rise = 0.0;
    if (!$value$plusargs("reverse_fall=%f", reverse_fall)) reverse_fall = 0.0;
    vco_en = 1'b1;
    fork
      repeat (3) begin #100.05; kicks = 1'b1; #50; kicks = 1'b0; end
    join_none
    #1000;
    $display("vco %0d %.6f %.15e %.12f %.15e", vco_band, vco_vtune, vco_frequency, vco_phase, now());
    $display("kick %.12f %.12f %.15e %.15e %.15e", still_phase, kicked_phase, still_edge, kicked_edge,
             kicked_frequency);
    ratio = 5'd16;
    #200;
    ratio = 5'd31;
    #200;

    // Hold the counters, then release them between oscillator edges
    divider_tag = "held";
    hold = 1'b1;
    #100.1;
    hold = 1'b0;
    $display("release %.15e %.15e", now(), 1.0 / vco_frequency);
    #100;
    vco_en = 1'b0;

    // Detector: reference first, divider first, pump off
    en_cp = 1'b1;
    #10;
    charge = 0.0;
    pair(2000e-9, 2001.2e-9);
    #20;
    $display("charge reference_first %.15e", charge);
    charge = 0.0;
    pair(2100.9e-9, 2100e-9);
    #20;
    $display("charge divider_first %.15e", charge);
    $display("in_window %0d", in_window);
    pair(2200e-9, 2203.5e-9);
    #20;
    $display("in_window_long %0d", in_window);
    en_cp = 1'b0;
    #1;
    pair(2300e-9, 2301e-9);
    #20;
    $display("pump_off %0d %0d", up, dn);

    // Filter: preset, then a current step and its release
    #(ns(3000e-9 - now()));
    filter_preset = 1'b0;
    filter_event = ~filter_event;
    #100;
    filter_current = 300e-6;
    filter_event = ~filter_event;
    #2;
    filter_current = -36e-6;
    filter_event = ~filter_event;
    repeat (40) begin
      #7.3;
      sample_time = now();
      sample = ~sample;
      #0.001;
      $display("filter %.15e %.15e %.15e", sample_time - 3100e-9, vtune, cp);
    end

    // Filter: UP held for 3 us with no oscillator edge, as while the oscillator is stopped
    filter_current = 300e-6;
    filter_event = ~filter_event;
    #3000;
    filter_current = 0.0;
    filter_event = ~filter_event;
    #0.001;
    $display("filter_rail %.15e %.15e", vtune, cp);

    // Coupling table, linear between points and periodic
    if ($value$plusargs("couple_wave=%s", coupling_path)) begin
      load_coupling(coupling_path);
      foreach (probes[i]) $display("coupling %.6f %.15e", probes[i], coupling_shift(probes[i]));
    end
    $finish;
  end

endmodule
