# Real-number model

The model is the whole PLL in SystemVerilog, run by Verilator with `--timing`. Each analog block is one module in
`model/` that computes its own event times from the corner's parameters file, and the logic is `rtl/nicfracn_logic.sv`
itself, unchanged. The model runs from reset through the bias wait, the band search and acquisition to lock, so you
use it for everything that takes too long on transistors: lock time, phase margin, bandwidth and spurs.

## Blocks

| Module | Block | What it computes |
|---|---|---|
| `bias_rn` | bias | `bias_ok` rises `bias_start` after `en_bias` and falls with it |
| `vco_rn` | oscillator | edges at half periods of f(band, vtune), `vco_start` after its enable, moved by the phase kicks of `ps_out` |
| `divider_rn` | prescaler, counters, retimer | N = 4P + S oscillator cycles a period, `div_clk` `divider_delay` after the edge that ends it, and `ps_out` |
| `freq_counter_rn` | freq_counter | rising `ps_out` edges while the resynchronised `count_window` is high |
| `pfd_cp_rn` | pfd, charge_pump | tristate detector with reset overlap, held in reset while `en_cp` is low, and the pump current |
| `lock_window_rn` | lock window | UP and DN sampled `window_delay` after the reference and divider edges |
| `loop_filter_rn` | loop_filter | the third-order filter solved exactly between events, and the preset |
| `coupling_rn` | prescaler parasitic | shift of each rising `div_clk` edge by the oscillator clock's coupling onto `ps_out`, from a table over one cycle |
| `nicfracn_model` | top | the blocks and `nicfracn_logic` |

The oscillator follows the tank equation

    f(band, vtune) = 1 / (2 pi sqrt(L (C_fixed + band C_unit + Cvar(vtune))))

with Cvar interpolated linearly in the fitted table and held flat beyond it. Bench model fits the table from rail
to rail, so the model keeps the oscillator's real gain wherever acquisition takes vtune. Each half period uses the
frequency at its start, and each edge is scheduled from the exact time of the one before, so rounding to the 1 fs
time precision never accumulates. The oscillator's phase in cycles is kept for the records.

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

### Bench logic's parameters

`tests/cases/logic_params_tt.txt` is bench model's fitted parameters file at tt, written by
`scripts/logic_params.py`. The script runs `signoff sim signoff/nicfracn.toml model --corner tt -j 2` into
`build/signoff/logic_params`, or with `--run FOLDER` reads the corner folder of a finished run (for example
`build/signoff/nicfracn.sim.model/spec/model/tt`). It copies `model_parameters.txt` and heads it with the command,
the corner, the commit and the start of the run, which bench model prints on the first line of its log. The script
refuses a run that did not reach the bench's last figure, a file that lacks a key and a run at another corner. A
missed row does not stop it, since the fit does not depend on the rows' verdicts. Run it again after any change to
a block that bench model fits, and commit the file with it.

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
| `+couple_wave=FILE` | the coupling's `div_clk` shift in seconds over one oscillator cycle, one value a line at even steps from the tank's rising zero crossing |
| `+couple=K` | factor on that table, 0 (no coupling) unless given. It needs `+couple_wave` |
| `+reverse_rise=X`, `+reverse_fall=X` | oscillator phase advance in cycles at each rising and falling `ps_out` transition, 0 unless given |
| `+fixed_instant` | coupling read at the reference edges instead of the retimed edge |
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
builds the model and runs it from reset 43 times, two at a time and about a second each. The fits run two
simulations at a time. You can set `MODEL_FIT_PARALLEL=1` in the environment of `signoff sim` to run them one at a
time, which makes the bench slower.

The fits come first. `fit_oscillator()` of `benches/oscillator_fit.py` finds the band and the tuning table from
the loop deck's own top level with the pump off, run two at a time for about a minute each. Bench model asks for
the table from rail to rail (`rails=True`), while the loop bench fits it only near its lock point:

1. The band line at half the supply, in bands 4 and 20.
2. The bracket at 0.3 and 0.7 of the supply in the band nearest the target, which moves to a neighbour band if the
   tank equation puts the lock point nearer the centre there.
3. Three points 0.03 of the supply apart about the estimated lock point, and the two rails. A rail at which the
   loaded oscillator gives no frequency moves 0.05 of the supply inwards, at most twice.
4. Two rounds of two more points, each at the middle of an interval where a straight line strays furthest from
   the curve (`refine_points()`, |f''| h^2 / 8 with f'' from the neighbouring parabolas). The second round works on
   the curve that the first has given.

That is 13 oscillator runs and the varactor's small-signal run, where the window's table alone takes 7. The lock point
and its gain are taken from the window's points only, since the curve may turn near a rail. Beside the oscillator
fit, `fit_blocks()` of `benches/model_fit.py` measures the divider's delay, the bias start, the
oscillator start and the lock window's delay, which do not depend on the lock point, and `fit_output_load()` then
runs the gate loads on `ps_out` for the coupling. `fit_at_lock()` measures the pump and the filter at the lock
point. A key that the fits cannot give stops the bench, and the keys that they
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

Every run starts from reset and lasts 9,000 reference cycles. They run two at a time.

