# Logic

The logic sets the PLL up from reset, finds the oscillator band, decides lock and holds the ratio that the divider
uses in each reference cycle. It runs in three clock domains. The registers run on the SoC's pclk, the sequencer
on the reference (ref_clk), and the modulator with its ratio register on the retimed divider output (div_clk). The
top is `nicfracn_logic` in rtl/nicfracn_logic.sv, synthesisable SystemVerilog with one module a file.

| Module | File | Domain | Content |
|---|---|---|---|
| nicfracn_logic | rtl/nicfracn_logic.sv | all | Top, reset synchronisers, gating of preset and en_cp by a lost reference |
| registers | rtl/registers.sv | pclk | APB registers, commit check, holding register, status and sticky flags |
| sequencer | rtl/sequencer.sv | reference | Start-up states, analog controls, PUMP table, relock, ACQUIRE time-out |
| band_search | rtl/band_search.sv | reference | Target 64 N, five binary steps and the neighbour step, cal_fail |
| lock_detector | rtl/lock_detector.sv | reference | Count of good cycles, slip check, misses in lock |
| divider_domain | rtl/divider_domain.sv | divider | Ratio set, modulator restart, forced ratio 24, period count, reference monitor |
| mash111 | rtl/mash111.sv | divider | MASH 1-1-1 modulator (doc/modulator.md) |
| bus_sync | rtl/bus_sync.sv | two | Bus crossing by request and acknowledge |
| synchroniser | rtl/synchroniser.sv | one | Two-flop synchroniser |
| reset_sync | rtl/reset_sync.sv | one | Reset with asynchronous assertion and synchronous release |

The ngspice co-simulation (rtl/modulator_cosim.sv) wraps divider_domain, so the transistor loop runs the same RTL
as the chip with its settings fixed at build time (doc/modulator.md).

## Ports

| Port | Dir | Domain | Description |
|---|---|---|---|
| rst_n | in | async | Reset, active low, released synchronously in each domain |
| ref_clk | in | reference | Reference after the kit buffer |
| in_window | in | async | Lock window bit, through a two-flop synchroniser on ref_clk |
| tune_low, tune_high | in | async | Tuning monitor, vtune below or above the tuning window, through a two-flop synchroniser on ref_clk |
| count[11:0] | in | prescaler | freq_counter value, read through a synchroniser 10 cycles after count_window falls |
| count_window | out | reference | High for exactly 256 reference cycles in each search step |
| count_clear | out | reference | Clears freq_counter, high for 4 cycles and low 1 cycle before the window |
| en_bias, en_vco, en_cp, offset_en, preset | out | reference | Analog controls, active high. en_cp also releases the detector's reset |
| div_hold | out | reference | Holds the divider's counters loaded, high for the last 4 cycles of PREPARE |
| band[4:0] | out | reference | Capacitor bank code, a higher code gives a lower frequency |
| pump_code[2:0] | out | reference | Pump current code, Icp = 75 uA x code |
| div_clk | in | divider | Retimed divider output |
| ratio[4:0] | out | divider | Ratio for the next divider period, 24 during the search |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[15:0] | in | pclk | APB |
| prdata[15:0], pready, pslverr | out | pclk | APB read data, always ready, error response |
| lock, lock_lost | out | pclk | Locked, and sticky loss of lock or of the reference |

preset and en_cp are the only outputs that two domains drive. A lost reference stops the sequencer's own clock, so
the divider domain's ref_lost flop closes the preset and turns the pump off directly.

## Registers

Every register is 16 bits wide. A write to an address above 8 answers pslverr, and so does a read.

