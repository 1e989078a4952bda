// Logic bench around the real-number model
`timescale 1ns/1fs

module logic_tb;
  import model_params::*;

  localparam real REFERENCE_HZ = 100e6;
  localparam real COUNT_HZ = 1.5625e6;
  localparam real PCLK_PERIOD = 12.5e-9;
  localparam real LOCK_BUDGET = 40e-6;

  localparam logic [3:0] CTRL = 4'd0, NINT = 4'd1, NUM = 4'd2, DEN = 4'd3, SEED = 4'd4,
                         BAND = 4'd5, PUMP = 4'd6, LOCKCFG = 4'd7, STATUS = 4'd8;
  localparam logic [15:0] ENABLE = 16'h0001, FRAC_EN = 16'h0002, OFFSET_EN = 16'h0004,
                          AUTO_RELOCK = 16'h0008, COMMIT = 16'h0020;
  localparam int LOCKED_BIT = 0, LOCK_LOST_BIT = 1, REF_LOST_BIT = 2, CAL_FAIL_BIT = 3, CFG_ERROR_BIT = 4,
                 PENDING_BIT = 5;

  logic rst_n = 1'b1, ref_clk = 1'b0, pclk = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic pready, pslverr, lock, lock_lost;

  nicfracn_model dut (
    .rst_n, .ref_clk, .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .lock, .lock_lost, .linear_pump(1'b0), .couple_amplitude(0.0), .couple_fixed_instant(1'b0),
    .vco_drift(vco_drift)
  );

  string case_name, parameters_path;
  int failures = 0;
  real release_time = 0.0;
  real oscillator_shift = 0.0;
  real vco_drift = 0.0;

  // Report one check
  task automatic check(input string what, input bit ok);
    if (!ok) failures++;
    $display("%s %s: %s", ok ? "pass" : "FAIL", case_name, what);
  endtask

  // Reference at 100 MHz that can be stopped low
  bit reference_on = 1'b1;
  initial begin
    wait (loaded);
    forever begin
      #5.0 ref_clk = reference_on;
      #5.0 ref_clk = 1'b0;
    end
  end

  // APB clock, asynchronous to the reference
  always #(ns(PCLK_PERIOD / 2)) pclk = ~pclk;

  // Bus cycles, driven like flops
  /* verilator lint_off INITIALDLY */
  task automatic apb_write(input logic [3:0] address, input logic [15:0] data, output bit error);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    error = pslverr;
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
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

  task automatic write_ok(input logic [3:0] address, input logic [15:0] data);
    bit error;
    apb_write(address, data, error);
    if (error) check($sformatf("write of %h to register %0d accepted", data, address), 1'b0);
  endtask

  function automatic logic [15:0] mode(input bit fractional);
    return ENABLE | AUTO_RELOCK | (fractional ? FRAC_EN | OFFSET_EN : 16'h0000);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Tuning voltage that puts a band on a frequency, by bisection inside the varactor table
  function automatic real tuning_for(input int code, input real frequency);
    real low, high, middle;
    low = vco_tune_v[0];
    high = vco_tune_v[vco_tune_points - 1];
    for (int i = 0; i < 60; i++) begin
      middle = (low + high) / 2;
      if ((tank_frequency(code, middle) < frequency) == (vco_tune_c[0] > vco_tune_c[1])) low = middle;
      else high = middle;
    end
    return (low + high) / 2;
  endfunction

  // Oscillator phase in cycles at each reference edge
  real phase_now = 0.0;
  always @(posedge ref_clk)
    if (dut.vco.frequency > 0.0)
      phase_now = dut.vco.phase + dut.vco.frequency * (now() - dut.vco.edge_time);

  // Oscillator cycles over a number of reference cycles
  task automatic cycles_over(input int reference_cycles, output real cycles);
    real start;
    @(posedge ref_clk);
    #0.001 start = phase_now;
    repeat (reference_cycles) @(posedge ref_clk);
    #0.001 cycles = phase_now - start;
  endtask

  // What each count window saw: band, oscillator frequency and the ratio while it was open
  real window_frequency[32];
  bit window_seen[32];
  bit window_ratio_ok = 1'b1;
  int windows = 0;
  int window_count[32];
  always @(negedge dut.count_window) begin
    automatic int code = int'(dut.band);
    window_frequency[code] = dut.vco.frequency;
    window_seen[code] = 1'b1;
    windows++;
    repeat (6) @(posedge ref_clk);
    window_count[code] = int'(dut.count);
  end
  always @(posedge dut.div_clk)
    if (dut.count_window && dut.ratio != 5'd24) window_ratio_ok = 1'b0;

  // Longest run of in-window cycles while the pump is on
  int window_run = 0, longest_run = 0;
  always @(posedge ref_clk) begin
    window_run = (dut.in_window && dut.en_cp) ? window_run + 1 : 0;
    if (window_run > longest_run) longest_run = window_run;
  end

  // Longest detector pulse over the first 20 reference cycles after the pump is enabled
  real start_pulse = 0.0, pulse_rise = 0.0;
  int start_cycles = 0;
  always @(posedge dut.en_cp) begin
    start_pulse = 0.0;
    start_cycles = 20;
  end
  always @(posedge ref_clk) if (start_cycles > 0) start_cycles--;
  always @(posedge dut.up) if (!dut.dn) pulse_rise = now();
  always @(posedge dut.dn) if (!dut.up) pulse_rise = now();
  always @(negedge dut.up or negedge dut.dn)
    if (start_cycles > 0 && !dut.up && !dut.dn && now() - pulse_rise > start_pulse) start_pulse = now() - pulse_rise;

  task automatic forget_windows();
    for (int i = 0; i < 32; i++) window_seen[i] = 1'b0;
    window_ratio_ok = 1'b1;
    windows = 0;
  endtask

  // Wait for lock up to a limit, returning the time from the start or -1
  task automatic wait_lock(input real limit, output real taken);
    real start;
    start = now();
    taken = -1.0;
    while (now() - start < limit) begin
      #100;
      if (lock) begin
        taken = now() - start;
        break;
      end
    end
  endtask

  // Lock held over a span, sampled every 100 ns
  task automatic hold_lock(input real span, output bit held);
    real start;
    start = now();
    held = 1'b1;
    while (now() - start < span) begin
      #100;
      if (!lock) held = 1'b0;
    end
  endtask

  // Pulse reset; its falling edge reaches every asynchronous reset
  task automatic reset_and_release();
    #1 rst_n = 1'b0;
    #15 rst_n = 1'b1;
    release_time = now();
    forget_windows();
  endtask

  // Set a ratio and commit it
  task automatic set_ratio(input int nint, input int num, input int den);
    write_ok(NINT, 16'(nint));
    write_ok(NUM, 16'(num));
    write_ok(DEN, 16'(den));
    write_ok(CTRL, mode(num != 0) | COMMIT);
  endtask

  // Band and neighbours from the windows of the last search
  task automatic check_search(input real target);
    int chosen, other;
    real step, distance;
    chosen = int'(dut.band);
    other = (chosen == 31 || (chosen > 0 && window_seen[chosen - 1] &&
             magnitude(window_frequency[chosen - 1] - target) < magnitude(window_frequency[chosen + 1] - target)))
            ? chosen - 1 : chosen + 1;
    check($sformatf("six count windows (%0d)", windows), windows == 6);
    check("ratio 24 in every count window", window_ratio_ok);
    check($sformatf("band %0d and a neighbour measured", chosen), window_seen[chosen] && window_seen[other]);
    if (window_seen[chosen] && window_seen[other]) begin
      step = magnitude(window_frequency[chosen] - window_frequency[other]);
      distance = magnitude(window_frequency[chosen] - target);
      $display("info %s: band %0d at %.4f GHz, target %.4f GHz, step %.2f MHz, off by %.2f MHz", case_name,
               chosen, window_frequency[chosen] / 1e9, target / 1e9, step / 1e6, distance / 1e6);
      $display("info %s: counts %0d in band %0d and %0d in band %0d against %.2f", case_name, window_count[chosen],
               chosen, window_count[other], other, target * 0.64e-6);
      check("chosen band within half a step plus two counts", distance <= step / 2 + 2 * COUNT_HZ);
    end
  endtask

  // Cases

  task automatic lock_from_reset();
    real taken, cycles;
    bit held;
    logic [15:0] status;
    reset_and_release();
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: lock after %.2f us", case_name, taken * 1e6);
    check("lock within 40 us of reset", taken > 0.0);
    $display("info %s: longest detector pulse %.2f ns in the first 20 cycles", case_name, start_pulse * 1e9);
    check("detector pulses under 4 ns as the pump starts", start_pulse < 4e-9);
    check_search(24.46 * REFERENCE_HZ);
    cycles_over(1000, cycles);
    $display("info %s: %.6f oscillator cycles a reference cycle", case_name, cycles / 1000);
    check("mean ratio 24.46 over ten modulator periods", magnitude(cycles / 1000 - 24.46) < 24.46 * 1e-5);
    hold_lock(20e-6, held);
    check("lock held for 20 us", held);
    apb_read(STATUS, status);
    check("no loss of lock, no calibration failure", !status[LOCK_LOST_BIT] && !status[CAL_FAIL_BIT]);
  endtask

  task automatic integer_mode();
    real taken, cycles;
    bit held, ratio_ok;
    reset_and_release();
    set_ratio(24, 0, 50);
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: lock after %.2f us", case_name, taken * 1e6);
    check("lock within 40 us of reset", taken > 0.0);
    check_search(24.0 * REFERENCE_HZ);
    check("offset current off", !dut.offset_en);
    ratio_ok = 1'b1;
    repeat (200) begin
      @(posedge dut.div_clk);
      if (dut.ratio != 5'd24) ratio_ok = 1'b0;
    end
    check("ratio 24 in every divider period", ratio_ok);
    cycles_over(1000, cycles);
    check("mean ratio 24", magnitude(cycles / 1000 - 24.0) < 24.0 * 1e-5);
    hold_lock(10e-6, held);
    check("lock held for 10 us", held);
  endtask

  task automatic large_modulus();
    real taken, cycles;
    bit held;
    reset_and_release();
    set_ratio(23, 26869, 65535);
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: lock after %.2f us", case_name, taken * 1e6);
    check("lock within 40 us of reset", taken > 0.0);
    check_search((23.0 + 26869.0 / 65535.0) * REFERENCE_HZ);
    cycles_over(2000, cycles);
    $display("info %s: %.3f oscillator cycles in 2000 reference cycles, %.3f expected", case_name, cycles,
             2000 * (23.0 + 26869.0 / 65535.0));
    check("cycles within 8 of 23.41 N over 2000 reference cycles",
          magnitude(cycles - 2000 * (23.0 + 26869.0 / 65535.0)) < 8.0);
    hold_lock(20e-6, held);
    check("lock held for 20 us", held);
  endtask

  task automatic unreachable();
    real taken;
    logic [15:0] status;
    reset_and_release();
    set_ratio(27, 0, 50);
    wait_lock(80e-6, taken);
    check("lock never asserted in 80 us", taken < 0.0);
    apb_read(STATUS, status);
    check("cal_fail set", status[CAL_FAIL_BIT]);
    check("preset closed and pump off", dut.preset && !dut.en_cp);
    $display("info %s: band %0d at %.4f GHz against 2.7 GHz", case_name, dut.band,
             tank_frequency(int'(dut.band), vdd / 2) / 1e9);
  endtask

  task automatic window_phase();
    real target, taken;
    int band, nint, num;
    logic [15:0] status;
    band = vco_lock_band;
    target = tank_frequency(band, vdd / 2) - 0.5e6;
    nint = int'($floor(target / REFERENCE_HZ));
    num = int'($floor((target / REFERENCE_HZ - nint) * 65535 + 0.5));
    $display("info %s: band %0d at %.4f GHz, target %0d + %0d/65535, oscillator start moved %.3f ns",
             case_name, band, tank_frequency(band, vdd / 2) / 1e9, nint, num, oscillator_shift * 1e9);
    reset_and_release();
    set_ratio(nint, num, 65535);
    wait_lock(LOCK_BUDGET, taken);
    check("lock within 40 us of reset", taken > 0.0);
    check($sformatf("band %0d chosen (%0d)", band, dut.band), int'(dut.band) == band);
    check_search((nint + num / 65535.0) * REFERENCE_HZ);
    apb_read(STATUS, status);
    check("no calibration failure", !status[CAL_FAIL_BIT]);
  endtask

  task automatic search_after_modulator();
    real taken;
    bit held;
    reset_and_release();
    wait_lock(LOCK_BUDGET, taken);
    check("first lock within 40 us", taken > 0.0);
    hold_lock(5e-6, held);
    forget_windows();
    write_ok(CTRL, mode(1) | COMMIT);
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: relock after %.2f us", case_name, taken * 1e6);
    check("relock within 40 us of the commit", taken > 0.0);
    check_search(24.46 * REFERENCE_HZ);
  endtask

  task automatic reference_stop();
    real taken;
    bit held, preset_ok;
    logic [15:0] status;
    reset_and_release();
    wait_lock(LOCK_BUDGET, taken);
    check("first lock within 40 us", taken > 0.0);
    hold_lock(5e-6, held);

    // Stop the reference for 5 us
    reference_on = 1'b0;
    #1000;
    check("lock dropped within 1 us", !lock);
    apb_read(STATUS, status);
    check("ref_lost and lock_lost set", status[REF_LOST_BIT] && status[LOCK_LOST_BIT]);
    preset_ok = 1'b1;
    repeat (40) begin
      #100;
      if (!dut.preset || dut.en_cp) preset_ok = 1'b0;
    end
    check("preset closed and pump off while the reference is stopped", preset_ok);
    reference_on = 1'b1;

    // Relock once it is back
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: relock after %.2f us", case_name, taken * 1e6);
    check("relock within 40 us of the reference's return", taken > 0.0);
    apb_read(STATUS, status);
    check("ref_lost clear, lock_lost still set", !status[REF_LOST_BIT] && status[LOCK_LOST_BIT]);
    write_ok(STATUS, 16'h0002);
    apb_read(STATUS, status);
    check("lock_lost cleared by writing 1", !status[LOCK_LOST_BIT]);
  endtask

  task automatic write_order(input bit numerator_first);
    real taken, cycles;
    logic [15:0] status;
    reset_and_release();
    wait_lock(LOCK_BUDGET, taken);
    check("first lock within 40 us", taken > 0.0);
    if (numerator_first) begin
      write_ok(NUM, 16'd60);
      write_ok(DEN, 16'd100);
    end else begin
      write_ok(DEN, 16'd100);
      write_ok(NUM, 16'd60);
    end
    write_ok(CTRL, mode(1) | COMMIT);
    apb_read(STATUS, status);
    check("set accepted", !status[CFG_ERROR_BIT]);
    forget_windows();
    wait_lock(LOCK_BUDGET, taken);
    check("relock within 40 us of the commit", taken > 0.0);
    check_search(24.6 * REFERENCE_HZ);
    cycles_over(1000, cycles);
    $display("info %s: %.6f oscillator cycles a reference cycle", case_name, cycles / 1000);
    check("mean ratio 24.6", magnitude(cycles / 1000 - 24.6) < 24.6 * 1e-5);
  endtask

  task automatic illegal_sets();
    real taken, cycles;
    bit held;
    logic [15:0] status;
    reset_and_release();
    wait_lock(LOCK_BUDGET, taken);
    check("first lock within 40 us", taken > 0.0);

    // K not below M
    write_ok(NUM, 16'd60);
    write_ok(CTRL, mode(1) | COMMIT);
    apb_read(STATUS, status);
    check("K = 60 with M = 50 refused", status[CFG_ERROR_BIT] && !status[PENDING_BIT]);
    write_ok(NUM, 16'd23);

    // Nint above 27 in fractional mode
    write_ok(NINT, 16'd31);
    write_ok(CTRL, mode(1) | COMMIT);
    apb_read(STATUS, status);
    check("Nint = 31 with frac_en refused", status[CFG_ERROR_BIT] && !status[PENDING_BIT]);
    write_ok(NINT, 16'd24);

    // M below 2
    write_ok(DEN, 16'd1);
    write_ok(NUM, 16'd0);
    write_ok(CTRL, mode(1) | COMMIT);
    apb_read(STATUS, status);
    check("M = 1 refused", status[CFG_ERROR_BIT] && !status[PENDING_BIT]);

    // The running ratio stays
    hold_lock(5e-6, held);
    check("lock held through the refused sets", held);
    cycles_over(1000, cycles);
    check("mean ratio still 24.46", magnitude(cycles / 1000 - 24.46) < 24.46 * 1e-5);

    // A legal set clears the error
    write_ok(DEN, 16'd50);
    write_ok(NUM, 16'd23);
    write_ok(CTRL, mode(1) | COMMIT);
    apb_read(STATUS, status);
    check("legal set clears cfg_error", !status[CFG_ERROR_BIT]);
  endtask

  task automatic pending_write();
    real taken;
    bit error;
    logic [15:0] status, value;
    reset_and_release();

    // Turn the sequencer off, then commit, so that the transfer waits for the oscillator
    write_ok(CTRL, 16'h0000);
    write_ok(NINT, 16'd24);
    write_ok(NUM, 16'd0);
    #3000;
    write_ok(CTRL, COMMIT);
    apb_read(STATUS, status);
    check("transfer pending while the oscillator is off", status[PENDING_BIT] && !dut.en_vco);
    apb_write(NUM, 16'd7, error);
    check("shadow write while pending answers pslverr", error);
    apb_read(NUM, value);
    check("shadow write while pending changes nothing", value == 16'd0);
    apb_write(4'd9, 16'd1, error);
    check("unknown address answers pslverr", error);

    // Enable acts even while pending, and the transfer then finishes
    apb_write(CTRL, mode(0), error);
    check("CTRL write while pending answers pslverr", error);
    wait_lock(LOCK_BUDGET, taken);
    check("lock within 40 us of the enable", taken > 0.0);
    apb_read(STATUS, status);
    check("pending clear after the transfer", !status[PENDING_BIT]);
    check("integer mode taken", !dut.offset_en);
    check_search(24.0 * REFERENCE_HZ);
  endtask

  task automatic band_forced();
    real taken;
    reset_and_release();
    write_ok(BAND, 16'(vco_lock_band));
    write_ok(PUMP, 16'd3);
    write_ok(CTRL, mode(1) | 16'h0010 | COMMIT);
    forget_windows();
    wait_lock(LOCK_BUDGET, taken);
    check("lock within 40 us of reset", taken > 0.0);
    check("no count window", windows == 0);
    check($sformatf("forced band %0d and pump code 3 on the outputs (%0d, %0d)", vco_lock_band, dut.band,
                    dut.pump_code), int'(dut.band) == vco_lock_band && dut.pump_code == 3'd3);
  endtask

  task automatic stuck_fast();
    real taken, cycles, target, vtune;
    int code;
    reset_and_release();
    wait (dut.en_cp);

    // Hold the oscillator 0.1 % fast, in the next band up where its own cannot reach
    target = 24.46 * REFERENCE_HZ * 1.001;
    code = int'(dut.band);
    while (code > 0 && tank_frequency(code, vco_tune_v[vco_tune_points - 1]) < target
                    && tank_frequency(code, vco_tune_v[0]) < target) code--;
    vtune = tuning_for(code, target);
    $display("info %s: band %0d held at %.4f V for %.5f GHz", case_name, code, vtune, target / 1e9);
    force dut.band = 5'(code);
    force dut.vtune = vtune;
    cycles_over(1000, cycles);
    $display("info %s: %.6f oscillator cycles a reference cycle", case_name, cycles / 1000);
    check("oscillator runs 0.1 % fast", magnitude(cycles / 1000 / 24.46 - 1.001) < 1e-4);
    longest_run = 0;
    wait_lock(100e-6, taken);
    $display("info %s: longest in-window run %0d cycles against LOCKCFG's %0d", case_name, longest_run,
             dut.logic_top.control.lock_count);
    check("lock never asserted in 100 us", taken < 0.0);
    release dut.vtune;
    release dut.band;
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameters_path)) $fatal(1, "logic bench: +params=FILE missing");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic bench: +case=NAME missing");
    if (!$value$plusargs("oscillator_shift=%f", oscillator_shift)) oscillator_shift = 0.0;
    load(parameters_path);
    vco_start = vco_start + oscillator_shift;
    case (case_name)
      "lock_24p46":             lock_from_reset();
      "integer_24":             integer_mode();
      "fraction_23p41":         large_modulus();
      "unreachable":            unreachable();
      "window_phase":           window_phase();
      "search_after_modulator": search_after_modulator();
      "reference_stop":         reference_stop();
      "num_then_den":           write_order(1'b1);
      "den_then_num":           write_order(1'b0);
      "illegal_sets":           illegal_sets();
      "pending_write":          pending_write();
      "stuck_fast":             stuck_fast();
      "band_forced":            band_forced();
      default: $fatal(1, "logic bench: unknown case %s", case_name);
    endcase
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
