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
                 PENDING_BIT = 5, LOCK_TIMEOUT_BIT = 6;
  localparam logic [3:0] OFF_STATE = 4'd0, BIAS_STATE = 4'd1, SEARCH_STATE = 4'd3, ACQUIRE_STATE = 4'd5,
                         LOCKED_STATE = 4'd6, CAL_FAIL_STATE = 4'd7;
  localparam int ACQUIRE_WAIT = 4096;
  localparam int RANDOM_SEED = 20261;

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

  // State that the sequencer went to on leaving LOCKED, and when
  logic [3:0] last_state = '0, state_after_lock = '0;
  real left_locked = -1.0;
  bit locked_seen = 1'b0;
  always @(dut.logic_top.state_code) begin
    if (last_state == LOCKED_STATE && dut.logic_top.state_code != LOCKED_STATE) begin
      state_after_lock = dut.logic_top.state_code;
      left_locked = now();
    end
    if (dut.logic_top.state_code == LOCKED_STATE) locked_seen = 1'b1;
    last_state = dut.logic_top.state_code;
  end

  // Time of the last fall and any rise of the lock output
  real lock_fall = -1.0;
  bit lock_rose = 1'b0;
  always @(negedge lock) lock_fall = now();
  always @(posedge lock) lock_rose = 1'b1;

  // Offset current seen on the pump while it runs
  bit offset_seen = 1'b0;
  always @(posedge ref_clk) if (dut.en_cp && dut.offset_en) offset_seen = 1'b1;

  function automatic string state_name(input logic [3:0] code);
    case (code)
      4'd0: return "OFF";
      4'd1: return "BIAS";
      4'd2: return "OSCILLATOR";
      4'd3: return "SEARCH";
      4'd4: return "PREPARE";
      4'd5: return "ACQUIRE";
      4'd6: return "LOCKED";
      4'd7: return "CAL_FAIL";
      4'd8: return "REF_WAIT";
      default: return "unknown";
    endcase
  endfunction

  // Wait for the sequencer to reach a state, or to leave it, up to a limit, returning the time taken or -1
  task automatic wait_state(input logic [3:0] code, input bit leave, input real limit, output real taken);
    real start;
    start = now();
    taken = -1.0;
    while (now() - start < limit) begin
      @(posedge ref_clk);
      if ((dut.logic_top.state_code == code) != leave) begin
        taken = now() - start;
        break;
      end
    end
    if (leave) #1;
  endtask

  // Wait for the lock output to fall, up to a limit, sampled every 10 ns
  task automatic wait_unlock(input real limit, output real taken);
    real start;
    start = now();
    taken = -1.0;
    while (now() - start < limit) begin
      if (!lock) begin
        taken = now() - start;
        break;
      end
      #10;
    end
  endtask

  // Poll STATUS until a bit is set, up to a limit
  task automatic wait_status(input int bit_index, input real limit, output real taken);
    real start;
    logic [15:0] status;
    start = now();
    taken = -1.0;
    while (now() - start < limit) begin
      apb_read(STATUS, status);
      if (status[bit_index]) begin
        taken = now() - start;
        break;
      end
      #50;
    end
  endtask

  // Band next to the present one, for a move of one bank step
  function automatic int next_band(input int code);
    return code == 31 ? 30 : code + 1;
  endfunction

  // Fractional setting nearest a frequency, with M = 65535
  task automatic nearest_setting(input real frequency, output int nint, output int num);
    nint = int'($floor(frequency / REFERENCE_HZ));
    num = int'($floor((frequency / REFERENCE_HZ - nint) * 65535 + 0.5));
    if (num == 65535) begin
      nint++;
      num = 0;
    end
  endtask

  function automatic bit inside_window(input real voltage);
    return voltage >= monitor_low_v && voltage <= monitor_high_v;
  endfunction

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

  // Pulse reset and wait for the first lock
  task automatic lock_after_reset();
    real taken;
    reset_and_release();
    wait_lock(LOCK_BUDGET, taken);
    check("first lock within 40 us", taken > 0.0);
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
    lock_after_reset();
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
    lock_after_reset();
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
    lock_after_reset();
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
    real cycles;
    bit held;
    logic [15:0] status;
    lock_after_reset();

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
    real taken, committed;
    bit error;
    logic [15:0] status, value, control;
    reset_and_release();

    // Commit at once, so that the transfer waits in BIAS for the oscillator
    write_ok(NINT, 16'd24);
    write_ok(NUM, 16'd0);
    write_ok(CTRL, ENABLE | AUTO_RELOCK | COMMIT);
    committed = now();
    apb_read(STATUS, status);
    check($sformatf("transfer pending in %s with the oscillator off", state_name(status[11:8])),
          status[PENDING_BIT] && !dut.en_vco);
    apb_write(NUM, 16'd7, error);
    check("shadow write while pending answers pslverr", error);
    apb_read(NUM, value);
    check("shadow write while pending changes nothing", value == 16'd0);
    apb_write(4'd9, 16'd1, error);
    check("unknown address answers pslverr", error);

    // A CTRL write while pending changes nothing, enable and auto_relock included
    apb_write(CTRL, 16'h0000, error);
    check("CTRL write while pending answers pslverr", error);
    apb_read(CTRL, control);
    check($sformatf("CTRL unchanged by the refused write (%h)", control), control == (ENABLE | AUTO_RELOCK));
    #500;
    apb_read(STATUS, status);
    check($sformatf("sequencer still running (%s), bias on", state_name(status[11:8])),
          status[11:8] != OFF_STATE && dut.en_bias);

    // The transfer then finishes with the oscillator, and lock follows
    do apb_read(STATUS, status); while (status[PENDING_BIT] && now() - committed < 10e-6);
    $display("info %s: transfer pending for %.2f us after the commit, in %s", case_name, (now() - committed) * 1e6,
             state_name(status[11:8]));
    wait_lock(LOCK_BUDGET, taken);
    check("lock within 40 us of the commit", taken > 0.0);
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

  task automatic lock_loss(input bit search_again);
    real taken, drop, old_frequency, new_frequency, vtune, cycles, moved_at;
    int code, moved;
    bit held;
    logic [15:0] status;
    reset_and_release();
    if (!search_again) write_ok(CTRL, ENABLE | FRAC_EN | OFFSET_EN);
    wait_lock(LOCK_BUDGET, taken);
    check("first lock within 40 us", taken > 0.0);
    hold_lock(2e-6, held);
    apb_read(STATUS, status);
    check("lock held, lock_lost clear", held && !status[LOCK_LOST_BIT]);

    // Move the oscillator one band with vtune held
    code = int'(dut.band);
    moved = next_band(code);
    vtune = dut.vtune;
    old_frequency = tank_frequency(code, vtune);
    new_frequency = tank_frequency(moved, vtune);
    $display("info %s: band %0d to %0d at %.4f V, %.4f to %.4f GHz, %.0f ppm, %.1f ps a reference cycle", case_name,
             code, moved, vtune, old_frequency / 1e9, new_frequency / 1e9, (new_frequency / old_frequency - 1) * 1e6,
             magnitude(1 / new_frequency - 1 / old_frequency) * 24.46 * 1e12);
    forget_windows();
    moved_at = now();
    force dut.band = 5'(moved);
    force dut.vtune = vtune;
    wait_state(LOCKED_STATE, 1'b1, 2e-6, drop);

    // Let the loop go once the sequencer has left LOCKED
    release dut.band;
    release dut.vtune;
    forget_windows();
    $display("info %s: sequencer left LOCKED after %.0f ns (%.0f reference cycles), for %s", case_name, drop * 1e9,
             drop * REFERENCE_HZ, state_name(state_after_lock));
    check("sequencer left LOCKED", drop > 0.0);
    wait_unlock(1e-6, taken);
    check($sformatf("lock low within 1 us of the move (%.0f ns)", (lock_fall - moved_at) * 1e9),
          !lock && lock_fall > moved_at && lock_fall - moved_at <= 1e-6);
    apb_read(STATUS, status);
    check("lock_lost set, ref_lost clear", lock_lost && status[LOCK_LOST_BIT] && !status[REF_LOST_BIT]);
    if (search_again)
      check($sformatf("SEARCH with auto_relock (%s)", state_name(state_after_lock)), state_after_lock == SEARCH_STATE);
    else
      check($sformatf("ACQUIRE without auto_relock (%s)", state_name(state_after_lock)),
            state_after_lock == ACQUIRE_STATE);

    // Relock
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: relock after %.2f us, band %0d, vtune %.4f V", case_name, taken * 1e6, dut.band, dut.vtune);
    check("relock within 40 us of the drop", taken > 0.0);
    if (search_again) check_search(24.46 * REFERENCE_HZ);
    else check($sformatf("no search without auto_relock (%0d count windows), band %0d kept", windows, dut.band),
               windows == 0 && int'(dut.band) == code);
    hold_lock(5e-6, held);
    check("lock held for 5 us after the relock", held);
    cycles_over(1000, cycles);
    $display("info %s: %.6f oscillator cycles a reference cycle", case_name, cycles / 1000);
    check("mean ratio 24.46 after the relock", magnitude(cycles / 1000 - 24.46) < 24.46 * 1e-5);
  endtask

  task automatic slip_drop();
    real taken, drop, old_frequency, new_frequency, vtune, offset_fraction, limit;
    int code, moved;
    bit held;
    logic [15:0] status;
    lock_after_reset();
    hold_lock(2e-6, held);

    // Hold in_window set so that only the slip check can drop lock
    force dut.in_window = 1'b1;
    #200;
    code = int'(dut.band);
    moved = next_band(code);
    vtune = dut.vtune;
    old_frequency = tank_frequency(code, vtune);
    new_frequency = tank_frequency(moved, vtune);
    offset_fraction = magnitude(new_frequency / old_frequency - 1);
    limit = ($ceil(1 / (100 * offset_fraction)) + 2) * 100 / REFERENCE_HZ;
    $display("info %s: band %0d to %0d at %.4f V (window %.3f to %.3f V), %.0f ppm, %.2f divider periods a slip window",
             case_name, code, moved, vtune, monitor_low_v, monitor_high_v, (new_frequency / old_frequency - 1) * 1e6,
             100 * offset_fraction);
    check("vtune held inside the window", inside_window(vtune));
    force dut.band = 5'(moved);
    force dut.vtune = vtune;
    wait_state(LOCKED_STATE, 1'b1, limit, drop);
    release dut.band;
    release dut.vtune;
    release dut.in_window;
    $display("info %s: sequencer left LOCKED after %.2f us against %.2f us, for %s", case_name, drop * 1e6,
             limit * 1e6, state_name(state_after_lock));
    check("drop by the slip check alone", drop > 0.0);
    wait_unlock(1e-6, taken);
    apb_read(STATUS, status);
    check("lock low, lock_lost set", !lock && lock_lost && status[LOCK_LOST_BIT] && !status[REF_LOST_BIT]);
    check($sformatf("SEARCH with auto_relock (%s)", state_name(state_after_lock)), state_after_lock == SEARCH_STATE);
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: relock after %.2f us, vtune %.4f V", case_name, taken * 1e6, dut.vtune);
    check("relock within 40 us of the drop", taken > 0.0);
  endtask

  task automatic acquire_timeout(input bit search_again);
    real taken, entered, first, second;
    logic [15:0] status;
    reset_and_release();
    if (!search_again) write_ok(CTRL, ENABLE | FRAC_EN | OFFSET_EN);

    // Keep the detector from ever counting a cycle
    force dut.in_window = 1'b0;
    wait_state(ACQUIRE_STATE, 1'b0, LOCK_BUDGET, taken);
    check("ACQUIRE reached", taken > 0.0);
    entered = now();
    forget_windows();

    if (search_again) begin
      wait_state(SEARCH_STATE, 1'b0, 2 * ACQUIRE_WAIT / REFERENCE_HZ, taken);
      $display("info %s: SEARCH %.0f reference cycles after ACQUIRE began, vtune %.4f V", case_name,
               taken * REFERENCE_HZ, dut.vtune);
      check($sformatf("time-out after %0d reference cycles", ACQUIRE_WAIT),
            taken > 0.0 && magnitude(taken * REFERENCE_HZ - ACQUIRE_WAIT) <= 4);
      wait_status(LOCK_TIMEOUT_BIT, 1e-6, taken);
      apb_read(STATUS, status);
      check("lock_timeout set, lock never asserted, lock_lost clear",
            status[LOCK_TIMEOUT_BIT] && !lock_rose && !status[LOCK_LOST_BIT]);

      // Let the window act again, so that the new search locks with the flag still set
      release dut.in_window;
      wait_lock(LOCK_BUDGET, taken);
      $display("info %s: lock %.2f us after the time-out, band %0d, vtune %.4f V", case_name, taken * 1e6, dut.band,
               dut.vtune);
      check("lock within 40 us of the time-out", taken > 0.0);
      check_search(24.46 * REFERENCE_HZ);
      apb_read(STATUS, status);
      check("lock_timeout still set after the lock", status[LOCK_TIMEOUT_BIT]);
    end else begin
      wait_status(LOCK_TIMEOUT_BIT, 2 * ACQUIRE_WAIT / REFERENCE_HZ, taken);
      first = now();
      $display("info %s: lock_timeout %.0f reference cycles after ACQUIRE began, vtune %.4f V", case_name,
               (first - entered) * REFERENCE_HZ, dut.vtune);
      check($sformatf("time-out after %0d reference cycles", ACQUIRE_WAIT),
            taken > 0.0 && magnitude((first - entered) * REFERENCE_HZ - ACQUIRE_WAIT) <= 30);
      #2000;
      check($sformatf("still in ACQUIRE without auto_relock (%s), no count window",
                      state_name(dut.logic_top.state_code)),
            dut.logic_top.state_code == ACQUIRE_STATE && windows == 0);

      // Clear the flag, whose time-out count has started again
      write_ok(STATUS, 16'h0040);
      apb_read(STATUS, status);
      check("lock_timeout cleared by writing 1", !status[LOCK_TIMEOUT_BIT]);
      wait_status(LOCK_TIMEOUT_BIT, 2 * ACQUIRE_WAIT / REFERENCE_HZ, taken);
      second = now();
      $display("info %s: lock_timeout again %.0f reference cycles after the first", case_name,
               (second - first) * REFERENCE_HZ);
      check("second time-out one ACQUIRE_WAIT after the first",
            taken > 0.0 && magnitude((second - first) * REFERENCE_HZ - ACQUIRE_WAIT) <= 20);
      check($sformatf("ACQUIRE kept (%s), lock never asserted", state_name(dut.logic_top.state_code)),
            dut.logic_top.state_code == ACQUIRE_STATE && windows == 0 && !lock_rose);

      // Lock from ACQUIRE once the window acts
      release dut.in_window;
      wait_lock(LOCK_BUDGET, taken);
      $display("info %s: lock %.2f us after the window came back, vtune %.4f V", case_name, taken * 1e6, dut.vtune);
      check("lock within 40 us without a search", taken > 0.0 && windows == 0);
    end
    write_ok(STATUS, 16'h0040);
    apb_read(STATUS, status);
    check("lock_timeout cleared by writing 1, lock kept", !status[LOCK_TIMEOUT_BIT] && status[LOCKED_BIT]);
  endtask

  task automatic window_random();
    real taken, start, gap, edge_distance;
    int toggles, near_edge;
    bit value, held;
    logic [15:0] status;
    lock_after_reset();
    hold_lock(2e-6, held);

    // Stop the oscillator and move in_window at random phases against the reference
    void'($urandom(RANDOM_SEED));
    $display("info %s: oscillator stopped at vtune %.4f V, in_window moved at random phases, seed %0d", case_name,
             dut.vtune, RANDOM_SEED);
    force dut.vco_on = 1'b0;
    start = now();
    value = 1'b1;
    toggles = 0;
    near_edge = 0;
    while (now() - start < 10e-6) begin
      // Change 1 to 4 cycles on, a quarter of the changes exactly on a rising edge, the rest at any picosecond
      edge_distance = ($urandom % 4 == 0) ? 0.0 : ($urandom % 10000) * 1e-12;
      gap = ($floor(now() * REFERENCE_HZ - 0.5) + 1.5 + $urandom % 4) / REFERENCE_HZ + edge_distance - now();
      #(ns(gap));
      value = ~value;
      force dut.in_window = value;
      toggles++;
      if (edge_distance < 100e-12 || edge_distance > 9.9e-9) near_edge++;
    end
    $display("info %s: %0d changes of in_window in 10 us, %0d of them within 100 ps of a rising reference edge", case_name,
             toggles, near_edge);
    $display("info %s: sequencer left LOCKED %.2f us after the stop, for %s", case_name,
             (left_locked - start) * 1e6, state_name(state_after_lock));
    apb_read(STATUS, status);
    check($sformatf("lock low (%s)", state_name(status[11:8])), !lock && !status[LOCKED_BIT]);
    check("lock_lost set, ref_lost clear", lock_lost && status[LOCK_LOST_BIT] && !status[REF_LOST_BIT]);

    // Restart the oscillator and search again
    release dut.in_window;
    release dut.vco_on;
    #1000;
    forget_windows();
    write_ok(CTRL, mode(1) | COMMIT);
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: relock %.2f us after the commit, vtune %.4f V", case_name, taken * 1e6, dut.vtune);
    check("relock within 40 us of the commit", taken > 0.0);
  endtask

  task automatic detector_split();
    real taken, moved_at;
    bit held;
    logic [15:0] status;
    lock_after_reset();
    hold_lock(2e-6, held);

    // Report the detector unlocked for one cycle with no loss of lock, as a split capture of in_window did
    $display("info %s: detector output held low for one reference cycle at vtune %.4f V", case_name, dut.vtune);
    @(posedge ref_clk);
    #1;
    moved_at = now();
    force dut.logic_top.control.detector_locked = 1'b0;
    @(posedge ref_clk);
    #1;
    release dut.logic_top.control.detector_locked;
    wait_unlock(1e-6, taken);
    $display("info %s: sequencer went to %s, lock fell %.0f ns after the split", case_name,
             state_name(state_after_lock), (lock_fall - moved_at) * 1e9);
    apb_read(STATUS, status);
    check("lock low within 1 us, lock_lost set", taken >= 0.0 && lock_lost && status[LOCK_LOST_BIT]);
    check($sformatf("SEARCH with auto_relock (%s)", state_name(state_after_lock)), state_after_lock == SEARCH_STATE);
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: relock after %.2f us, vtune %.4f V", case_name, taken * 1e6, dut.vtune);
    check("relock within 40 us", taken > 0.0);
  endtask

  task automatic false_lock();
    real taken, held_vtune, held_frequency, target, cycles, error_ppm, offset_fraction;
    int code, nint, num;

    // Target 400 ppm above the band held below the window
    code = vco_lock_band;
    held_vtune = monitor_low_v / 2;
    held_frequency = tank_frequency(code, held_vtune);
    offset_fraction = 400e-6;
    target = held_frequency * (1 + offset_fraction);
    nearest_setting(target, nint, num);
    $display("info %s: band %0d held at %.4f V (window from %.3f V), %.5f GHz, target %0d + %0d/65535", case_name,
             code, held_vtune, monitor_low_v, held_frequency / 1e9, nint, num);
    reset_and_release();
    set_ratio(nint, num, 65535);
    wait_state(ACQUIRE_STATE, 1'b0, LOCK_BUDGET, taken);
    check("ACQUIRE reached", taken > 0.0);
    force dut.band = 5'(code);
    force dut.vtune = held_vtune;
    cycles_over(1000, cycles);
    error_ppm = (cycles / 1000 / (nint + num / 65535.0) - 1) * 1e6;
    $display("info %s: %.6f oscillator cycles a reference cycle, %.0f ppm, %.2f ps a reference cycle", case_name,
             cycles / 1000, error_ppm, magnitude(error_ppm) * 1e-6 * 1e12 / REFERENCE_HZ);
    check($sformatf("oscillator runs %.0f ppm slow within 10 %%", offset_fraction * 1e6),
          magnitude(error_ppm + offset_fraction * 1e6) < offset_fraction * 1e5);
    longest_run = 0;
    locked_seen = 1'b0;
    lock_rose = 1'b0;
    wait_lock(100e-6, taken);
    $display("info %s: longest in-window run %0d cycles against LOCKCFG's %0d, tune_low %0b", case_name,
             longest_run, dut.logic_top.control.lock_count, dut.tune_low);
    check("window alone held for the whole lock count", longest_run >= int'(dut.logic_top.control.lock_count));
    check("tune_low set", dut.tune_low && !dut.tune_high);
    check("lock never asserted in 100 us", taken < 0.0 && !lock_rose && !locked_seen);
    release dut.vtune;
    release dut.band;
  endtask

  task automatic drift_after_lock();
    real taken, drift_low, drift_high, drift_edge, edge_voltage, start, crossed, drop, vtune, low, high;
    real gain_low, gain_high, outside_since, cycle, cycle_sum;
    int cycle_samples;
    int code;
    bit held;
    logic [15:0] status;
    lock_after_reset();
    hold_lock(2e-6, held);

    // Drift towards the window edge where the oscillator's gain is larger, reaching it in 100 us
    // The loop's bandwidth follows the gain, so at the flatter edge it can trail a ramp by more than the window
    // and drop lock by misses before vtune gets there.
    code = int'(dut.band);
    drift_low = 24.46 * REFERENCE_HZ / tank_frequency(code, monitor_low_v) - 1;
    drift_high = 24.46 * REFERENCE_HZ / tank_frequency(code, monitor_high_v) - 1;
    gain_low = (tank_frequency(code, monitor_low_v + 0.01) - tank_frequency(code, monitor_low_v - 0.01)) / 0.02;
    gain_high = (tank_frequency(code, monitor_high_v + 0.01) - tank_frequency(code, monitor_high_v - 0.01)) / 0.02;
    drift_edge = magnitude(gain_low) > magnitude(gain_high) ? drift_low : drift_high;
    edge_voltage = magnitude(gain_low) > magnitude(gain_high) ? monitor_low_v : monitor_high_v;
    $display("info %s: band %0d locked at %.4f V, drift %.0f ppm to %.3f V (%.1f MHz/V there), %.0f ppm to %.3f V (%.1f MHz/V)",
             case_name, code, dut.vtune, drift_low * 1e6, monitor_low_v, magnitude(gain_low) / 1e6, drift_high * 1e6,
             monitor_high_v, magnitude(gain_high) / 1e6);
    // Ramp until the drop, noting where vtune first left the window and where its mean over a cycle left it
    // vtune moves by about 25 mV within each reference cycle, so it leaves the window at its pump pulses first.
    start = now();
    crossed = -1.0;
    outside_since = -1.0;
    drop = -1.0;
    low = vdd;
    high = 0.0;
    cycle = $floor(now() * REFERENCE_HZ);
    cycle_sum = 0.0;
    cycle_samples = 0;
    while (now() - start < 200e-6 && drop < 0.0) begin
      #2;
      if (dut.logic_top.state_code != LOCKED_STATE) drop = now();
      else begin
        vtune = dut.vtune;
        vco_drift = drift_edge * (now() - start) / 100e-6;
        if (crossed < 0.0 && !inside_window(vtune)) begin
          crossed = now();
          $display("info %s: vtune first past %.3f V at drift %.0f ppm", case_name, edge_voltage, vco_drift * 1e6);
        end
        if (crossed > 0.0) begin
          if (vtune < low) low = vtune;
          if (vtune > high) high = vtune;
        end

        // Mean of each reference cycle
        if ($floor(now() * REFERENCE_HZ) != cycle) begin
          if (cycle_samples > 0 && !inside_window(cycle_sum / cycle_samples)) begin
            if (outside_since < 0.0) outside_since = now();
          end else outside_since = -1.0;
          cycle = $floor(now() * REFERENCE_HZ);
          cycle_sum = 0.0;
          cycle_samples = 0;
        end
        cycle_sum += vtune;
        cycle_samples++;
      end
    end
    #1;
    $display("info %s: sequencer left LOCKED at drift %.0f ppm, %.0f ns after vtune first left, vtune %.4f to %.4f V since, for %s",
             case_name, vco_drift * 1e6, (drop - crossed) * 1e9, low, high, state_name(state_after_lock));
    if (outside_since > 0.0)
      $display("info %s: vtune's mean over each cycle outside for the last %.0f ns before the drop", case_name,
               (drop - outside_since) * 1e9);
    else
      $display("info %s: vtune's mean over a cycle still inside at the drop", case_name);
    check("lock held until vtune first left the window", crossed > 0.0 && drop >= crossed);
    check("drop within 1 us of vtune's mean over a cycle leaving the window",
          drop > 0.0 && (outside_since < 0.0 || drop - outside_since <= 1e-6));
    wait_unlock(1e-6, taken);
    apb_read(STATUS, status);
    check("lock low, lock_lost set", !lock && lock_lost && status[LOCK_LOST_BIT]);
    check($sformatf("SEARCH with auto_relock (%s)", state_name(state_after_lock)), state_after_lock == SEARCH_STATE);

    // Relock with the drift held
    forget_windows();
    wait_lock(LOCK_BUDGET, taken);
    check("relock within 40 us of the drop", taken > 0.0);
    low = vdd;
    high = 0.0;
    repeat (200) begin
      #10;
      vtune = dut.vtune;
      if (vtune < low) low = vtune;
      if (vtune > high) high = vtune;
    end
    $display("info %s: relock after %.2f us in band %0d, vtune %.4f to %.4f V", case_name, taken * 1e6, dut.band,
             low, high);
    check($sformatf("new band (%0d), vtune back inside the window", dut.band),
          int'(dut.band) != code && inside_window(low) && inside_window(high));
  endtask

  task automatic offset_integer();
    real taken, cycles;
    bit held;
    logic [15:0] status, control;
    reset_and_release();

    // Integer mode with CTRL's offset_en set
    write_ok(NINT, 16'd24);
    write_ok(NUM, 16'd0);
    write_ok(CTRL, ENABLE | AUTO_RELOCK | OFFSET_EN | COMMIT);
    do apb_read(STATUS, status); while (status[PENDING_BIT]);
    apb_read(CTRL, control);
    offset_seen = 1'b0;
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: lock after %.2f us, vtune %.4f V, offset current %.1f uA on the pump (%.1f uA when enabled)",
             case_name, taken * 1e6, dut.vtune, dut.offset_en ? pump_offset * 1e6 : 0.0, pump_offset * 1e6);
    check("lock within 40 us of reset", taken > 0.0);
    hold_lock(10e-6, held);
    check("lock held for 10 us", held);
    cycles_over(1000, cycles);
    check($sformatf("mean ratio 24 (%.6f)", cycles / 1000), magnitude(cycles / 1000 - 24.0) < 24.0 * 1e-5);
    check($sformatf("CTRL reads offset_en set, frac_en clear (%h)", control), control[2] && !control[1]);
    check("offset current never on in integer mode", !offset_seen && !dut.offset_en);
  endtask

  task automatic lockcfg_floor();
    real taken, cycles;
    bit held;
    logic [15:0] status;
    lock_after_reset();

    // A lock count of 99 is refused whole
    forget_windows();
    write_ok(LOCKCFG, 16'(4 << 10 | 99));
    write_ok(CTRL, mode(1) | COMMIT);
    apb_read(STATUS, status);
    check("lock count 99 refused with cfg_error", status[CFG_ERROR_BIT] && !status[PENDING_BIT]);
    hold_lock(5e-6, held);
    cycles_over(1000, cycles);
    $display("info %s: after the refused set %.6f oscillator cycles a reference cycle, lock count %0d", case_name,
             cycles / 1000, dut.logic_top.control.lock_count);
    check("lock held, no new search, lock count 640 kept",
          held && windows == 0 && dut.logic_top.control.lock_count == 10'd640);

    // A lock count of 100 is taken, and a new search locks with it
    write_ok(LOCKCFG, 16'(4 << 10 | 100));
    write_ok(CTRL, mode(1) | COMMIT);
    apb_read(STATUS, status);
    check("lock count 100 accepted", !status[CFG_ERROR_BIT]);
    wait_lock(LOCK_BUDGET, taken);
    $display("info %s: relock after %.2f us with lock count %0d, vtune %.4f V", case_name, taken * 1e6,
             dut.logic_top.control.lock_count, dut.vtune);
    check("relock within 40 us with lock count 100", taken > 0.0 && dut.logic_top.control.lock_count == 10'd100);
    check_search(24.46 * REFERENCE_HZ);
  endtask

  task automatic commit_disabled();
    real taken, cycles;
    bit error;
    logic [15:0] status;
    lock_after_reset();

    // Refuse a commit with enable clear, while enable itself acts
    write_ok(NINT, 16'd24);
    write_ok(NUM, 16'd0);
    apb_write(CTRL, AUTO_RELOCK | COMMIT, error);
    apb_read(STATUS, status);
    check("commit with enable clear refused with cfg_error", !error && status[CFG_ERROR_BIT] && !status[PENDING_BIT]);
    #1000;
    apb_read(STATUS, status);
    $display("info %s: %s after the write, vtune %.4f V", case_name, state_name(status[11:8]), dut.vtune);
    check("sequencer off, lock low, preset closed, bias off",
          status[11:8] == OFF_STATE && !lock && dut.preset && !dut.en_bias && !dut.en_cp);

    // Enable again without a commit, keeping the running set
    forget_windows();
    write_ok(CTRL, mode(1));
    wait_lock(LOCK_BUDGET, taken);
    check("lock within 40 us of the enable", taken > 0.0);
    check_search(24.46 * REFERENCE_HZ);
    cycles_over(1000, cycles);
    $display("info %s: %.6f oscillator cycles a reference cycle", case_name, cycles / 1000);
    check("mean ratio 24.46 kept", magnitude(cycles / 1000 - 24.46) < 24.46 * 1e-5);
    apb_read(STATUS, status);
    check("cfg_error still set", status[CFG_ERROR_BIT]);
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
      "lock_loss_search":       lock_loss(1'b1);
      "lock_loss_acquire":      lock_loss(1'b0);
      "slip_drop":              slip_drop();
      "acquire_timeout_search": acquire_timeout(1'b1);
      "acquire_timeout_wait":   acquire_timeout(1'b0);
      "window_random":          window_random();
      "detector_split":         detector_split();
      "false_lock":             false_lock();
      "drift_after_lock":       drift_after_lock();
      "offset_integer":         offset_integer();
      "lockcfg_floor":          lockcfg_floor();
      "commit_disabled":        commit_disabled();
      default: $fatal(1, "logic bench: unknown case %s", case_name);
    endcase
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