| Addr | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | CTRL | 0 enable | 1 | Runs the sequencer. 0 turns every analog block off and closes the preset |
| | | 1 frac_en | 1 | Fractional mode. With 0, K is taken as 0 |
| | | 2 offset_en | 1 | Pump offset current. It reaches the pump only with frac_en |
| | | 3 auto_relock | 1 | A new search after a loss of lock |
| | | 4 band_force | 0 | Skip the search and use BAND and PUMP |
| | | 5 commit | 0 | Write 1 to check and apply the set. Reads 0 |
| 1 | NINT | 4:0 | 24 | Nint, 19 to 27 with frac_en, 16 to 31 without |
| 2 | NUM | 15:0 | 23 | K, below M |
| 3 | DEN | 15:0 | 50 | M, at least 2 |
| 4 | SEED | 15:0 | 15 | Start value of the third accumulator, below M |
| 5 | BAND | 4:0 | 16 | Write: forced band. Read: the band on the output, the trial band during a search |
| 6 | PUMP | 2:0 | 4 | Write: forced pump code. Read: the code on the output |
| 7 | LOCKCFG | 9:0 | 640 | Good reference cycles in a row to assert lock, at least 100 |
| | | 15:10 | 4 | Misses in a row allowed in lock. One more drops it |
| 8 | STATUS | 0 locked | 0 | Same as the lock output |
| | | 1 lock_lost | 0 | Sticky loss of lock or of the reference. Write 1 to clear |
| | | 2 ref_lost | 0 | No reference edge in 8 divider periods, live |
| | | 3 cal_fail | 0 | The last search ended more than half a band step plus two counts from the target |
| | | 4 cfg_error | 0 | The last commit was refused. A legal commit clears it |
| | | 5 pending | 0 | A committed set is on its way to the reference and divider domains |
| | | 6 lock_timeout | 0 | Sticky, ACQUIRE ran 4096 reference cycles without lock. Write 1 to clear |
| | | 11:8 state | 0 | Sequencer state (table below) |

The registers at addresses 0 to 7 are shadows. Nothing that you write to them acts until you commit, except CTRL's
enable and auto_relock, which act at once. A commit checks the whole set: Nint for the mode, K below M, M at least 2,
seed below M, a lock count of at least 100, and enable set. A lock count below 100 would assert lock on fewer cycles
than one slip check spans. A set with enable clear is refused because the divider domain takes a set only while the
oscillator runs, so its transfer could not finish. A legal set is copied into a holding register, which passes by
request and acknowledge to the divider domain at its next edge and to the sequencer at its next reference edge. The
modulator then restarts from its start state and a new search starts. The holding register is released only when both
domains have acknowledged, and STATUS.pending shows the transfer. An illegal set is refused whole, cfg_error is set,
and the running ratio is kept.

While a transfer is pending, a write to a shadow register answers pslverr and changes nothing, and CTRL is no
exception (enable and auto_relock included). A transfer takes a few reference and divider cycles, so poll
STATUS.pending before the next write.

The committed offset_en is CTRL's offset_en and frac_en, so the pump's offset current is off in integer mode whatever
you write. In integer mode the modulator does not move the divider edges, and the offset would only add static phase
error.

To move from one fraction to another, write NUM and DEN in either order and then commit. For example, 24.46 to 24.6
is NUM = 60, DEN = 100 and CTRL = 0x002F.

## Sequence

The sequencer goes from OFF to BIAS one cycle after reset is released, with the preset closed, and on through the states below without any register access.

| Code | State | Outputs | Leaves |
|---|---|---|---|
| 0 | OFF | All off, preset closed | When enable is 1 |
| 1 | BIAS | en_bias | After 2 us |
| 2 | OSCILLATOR | en_bias, en_vco | After 1 us |
| 3 | SEARCH | Ratio forced to 24, trial bands | When the search ends, to PREPARE or CAL_FAIL |
| 4 | PREPARE | Chosen band and PUMP code, ratio released, preset still closed, div_hold in the last 4 cycles | After 16 cycles |
| 5 | ACQUIRE | Preset open, en_cp | When lock is detected. After 4096 cycles without it, to SEARCH with auto_relock |
| 6 | LOCKED | As ACQUIRE, lock | When the detector is unlocked, to SEARCH with auto_relock, else ACQUIRE |
| 7 | CAL_FAIL | Preset closed, pump off, cal_fail | On a commit |
| 8 | REF_WAIT | Preset closed, pump off | When the reference is back, to SEARCH |