| Run | Setting | Gives |
|---|---|---|
| n24p46 | N = 24.46 (23/50), coupling both ways | lock time, lock point, margin, smallest pump pulse, frac_spur_dbc |
| n23p40 to n24p60 | N = 23.40 to 24.60 in steps of 0.05, M = 20, SEED 0, coupling | lock time and the margin at the band, pump code and vtune that the search and the loop pick |
| n24p46_modulator | 24.46, linear pump, no coupling | the modulator's own line |
| n24p46_pump | 24.46, no coupling | the line with the pump's currents and overlap |
| n24p46_x10, n24p46_x100 | 24.46, 10 and 100 times the coupling | frac_spur at those couplings |
| n24p46_forward_x1, _x10, _x100 | 24.46, forward path alone at 1, 10 and 100 times | the forward term |
| n24p46_reverse_x1, _x10, _x100 | 24.46, reverse path alone at 1, 10 and 100 times | the reverse term |
| n24p46_fixed_instant_forward_x1, _x10, _x100 | 24.46, forward path alone in the fixed-instant form | the bound of the forward term |
| n24p46_fixed_instant_x1, _x10, _x100 | 24.46, fixed-instant form and reverse path at 1, 10 and 100 times | the bound of the whole coupling |
| n23p41 | 23 + 26869/65535, coupling | smallest pump pulse at the widest modulator swing |

Where the netlist holds the prescaler's schematic, no run has coupling and the 15 coupled runs at 24.46 are left
out.
| step, step_reference | 24.46 with and without a 300 ps reference step at cycle 8000 | the step response |

The range runs use M = 20, since every step of 0.05 is then a whole K (23.40 is 23 + 8/20, 24.60 is 24 + 12/20),
and the modulator's period stays short: 4 to 40 reference cycles, which is the window of each run's lock time.
24.00 runs in integer mode, as the logic does with K = 0. 24.46 stays 23/50 with the SEED register's reset value.
The bench prints one line for each ratio in its log, with the lock time, the frequency error and vtune where lock
first asserts, the lock band, pump code, vtune and gain, and the margin.

| Figure | Meaning |
|---|---|
| lock_time_us, lock_time_at_n | longest lock time of the 26 runs and its ratio. A run's lock time is from reset release to the time from which lock stays asserted and the frequency, averaged over one modulator period, stays within 1 ppm |
| lock_time_n24p46_us | the same at 24.46 alone |
| search_end_us, frequency_settled_us | reset release to the sequencer's ACQUIRE state, and to the frequency alone held within 1 ppm, at 24.46 |
| lock_entry_error_ppm, lock_entry_error_at_n | largest frequency error, averaged over the modulator period up to the cycle where lock first asserts, of the 26 runs, and its ratio |
| lock_frequency_error_ppm, lock_frequency_error_at_n, lock_frequency_error_start_us | largest frequency error, averaged over one modulator period, of every window that starts at or after the cycle where lock first asserts, over the 26 runs, with its ratio and the start of that window (row lock_frequency) |
| phase_margin_deg, phase_margin_at_n | least margin of the 26 runs, with the detector's half-period delay, and its ratio |
| phase_margin_n24p46_deg | the margin at 24.46 alone |
| bandwidth_mhz | closed-loop -3 dB bandwidth of the jitter transfer at 24.46 |
| lock_centre_distance_v | distance of the lock point's vtune from half the supply |
| lock_band, fit_lock_band | band that the logic's search chose at 24.46, and the band that the oscillator fit locks in |
| step_residual_pct, linear_residual_pct | share of a 300 ps reference step left ten cycles after it, in the model and in the linear loop of `benches/loop_linear.py` at the same lock point |
| pump_pulse_min_ns, pump_pulse_min_n23p41_ns | shortest UP pulse less the DN pulse over the last 2,000 cycles |
| frac_spur_dbc, frac_spur_x10_dbc, frac_spur_x100_dbc | largest line of the output phase off the reference harmonics, whole model, at 1, 10 and 100 times the extracted coupling (row frac_spur at 1 times) |
| frac_spur_modulator_dbc, frac_spur_pump_dbc | the same for the modulator alone and with the pump |
| frac_spur_coupling_x1_dbc to _x100_dbc | the coupling's own line: the largest line of the phase difference from the uncoupled run n24p46_pump |
| frac_spur_forward_x1_dbc to _x100_dbc, frac_spur_reverse_x1_dbc to _x100_dbc | the own line of each direction alone |
| frac_spur_fixed_instant_forward_x1_dbc to _x100_dbc | the own line of the forward path in the fixed-instant form, a bound |
| frac_spur_fixed_instant_dbc, _x10_dbc, _x100_dbc | largest line with the coupling's fixed-instant form, a bound |
| frac_spur_fixed_instant_coupling_x1_dbc to _x100_dbc | the fixed-instant form's own line with the reverse path |
| coupling_cc_ff, coupling_cc_direct_ff | Cc from ck to ps_out through the prescaler, and the capacitors straight between the two nets |
| coupling_prescaler_ps_out_ff, coupling_gate_loads_ff, coupling_wire_ff, coupling_node_total_ff | capacitance of `ps_out` inside the prescaler, in the gate loads, in the wire estimate, and their sum |
| coupling_slew_v_per_ns | slew of the rising `ps_out` edge at half the supply |

Each line's offset from the carrier follows its figure as `_offset_mhz`. The log says before the figures whether
the netlist held the extracted prescaler layout or its schematic. Every figure of bench model comes from the model.

