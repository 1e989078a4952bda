# Real-number model

The model is the whole PLL in SystemVerilog, run by Verilator with `--timing`. Each analog block is one module in
`model/` that computes its own event times from the corner's parameters file, and the logic is `rtl/nicfracn_logic.sv`
itself, unchanged. The model runs from reset through the bias wait, the band search and acquisition to lock, so you
use it for everything that takes too long on transistors: lock time, phase margin, bandwidth and spurs.

## Blocks

| Module | Block | What it computes |
|---|---|---|
| `bias_rn` | bias | `bias_ok` rises `bias_start` after `en_bias` and falls with it |
| `vco_rn` | oscillator | edges at half periods of f(band, vtune), `vco_start` after its enable |
| `divider_rn` | prescaler, counters, retimer | N = 4P + S oscillator cycles a period, `div_clk` `divider_delay` after the edge that ends it, and `ps_out` |
| `freq_counter_rn` | freq_counter | rising `ps_out` edges while the resynchronised `count_window` is high |
| `pfd_cp_rn` | pfd, charge_pump | tristate detector with reset overlap, held in reset while `en_cp` is low, and the pump current |
| `lock_window_rn` | lock window | UP and DN sampled `window_delay` after the reference and divider edges |
| `loop_filter_rn` | loop_filter | the third-order filter solved exactly between events, and the preset |
| `coupling_rn` | prescaler parasitic | shift of each `div_clk` edge by the oscillator's coupling onto `ps_out` |
| `nicfracn_model` | top | the blocks and `nicfracn_logic` |

The oscillator follows the tank equation

    f(band, vtune) = 1 / (2 pi sqrt(L (C_fixed + band C_unit + Cvar(vtune))))

with Cvar interpolated linearly in the fitted table and held flat beyond it. Each half period uses the frequency
at its start, and each edge is scheduled from the exact time of the one before, so rounding to the 1 fs time
precision never accumulates. The oscillator's phase in cycles is kept for the records.

The divider loads P = {1, r3, r2} and S = r1 r0 at the oscillator edge that starts a period, divides by 5 for the
first S prescaler cycles and by 4 for the rest, and raises `div_clk` `divider_delay` later. As in the counters, the
top bit of P is always 1. The period that starts at a `div_clk` edge therefore holds the ratio that the logic
presented after the edge before, which is the latency of the transistor divider. While `div_hold` is high the
counters load at every prescaler edge and the retimer holds `div_clk` high, so the first rising edge after the
release comes a whole period after the last of those loads.

The pump current is `pump_up` while UP is high, less `pump_down` while DN is high, less `pump_offset` with
`offset_en`, all scaled by `pump_code / pump_code_fit`, and zero while `en_cp` or the bias is off. Both flip-flops
reset `pump_overlap` after the later edge.

The filter's state is the C1 node, the pump output (C2) and vtune (C3). Its state matrix has one zero eigenvalue
and two real negative ones, so each interval of constant current is solved as a sum of three spectral modes. The
filter is advanced at every change of the pump current and at every oscillator edge, which is where the oscillator
reads vtune. While `preset` is high the C1 node and the pump output are held at half the supply and vtune relaxes
to it through R3. Note that the pump current stops at either rail. Only a start-up pulse reaches a rail, because a
pulse of a whole reference period into C2 moves the pump output by about 1 V.

## Assertions

A failed assertion stops the run with `$fatal`, and the bench then fails.

| Assertion | Where |
|---|---|
| vtune inside 0 to vdd | `loop_filter_rn`, at every update |
| Ratio inside 16 to 31 at every load after the first period | `divider_rn` |
| Sequencer inside its states | `nicfracn_model` |
| Every parameter present once, numeric and in range | `model_params` |

The first divider period after the oscillator starts is a partial one, which the logic's divider domain ends in
reset, so the ratio check starts at the second load.

## Parameters file

The fits write one file per corner with one `name = value` a line, in SI units, and the testbench reads it from
`+params=FILE`. The keys are those of `benches/model_measure.py` (`PARAMETER_KEYS`). `tests/cases/model_params_tt.txt`
is a file written by hand from the block documents, with the source of each value beside it, and it serves the
tests and development runs only.

## Testbench

`model/nicfracn_model_tb.sv` drives the reference at 100 MHz with exact edge times, pulses `rst_n`, and writes NINT,
NUM, DEN and CTRL (enable, frac_en when K is not 0, offset_en, commit) over APB at 80 MHz. It then reads STATUS
continuously. A refused setting (cfg_error after the commit) stops the run. Half a cycle after each reference
edge it writes one record.