div_hold falls at the reference edge at which en_cp rises. The counters then run on from their last load, so the
first divider edge comes one period after that load and the detector pairs it with the next reference edge. Without
the hold the pump started at whatever phase the search left, and at ff_cold the model's first DN pulses of 6.5 ns
drove vtune to ground (doc/design_failures.rst). The logic bench's lock_24p46 case checks the longest detector pulse
over the first 20 cycles after the pump starts against 4 ns: 2.74 ns with the hold and 4.48 ns without it (logic
bench, model at tt).

A commit in any state from SEARCH on starts a new search. With band_force, SEARCH passes straight to PREPARE
with the forced band and pump code.

### Band search

The search first finds the target 64 N in sixteenths of a count, from Nint and a ten-cycle restoring division of K by
M. With the ratio forced to 24 (S = 0) the prescaler divides by 4, so the count over 256 reference cycles is the
oscillator frequency times 0.64 us, 1.5625 MHz a count. Each step sets a trial band, waits 8 cycles, clears the
counter, opens the window for 256 cycles and reads the count 10 cycles after it closes, 274 cycles in all.

Five binary steps keep each band bit while the count is still above the target. The last step has measured one of
the two bands on either side of the target, and a sixth step measures the other one. The nearer of the two is kept.
cal_fail is set when the nearer one is more than half their difference plus two counts from the target, which only
happens outside the bank's range. The whole search takes 16.5 us.

The search measures every band with the preset holding vtune at half the supply, so the band it keeps is the one
whose frequency at mid-window lies nearest the target. The loop then tunes away from mid-window by the rest of the
error. On the centred oscillator the lock point stays well inside the tuning window (0.25 to 0.75 times the supply)
at every setting that was run. The table gives the band and the mean vtune in lock from one run of bench model at
each corner (`signoff sim signoff/nicfracn.toml model --corner tt`, and `--corner ss_hot`). They are model figures,
with every block fitted on the schematic netlists at the corner. The 23.41 row is read from the records of that
bench's n23p41 run.

| Setting | Band (tt) | vtune (tt) | From mid-window (tt) | Band (ss_hot) | vtune (ss_hot) | From mid-window (ss_hot) |
|---|---|---|---|---|---|---|
| 24.46 | 14 | 0.887 V | -0.013 V | 8 | 0.849 V | -0.006 V |
| 23 + 26869/65535 | 22 | 0.947 V | +0.047 V | 15 | 1.099 V | +0.244 V |
| 23.4 (2.34 GHz) | 22 | 0.914 V | +0.014 V | 15 | 1.054 V | +0.199 V |
| 24 (2.40 GHz) | 17 | 0.763 V | -0.137 V | 11 | 0.977 V | +0.122 V |
| 24.6 (2.46 GHz) | 13 | 0.876 V | -0.024 V | 7 | 0.763 V | -0.092 V |

The lock point moves furthest at ss_hot, where the varactor's steepest point lies below mid-window. A band that is
short of the target at mid-window must then be tuned up the flatter part of the curve, which takes more voltage
than the same error in the other direction. The furthest case that was run, 23.41 at ss_hot, locks 0.18 V inside
the top of the window (1.28 V). Note that the model holds the varactor linear between its table points, and where
the curve flattens this overstates the voltage that the target needs. The search has not been checked at ff_cold, because bench model does not run there yet.

The PUMP code comes from a table indexed by the chosen band, the parameter PUMP_TABLE of nicfracn_logic. The
default is 3'b100 for bands 0 to 29 and 5 for bands 30 and 31. It follows Icp x Kvco / N against the reference band
nearest 2.446 GHz, which holds code 4. Each band's gain is its average over the tuning window in the band tables of
the vco bench at tt, ss_hot and ff_cold (doc/vco.md, Results), and the table takes the nearest code to the mean of
the three corners' ratios. From band 0 to band 31, Kvco / N falls by 1.30 times at tt and ff_cold and by 1.15 times
at ss_hot, less than the square of the frequency (1.37 to 1.47 times), because the tank's swing and with it the
varactor's large-signal curve change from band to band. The bands nearest 2.46 and 2.34 GHz (11 and 20 at tt, 6 and
13 at ss_hot, 16 and 27 at ff_cold) need 3.96 to 4.34 by that rule, so the whole range
stays on 3'b100.