Margin and bandwidth come from the linear loop of `benches/loop_linear.py` (open loop I Z(s) Kvco / (N s) with the
detector's half-period delay), with I the mean of the fitted pump currents at the code that the logic chose and
Kvco the slope of the tank equation at the lock point that the model reached, in each run of the range. The spur
is taken from the oscillator phase at 2,000 consecutive reference edges in lock
(20 modulator periods), less a straight line, through an FFT. A line of peak phase deviation b radians reads
20 log10(b / 2) dBc.

### Frequency in lock

Lock must mean that the output frequency holds. The row lock_frequency takes each of the 26 runs from the
reference cycle where lock first asserts to the end of the run, averages the output frequency over every window of
one modulator period that starts there, and keeps the largest error (`lock_frequency_error()` in
`benches/model_measure.py`). A window of one whole period cancels the modulator's own pattern, so what it reads is
the loop's settling, or a loss of frequency later in the run. Every window counts whether lock stays asserted or
not. A run in which lock never asserts, or asserts less than one window before its end, stops the bench. In integer
mode (24.00) the window is one reference cycle. lock_entry_error, the error over the period up to the first
assertion, stays in the ratio table as a diagnostic.

The bench lists the figure in its `as_printed`, because a loop in lock can hold the frequency to under 0.1 ppm,
which the unit check would otherwise take for a value printed without its prefix.

### Coupling

The oscillator clock `ck_div` reaches the divider output `ps_out` through the capacitance Cc of the drawn prescaler.
Bench model reads it from the prescaler subcircuit of `$SIGNOFF_NETLIST`, which holds the flat capacitance-only
extraction once the prescaler has its layout key. `cell_capacitors()` in `benches/model_measure.py` reads every
capacitor of the subcircuit and stops on a missing subcircuit, a nested one, a line without a value or a value that
is not a capacitance. `prescaler_coupling()` sums the capacitors between `ck` and `ps_out` in either node order, and
every capacitor on `ps_out`.

The extraction has no capacitor straight from `ck` to `ps_out`, because the two nets never run side by side. The
clock still reaches the output through the cell's own nets (`ck` to `q2` and `q2b`, and those to `ps_out`), so
`coupling_through_cell()` reduces the whole capacitor network to the two nets, with `vdd`, `vss` and `mc` held at
AC ground and every other net floating. Floating nets pass the most charge, so this Cc bounds the passive coupling
from above. It includes any direct capacitor, and the bench prints both.

The node's total capacitance is the sum of every capacitor on `ps_out` in the prescaler, the inter-block wire
estimate `c_wire_ps_out` of `spice/divider.spice` (15 fF, the route from the prescaler to the counters, retimer and
frequency counter), and the gate loads of `div_counters`, `retimer` and `freq_counter`. `fit_output_load()` in
`benches/model_fit.py` measures the gate loads by swinging `ps_out` from a source through two rising and two
falling edges of 100 ps into the three cells, with their other inputs held, and `switched_capacitance()` divides
the charge of each edge by the supply. A prescaler subcircuit without any capacitor is the schematic. The bench
then says so, runs the model without coupling, and gives no frac_spur_dbc, so the row fails on that run.

`coupling_waveform()` takes the shape of `ck_div` from the divider fit's run (the kit's buffer driven by a tank
swing at 2.446 GHz). The last half of the run is resampled on 256 phases of each tank cycle from its rising zero
crossing, and the cycles are averaged, so every harmonic that the buffer makes is kept. `coupling_table()` scales
the clock's AC part by Cc over the node's total and divides it by the slew of the rising `ps_out` edge at half the
supply, which `edge_slews()` reads from the same run. A positive voltage makes a rising edge early, so the shift has
the opposite sign. The driver's impedance is taken as infinite, which keeps the whole capacitive share. At the
threshold crossing the driving device is saturated, so its output resistance is high, and the figure is an upper
bound. The bench writes one table for each factor on Cc (1, 10 and 100), and adds the extra Cc to the node as well.

The retimer clocks `div_clk` from the oscillator, so every retimed edge follows a rising `ck` by the same delay and
reads the same point of the table. The model applies that constant shift, and the forward path alone cannot move
frac_spur. The bench prints each direction on its own at 1, 10 and 100 times Cc, so that a term that cannot move
is seen.

The fixed-instant form is the intermodulation model of Intermodulation spurs in fractional-N frequency synthesisers
(section 2, equation 8). The divider edge is moved by the coupled waveform at the ideal reference instant, where the
oscillator's phase steps by the fraction every cycle. The model reads the whole table there, so each harmonic h
makes a line at h times the fraction, folded into the reference band. At 23/50 the second harmonic gives 8 MHz and
the 13th gives 2 MHz. This form does not hold for a retimed divider and is printed only as a bound.

The reverse path is modelled as a bound. Each transition of `ps_out` pushes Cc times the supply into one tank
node, which moves the tank's differential voltage by Cc vdd / (2 C) with C = 1 / (L (2 pi f)^2). An ideal LC tank's
impulse sensitivity turns that into a phase step of (dv / A) cos(2 pi x) radians, where A is the differential swing
and x the share of the cycle from the tank's rising zero crossing to the transition. `transition_phases()` takes x
for the rising and the falling edge of `ps_out` from the divider fit's run, and `tank_amplitude()` takes A from the
last 100 ns of the oscillator start run (band 16 at half the supply). The bench passes both steps to the model
(`+reverse_rise`, `+reverse_fall`, in cycles), and `vco_rn` moves its next edge by the steps that arrived since the
last one. Each prescaler cycle adds the sum of the two steps, which is small where both edges come at nearly the
same phase. The number of prescaler cycles in a divider period (N / 4, rounded down) follows the modulator's ratio
without its noise shaping, so the term gives lines on the modulator's grid (1 MHz at 23/50). The charge really
reaches `ck_div`, whose buffer passes only part of it back to the tank, so the figure is an upper bound until the
transistor check of the spur prediction is made.

