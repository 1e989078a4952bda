# nicfracn

nicfracn is a fractional-N PLL clock generator for a system-on-chip in SKY130. It takes a 100 MHz reference and gives
2.34 to 2.46 GHz from one 1.8 V supply (1.71 to 1.89 V, -40 to 125 C). An LC oscillator with a 5-bit capacitor bank
is divided by a 16-to-31 pulse-swallow chain whose TSPC 4/5 prescaler is the drawn block. A MASH 1-1-1
modulator sets the ratio each reference cycle, and a transistor flop retimes the divider output to the oscillator
before the phase detector. The design's own feature is a prediction of the spurs that the oscillator makes by
coupling onto the divider output, from the capacitance extracted from the drawn prescaler.

![Prescaler layout](doc/prescaler_layout.png)

The prescaler is drawn by the Magic script `layout/prescaler.tcl` with the kit's device generators (doc/layout.md).
Every bench of the PLL simulates its capacitance-only extraction, and every other block as its schematic with wire
estimates. Bench model reads the coupling from ck to ps_out out of that extraction (doc/model.md, Coupling).

```
 ref_in -> refbuf ---------------------> pfd + lock_window -> charge_pump -> loop_filter -> vtune
                                          ^   (reset = en_cp,  cp_amp, offset     preset      |
                                          |    in_window bit)                                 v
 logic <-- div_clk <------------------- retimer <-- div_counters <-- prescaler <-- vco_buffer <-- vco
   | ratio[4:0], div_hold (kit buffers) ------------^                    |          (core, varactor,
   | band, pump code, enables, preset ------------------------------------------------> bank, coil)
   | count[11:0] <-- freq_counter <--------------------------------------+          out_buffer -> clk_out
   | tune_low, tune_high <-- vtune_monitor <-- vtune (window edges at 0.25 and 0.75 of the supply)
   +-- APB registers (pclk), lock, lock_lost
 bias (beta multiplier, flat pump reference) -> oscillator tail, cp_amp, pump, lock window ramp, monitor
```

The analog blocks are transistor schematics. The logic (`rtl/`) is synthesisable SystemVerilog: the start-up
sequencer, the band search, lock and loss-of-lock detection, the APB registers and the divider-domain part with the
modulator, which the transistor loop co-simulates. The sequencer holds the divider's counters loaded (div_hold) until
the reference edge that enables the pump, so the detector starts from a divider edge one period after the release
instead of whatever phase the band search left (doc/divider.md, Hold). A tuning monitor compares vtune with the
edges of the tuning window, and lock is counted only while vtune lies inside it, so lock never asserts with vtune
at a rail, and drift that takes vtune out of the window after lock starts a new search (doc/monitor.md,
doc/logic.md). The real-number model (`model/`) contains that logic unchanged
and is fitted to block simulations at each corner. Everything not built or not met yet is listed in
`signoff/pending`, which CI prints.

## Results