### Lock and loss of lock

The lock detector runs in ACQUIRE and LOCKED on three synchronised inputs: in_window from the lock window and
tune_low and tune_high from the tuning monitor, which compares vtune with 0.25 and 0.75 of the supply. A cycle is
good when in_window is set and neither monitor bit is. Lock is asserted after LOCKCFG[9:0] good cycles in a row,
while a slip check finds exactly 100 divider periods in each 100 reference cycles. Once locked, every cycle that is
not good is a miss, and LOCKCFG[15:10] + 1 misses in a row or one failed slip check unlock the detector.

The monitor is there because the phase window alone can stay set for the whole lock count while acquisition holds
vtune at a rail and the output is several hundred ppm off (doc/design_failures.rst, Model). In lock, it also drops
lock when temperature drift takes vtune out of the window, so that with auto_relock a new search can find a
better band.

The sequencer leaves LOCKED at the first reference edge at which the detector is unlocked, whatever unlocked it, so
that the lock output and the detector never disagree for more than one cycle. Leaving LOCKED toggles loss_toggle,
which sets STATUS.lock_lost on the pclk side. With auto_relock the sequencer then searches again, and without it goes
back to ACQUIRE, where the detector counts from zero. A lost reference also sets lock_lost when it takes the
sequencer from LOCKED to REF_WAIT. A commit or a cleared enable leaves LOCKED without setting lock_lost, because you
asked for it.

ACQUIRE has a time-out of 4096 reference cycles (40.96 us, the sequencer's parameter ACQUIRE_WAIT). When it expires
without lock, STATUS.lock_timeout is set, and with auto_relock the sequencer searches again. Without auto_relock the
sequencer stays in ACQUIRE with the pump on and the time-out starts again. lock_timeout stays set until you write 1
to bit 6 of STATUS.

The reset count of 640 cycles is set by an oscillator that is 0.1 % off. Its phase drifts by 10 ps a reference
cycle, and in the model at tt it stays in the window for at most 300 cycles in a row (bench logic, case
stuck_fast). A window delay of 4 ns at ss_hot can lengthen that run by up to half. Lock is therefore declared 6.4 us
after the phase has settled into the window.

### Lost reference

The divider domain watches a 2-bit Gray count of reference cycles. When it has not changed for 8 divider periods,
ref_lost is set. This drops lock, sets lock_lost, closes the preset and turns the pump off at once, without the
reference clock. When the reference returns, the sequencer sees ref_lost, acknowledges it in REF_WAIT, and starts a
new search once the divider domain has cleared it. The lock output stays low until the sequencer's status shows that
lock was dropped.

## Crossings

| From | To | Signals | Scheme |
|---|---|---|---|
| async | each domain | rst_n | Reset synchroniser, asynchronous assertion |
| pclk | reference | enable, auto_relock | Two-flop synchroniser |
| async | reference | in_window, tune_low, tune_high | Two-flop synchroniser |
| pclk | reference, divider | Committed set | Request toggle and holding register, one acknowledge from each domain |
| reference | pclk | State, lock, cal_fail, loss toggle, time-out toggle, band, pump code | Request and acknowledge (bus_sync) |
| reference | divider | Search flag, lost-reference acknowledge | Two-flop synchroniser |
| reference | divider | Reference count, 2 bits | Gray code, two-flop synchroniser |
| divider | reference | Divider period count, 8 bits | Gray code, two-flop synchroniser whose first flop takes the falling ref_clk edge |
| divider | reference, pclk | ref_lost | Two-flop synchroniser |
| prescaler | reference | count[11:0] | Two-flop synchroniser, read 10 cycles after the window closes |

The first flop of the period count takes the falling edge because in lock the divider edge lies within a few
nanoseconds of the rising reference edge. The count is then sampled half a reference period away from its changes.

## Verification

The bench `logic` (benches/logic.py, `signoff sim signoff/nicfracn.toml logic --corner tt`) runs two tests. An
Icarus testbench (tests/logic/reset_tb.sv) holds reset with all three clocks running, releases it, and counts the
output bits that are X or Z at any nanosecond of the next 5 us. The cases (tests/logic/logic_tb.sv) close the logic's
loops around the real-number model of model/ in Verilator, with the parameters of bench model's fit at tt
(tests/cases/logic_params_tt.txt, written by scripts/logic_params.py, whose header names the run). Each case is a run of its own that prints its checks and counts as one failure
if any check fails, if the run does not finish, or if one of the model's assertions stops it (vtune outside the
rails, a ratio outside 16 to 31, the sequencer outside its states or in LOCKED one edge after its detector was
unlocked).