| Plusarg | Meaning |
|---|---|
| `+params=FILE`, `+records=FILE`, `+cycles=N` | parameters, records and reference cycles after reset |
| `+nint=`, `+num=`, `+den=` | ratio, 24 23 50 unless given |
| `+seed=` | SEED written over APB, the register's reset value unless given. The logic refuses a seed that is not below M, so give one for any other modulus |
| `+offset=0` | offset current off in fractional mode |
| `+linear` | up and down currents both at their mean |
| `+couple=S` | peak `div_clk` shift of the coupling, in seconds |
| `+fixed_instant` | coupling phase taken at the reference edges |
| `+step_cycle=K`, `+step=S` | reference delayed by S from cycle K on |

| Column | Meaning |
|---|---|
| cycle, t_ref | reference cycle and its edge, from reset release |
| div_edges, t_div | divider edges within half a period of the reference edge, and the first of them |
| phase_cycles | oscillator phase at the reference edge |
| vtune | tuning voltage at the reference edge |
| up_width, dn_width | last UP and DN pulse widths |
| lock, status, band, pump_code, in_window | logic outputs and the last STATUS read |

You build the model with `make model`, which compiles `model/` and the logic in `rtl/` (all but the d_cosim
wrapper) into `build/model/Vnicfracn_model_tb` (`MODEL_DIR=` moves it). A run of 90 us takes under a second.

Note that the bench starts the model with `+verilator+rand+reset+1`, which sets every register to ones at time
zero (the build uses `--x-initial unique`). Verilator otherwise starts registers at zero, and a reset synchroniser
that already reads 0 gives no falling edge, so the asynchronous resets behind it never act and the modulator
sees Nint = 0 at its first clock. With ones, the pulsed `rst_n` reaches every asynchronous reset as an edge.

## Bench model

`benches/model.py` (bench `model`) fits the blocks at the corner, writes the parameters file in `$SIGNOFF_DIR`,
builds the model and runs it from reset ten times, about a second each.

The fits come first. `fit_oscillator()` of `benches/oscillator_fit.py` finds the band and the tuning table around
the lock point from the loop deck's own top level with the pump off (about seven runs of one to two minutes, two at
a time).
`fit_all()` of `benches/model_fit.py` then measures the pump and the filter at that lock point, the divider's delay,
the bias start and the oscillator start. A key that the fits cannot give stops the bench, and the keys that they
did give are left in `model_parameters.txt` for you to read.

The pump fit runs the detector, pump, amplifier and filter on the bias cell at the lock point, with the edges
through kit buffers. It gives one reference cycle at each of nine input offsets (0, then plus and minus 0.3, 0.6,
0.9 and 1.2 ns, alternating so that the filter stays near its preset) and integrates the filter current over each
cycle. The net charge is fitted as two straight lines that meet at zero offset, and their slopes are `pump_up` and
`pump_down`, which are the gains that the loop sees rather than the static currents. The offset current is then
switched on alone, and `pump_offset` is its static step less the charge per cycle that the overlap of unequal
currents does not explain (switching charge and leakage), so that the model's pump balances at the same pulse
width as the circuit. `pump_overlap` is read from UP and DN in the zero-offset cycle. In bench model at tt on the
schematic the slopes are 255.7 uA up and 261.8 uA down, where the earlier static fit read 257.6 and 257.7 uA, and the
offset is 32.07 uA. The run takes about 20 s.

| Run | Setting | Gives |
|---|---|---|
| n24p46 | N = 24.46, coupling | lock time, lock point, smallest pump pulse, frac_spur_dbc |
| n24p46_modulator | 24.46, linear pump, no coupling | the modulator's own line |
| n24p46_pump | 24.46, no coupling | the line with the pump's currents and overlap |
| n24p46_fixed_instant | 24.46, fixed-instant coupling | the bound of the coupling's fixed-instant form |
| n23p41 | 23 + 26869/65535, coupling | smallest pump pulse at the widest modulator swing |
| margin_2p34, margin_2p40, margin_2p46 | 23.4, 24 and 24.6 | band, pump code and vtune that the search and the loop pick |
| step, step_reference | 24.46 with and without a 300 ps reference step at cycle 8000 | the step response |

| Figure | Meaning |
|---|---|
| lock_time_us | reset release to the time from which lock stays asserted and the frequency, averaged over one modulator period (100 cycles), stays within 1 ppm |
| search_end_us, frequency_settled_us | reset release to the sequencer's ACQUIRE state, and to the frequency alone held within 1 ppm |
| phase_margin_deg | least margin of the three margin runs, with the detector's half-period delay |
| bandwidth_mhz | closed-loop -3 dB bandwidth of the jitter transfer at 24.46 |
| lock_centre_distance_v | distance of the lock point's vtune from half the supply |
| lock_band, fit_lock_band | band that the logic's search chose at 24.46, and the band that the oscillator fit locks in |
| step_residual_pct, linear_residual_pct | share of a 300 ps reference step left ten cycles after it, in the model and in the linear loop of `benches/loop_linear.py` at the same lock point |
| pump_pulse_min_ns, pump_pulse_min_n23p41_ns | shortest UP pulse less the DN pulse over the last 2,000 cycles |
| frac_spur_dbc | largest line of the output phase off the reference harmonics, whole model |
| frac_spur_modulator_dbc, frac_spur_pump_dbc, frac_spur_fixed_instant_dbc | the same for each term |