`step_response()` in `benches/model.py` runs the model twice to the same lock state, once with a 300 ps reference
step at cycle 8000, and gives the difference of the phase errors less its mean over the three cycles before the
step, from three cycles before to ten after. `agreement_pct()` in `benches/model_measure.py` compares it with the
transistor loop's response in the same form.

### Fit runs

Every fit run holds one of two slots that the oscillator fit and `fit_blocks()` share, so the bench never runs more
than two simulations at once. `python3 benches/model_fit.py` (with the SIGNOFF_ variables set) runs `fit_all()`,
which gives the same keys one run at a time.

The lock window's `window_delay` takes three runs of the window bench's deck (`deck()` of `benches/window.py`)
instead of the twelve of that bench's bisection. The first run has a pulse at zero lead and then a 6 ns UP pulse.
The moment that the ramp trips `long` on the long pulse, less the delay from the end of UP to the end of `either` on
the pulse before it, estimates the edge. The ramp starts lower after a pulse that nearly tripped it, so the second
run repeats the estimate on a long pulse that follows two pulses 0.2 ns inside the first estimate. The third run is
a train of twelve leads 20 ps apart in ascending order about the second estimate, after one more pulse at the first
lead that sets the window's state. Each pulse is read on the reference edge after it, as the logic reads it.
`window_delay` is the end of UP midway between the latest pulse read in window and the earliest read out. Where every
pulse reads the same way, the train moves by its own span (at most twice) and the readings of all trains are
bracketed together. The fit stops if a longer pulse reads in window after a shorter one has read out.

Each pulse of the train follows one only 20 ps shorter, so its ramp starts where it does in a train of pulses near
the edge. The bisection reads the second of two equal pulses after a full ramp instead, and at ss_hot that puts the
edge 23 ps later. The bisection figures below are bench model's `window_delay` (latest end read in window, 20 ps
resolution) from its runs in the last whole CI run. The train's are from `fit_window()` alone with the header and
cell netlist that signoff wrote for bench model, all on the schematic netlists.

| Corner | Bisection (12 runs) | Train (3 runs) | Difference |
|---|---|---|---|
| tt | 3.6166 ns | 3.6167 ns | +0.1 ps |
| ff_cold | 3.2045 ns | 3.2070 ns | +2.5 ps |
| ss_hot | 3.9449 ns | 3.9220 ns | -22.9 ps |

At tt the three runs took 105 s on one process, where the bisection took 176 s in a bench model run on the same
machine. The train covers 220 ps. At ff_cold the second estimate fell 74 ps above the edge, which a train of eight
leads missed, so the train has twelve.

The divider fit stops at 28 ns instead of 36 ns, since the third `div_clk` edge comes at 22.4 to 22.9 ns at tt,
ss_hot and ff_cold, and its largest step is a fiftieth of the oscillator period (8.2 ps) instead of a hundredth.
`divider_delay` moves from 295.61 to 295.96 ps at tt and from 364.98 to 365.41 ps at ss_hot (divider deck alone, two
at a time), and the run takes 12 s instead of 26 s at tt. The shorter run alone leaves the delay within 0.02 ps.

The loaded oscillator runs were tried shorter and coarser, and none of these changes was kept, because none keeps the
frequency within 10 ppm of the present runs (27 ns at a 5 ps step):

