// Model testbench
`timescale 1ns/1fs

module nicfracn_model_tb;
  import model_params::*;

  localparam real REFERENCE_PERIOD = 10e-9;
  localparam real PCLK_PERIOD = 12.5e-9;

  logic rst_n = 1'b1, ref_clk = 1'b0, pclk = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata, status = '0;
  logic pready, pslverr, lock, lock_lost;
  logic linear_pump = 1'b0, couple_fixed_instant = 1'b0;
  real couple_amplitude = 0.0, vco_drift = 0.0;

  nicfracn_model dut (.*);

  string parameters_path, records_path, coupling_path;
  int records, cycles, step_cycle, nint, num, den, seed, offset;
  real step, release_time;
  bit configured = 0;

  // Settings from plusargs
  initial begin
    if (!$value$plusargs("params=%s", parameters_path)) $fatal(1, "model testbench: +params=FILE missing");
    if (!$value$plusargs("records=%s", records_path)) $fatal(1, "model testbench: +records=FILE missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model testbench: +cycles=N missing");
    if (!$value$plusargs("nint=%d", nint)) nint = 24;
    if (!$value$plusargs("num=%d", num)) num = 23;
    if (!$value$plusargs("den=%d", den)) den = 50;
    if (!$value$plusargs("seed=%d", seed)) seed = -1;
    if (!$value$plusargs("offset=%d", offset)) offset = (num != 0);
    if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = -1;
    if (!$value$plusargs("step=%f", step)) step = 0.0;
    if (!$value$plusargs("couple=%f", couple_amplitude)) couple_amplitude = 0.0;
    couple_fixed_instant = $test$plusargs("fixed_instant");
    linear_pump = $test$plusargs("linear");
    if (!$value$plusargs("reverse_rise=%f", reverse_rise)) reverse_rise = 0.0;
    if (!$value$plusargs("reverse_fall=%f", reverse_fall)) reverse_fall = 0.0;
    if ($value$plusargs("couple_wave=%s", coupling_path)) load_coupling(coupling_path);
    else if (couple_amplitude != 0.0) $fatal(1, "model testbench: +couple needs +couple_wave=FILE");
    load(parameters_path);
    records = $fopen(records_path, "w");
    if (records == 0) $fatal(1, "model testbench: cannot write %s", records_path);
    $fwrite(records, "# corner %s nint %0d num %0d den %0d seed %0d linear %0d couple %.6e fixed_instant %0d",
            corner, nint, num, den, seed, linear_pump, couple_amplitude, couple_fixed_instant);
    $fwrite(records, " couple_points %0d reverse_rise %.6e reverse_fall %.6e", couple_points, reverse_rise,
            reverse_fall);
    $fwrite(records, " step_cycle %0d step %.6e\n", step_cycle, step);
    $fwrite(records, "# cycle t_ref div_edges t_div phase_cycles vtune up_width dn_width lock status band pump_code");
    $fwrite(records, " in_window\n");
  end

  // Reference at 100 MHz, each edge at its exact time, delayed by the step from step_cycle on
  int cycle = -20;
  real rise_time;
  initial begin
    wait (loaded);
    forever begin
      rise_time = (cycle + 20) * REFERENCE_PERIOD + ((step_cycle >= 0 && cycle >= step_cycle) ? step : 0.0);
      #(ns(rise_time - now()));
      ref_clk = 1'b1;
      #(ns(REFERENCE_PERIOD / 2));
      ref_clk = 1'b0;
      cycle++;
    end
  end

  // APB clock, asynchronous to the reference
  always #(ns(PCLK_PERIOD / 2)) pclk = ~pclk;

  // The bus tasks run from an initial block and drive with nonblocking assignments, like flops
  /* verilator lint_off INITIALDLY */
  task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    if (pslverr) $fatal(1, "model testbench: APB write of %h to %0d refused", data, address);
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask
  /* verilator lint_on INITIALDLY */

  // Pulse reset, set the ratio and enable, then poll STATUS
  // Reset starts high so that its falling edge reaches every asynchronous reset.
  initial begin
    wait (loaded);
    #(ns(1e-9));
    rst_n = 1'b0;
    #(ns(14.3e-9));
    rst_n = 1'b1;
    release_time = now();
    apb_write(4'd1, 16'(nint));
    apb_write(4'd2, 16'(num));
    apb_write(4'd3, 16'(den));
    if (seed >= 0) apb_write(4'd4, 16'(seed));
    apb_write(4'd0, 16'h0001 | ((num != 0) ? 16'h0002 : 16'h0000) | (offset ? 16'h0004 : 16'h0000) | 16'h0020);
    apb_read(4'd8, status);
    if (status[4]) $fatal(1, "model testbench: the logic refused Nint %0d, K %0d, M %0d (cfg_error)", nint, num, den);
    configured = 1;
    forever apb_read(4'd8, status);
  end

  // Pump pulse widths
  real up_rise, dn_rise, up_width = 0.0, dn_width = 0.0;
  always @(posedge dut.up) up_rise = now();
  always @(negedge dut.up) up_width = now() - up_rise;
  always @(posedge dut.dn) dn_rise = now();
  always @(negedge dut.dn) dn_width = now() - dn_rise;

  // Divider edges between two falling reference edges
  int div_edges = 0;
  real div_time = 0.0;
  always @(posedge dut.div_clk) begin
    if (div_edges == 0) div_time = now();
    div_edges++;
  end

  // Oscillator phase at each rising reference edge, in cycles
  // The generator counts cycles at the falling edge, so the index is taken here, half a cycle before.
  real ref_time, ref_phase, ref_vtune;
  int ref_index = -1;
  always @(posedge ref_clk) begin
    ref_index = cycle;
    ref_time = now();
    ref_phase = dut.vco.phase + dut.vco.frequency * (ref_time - dut.vco.edge_time);
    ref_vtune = dut.vtune;
  end

  // One record a reference cycle, written half a cycle after its edge
  always @(negedge ref_clk) begin
    if (ref_index >= 0 && rst_n) begin
      $fwrite(records, "%0d %.15e %0d %.15e %.12f %.9f %.6e %.6e %0d %04h %0d %0d %0d\n",
              ref_index, ref_time - release_time, div_edges, div_time - release_time, ref_phase, ref_vtune,
              up_width, dn_width, lock, status, dut.band, dut.pump_code, dut.in_window);
      up_width = 0.0;
      dn_width = 0.0;
      if (ref_index >= cycles) begin
        $fclose(records);
        $finish;
      end
    end
    div_edges = 0;
  end

endmodule