The figures below come from one CI run (`.ci/run` in a fresh clone with an empty HOME, which ends in
`signoff run signoff/nicfracn.toml`) of the commit "Bench logic: parameters from bench model's fit at tt with the
monitor's gates in the filter fit, and the logic notes' figures from a run on them" (5bb9d69). The commits after it
change docs, the pending list's text, and test and measurement code whose output was checked to be unchanged
(bench logic's cases print the same lines, and the unit tests pass). The analog figures come from the schematic
netlists of the leaf cells, since no layout exists yet, and the rows of bench model and bench logic from the
real-number model fitted to those schematics. Rows marked "own" are the project's own rows in
`signoff/nicfracn.toml`. The bench column names the bench, and each value column its corner.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| Least band overlap (band_overlap) | at least 20 % | 63.56 % | 53.97 % | 70.51 % | vco | met |
| Lowest frequency in the window (band_low) | at most 2.34 GHz | 2.197 GHz | 2.095 GHz | 2.276 GHz | vco | met |
| Highest frequency in the window (band_high) | at least 2.46 GHz | 2.625 GHz | 2.549 GHz | 2.683 GHz | vco | met |
| Coil Q at 2.4 GHz (coil_q) | 10.5 to 11.5 at tt | 11.01 | | | vco | met |
| Wrong divider periods at ratios 16 and 31, top band (divider_top) | 0 | 0 | 0 | 0 | vco | met |
| freq_counter count against the exact count (counter_errors, own) | 0 | 0 | 0 | 0 | vco | met |
| Loaded gain, largest over least from 0.3 to 0.7 of the supply (kvco_ratio, own) | at most 2 | 1.106 | 1.206 | 1.226 | vco | met |
| Largest \|Vgs\|, \|Vgd\|, \|Vds\| of a 1.8 V device of core, bank and varactor (vco_mos_*, own) | at most 1.95 V | 1.827 V | 1.726 V | 1.917 V | vco | met |
| Largest voltage across a varactor (vco_varactor_voltage, own) | at most 2.0 V | 1.402 V | 1.335 V | 1.448 V | vco | met |
| Search window's count after a band change less the settled count (band_change, own) | at most 1 | 0.018 | 0.005 | 0.022 | vco | met |
| Bank plate settling after a band change (bank_settle, own) | at most 12 ns | 3.88 ns | 6.28 ns | 2.71 ns | vco | met |
| Bias start, slower of ramp and enable (bias_start) | at most 2 us | 0.81 us | 0.80 us | 0.81 us | bias | met |
| Reference spur (ref_spur) | at most -45 dBc | -65.9 dBc | -69.3 dBc | -61.5 dBc | pump | met |
| Static phase error, worst of five levels and 10 mismatch samples (static_phase_error) | at most 50 ps | 34.3 ps | 40.8 ps | 34.4 ps | pump | met |
| Tuning monitor's low threshold from a quarter of the supply, worst of 10 mismatch samples (monitor_low_edge, own) | at most 2 % of the supply | 1.24 % | 1.27 % | 1.25 % | monitor | met |
| Tuning monitor's high threshold from three quarters of the supply, as above (monitor_high_edge, own) | at most 2 % | 1.06 % | 1.11 % | 1.03 % | monitor | met |
| Least hysteresis of the two comparators (monitor_hysteresis, own) | at least 5 mV | 16.3 mV | 15.9 mV | 17.0 mV | monitor | met |
| Extra output edges on slow ramps across the edges (monitor_edges, own) | 0 | 0 | 0 | 0 | monitor | met |
| Slowest monitor bit for a 50 mV step (monitor_delay, own) | at most 300 ns | 116 ns | 128 ns | 96 ns | monitor | met |
| Monitor output level error (monitor_levels, own) | at most 0.1 V | 0 V | 0 V | 0 V | monitor | met |
| Monitor power (monitor_power, own) | at most 50 uW | 18.4 uW | 16.0 uW | 22.9 uW | monitor | met |
| Wrong counts in the transistor loop (lock_tt, lock) | 0 | 0 | 0 | 0 | loop | met |
| Phase step left after ten cycles (correction_tt, correction) | 0 to 95 % | 81.62 % | 83.98 % | 77.15 % | loop | met |
| Model as fitted against transistors on the same step (agreement) | at most 20 % | 3.18 % | 3.08 % | 2.48 % | loop | met |
| Power of the analog blocks in the loop (power) | at most 90 mW at tt | 10.01 mW | | | loop | met |
| Frequency error of the settling run (settle) | at most 1 ppm | 0.810 ppm | 0.821 ppm | 0.352 ppm | settle | met |
| Dummy node less cp over the held periods, mean (dummy_offset, own) | within 5 mV | -0.44 mV | 0.08 mV | -1.68 mV | settle | met |
| Lock from reset, worst of N = 24.46 and 23.40 to 24.60 (lock_time) | at most 40 us | 31.70 us (24.25) | 35.06 us (23.90) | 28.90 us (24.05) | model | met |
| Frequency error in lock, averaged over a modulator period, largest after lock first asserts, same ratios (lock_frequency, own) | at most 100 ppm | 20.1 ppm (24.25) | 26.8 ppm (24.05) | 4.7 ppm (24.50) | model | met |
| Phase margin, least over the same ratios (phase_margin) | at least 55 deg | 65.17 deg (24.55) | 62.84 deg (24.50) | 65.57 deg (24.55) | model | met |
| Closed-loop bandwidth (loop_bandwidth) | 0.8 to 1.25 MHz at tt | 1.023 MHz | | | model | met |
| Largest fractional spur with the extracted coupling (frac_spur) | at most -40 dBc | | | | model | pending: no layout; -58.75 / -59.85 / -56.93 dBc on the wire estimate |
| Failed cases of the logic bench around the model (logic_bench) | 0 | 0 of 32 | | | logic | met |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic | met |

The ratio in brackets is the one at which the worst lock time, the largest frequency error in lock or the least
margin falls. Bench model runs the model from reset at 26 ratios (M = 20 for the steps of 0.05, 23/50 for 24.46).

Lock is counted only while the tuning monitor sees vtune inside the tuning window, 0.25 to 0.75 of the supply, and
in_window, tune_low and tune_high each pass a two-flop synchroniser into the reference domain. The sequencer leaves
LOCKED whenever the detector is not locked, which sets lock_lost and searches again with auto_relock. ACQUIRE has a
time-out of 4096 reference cycles with its own STATUS flag (lock_timeout). Bench logic has 32 cases, among them a
loss of lock with the reference running, a drop by divider slips alone, the time-out, in_window at random phases,
a false lock held 400 ppm slow with vtune below the window (the window alone holds for 926 cycles against the lock
count of 640, and lock never asserts) and drift after lock (doc/logic.md). Its parameters come from bench model's
fit at tt by `scripts/logic_params.py`.

The tank and the pump were rebuilt after the fourth design review. Off bank plates are tied to their tank node,
so no 1.8 V device of the tank sees more than 1.95 V, and the bank settles within a few nanoseconds of a band
change. The varactor has three sections at 0.40, 0.72 and 0.90 of the supply, so the loaded gain stays within a
ratio of 1.23 across the window at every corner. The pump has no enable device in its source stacks, a copy of the
offset current feeds the dummy node, and cp_amp has a second stage. Every bench of the loop locks in band 11 at
tt, band 5 at ss_hot and band 16 at ff_cold.

Agreement is judged on the model exactly as its block fits give it. The fits read the oscillator after its varactor
bias has settled and remove the trapezoidal rule's frequency error at the run's steps (about 490 ppm at 5 ps), and
the filter's fit carries the tuning monitor's gates on vtune. The model moved until it locks where the transistors
do is printed beside it as a diagnostic (3.31, 3.40 and 2.33 %). frac_spur is defined on the extracted coupling, so
bench model prints its figure on the wire estimate under another name (frac_spur_wire_estimate_dbc), with the spur at
10 and 100 times the coupling and the fixed-instant form beside it (doc/model.md). jitter and the flow's rows are not
built yet.

## Run time

CI took 118 minutes on eight cores, over the 45 minutes aimed at (ci_runtime in the pending list). signoff's spec
group took 84.8 minutes against 30, and its faults group 32.0, which caught all four planted faults: bias_startup_gate (bias_start 8 us), logic_search_ratio (26 of 32 logic cases failed), logic_loss_toggle (6 of the 12 new logic cases failed, and no older one) and loop_filter_c2_units (phase margin 36.18, 31.30 and 39.36 deg at tt, ss_hot and ff_cold).
signoff runs eight benches at once, and the loop's fits and closed-loop pair each use two ngspice processes, so a
bench inside the run takes two to three times as long as alone. The wall minutes below are taken from the times of
each run's first and last files, and the loop and settle benches print their own ngspice CPU time.

| Bench | Runs | Wall minutes a run inside CI | ngspice CPU minutes a run | `minutes` |
|---|---|---|---|---|
| loop | 3 corners | 64.0 to 69.0 | 72.1 to 80.9 | 135 |
| settle | 3 corners | 36.8 to 46.4 | 28.9 to 34.3 | 60 |
| model | 3 corners | 33.6 to 35.6 | not printed | 90 |
| vco | 3 corners | 9 to 14 | not printed | 45 |
| pump | 3 main runs and 30 samples | 11 to 12 a main run, 1 to 4.5 a sample | not printed | 40 |
| monitor | 3 main runs and 30 samples | about 1 | not printed | 30 |
| bias, logic | 3 corners, 1 run | under 3 | not printed | 30, 10 |

The loop bench's CPU time rose from 38 to 44 minutes a corner in the CI run of a89b7df to 72 to 81 here, the first
whole run with the tuning monitor in the closed-loop deck. Most of the rise came from the machine's load. In hand runs
of the same closed-loop deck at tt, the monitor and its flops added a sixth to the CPU time, with the same time points
and iterations, and the fit runs took a tenth more with the monitor's gate load and flops (doc/loop.md, run time
with the tuning monitor). Alone, the bench took 15 to 16 minutes a corner on Sparse and about 13 on KLU, which the
loop decks now use. At ff_cold the loop's wall time passed half its time-out.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines. It judges what the project builds
against the locked limits in `signoff/nicfracn.limits.toml`, which is a copy of the specification's figures and is
never edited. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a
clean run ends SIGNOFF OPEN.