The cases that move the oscillator take their bands and voltages from the parameter file (the band in lock, its
neighbour, vco_lock_band, monitor_low_v and monitor_high_v), so that a fitted file needs no change to them.

| Case | What it checks |
|---|---|
| lock_24p46 | Lock from reset within 40 us with no register access, search within half a step plus two counts, ratio 24 in every count window, mean ratio 24.46, lock held 20 us |
| integer_24 | The same in integer mode at 24, offset off, ratio 24 in every period |
| fraction_23p41 | The same at 23 + 26869/65535, cycles within 8 of N over 2000 reference cycles |
| unreachable | N = 27, beyond the top band: cal_fail, no lock in 80 us, preset closed |
| window_phase | Target 0.5 MHz below band 11 at the window centre, oscillator start moved by eighths of a prescaler period: band 11 chosen in all eight |
| search_after_modulator | Commit after lock, so that the modulator ran before the search: search ends right, relock |
| reference_stop | Reference stopped for 5 us: lock low within 1 us, ref_lost and lock_lost, preset closed and pump off; relock after |
| num_then_den, den_then_num | 24.46 to 24.6 in both write orders, then relock at a mean ratio of 24.6 |
| illegal_sets | K = 60 with M = 50, Nint = 31 with frac_en, M = 1: each refused with cfg_error, lock and ratio kept |
| pending_write | Commit right after reset release, so that the transfer waits in BIAS for the oscillator: pending, pslverr and no change on a shadow write, pslverr on address 9, a CTRL write of 0 answers pslverr and changes nothing (the sequencer runs on), then the transfer and lock follow in integer mode |
| band_forced | band_force with BAND and PUMP: no count window, both on the outputs, lock |
| stuck_fast | Oscillator held 0.1 % fast after the search: lock never asserted in 100 us |
| lock_loss_search | Lock, then the oscillator moved one band with vtune held: LOCKED left for SEARCH, lock low within 1 us of the move, lock_lost set and ref_lost clear, relock within 40 us with the search right and a mean ratio of 24.46 |
| lock_loss_acquire | The same without auto_relock: LOCKED left for ACQUIRE, relock in the same band with no count window |
| slip_drop | in_window held set, then the band moved with vtune held inside the window: drop by the slip check alone within two slip windows more than the frequency error needs, lock_lost, SEARCH and relock |
| acquire_timeout_search | in_window held clear: SEARCH exactly 4096 reference cycles after ACQUIRE began, lock_timeout set and lock never asserted; with in_window free again, lock after the new search and lock_timeout kept until 1 is written to bit 6 |
| acquire_timeout_wait | The same without auto_relock: ACQUIRE kept with no count window, lock_timeout 4096 cycles after ACQUIRE began, cleared by writing 1 to bit 6 and set again 4096 cycles after the first time-out, then lock from ACQUIRE once in_window is free |
| window_random | After lock, oscillator stopped and in_window changed 1 to 4 cycles apart at random phases for 10 us (seed 20261, a quarter of the changes exactly on a rising reference edge): lock low, lock_lost set, ref_lost clear, no stop by the model's assertion, relock after a commit |
| detector_split | The detector's output held low for one reference cycle in lock, with nothing else changed: lock low within 1 us, lock_lost, SEARCH, relock |
| false_lock | Band vco_lock_band held at half of monitor_low_v, at a ratio 400 ppm above its frequency: the window alone holds for longer than LOCKCFG's count, tune_low is set, and lock never asserts in 100 us |
| drift_after_lock | After lock, vco_drift ramped towards the window edge where the oscillator's gain is larger, reaching it in 100 us: lock held until vtune first leaves the window, drop within 2 us of that and within 1 us of vtune staying outside, lock_lost, SEARCH, relock in another band with vtune inside the window |
| offset_integer | Integer commit at 24 with CTRL's offset_en set: CTRL reads it back, the offset current is never on, lock and a mean ratio of 24 |
| lockcfg_floor | LOCKCFG lock count 99 refused with cfg_error, with lock, ratio and the count of 640 kept and no search; 100 accepted, relock with it |
| commit_disabled | A commit with enable clear: cfg_error and no transfer, the sequencer OFF with the preset closed and the bias off; enable written again without a commit: relock at 24.46 on the old set, cfg_error kept |

