# Oscillator

The oscillator is a complementary LC oscillator. An NMOS cross-coupled pair and a PMOS cross-coupled pair drive the tank nodes `tank_p` and `tank_n`, and a PMOS tail source feeds the PMOS pair from vdd. The tank holds the coil, a varactor of three sections tuned by `vtune`, a fixed MIM capacitor and a 5-bit bank of switched MIM capacitors. A buffer turns each tank node into a full-swing CMOS clock.

`spice/vco.spice` connects the coil model and the four leaf cells and adds wire estimates on the tank, `vtune` and both clocks. The four cells contain 107 kit devices (65 transistors, 6 varactors, 23 MIM capacitors and 13 poly resistors, counting a device with a multiplier once). The coil is six SPICE elements and is never drawn.

```
          vdd
           |
          MPT (tail, 140 x MPD)
           |
      +----+----+
     MP1       MP2          cross-coupled, pfet_01v8_lvt
      |  \   /  |
 tank_p    X    tank_n ---- coil, varactors, CFIX, bank, buffer
      |  /   \  |
     MN1       MN2          cross-coupled, nfet_01v8
      |         |
     vss       vss
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| vtune | in | Tuning voltage, 25 % to 75 % of the supply |
| b4..b0 | in | Band code. A 1 switches that bit's capacitors in, so a higher code gives a lower frequency |
| ib | in | 20 uA sink from the bias cell's `ib_vco` |
| en | in | 1 runs the core, the buffers and the varactor bias. 0 turns them all off |
| ck_div | out | Clock from `tank_p` for the prescaler and the retimer's last flop |
| ck_out | out | Clock from `tank_n` for `out_buffer` |

| Cell | Ports |
|---|---|
| vco_core | vdd vss tank_p tank_n ib en |
| vco_varactor | tank_p tank_n vtune vdd vss en |
| vco_bank | vdd vss tank_p tank_n b4 b3 b2 b1 b0 |
| vco_buffer | vdd vss tank_p tank_n en ck_div ck_out |

## Core

`cells/vco_core.sch` takes the bias sink in the diode MPD (two units of W = 4 um, L = 0.5 um). R1 (25 kohm) and C1 (0.8 pF) filter the mirror node, and the 280 units of MPT give a tail of 2.8 mA. MPEN pulls the tail gate to vdd while `en` is low. The diode leaves about 0.66 V across the bias sink at tt.

The PMOS pair is `pfet_01v8_lvt` of W = 280 um at its 0.35 um minimum length, and the NMOS pair is the standard `nfet_01v8` of W = 32 um. The tank sits at 0.89 V at the operating point and near 0.73 V while it oscillates at tt.

The start-up figure is gm·Rp = (gm,n + gm,p)/2 · Rp, with the transconductances taken at the balanced operating point and Rp the coil's parallel resistance at 2.4 GHz. It is at least 2.5 at ss_hot, where the coil's Q falls to 8.2.

## Tank

The coil model (`spice/coil.spice`) is 2.5 nH differential in series with 3.31 ohm. The series resistor has `tc1=0.0035` from 27 C, and each end has 40 fF to a 300 ohm substrate resistance. Its differential Q is 11.0 at 2.4 GHz and 27 C.

`cells/vco_varactor.sch` holds three sections. Each section is a pair of `cap_var_lvt` of L = 0.5 um, one for each tank node, with the well on `vtune`, so the frequency rises with `vtune`. Each gate is coupled to its tank node by a MIM capacitor and biased through a `res_high_po_0p35` resistor from its own tap of a bias ladder. The substrate pins go to `vss`. Note that the kit's symbol writes VM both as the model's own multiplier and as the instance multiplier m, so the capacitance grows with the square of VM. The table counts units of W = 6 um at VM = 1.

| Section | Devices | Gate bias | Varactor | Units | Coupling capacitor | Gate resistor |
|---|---|---|---|---|---|---|
| 1 | C1, C2, CC1, CC2, RG1, RG2 | `bias1`, 0.40 vdd | W = 6.7 um, VM = 3 | 10 | 14.8 um square | 8.4 kohm |
| 2 | C3, C4, CC3, CC4, RG3, RG4 | `bias2`, 0.72 vdd | W = 5.1 um, VM = 2 | 3.4 | 8.6 um square | 19 kohm |
| 3 | C5, C6, CC5, CC6, RG5, RG6 | `bias3`, 0.90 vdd | W = 7.5 um, VM = 3 | 11.3 | 9.8 um square | 6.9 kohm |

The coupling capacitors of sections 1 and 2 are about twice the section's largest capacitance. Section 3's is about 0.8 of it, so that its gate carries only about 0.45 of the tank's swing. This keeps the section's gate-to-well voltage within the kit's 2.0 V with `vtune` at ground, and it moves the section's steepest point closer to its bias, so `bias3` can sit lower. The section is the largest, because less of its capacitance reaches the tank.

The ladder runs from vdd through RL1 (600 ohm), RL2 (1.08 kohm), RL3 (1.92 kohm) and RL4 (2.35 kohm), all `res_high_po_1p41`, to MEN (W = 40 um, L = 0.5 um), which `en` turns off. It draws 0.3 mA, and every tap sees a source resistance of at most 1.5 kohm. CB1, CB2 and CB3 (44, 32 and 40 um square MIM, about 4.2, 2.2 and 3.5 pF) filter the taps.

A single section's capacitance follows a tanh of its gate-to-well voltage. Under the tank's swing its large-signal curve is steepest with the gate about 0.28 of the supply above the well for a coupling capacitor of twice its capacitance, and about 0.2 for section 3's. One section at a fixed 0.78 of the supply gave 11.0 MHz/V 0.25 V below mid-window and 41.8 MHz/V 0.25 V above at ff_cold, because the model's transition voltage moves by about 0.1 V with process and the curve is sharper in the cold. The three biases place the sections' steepest points near 0.12, 0.44 and 0.70 of the supply, so the outer sections' slopes overlap across the window and the small middle section fills the dip between them. The biases are shares of the supply, like the window, so the curve moves with the window from corner to corner. The sizes were chosen from single sections' curves, measured on the oscillator at each corner in transients outside the bench (`vtune` from 0 to 1.4 times the supply), shifted by each bias and added, and then checked on the vco bench.

The bias sets the gate-to-well voltage independently of the tank's common mode, which moves by about 0.15 V between the operating point and full swing and from corner to corner. The gate resistors are chosen for speed, not only for loss. When the oscillation builds up, the tank's common mode falls and the coupling capacitor carries that step onto the gate. With 260 kohm and 30 um coupling capacitors an earlier single section took 0.5 us to return, and the 8 ns band runs read a curve shifted by 0.18 V. Each section's resistor is sized with its capacitance, and every gate is back within 1 % of a step in 30 ns.

The taps must also be stiff, because the gates follow `vtune`. A step on `vtune` couples onto each gate through its varactor, and the gate's excess then drains through its resistor into the tap. With the earlier divider (xhigh_po, about 130 kohm of source resistance, 1.8 pF) that charge held the bias up for a few hundred nanoseconds, so the oscillator's gain on the loop's time scale was 33.5 MHz/V against a static 39.7 MHz/V at tt. The ladder's taps move by at most 4.2 % of the step and recover within a few nanoseconds, so each gate settles with its own time constant and the loop, whose bandwidth is about 1 MHz, sees the static gain. Section 3's gate takes about 40 % of a step through its small coupling capacitor, so its resistor is the shortest. The ladder's thermal noise at the taps (at most 5 nV/√Hz) stays below that of the gate resistors (11 to 18 nV/√Hz), and the tank's Q does not depend on it, because each tap is a virtual ground for the differential swing.

You can see the settling with `ngspice -b scripts/varactor_step.spice` from the project root after `make netlists`. The deck steps `vtune` by 50 mV at mid-window with a 1 ns edge through 1 kohm. The varactor cell is loaded by the coil model, the bank at band 16 and the tank's wire estimates, and a source at half the supply through 20 ohm on each tank node stands in for the core, which holds the tank's common mode. A gate's excess is its move from its DC level as a share of the step. The table gives the slowest of the three gates at each time, from the deck at tt and from copies of it at ss_hot and ff_cold that include the corner's header and set its supply, all on the schematic of commit 33510d9. The single section's figures are those that this document gave for the deck before the change.

| Time after the step | tt | ss_hot | ff_cold | Single section, tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| peak (near 1.6 ns) | 39.8 % | 37.7 % | 41.0 % | 29.1 % | | |
| 5 ns | 16.4 % | 16.4 % | 15.6 % | 17.1 % | | |
| 10 ns | 5.9 % | 6.3 % | 5.9 % | 9.5 % | 7.0 % | 11.3 % |
| 30 ns | 0.53 % | 0.71 % | 0.31 % | 1.0 % | 0.7 % | 1.4 % |
| 100 ns | 0.00 % | 0.00 % | 0.00 % | 0.0 % | | |
| largest tap move | 3.8 % | 3.2 % | 4.2 % | 2.7 % | | |

The peak comes from section 3 and is larger than the single section's, because of its small coupling capacitor. From 10 ns on, the slowest gate is as close to its final value as the single section's was, or closer.

The deck also prints `vtune_load`, the capacitance that the cell and its wire estimate put on `vtune` at 1 MHz with the tank held at half the supply. The loop filter's C3 includes it. At mid-window it is 0.83 pF at tt, 0.69 pF at ss_hot and 0.94 pF at ff_cold, against 0.44, 0.34 and 0.51 pF for the single section (the same AC analysis run outside the bench on the former cell). At 0.3 and 0.7 of the supply the three sections give 0.97 and 0.59 pF at tt, where the single section gave 0.48 and 0.16 pF.

The gate-to-well voltage is largest in section 3 with `vtune` low. `python3 scripts/varactor_voltage.py HEADER NETLIST --vdd V` runs bands 0 and 31 at 0, 0.25, 0.75 and 1 times the supply and prints each section's range over the settled cycles. You give it the header and the cell netlist that a vco bench run leaves in `build/signoff/nicfracn.sim.vco/spec/vco/CORNER/`. Every section stays within the kit's 2.0 V at every corner, from `vtune` at ground to `vtune` at the supply.

| Corner | Inside the window (0.25 to 0.75 vdd) | `vtune` at ground | `vtune` at vdd |
|---|---|---|---|
| tt | -1.32 to +1.40 V | +1.85 V (section 3, band 0) | -1.77 V (section 1, band 0) |
| ss_hot | -1.19 to +1.33 V | +1.75 V (section 3, band 0) | -1.62 V (section 1, band 0) |
| ff_cold | -1.37 to +1.44 V | +1.92 V (section 3, band 0) | -1.85 V (section 1, band 0) |

The figures are from `scripts/varactor_voltage.py` on the header and netlist of each corner's vco bench run of commit 33510d9 (schematic). With section 3 at 0.96 of the supply and a coupling capacitor of twice its capacitance, the same script gave 2.07 V at tt and 2.18 V at ff_cold with `vtune` at ground (commit 719aae9).

## Bank

`cells/vco_bank.sch` holds CFIX (19 um square, about 0.72 pF across the tank) and a binary bank of five bits. Bit k has 2^k units, and every device of the bit carries the multiplier 2^k, so the steps stay binary and every bit settles at the same rate. A unit is a 4.9 um square MIM from each tank node to its bottom plate (`bot_p`, `bot_n`) and the devices below.

| Device | Type | W/L per unit (um) | Gate | Function |
|---|---|---|---|---|
| CP, CN | cap_mim_m3_1 | 4.9 x 4.9 | | Unit capacitor, about 19 fF differential with the switch on |
| MS | nfet_01v8 | 20/0.25, nf = 4 | `on` | Switch between the two plates |
| MDP, MDN | nfet_01v8 | 0.42/0.5 | `on` | Pull each plate to ground while the bit is on |
| MTP, MTN | nfet_01v8 | 0.42/0.25 | `off` | Tie each plate to its own tank node while the bit is off |
| MNI, MPI | nfet_01v8, pfet_01v8 | 0.42/0.15, 0.84/0.15 | `b` | `off`, the inverse of the bit |
| MNG, MPG | nfet_01v8, pfet_01v8 | 0.42/0.15, 0.84/0.15 | `off` | `on`, which drives the switch and the pull-downs |

A bit at 1 turns MS and both pull-downs on, so its plates sit at ground under a conducting switch and move only by the switch's own drop (about 40 mV either way). A bit at 0 turns the ties on. Each plate then sits at the DC level of its own tank node, which is about 0.89 V at the operating point and 0.65 to 0.75 V while the oscillator runs, and follows about four fifths of the tank's swing through the MIM. An off plate therefore stays between about 0.1 and 1.15 V at tt, its junctions stay reverse biased over the whole swing, and the off switch sees at most the plate's peak from drain to gate. No plate floats, so no deck needs a `.nodeset` on the bank.

Only the voltage across the MIM, about a fifth of the tank's swing, drops on a tie. A tie therefore loads the tank about 25 times less than a resistor of the same value to a fixed bias, and it can be strong enough to settle the plate in a few nanoseconds. The ties and pull-downs are longer than the minimum for the same reason as MS (see Operating point).

The local inverters keep the band bits light. `b4` sees about 25 fF of inverter gate instead of the 0.7 pF of its switch gates, which the second inverter drives. With the switch gates on `b4` and a kit `buf_2` driving it, bit 4 took 11.2 ns to settle at ss_hot. The first inverter is scaled with its bit because the ties' channels couple the tank's even harmonic onto `off`. With one minimum inverter per bit, `off4` rode 0.1 V above the supply at tt.

The search's band reaches the bank through one more register than its count window, so the window opens 6 reference cycles (60 ns) after the band bits change, not 8. The plates must settle within a fifth of that, 12 ns. The figures are in Results (bank_settle_ns).

The bank alone, with its tank nodes held at 0.75 V and driven 1 V differentially at 2.4 GHz, gives the table below at tt (`ngspice -b scripts/bank_admittance.spice` from the project root after `make netlists`, schematic). The figures before are from the same deck on the cell with 500 kohm plate resistors to vdd (commit 7f79b5a). With the coil's 423 ohm of parallel resistance, the bank now costs about 2.5 % of the tank's Q in band 0, against 0.25 % before, and about 0.9 % more than before in band 16. The cost falls with the code, because it comes from the off bits' ties.

| Band | Capacitance before | Capacitance now | Parallel resistance before | Parallel resistance now | Q now |
|---|---|---|---|---|---|
| 0 | 857 fF | 895 fF | 168 kohm | 17.2 kohm | 232 |
| 16 | 1202 fF | 1222 fF | 7.1 kohm | 6.2 kohm | 113 |
| 31 | 1524 fF | 1528 fF | 3.8 kohm | 3.8 kohm | 88 |

An off unit holds more capacitance than before, because its plates sit at about 0.7 V instead of the supply and its junctions are less reverse biased, and because the ties add their gates. Code 0 moved from 2.688 to 2.654 GHz at tt (vco bench, both runs at 0.75 times the supply), while code 31 stayed within 2 MHz. The bank has 56 devices, against 36 with the plate resistors (15 transistors, 10 poly resistors and 11 MIM capacitors).

## Buffer

`cells/vco_buffer.sch` has two identical branches. A 7 um square MIM couples the tank node to an inverter whose 30 kohm poly feedback resistor biases it at its trip point, and a second inverter (W = 6 um NMOS, 12 um PMOS) drives the clock. The branch on `tank_p` drives `ck_div` and the branch on `tank_n` drives `ck_out`, so the two tank nodes see the same load. With `en` low, a footer NMOS (MFA, MFB, W = 10 um, L = 0.25 um) opens the first inverter and a small PMOS (MUA, MUB) holds its output high, so both clocks rest low and the buffers draw no current. The buffers draw about 1.2 mW at tt.

## Operating point

Several switches in the oscillator are longer than the kit's minimum: the bank switches (0.25 um), ties (0.25 um) and pull-downs (0.5 um), the buffer footers and the varactor ladder's MEN. In the ff and cold models, a `nfet_01v8` of 0.15 um that is fully on with little or no drain current stops ngspice's Newton iteration. A single such switch on a 600 kohm load fails the plain iteration at ff_cold, while the same switch at 0.5 um converges. A bank bit at 1 leaves its switch exactly in that state, with both plates at ground. With several bits set, the loop deck then failed gmin and source stepping at ff_cold and fell back to the transient operating point, which ignores every `.ic`. At 0.25 um the bank switches give a unit an on-state Q of about 45 at tt against 62 at 0.15 um, from a small-signal run of one unit at 2.4 GHz, and leave its capacitance unchanged. The footers are 10 um wide at 0.25 um, so they keep the on resistance of the former 6 um switch.

With these lengths, hand decks of the loop deck's top level with the pump off reached their operating point by gmin stepping in every case below, each at 0.3, 0.5 and 0.7 times the supply. These decks predate the ties and pull-downs of the bank and were not rerun with them. The model fit's oscillator start deck, which still sets a `.nodeset` of 0 V on every plate, found its operating point at ff_cold in band 16 with the present bank, and its start time moved from 353 to 356 ns against the former bank (`fit_vco_start` of `benches/model_fit.py` run by hand, cells of commit a426311). No oscillator deck needs a `.nodeset` or a shunt option.

| Corner | vtune held through 1 kohm | vtune set by `.ic` alone |
|---|---|---|
| ff_cold | bands 0, 4, 20 and 31 | bands 4 and 20 |
| tt | bands 4 and 20 | not run |
| ss_hot | band 4 | band 20 |

Note that the varactor model reports "out of range for cosh" whenever an iterate puts about 90 V across its charge expression, and the benches treat that error as a failed run. The plain Newton attempt from an all-zero start did this in one fit run at ff_cold, so the fit and loop decks set `.options noopiter` and begin with gmin stepping.

## Testbench

You run the bench with `signoff sim signoff/nicfracn.toml vco --corner tt` from the project root. `benches/vco.py` measures the coil's impedance at 2.4 GHz by AC analysis, takes the core's operating point, and then runs every band at 0.25 and 0.75 times the supply in one ngspice session, plus the centre band (code 16) at 0.375, 0.5 and 0.625 for its gain and power. The tuning curve is monotonic, so the two ends of the window bound each band. Each transient is 8 ns at 7 ps steps with trap integration. The tank starts 0.1 V apart about its own DC level, and the frequency comes from the zero crossings of the differential tank voltage after 4 ns. The decks set `reltol=1e-4` and need no `.nodeset`. Note that in DC both buffer stages sit at their trip points, so `ck_div` and `ck_out` rest near mid-rail and every CMOS stage behind them is at high gain. A deck with many latches behind the clocks can then miss its operating point, as the divider deck with a kit flop on `div_clk` did at ff_cold.

The bench then measures the loaded gain. It picks the band whose frequency, averaged over the window's two ends, lies nearest 2.446 GHz and runs it with the loop deck's loads: the divider at ratio 24 with its ratio bits through kit buffers, a `dfrtp_1` clock input on `div_clk`, and `out_buffer` with a `clkbuf_4` input and 100 fF on `clk_out`. The gain at mid-window, 0.25 V either side of it and at 0.3, 0.4, 0.6 and 0.7 of the supply comes from two 9 ns runs 0.05 V either side of each point, counted after 4 ns, all in one ngspice session. The gain ratio is the largest of the five gains from 0.3 to 0.7 of the supply over the least, and the project's row kvco_ratio holds it to at most 2 at every corner. A gain that reaches zero or changes sign fails the bench.

Next, the oscillator in band 0 at 0.75 times the supply clocks the prescaler, with `mc` held low as the counters hold it at ratio 24, and `freq_counter` on `ps_out`. The counters and the retimer stand as 30 fF on `ps_out`, from the 15 um of gate that they put on it. The counter starts from 1016 by initial conditions on its outputs, so that every toggle stage changes and the carry into bit 10 sets its latch. `count_window` and `count_clear` come from kit buffers at 0.3 ns after a reference edge. The window is 3 reference cycles (30 ns). The count is read 4 reference cycles after the window closes and compared with the number of `ps_out` rising edges between the window's edges at the cell's input. A clear of 2 reference cycles follows, and the bits still set are counted. Two more runs of the counter alone on a buffered `ps_out` hold the count for 5 us and count from a clear over a search window (doc/divider.md, Checks in the oscillator bench).

Then the oscillator in band 0 at 0.75 times the supply clocks `spice/divider.spice` at ratios 16 and 31, and the bench counts oscillator cycles in 4 divider periods of each, after 2, with the divider's own counting function. Here the detector flop on `div_clk` stands as its 2 fF clock pin, because with the flop itself the deck found no operating point at ff_cold.

The bench then checks the voltage on every device. It reads the kit devices of the oscillator from the netlists that the decks include (the bench's cell netlist, `spice/vco.spice` and `spice/coil.spice`), so the check follows the cells when they change. It runs bands 0 and 31 at both ends of the window for 16 ns and takes the last 8 whole cycles of each run. For every 1.8 V MOS device of every cell but the buffer (today `vco_core`, `vco_bank` and `vco_varactor`) it takes the largest |Vgs|, |Vgd| and |Vds| with the netlist's own drain and source, and the junction bias at both diffusions, taken as bulk less diffusion and negated for a PMOS, so that a positive value is forward bias. For each varactor it takes the largest voltage from gate to well. The log names the worst device of each figure and the run that gave it. The buffer's devices are printed apart and have no row. The limits are the kit documentation's operating voltages where the SPICE models are valid (Device Details): 1.95 V for Vgs and Vds of the 1.8 V devices, +0.3 to -1.95 V for Vbs, and 2.0 V across a cap_var varactor.

Last, the bench changes bands as the search does. The oscillator runs at half the supply, where the preset holds `vtune` during the search, with its clocks loaded as capacitance. The band bits come from kit buffers (`buf_2`) whose inputs switch at 30 ns, from 0 to 16 in one run and from 15 to 16 in another, and a third run holds band 16 from the start. The count window opens 60 ns after the bits switch and lasts 256 reference cycles (2.56 us), as in the search. The count is formed from the rising zero crossings of the differential tank voltage, divided by the prescaler's 4, with the fraction of a cycle at each end of the window interpolated, so the difference between two runs is not rounded to whole counts. The first 200 ns of the window are simulated. The remaining 2.36 us are computed as the difference of the two runs' frequencies over their last 100 ns times the time left, and that part is printed apart (band_change_*_computed_counts). A whole simulated window would take 5 to 10 minutes a run at 7 ps steps on this machine, against a budget of 5 minutes for the three runs.

Each plate's settling is measured on its cycle means, taken against its own tank node for an off bit and against ground for an on bit. A plate has settled when every later cycle mean stays within 10 mV of the mean of its last 100 ns. A plate that is still more than 10 mV from that mean within the last 100 ns stops the bench with an error, because the extension of the count assumes a settled band. The same runs on the former bank (500 kohm plate resistors to vdd, the cell of commit 7f79b5a) at tt, started by hand from the bench's functions in the work tree of commit 66c0b01, with 300 ns of the window simulated, gave 20.4 counts over those 300 ns of the change from 0 to 16 alone, and stopped there because `bot_p4` was still 20 mV from its final level.

| Figure | Meaning |
|---|---|
| overlap_min_pct | Least overlap of two adjacent codes as a share of the narrower band |
| f_low_ghz, f_high_ghz | Lowest and highest frequency of any band within the window |
| coil_q | Differential Q of the coil at 2.4 GHz |
| divide_errors | Divider periods with a wrong count at ratios 16 and 31 |
| kvco_mhz_per_v | Gain of band 16 between 0.375 and 0.625 times the supply, unloaded |
| kvco_loaded_band | Band whose frequency, averaged over the window's ends, lies nearest 2.446 GHz |
| kvco_loaded_low, _centre, _high_mhz_per_v | Loaded gain in that band at mid-window less 0.25 V, at mid-window and plus 0.25 V |
| kvco_loaded_030 to _070_mhz_per_v | Loaded gain in that band at 0.3, 0.4, 0.5, 0.6 and 0.7 of the supply |
| kvco_loaded_ratio | Largest over least of those five gains |
| gm_rp | Start-up gain as defined above |
| swing_target_min_v | Least peak differential swing of the runs between 2.34 and 2.46 GHz |
| core_power_mw, vco_power_mw | Tail power and whole supply power in band 16 at mid-window |
| off_current_ua | Supply current with `en` low, the bench's 20 uA bias sink included |
| counter_errors | Difference between the counter's count and the exact count |
| counter_clear_bits | Counter bits still set after the clear |
| counter_edge_margin_ps | Least time between a window edge and a `ps_out` edge. Below about 30 ps the exact count is ambiguous by one |
| counter_search_errors | The counter's count against the exact count over a search window from a clear, worse of the top band's rate and 100 MHz (doc/divider.md, Checks in the oscillator bench) |
| stress_vgs_v, _vgd_v, _vds_v | Largest terminal voltage of any 1.8 V MOS device of the cells other than the buffer |
| stress_junction_forward_v, _reverse_v | Extremes of the junction bias of those devices, positive for forward bias |
| stress_varactor_v | Largest voltage across a varactor |
| stress_buffer_* | The same figures for the buffer's devices |
| band_settled_count | Count of band 16, settled, in one window |
| band_change_0_16_counts, _15_16_counts | Count after the band change less the settled count, simulated and computed parts together |
| band_change_counts | Larger magnitude of the two |
| bank_settle_ns | Longest plate settling time after a band change |

## Results

The two cells were changed side by side, so each table below comes from one of them alone. The whole CI run of the two together is in the README.

The figures below are from `signoff sim signoff/nicfracn.toml vco --corner CORNER -j 1` on the schematic netlists of commit 33510d9, with the stepped varactor and the former bank, one run at each corner. The runs took about 10 min at tt and ss_hot and 12.5 min at ff_cold on a machine whose eight cores were shared with other simulations. The ladder's 0.3 mA adds about 0.55 mW to vco_power_mw.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| overlap_min_pct | 60.54 | 51.29 | 67.99 |
| f_low_ghz | 2.1986 | 2.0966 | 2.2780 |
| f_high_ghz | 2.6580 | 2.5805 | 2.7148 |
| coil_q | 11.01 | 8.25 | 14.29 |
| divide_errors | 0 | 0 | 0 |
| kvco_mhz_per_v | 37.4 | 36.6 | 40.9 |
| kvco_loaded_band | 12 | 7 | 17 |
| kvco_loaded_low_mhz_per_v | 40.4 | 40.9 | 42.9 |
| kvco_loaded_centre_mhz_per_v | 40.3 | 41.7 | 42.8 |
| kvco_loaded_high_mhz_per_v | 44.1 | 42.5 | 36.3 |
| kvco_loaded_030_mhz_per_v | 41.5 | 42.0 | 44.5 |
| kvco_loaded_040_mhz_per_v | 40.6 | 41.0 | 41.5 |
| kvco_loaded_050_mhz_per_v | 40.3 | 41.7 | 42.8 |
| kvco_loaded_060_mhz_per_v | 41.0 | 44.5 | 36.5 |
| kvco_loaded_070_mhz_per_v | 44.4 | 36.9 | 43.4 |
| kvco_loaded_ratio | 1.102 | 1.206 | 1.217 |
| gm_rp | 4.29 | 2.73 | 6.67 |
| swing_target_min_v | 1.122 | 0.875 | 1.286 |
| core_power_mw | 4.93 | 4.58 | 5.19 |
| vco_power_mw | 6.70 | 5.99 | 6.91 |
| off_current_ua | 20.0 | 20.1 | 20.0 |
| counter_errors | 0 (20 of 20) | 0 (19 of 19) | 0 (21 of 21) |
| counter_clear_bits | 0 | 0 | 0 |
| counter_edge_margin_ps | 437.1 | 92.5 | 273.9 |

The figures below are from `signoff sim signoff/nicfracn.toml vco --corner C -j 1` on the schematic netlists at commit 26bd100, with the present bank and the former single-section varactor, one run at each corner. The runs took 8.9 min at tt, 6.7 min at ss_hot and 10.6 min at ff_cold on a machine whose eight cores were shared with other simulations, and the three band-change runs took 2.4, 2.2 and 3.3 min of that. 
| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| overlap_min_pct | 47.79 | 32.54 | 55.38 |
| f_low_ghz | 2.2242 | 2.1176 | 2.3101 |
| f_high_ghz | 2.6542 | 2.5728 | 2.7179 |
| coil_q | 11.01 | 8.25 | 14.29 |
| divide_errors | 0 | 0 | 0 |
| kvco_mhz_per_v | 35.62 | 34.31 | 34.60 |
| kvco_loaded_band | 13 | 7 | 19 |
| kvco_loaded_low_mhz_per_v | 24.17 | 34.26 | 11.15 |
| kvco_loaded_centre_mhz_per_v | 41.55 | 37.46 | 35.84 |
| kvco_loaded_high_mhz_per_v | 29.83 | 21.67 | 42.15 |
| gm_rp | 4.29 | 2.73 | 6.67 |
| swing_target_min_v | 1.142 | 0.891 | 1.300 |
| core_power_mw | 4.93 | 4.54 | 4.97 |
| vco_power_mw | 6.68 | 5.98 | 7.01 |
| off_current_ua | 20.0 | 20.2 | 20.0 |
| counter_errors | 0 (20 of 20) | 0 (19 of 19) | 0 (21 of 21) |
| counter_clear_bits | 0 | 0 | 0 |
| counter_edge_margin_ps | 443.8 | 200.1 | 270.1 |
| stress_vgs_v | 1.831 (MDP4) | 1.727 (MNG4) | 1.923 (MDP4) |
| stress_vgd_v | 1.830 (MNG4) | 1.727 (MNI4) | 1.922 (MNG4) |
| stress_vds_v | 1.831 (MNG4) | 1.727 (MNI4) | 1.923 (MNG4) |
| stress_junction_forward_v | 0.031 (MPG4) | 0.025 (MS4) | 0.035 (MS4) |
| stress_junction_reverse_v | -1.831 (MNG4) | -1.727 (MNI4) | -1.923 (MNG4) |
| stress_varactor_v | 1.325 (C1) | 1.236 (C1) | 1.377 (C1) |
| stress_buffer_vds_v | 1.865 (MN2B) | 1.759 (MN2B) | 1.954 (MN2B) |
| band_settled_count | 1541.02 | 1481.11 | 1587.94 |
| band_change_0_16_counts | -0.023 | 0.002 | -0.023 |
| band_change_15_16_counts | 0.006 | 0.000 | 0.009 |
| bank_settle_ns | 3.81 | 6.32 | 2.71 |

The bank devices named in the stress rows are those of bit 4. At tt and ff_cold the largest MOS voltages come from band 31 at 0.75 times the supply, where `on4` rides about 33 mV above the supply, coupled from its switches, and the on plates swing up to 35 mV either side of ground. At ss_hot they come from band 0 at 0.75 times the supply. The varactor's largest voltage is always in band 0 at 0.25 times the supply. The computed part of the band-change counts is at most 0.020 counts, and the slowest plate is `bot_p4` in both changes at every corner.

The band table at tt, from the run of commit 33510d9, in GHz:

| Code | 0.25 vdd | 0.75 vdd |
|---|---|---|
| 0 | 2.6131 | 2.6580 |
| 12 | 2.4272 | 2.4644 |
| 15 | 2.3868 | 2.4224 |
| 16 | 2.3730 | 2.4081 |
| 31 | 2.1986 | 2.2275 |

The step between codes grows with frequency, from 10.0 to 18.3 MHz over the three corners, and each band spans 27 to 51 MHz across the window. The off current is the bench's own 20 uA bias sink, so the oscillator itself draws nothing with `en` low.

Two earlier versions of the cell ran the same three benches. The first (commit c25c970) had the same section 3 coupling as sections 1 and 2, biases of 0.40, 0.68 and 0.96 of the supply and 8.1, 4 and 7.2 units, and gave gain ratios of 1.072, 1.222 and 1.196. With shorter gate resistors (commit 719aae9) it gave 1.067, 1.216 and 1.187. Both put more than 2.0 V across section 3 with `vtune` at ground, and both left counter_errors at 1 at ss_hot, where the counter run's window closed 49 and 43 ps before a `ps_out` edge. That is inside the 70 ps in which the counter's window sample may take the edge (doc/divider.md, Checks in the oscillator bench), so the count there is ambiguous and says nothing of the oscillator.

## Limitations

The gain is flat only over the tuning window. Outside it one end section runs out of slope, as the table shows for the bench's oscillator deck with its next stages as capacitance, in the band of the loaded-gain run, stepped by 0.1 of the supply from 0 to the supply. These transients were run outside the bench on the schematic of commit 33510d9, and each gain is the slope between neighbouring points in MHz/V. At ss_hot the gain between 0.7 and 0.8 of the supply is already 30 % under the rest of the window.

| Between (vdd) | 0 and 0.1 | 0.1 and 0.2 | 0.2 to 0.8 | 0.8 and 0.9 | 0.9 and 1 |
|---|---|---|---|---|---|
| tt, band 12 | 38.2 | 48.1 | 39.2 to 44.2 | 27.1 | 16.9 |
| ss_hot, band 7 | 46.5 | 48.1 | 30.2 to 43.6 | 18.4 | 9.0 |
| ff_cold, band 17 | 22.4 | 45.2 | 38.1 to 48.4 | 37.6 | 24.7 |

The ladder follows the supply, so supply noise below the corners of the tap filters (about 26 MHz for `bias1`, 60 MHz for `bias2` and 84 MHz for `bias3`) moves the frequency by the gain times each tap's share of the supply, about 0.7 times the gain per volt of supply at mid-window.

The cell loads `vtune` with about twice the single section's capacitance (see above), which the loop filter's C3 must allow for.

The bank's largest device voltage at ff_cold is 1.923 V, 27 mV inside the kit's 1.95 V. The switch and pull-down gates sit at the supply of 1.89 V, and `on4` and the on plates move a few tens of millivolts around their levels, so any switch gate driven from the supply keeps about that margin.

The buffer's output NMOS (MN2B) sees 1.954 V from drain to source at ff_cold in band 0, because `ck_out` overshoots the supply by about 64 mV into the bench's 15 fF load. That figure (stress_buffer_vds_v) is printed without a row, and the buffer was not changed.