Margin and bandwidth come from the linear loop of `benches/loop_linear.py` (open loop I Z(s) Kvco / (N s) with the
detector's half-period delay), with I the mean of the fitted pump currents at the code that the logic chose and
Kvco the slope of the tank equation at the lock point that the model reached. The spur is taken from the oscillator phase at 2,000 consecutive reference edges in lock
(20 modulator periods), less a straight line, through an FFT. A line of peak phase deviation b radians reads
20 log10(b / 2) dBc.

The coupling is the wire estimate `cc_vco_div` of `spice/pll.spice` onto `ps_out`, whose own capacitance is the
15 fF wire estimate of `spice/divider.spice`. The oscillator clock's fundamental reaches `ps_out` through that
divider, and `ps_out` is taken to slew like a full-swing sine at the oscillator frequency, so a divider edge moves
by Cc / (Cc + C_ps_out) / (2 pi f) times the sine of the oscillator phase, 0.86 ps at most. Because the retimer
clocks `div_clk` from the oscillator, every retimed edge sees the same phase and the shift is constant. The
fixed-instant form takes the phase at the reference edges instead and is printed as a bound. The reverse path, from
the divider output back into the tank, is not modelled.

`step_response()` in `benches/model.py` runs the model twice to the same lock state, once with a 300 ps reference
step at cycle 8000, and gives the difference of the phase errors less its mean over the three cycles before the
step, from three cycles before to ten after. `agreement_pct()` in `benches/model_measure.py` compares it with the
transistor loop's response in the same form.

For development you can run the bench on a given parameters file with
`python3 benches/model.py --params tests/cases/model_params_tt.txt --workdir /tmp/model`.

## Results

Bench model on the schematic netlists, each corner run alone with `signoff sim signoff/nicfracn.toml model --corner
CORNER` while other simulations shared the machine. Both runs use the pump fit from net charge per cycle.

| Figure | tt | ss_hot |
|---|---|---|
| lock_time_us | 34.03 | 35.95 |
| search_end_us | 19.82 | 19.82 |
| lock_band (fit_lock_band) | 14 (14) | 8 (8) |
| lock_vtune_v | 0.887 | 0.849 |
| lock_gain_mhz_per_v | 40.87 | 34.87 |
| phase_margin_deg | 69.47 (2.46 GHz) | 68.01 (2.46 GHz) |
| crossover_mhz | 0.605 | 0.625 |
| bandwidth_mhz | 0.884 | 0.960 |
| step_residual_pct | 80.07 | 81.01 |
| linear_residual_pct | 79.66 | 81.84 |
| pump_pulse_min_ns | 0.531 | 0.517 |
| pump_pulse_min_n23p41_ns | 0.446 | 0.431 |
| frac_spur_modulator_dbc | -57.82 | -58.75 |
| frac_spur_pump_dbc | -57.95 | -58.89 |
| frac_spur_dbc | -57.95 | -58.89 |
| Bench wall time | 12.4 min | 11.0 min |

The margin runs pick these lock points:

| Setting | tt | ss_hot |
|---|---|---|
| 2.34 GHz | band 22, 0.914 V, 35.7 MHz/V, 70.0 deg | band 15, 1.054 V, 22.4 MHz/V, 70.9 deg |
| 2.40 GHz | band 17, 0.763 V, 25.7 MHz/V, 70.3 deg | band 11, 0.977 V, 24.2 MHz/V, 70.7 deg |
| 2.46 GHz | band 13, 0.876 V, 41.6 MHz/V, 69.5 deg | band 7, 0.763 V, 35.4 MHz/V, 68.0 deg |

At ff_cold the oscillator fit stops on the oscillator's operating point, so the bench gives no figures there yet.
The spur at 4 MHz is the modulator's own line, and the coupling's edge shift of 0.86 ps moves every term by less
than 0.2 dB.

Note that the oscillator's gain in these figures is the static slope of the fitted curve. On the transistor loop's
time scale the varactor's gate bias lowers it to about 0.85 of that (doc/loop.md), which the parameters file cannot
carry.

## Tests

`tests/test_model_blocks.py` builds the blocks with `tests/model_blocks_tb.sv` and checks each against its equation:
the oscillator's frequency and phase, the divider's counts at ratios 27, 16 and 31 and its delay, the pump charge
with the reference first and with the divider first, a window that rejects a pulse longer than its delay, and the
filter against a matrix exponential computed in the test. `tests/test_model_measure.py` checks the measurements
on signals with known answers, and garbled or missing inputs.