| Trial | Result |
|---|---|
| 8 ps step | 686 to 810 ppm below the 5 ps runs at eight points (bands 4, 14 and 20 at tt, 19 at ff_cold, 8 at ss_hot). After the trapezoidal rule's phase error is taken out of both (a tone at f reads f' with tan(pi f' h) = pi f h), they still differ by 3 to 78 ppm |
| 10 ps step | 52 ppm apart after the same correction (band 14 at 0.878 V, tt) |
| Shorter run | In the 21 fit runs of bench model in the last whole CI run, the tank's zero crossings from 15 to 27 ns give a frequency up to 94 ppm from the measured divider period's, and those from 5 to 15 ns up to 212 ppm. The oscillator is still settling, and the measured period ends between 22.6 and 24.5 ns, so the value depends on where the run stops |
| Operating point | 5.8 s of a run of 45 to 60 s, left as it is |

Note that the same phase error puts the 5 ps runs themselves about 490 ppm below the frequency that a vanishing
step would give. The model takes the fitted table as it stands, and at 40 MHz/V that is about 30 mV of vtune.

A 20 ps step in the oscillator start run gave 409.7 ns at tt (401.7 ns at 10 ps) and 485.0 ns at ss_hot (479.2 ns)
in 104 s and 88 s, against about 176 s. It was not kept, because that 8 ns alone moved the model's lock_time at tt
from 36.59 to 34.77 us.

With these changes bench model gives the same figures in less time. The new runs below are `signoff sim` on the
schematic netlists, one corner at a time, while other simulations shared the machine. The earlier figures are the
last whole CI run's, and 8.7 minutes is the earlier bench alone at tt.

| Figure | tt, earlier | tt, now | ss_hot, earlier | ss_hot, now |
|---|---|---|---|---|
| lock_time_us | 36.59 | 36.59 | 35.95 | 35.95 |
| phase_margin_deg | 69.20 | 69.20 | 69.57 | 69.57 |
| bandwidth_mhz | 0.9021 | 0.9021 | 0.8677 | 0.8677 |
| frac_spur_dbc | -57.90 | -57.90 | -60.05 | -60.06 |
| Bench wall time | 8.7 min alone, 21.4 min in CI | 6.0 min | 21.1 min in CI | 6.4 min |

Every other figure of both corners is unchanged too. In the tt run the oscillator fit's seven runs took 4.1 minutes
with the divider, bias and oscillator start fits beside them, and the window fit ended 1.1 minutes after the filter
fit. The model is now built while the blocks are fitted. With the divider hold in the logic, the model and the
counters, the bench took 6.8 minutes at tt on a busier machine (lock_time 28.35 us).

For development you can run the bench on a given parameters file with
`python3 benches/model.py --params tests/cases/model_params_tt.txt --fit-folder RUN --netlist
build/extracted/prescaler.spice --workdir /tmp/model`, where RUN is the folder of an earlier bench model run (for
example `build/signoff/nicfracn.sim.model/spec/model/tt`), whose divider, output load and oscillator start runs give
the coupling, and `--netlist` gives the prescaler subcircuit.

## Results

Bench model on the schematic netlists at commit 82b3efc, with `signoff sim signoff/nicfracn.toml model --corner
CORNER -j 2`, one corner at a time while other simulations shared the machine (load average about 7 on 8 cores).
Every figure below comes from the model, with its parameters fitted to the schematic blocks at the corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_time_us (at N) | 32.68 (23.65) | 35.50 (24.05) | 33.89 (23.95) |
| lock_time_n24p46_us | 28.36 | 31.02 | 28.14 |
| phase_margin_deg (at N) | 69.19 (24.60) | 68.72 (24.45) | 61.43 (23.95) |
| phase_margin_n24p46_deg | 69.26 | 68.72 | 68.88 |
| lock_entry_error_ppm (at N) | 37.3 (23.65) | 66.1 (24.05) | 303.5 (23.95) |
| search_end_us | 19.82 | 19.82 | 19.82 |
| lock_band (fit_lock_band) | 14 (14) | 8 (8) | 19 (19) |
| lock_vtune_v | 0.890 | 0.826 | 0.913 |
| lock_gain_mhz_per_v | 40.21 | 38.18 | 27.68 |
| crossover_mhz | 0.614 | 0.575 | 0.441 |
| bandwidth_mhz | 0.903 | 0.868 | 0.613 |
| step_residual_pct | 80.25 | 83.62 | 83.91 |
| linear_residual_pct | 79.54 | 83.55 | 83.37 |
| pump_pulse_min_ns | 0.529 | 0.520 | 0.533 |
| pump_pulse_min_n23p41_ns | 0.444 | 0.434 | 0.447 |
| Model runs (34, two at a time) | 16.6 s | 13.6 s | 14.9 s |
| Bench wall time, alone | 10.70 min | 8.05 min | 8.85 min |

Over the range the lock times are 26.20 to 32.68 us at tt, 26.20 to 35.50 us at ss_hot and 27.41 to 33.89 us at
ff_cold, and the margins 69.19 to 70.33, 68.72 to 71.13 and 61.43 to 69.39 deg.

The 13 oscillator runs take most of the bench's time, and the 34 model runs add 0.3 minutes. The same bench at tt
took 5.87 minutes with the window's table and the 24.46 runs alone (commit 7f79b5a), and 7.46 minutes with the
present fit at a quieter hour (commit 67bfc93), so the rail-to-rail table costs about 1.6 minutes and the rest of
the spread is the machine's load.

### Spurs and coupling

These runs simulate the extracted prescaler of the layout (`layout/prescaler.tcl` at commit 2571372, merged) and the
schematics of every other cell. Each is `MODEL_FIT_PARALLEL=1 signoff sim signoff/nicfracn.toml model --corner CORNER
-j 1` at commit 9c08f8e, one corner at a time on a machine shared with other simulations. Every figure comes from the
model, with Cc and the capacitance of `ps_out` from the extracted prescaler layout and the other parameters fitted at
the corner. ff_cold ran at commit ef045c4, whose changes since 9c08f8e are in this page and a test only.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Capacitors in the extracted prescaler | 164 | 164 | 164 |
| coupling_cc_direct_ff (capacitors between ck and ps_out) | 0 | 0 | 0 |
| coupling_cc_ff (through the cell, its nets floating) | 0.0549 | 0.0549 | 0.0549 |
| coupling_prescaler_ps_out_ff | 2.425 | 2.425 | 2.425 |
| coupling_gate_loads_ff | 23.009 | 22.776 | 23.619 |
| coupling_wire_ff | 15.0 | 15.0 | 15.0 |
| coupling_node_total_ff | 40.434 | 40.200 | 41.044 |
| coupling_slew_v_per_ns (rising ps_out) | 13.117 | 10.791 | 15.906 |
| ps_out rises, falls (share of the cycle after the tank) | 0.662, 0.822 | 0.823, 0.030 | 0.523, 0.654 |
| Tank swing, tank capacitance | 1.115 V, 1.694 pF | 0.848 V, 1.694 pF | 1.308 V, 1.694 pF |
| Reverse kick on the rise, on the fall | -13.68, -11.40 urad | +14.43, -32.11 urad | -23.16, +13.27 urad |
| Bench wall time | 16.8 min | 17.1 min | 17.3 min |

The spur lines at 24.46, with the offset of each line from the carrier in brackets. A line marked alone is the
coupling's own line, from the run less the uncoupled run.

| Figure | Coupling | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| frac_spur_dbc (row frac_spur) | 1 x | -58.76 (4 MHz) | -59.83 (4 MHz) | -56.90 (4 MHz) |
| frac_spur_x10_dbc | 10 x | -58.80 (4 MHz) | -59.77 (4 MHz) | -56.95 (4 MHz) |
| frac_spur_x100_dbc | 100 x | -58.63 (1 MHz) | -59.19 (4 MHz) | -57.57 (4 MHz) |
| frac_spur_modulator_dbc, frac_spur_pump_dbc | none | -58.76, -58.76 | -59.82, -59.83 | -56.89, -56.90 |
| frac_spur_forward_x1_dbc, alone | 1 x | -145.14 | -139.35 | -106.09 |
| frac_spur_forward_x10_dbc, alone | 10 x | -126.27 | -126.51 | -106.56 |
| frac_spur_forward_x100_dbc, alone | 100 x | -131.67 | -114.47 | -103.05 |
| frac_spur_reverse_x1_dbc, alone | 1 x | -94.82 (1 MHz) | -98.39 (1 MHz) | -102.16 (1 MHz) |
| frac_spur_reverse_x10_dbc, alone | 10 x | -74.57 (1 MHz) | -78.72 (1 MHz) | -82.14 (1 MHz) |
| frac_spur_reverse_x100_dbc, alone | 100 x | -54.45 (1 MHz) | -58.71 (1 MHz) | -51.41 (4 MHz) |
| frac_spur_coupling_x1_dbc, both ways alone | 1 x | -94.82 (1 MHz) | -98.40 (1 MHz) | -102.03 (1 MHz) |
| frac_spur_coupling_x100_dbc, both ways alone | 100 x | -54.45 (1 MHz) | -58.71 (1 MHz) | -51.41 (4 MHz) |
| frac_spur_fixed_instant_forward_x1_dbc, bound, alone | 1 x | -119.00 (8 MHz) | -119.66 (1 MHz) | -116.34 (8 MHz) |
| frac_spur_fixed_instant_forward_x10_dbc, bound, alone | 10 x | -99.17 (8 MHz) | -99.89 (8 MHz) | -96.44 (8 MHz) |
| frac_spur_fixed_instant_forward_x100_dbc, bound, alone | 100 x | -80.15 (8 MHz) | -80.89 (8 MHz) | -77.41 (8 MHz) |
| frac_spur_fixed_instant_coupling_x1_dbc, bound with the reverse path, alone | 1 x | -95.02 (1 MHz) | -98.58 (1 MHz) | -102.53 (1 MHz) |
| frac_spur_fixed_instant_dbc, bound, whole model | 1 x | -58.76 | -59.83 | -56.91 |
| frac_spur_fixed_instant_x100_dbc, bound, whole model | 100 x | -58.64 | -58.89 | -57.57 |

The modulator's own line sets frac_spur at every corner, and the coupling's own line lies 36 dB (tt), 39 dB (ss_hot)
and 45 dB (ff_cold) below it at the extracted Cc. The reverse path sets the coupling's line and grows by 20 dB for
each tenfold Cc, as does the forward path in the fixed-instant form. The forward path in the retimed form does not
move with Cc, because every retimed edge reads the same point of the coupled waveform, so what it prints is the
numerical floor of the run. Three parts of the prediction are upper bounds: Cc with the cell's nets floating, the
driver's impedance taken as infinite, and the reverse path's charge put straight into an ideal LC tank. The
fixed-instant form is a further bound on the forward path.

The other rows of bench model stay met at tt with the extracted prescaler: lock_time 31.72 us (at 24.25), phase_margin
65.17 deg (at 24.55), loop_bandwidth 1.0188 MHz and lock_frequency 20.295 ppm (at 24.25). At ss_hot they are 35.05 us
(at 23.90), 62.86 deg (at 24.50), 1.1116 MHz and 26.866 ppm (at 24.05). At ff_cold they are 28.89 us (at 24.05), 65.62
deg (at 24.55), 1.0763 MHz and 4.664 ppm (at 24.05).

The prescaler was then redrawn with its columns reordered and flop 3 mirrored (layout branch at 33ec218, merged in
commit 1d8ee21), and bench model ran again on it with the same command at commit 1d8ee21. Its extraction still has
no capacitor straight from `ck` to `ps_out`. The coupling's own line stays 34 dB (tt) and 36 dB (ss_hot) below the
modulator's, and every row of the bench is met at both corners. ff_cold was not run on this layout.

| Figure | tt | ss_hot |
|---|---|---|
| Capacitors in the extracted prescaler | 165 | 165 |
| coupling_cc_ff (through the cell, its nets floating) | 0.0656 | 0.0656 |
| coupling_prescaler_ps_out_ff | 2.142 | 2.142 |
| coupling_node_total_ff | 40.151 | 39.918 |
| coupling_slew_v_per_ns | 13.361 | 11.037 |
| Reverse kick on the rise, on the fall | -17.98, -11.48 urad | +13.79, -38.94 urad |
| frac_spur_dbc (row frac_spur) | -58.83 (4 MHz) | -59.83 (4 MHz) |
| frac_spur_x10_dbc, frac_spur_x100_dbc | -58.87 (4 MHz), -56.53 (1 MHz) | -59.78 (4 MHz), -58.93 (6 MHz) |
| frac_spur_modulator_dbc | -58.82 | -59.83 |
| frac_spur_forward_x1_dbc, _x10, _x100, alone | -147.66, -120.16, -110.38 | -144.57, -126.99, -114.55 |
| frac_spur_reverse_x1_dbc, _x10, _x100, alone | -93.18, -73.14, -53.02 (1 MHz) | -95.31, -75.34, -55.35 (1 MHz) |
| frac_spur_fixed_instant_forward_x1_dbc, _x10, _x100, bound, alone | -117.64, -97.80, -78.97 (8 MHz) | -118.01, -98.12, -79.30 (8 MHz) |
| frac_spur_fixed_instant_coupling_x1_dbc, bound with the reverse path, alone | -93.04 (1 MHz) | -95.21 (1 MHz) |
| frac_spur_fixed_instant_dbc, bound, whole model | -58.83 | -59.83 |
| lock_time_us, phase_margin_deg, bandwidth_mhz, lock_frequency_error_ppm | 31.72, 65.17, 1.0110, 20.297 | 35.08, 62.85, 1.1111, 27.016 |
| Bench wall time | 17.7 min | 16.3 min |

Before the layout, the coupling was a wire estimate of 0.2 fF on 15 fF, with the gate loads on `ps_out` left out and
the slew taken as that of a full-swing sine. In the run of commit 82b3efc it gave -57.92 dBc at tt.

### Tuning table

The rail-to-rail tables in the lock band at 24.46, as the slope of each segment:

| Corner (band) | 0 V to the first point | Steepest segment | Last point to the supply |
|---|---|---|---|
| tt (14) | 2.7 MHz/V to 0.27 V | 40.3 MHz/V, 0.88 to 0.93 V | 9.6 MHz/V from 1.53 V |
| ss_hot (8) | 5.8 MHz/V to 0.26 V | 38.2 MHz/V, 0.78 to 0.83 V | 3.7 MHz/V from 1.45 V |
| ff_cold (19) | 1.1 MHz/V to 0.29 V | 40.2 MHz/V, 0.93 to 1.13 V | 16.4 MHz/V from 1.61 V |

At ff_cold the table gives 7.6 MHz/V from 0.57 to 0.69 V and 13.7 MHz/V from 0.69 to 0.81 V, where the search
leaves the lock points of five ratios (0.70 to 0.80 V, 12.0 to 13.9 MHz/V in their own bands).

### Range of N at ff_cold

| N | Lock time (us) | Error at lock (ppm) | Band, code | vtune (V) | Gain (MHz/V) | Margin (deg) |
|---|---|---|---|---|---|---|
| 23.40 | 32.41 | +163.1 | 28, 5 | 0.697 | 12.0 | 63.89 |
| 23.85 | 30.10 | -0.1 | 24, 5 | 0.798 | 12.7 | 64.35 |
| 23.95 | 33.89 | +303.5 | 23, 4 | 0.695 | 12.9 | 61.43 |
| 24.30 | 32.50 | +74.8 | 20, 4 | 0.699 | 13.5 | 61.86 |
| 24.55 | 28.38 | +16.7 | 18, 4 | 0.760 | 13.9 | 62.14 |
| the other 21 | 27.41 to 31.60 | -0.9 to +28.5 | | 0.827 to 1.097 | 19.0 to 40.9 | 66.75 to 69.39 |

Note that lock asserts before the output is within 100 ppm at 23.40 and 23.95 at ff_cold (163.1 and 303.5 ppm,
averaged over the modulator period up to the assertion), because the lock detector checks the window and the slip
count but not the frequency. lock_time is not affected, since it also waits for 1 ppm.

### phase_margin at ff_cold

The row is met in the run above, but only just. At 23.50 the search can end in band 27 or band 28, and a change of
the model as small as the reverse path's kicks moved it from one to the other. In band 27 the lock point is 0.602 V
with 6.8 MHz/V, a sixth of the gain at the window centre, and the margin is 54.72 deg. The lock point lies 0.34 V
below the centre because the tuning from 0.6 to 0.93 V covers only about 5 MHz at ff_cold, against a band step of
about 12 MHz. The fix belongs to the oscillator, whose varactor gain must vary at most two times from 0.3 to 0.7 of
the supply.

| Run | Table | phase_margin at ff_cold |
|---|---|---|
| 24.46 and three margin runs (2.34, 2.40 and 2.46 GHz), the README's whole CI run of commit 4868374 | 5 points from 0.3 to 0.7 of the supply | 60.24 deg at 2.34 GHz, 9.3 MHz/V |
| 26 runs, table from rail to rail with one round of two points, commit c320d5b | 9 points, 0.57 to 0.81 V as one segment | 57.35 deg at 23.95, 10.0 MHz/V |
| 26 runs, two rounds of two points, commit 67bfc93 | 11 points, a point at 0.69 V | 54.72 deg at 23.50 (band 27, 0.602 V, 6.8 MHz/V), below 55 |
| the same with the reverse path, commit 82b3efc | 11 points, the same fit | 61.43 deg at 23.95, with 23.50 in band 28 at 1.097 V (68.87 deg) |

Each table resolved more of the curve's low end, where the coarser tables had drawn a chord across the bend. The
last two runs differ only in the search's choice at 23.50, so the row stays at risk at ff_cold until the
oscillator's gain is flatter.

Note that the oscillator's gain in these figures is the static slope of the fitted curve. On the transistor loop's
time scale the varactor's gate bias lowers it to about 0.85 of that (doc/loop.md), which the parameters file cannot
carry.

### Frequency in lock with the tuning monitor

These runs have the tuning monitor's fit among the block fits and the logic's lock rules that count a cycle
towards lock only while vtune is inside the window. Each is `signoff sim signoff/nicfracn.toml model --corner CORNER
-j 2` on the schematic netlists, one corner at a time, at commit e82cea4 for tt and in the work tree before commit
ba63b9e for ff_cold (that commit changed only this page and added `tests/cases/logic_params_tt.txt`). Every figure
comes from the model fitted to the schematic blocks at the corner. The README's figures are those of the whole CI
run of a89b7df, before the monitor and the new lock rules.

| Figure | tt, README | tt | ff_cold, README | ff_cold |
|---|---|---|---|---|
| lock_time_us (at N) | 31.27 (23.60) | 31.70 (24.25) | 28.92 (24.05) | 28.91 (24.05) |
| phase_margin_deg (at N) | 65.86 (24.55) | 65.86 (24.55) | 66.17 (24.55) | 66.18 (24.55) |
| bandwidth_mhz | 1.004 | 1.0142 | | 1.0649 |
| frac_spur_wire_estimate_dbc | -58.49 | -58.41 | -56.64 | -56.64 |
| lock_frequency_error_ppm (at N) | | 20.11 (24.25) | | 4.758 (24.50) |
| lock_entry_error_ppm (at N) | 17.0 | 21.02 (24.25) | 8.8 | 6.50 (24.05) |
| Bench wall time | | 13.5 min | | 16.0 min |

The row lock_frequency is met at both corners. At tt its worst window starts at 26.20 us, the cycle where lock
first asserts at 24.25, while the loop still settles from 21 ppm. No ratio of the range takes vtune to a rail at
either corner, so the false lock of the design review (414 ppm with vtune at 0 V) does not occur in these runs. The
unit tests give the measurement records that assert lock while still 80 ppm off, which it must report.

To separate the new lock rules from the new fit, the same 26 runs were repeated on the same two parameters files
with the model built from the logic and model sources of commit 853593d, before the rules, outside signoff. With
the rules, lock first asserts later at the ratios below, where acquisition takes vtune well below the monitor's low
threshold (0.450 V at tt, 0.472 V at ff_cold). At 24.25 at tt vtune touched 0.443 V at 19.90 us, before the lock
count starts, and lock was not delayed.

| Corner | N | vtune's least value in acquisition | Lock first asserts, before the rules | With the rules |
|---|---|---|---|---|
| tt | 23.40, 23.60, 23.65 | 0.338, 0.384, 0.270 V | 26.20 us | 26.65, 26.55, 26.65 us |
| tt | 23.70, 23.75, 23.80 | 0.117, 0.099, 0.132 V | 26.20, 26.25, 26.20 us | 26.70, 26.75, 26.70 us |
| ff_cold | 24.05, 24.55 | 0.284, 0.242 V | 26.20 us | 26.55, 26.60 us |

lock_time moves only where it is set by the first assertion, which is 23.75 at tt (26.25 to 26.75 us, +0.50 us).
Everywhere else the 1 ppm hold comes later, and the worst lock_time is the same with and without the rules at both
corners (31.70 us at 24.25, 28.91 us at 24.05). The move of the tt figure from the README's 31.27 us comes from
the new fit, whose decks carry the monitor's loads, and not from the rules. Before the rules
lock_frequency read 20.11 ppm at tt and 6.249 ppm at ff_cold (24.05), so the wait lowers the ff_cold figure.

| Run | Result |
|---|---|
| ff_cold, commit 79ba5fb (monitor cell before its larger input pairs) | met, 4.992 ppm at 24.05, lock_time 28.91 us |
| tt, commit 79ba5fb | no figure: the oscillator fit's run in band 11 at 1.26 V stopped with "out of range for cosh" in a varactor during gmin stepping. The fit decks now carry the monitor as its gate load, which removed it |
| tt, commit e82cea4 | met, 20.11 ppm at 24.25 |
| ff_cold, work tree before ba63b9e | met, 4.758 ppm at 24.50 |

ss_hot was not run with the monitor.

## Tests

`tests/test_model_blocks.py` builds the blocks with `tests/model_blocks_tb.sv` and checks each against its equation:
the oscillator's frequency and phase, the divider's counts at ratios 27, 16 and 31 and its delay, the pump charge
with the reference first and with the divider first, a window that rejects a pulse longer than its delay, and the
filter against a matrix exponential computed in the test, and the coupling table's lookup between points and across
the cycle's end. A garbled or missing coupling table must stop the testbench. `tests/test_model_measure.py` checks
the measurements on signals with known answers, and garbled or missing inputs: the worst lock time and the least
margin picked in both orders, the frequency error where lock first asserts, the frequency error in lock (an error
that ends before lock, one that halves the first window, a late loss, the last window that fits, the worse of two
spans in both orders, and records where lock never asserts or asserts too late for a window), the ratio settings
on M = 20, and the coupled waveform of a clock with a known fundamental, third harmonic and lag. The coupling's tests
read `tests/cases/model_prescaler_extracted.spice`, a prescaler written by hand in the form of the extraction with a
known Cc and `ps_out` total, and check capacitors between `ck` and `ps_out` in both node orders, a chain through a
floating net, a net held by the level above, the schematic's cell without capacitors, and a missing subcircuit, a
garbled or negative value, a line without a value, a duplicate and an unclosed subcircuit, each of which must fail.
They also check the shift table's sign and scale, the slews of known edges in both polarities, the gate loads from
known charges, and the bench's sums from a netlist and a fit folder.
`tests/test_oscillator_fit.py` checks that the refinement goes where a known curve bends and that a rail point without
a frequency moves inwards. `tests/test_logic_params.py` gives `scripts/logic_params.py` a finished run and checks the
header, and gives it an unfinished run, a failed one, a log that names no run, a file that lacks a key, a missing
file and a run at ss_hot, each of which it must refuse.