## Commands

| Command | What it does |
|---|---|
| `make test` | Everything CI runs: netlists, modulator libraries, the prescaler layout, unit tests, then `signoff run` on `signoff/nicfracn.toml` and `signoff/prescaler.toml`, and prints the pending list |
| `make layout` | Draws the prescaler with Magic into `build/layout/` (GDS and .mag, never committed) |
| `make sim` | The transistor loop at typical: fits the oscillator, aligns the reference, runs three cycles in lock, a 300 ps reference step and ten more cycles |
| `make loop-behavioural` | The same bench on behavioural blocks, for loop development |
| `make model` | Builds the real-number model with its testbench (Verilator) |
| `make crossings` | The vco, bias, monitor, pump and model benches at the four corner crossings, outside CI (doc/crossings.md) |
| `signoff sim signoff/nicfracn.toml BENCH --corner tt` | One bench (vco, bias, pump, monitor, loop, model, noise, settle or logic) at one corner |
| `signoff sim signoff/prescaler.toml prescaler --corner ss_hot` | The prescaler's speed bench on its extracted layout |
| `signoff extract signoff/prescaler.toml prescaler` | Writes the prescaler's extracted netlist to `build/extracted/` |

Both `make test` and `make sim` build what they need from source. `.ci/run` installs the packages that they use on a
fresh machine and calls `make test`. The EDA tools (ngspice 45 with vlnggen, xschem, Verilator, Icarus Verilog) and
the kit under `$PDK_ROOT` come with the build machine, and so do Magic, netgen and KLayout for the layout.

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `layout/` | The prescaler's Magic script |
| `spice/` | Hand-written levels above the cells (`vco`, `divider`, `pll`), the coil's pi model and the modulator's co-simulation wrapper |
| `rtl/` | The logic: sequencer, band search, lock detector, registers, divider domain with the MASH 1-1-1 modulator, and the d_cosim wrapper |
| `model/` | The real-number model, one module a block, and its testbench |
| `benches/` | Command benches (`vco`, `bias`, `pump`, `monitor`, `loop`, `model`, `noise`, `settle`, `logic`, `prescaler`), the shared oscillator and block fits, their measurements, and the behavioural loop blocks |
| `scripts/` | Modulator library build, the seed search, the generator of `cells/freq_counter.sch`, the crossings run, the varactor's step deck and its gate-to-well voltage check, the bank's admittance deck, the writer of bench logic's parameters from bench model's fit at tt, and the generators of the layout and phase-noise pictures |
| `tests/` | Unit tests of the measurements and the modulator, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The two configurations (`nicfracn` of kind models for the PLL, `prescaler` of kind analog for the drawn block), their locked limits and the pending list |
| `doc/` | Block notes, design failures and the design review table |

## Documents

| Document | Content |
|---|---|
| `doc/vco.md` | Oscillator, coil and bank |
| `doc/divider.md` | Prescaler, counters and retimer |
| `doc/layout.md` | Prescaler layout, its extraction and its checks |
| `doc/prescaler.md` | Prescaler speed bench on the extracted layout |
| `doc/pump.md` | Phase detector, charge pump, amplifier and loop filter |
| `doc/bias.md` | Bias reference and output buffer |
| `doc/modulator.md` | Modulator and its co-simulation |
| `doc/window.md` | Lock window cell |
| `doc/monitor.md` | Tuning monitor cell and bench monitor |
| `doc/logic.md` | Logic: ports, registers, sequence and crossings |
| `doc/model.md` | Real-number model, its parameters file and bench model |
| `doc/loop.md` | Transistor loop bench: fits, preset start, step response and figures |
| `doc/settle.md` | Settling run with a behavioural oscillator and divider |
| `doc/noise.md` | Random jitter estimate and phase noise by source |
| `doc/crossings.md` | Benches at the corner crossings |
| `doc/design_failures.rst` | Each design failure met, with its cause and fix |
| `doc/design_review.rst` | Review findings, their fixes and the test or run that covers each |