A simulator gives every flop the same sampled value, so window_random cannot split one capture of in_window between
two flops as a metastable flop can. It passes on the logic before the synchroniser was added (commit 853593d, run
with the present model). detector_split stands in for the split. On that logic the model's assertion stops it,
because the sequencer stayed in LOCKED.

The figures below are from one run of bench logic (`SIGNOFF_DIR=build/logic python3 benches/logic.py`, tt, work
tree of the commit that brought in the present parameters file). A whole run takes about 70 s, most of it the
Verilator build. They come from the model fitted to the schematics, not from a layout.

| Figure | Value |
|---|---|
| reset_unknowns | 0 |
| bench_failures | 0 of 32 |
| Lock from reset at 24.46 | 26.6 us, band 11, 1.4 MHz below the target |
| Lock from reset at 24 (integer) | 26.1 us, band 14 |
| Lock from reset at 23.41, M = 65535 | 26.1 us, band 19 |
| Relock after the reference returns | 23.4 us |
| Counts of band 11 over the window-phase sweep | 1564 in 4 phases, 1565 in 4, against a target of 1564.22 |
| Longest in-window run with the oscillator 0.1 % fast | 386 cycles |
| Move of one band in lock (band 11 to 12, vtune held at 0.930 V) | -5417 ppm, LOCKED left after 46 reference cycles |
| The same with in_window held set | LOCKED left by the slip check after 0.98 us |
| ACQUIRE time-out | SEARCH 4096 cycles after ACQUIRE began, lock_timeout 4106 and again 4095 cycles later without auto_relock (read by polling STATUS) |
| Longest in-window run, band 11 held at 0.225 V and 400 ppm slow | 926 cycles against a lock count of 640, no lock |
| Drift to the window's high edge in band 11 | vtune first above 1.350 V at -7188 ppm, LOCKED left 278 ns later at -7208 ppm, relock in band 10 at 1.035 to 1.043 V |

tests/faults/logic_search_ratio.patch removes the forced ratio 24. With it, 26 of the 32 cases fail, 21 of them on
the model's check that vtune stays inside the rails, after the search picked band 3 (16 and 11 of the 20 cases that
were there before), in a run of bench logic on a copy of commit 4b7512a with the patch applied.

tests/faults/logic_loss_toggle.patch lets the sequencer leave LOCKED without toggling loss_toggle, so a loss of lock
with the reference running never sets lock_lost. With it, the 20 cases that were there before pass and 6 of the new
ones fail (lock_loss_search, lock_loss_acquire, slip_drop, window_random, detector_split and drift_after_lock), each on
its lock_lost check (bench logic as above on a copy of commit 4b7512a with the patch applied).

A generic Yosys synthesis (`yosys -p "read_slang rtl/*.sv without modulator_cosim.sv; synth -top nicfracn_logic"`)
gives 660 flip-flops and 3174 cells with no latch (commit 6936640).
