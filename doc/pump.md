# Phase detector, charge pump and loop filter

The loop's phase path is four leaf cells. The phase detector (pfd) compares the reference with the retimed divider clock and drives the charge pump (charge_pump), which steers two cascoded current sources between the loop filter and a dummy node. The pump amplifier (cp_amp) holds the dummy node at the pump output, so a source never sees a voltage step when it is steered. The loop filter (loop_filter) is a passive third-order type II network that drives the varactors.

## Phase detector

Each input clocks its own flip-flop, a single TSPC stage of sized transistors. While its clock is low, the stage node (sup, sdn) precharges high. The rising edge then pulls the flop node (qupn, qdnn) low through two series NMOS of 4 um, and an inverter gives qup or qdn. When both are high, an a21boi_1 and a clkdlybuf4s50_1 assert the common reset (rst), which discharges both stage nodes, so both flop nodes rise again and stay high until the next rising edge. The delay lets the pump settle before both sources turn off, and both currents flow for the whole reset path, which is the reset overlap (0.57 ns at tt, 0.78 ns at ss_hot, 0.43 ns at ff_cold).

The kit flip-flop (dfrtp) that the first detector used has minimum devices on its clock and reset paths. In mismatch samples at ss_hot its clock-to-Q and reset-to-Q delays differed between the UP and DN flops by as much as 58 ps of static error in one sample. Every device on a timing path of the new flops is 2 to 7 um wide. Note that each clock input therefore loads its driver with 6 um of gate (about 10 fF), against about 1 um for the kit flop.

rst_n is an active-low reset that holds both flops clear. It enters the a21boi_1 of the shared reset path, so it adds no device to one path that the other lacks. In `spice/pll.spice` it is tied to en_cp, so the detector stays in reset until the pump is enabled.

The PMOS switches need an active-low command and the NMOS switches an active-high one, so the DN path has one more inverter (dnx) than the UP path. The gate of each cp switch (upb, dn) is driven by a fast, balanced inverter, and the dummy switch's gate (up, dnb) follows it one inverter later. Each pair therefore makes before it breaks when a source turns on, and breaks before it makes when it turns off, on both paths alike. The dnx inverter is deliberately unbalanced (NMOS 1.55 um, PMOS 5.9 um). It delays the DN switch's turn-on and advances its turn-off, which centres the static error over the tuning window at every corner.

The lock window cell will load up and dn with about 5 fF each. Gate loads of the same size sit on upb and dnb inside the cell, so every switch command carries one such load, and qdn carries a dummy inverter input that matches the load on qup.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| ref | in | reference clock, rising edge active |
| div | in | divider clock, rising edge active |
| up, upb | out | UP dummy switch gate (high while UP is on) and UP cp switch gate (low while UP is on) |
| dn, dnb | out | DN cp switch gate (high while DN is on) and DN dummy switch gate (low while DN is on) |
| rst_n | in | active-low reset, holds both flops clear |

## Charge pump

The pump takes a 20 uA reference current that the bias cell sinks from ib into a PMOS diode. Three PMOS segments of 5, 10 and 20 uA, enabled by code0, code1 and code2, feed the NMOS reference branch. Both output sources mirror that branch by 15, so the pump current follows

Icp = 75 uA x code, where code = 4 code2 + 2 code1 + code0

which gives 300 uA at the nominal code 3'b100. The up source is mirrored once more through a PMOS reference branch that carries 60 uA, because the area of that branch sets most of the up/down matching. Every mirror device is 4 um long and cascoded, with low-voltage cascode bias that keeps about 0.25 V across each source. The cascode gates have 1 pF of MIM each to hold them through the switching kicks. The switches are lvt devices so that they stay on with the output at either end of the tuning window.

The offset current is 36 uA at code 3'b100 (9 units against 75, so 12 % of Icp at every code). It always sinks from cp when offset_en = 1. In fractional mode the loop therefore settles with the reference leading the divider by about 1.27 ns, and every cycle carries an up pulse. The down pulse is only the reset overlap, so the pump never changes quadrant over the modulator's swing. With offset_en = 0 the offset source keeps running into vdd, so switching the mode moves no charge onto cp. With en = 0, switches in series with the UP, DN and offset outputs open while the mirrors stay biased, so the pump delivers its full current within about three reference cycles of en rising. Matching always-on switches sit in the dummy legs. Turning the bias cell off is what removes the pump's current.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| up, upb, dn, dnb | in | switch commands from the pfd |
| cp | inout | pump output, loop filter input |
| dummy | inout | dummy branch node, driven by cp_amp |
| ib | in | bias input, the bias cell sinks 20 uA from it |
| code2, code1, code0 | in | pump current code |
| offset_en | in | 1 turns on the 12 % offset sink (fractional mode) |
| en | in | 1 enables the pump |

## Pump amplifier

The amplifier is a unity-gain follower (out = dummy follows inp = cp). Its input stage is a complementary pair so that it works over the whole tuning window at every corner: the NMOS pair covers the upper half and the PMOS pair the lower half. Both pairs fold into one cascoded branch with a self-biased NMOS mirror, and 9 pF of MIM on the output sets the dominant pole and supplies the charge of a pump pulse. It takes its 20 uA reference on ib like the pump and draws about 0.32 mW at tt.

Note that the follower can source or sink only about 30 uA, and its closed-loop output resistance is about 1/gm. Near the window edges the sources start to lose headroom, the dummy node carries their difference, and the tracking error grows to tens of millivolts in a DC sweep. In lock both sources are steered together, so the dummy node carries only their small difference.

## Loop filter

R1 and C1 in series, in parallel with C2, load cp. R3 and C3 follow to vtune, and the varactors add about 0.2 pF to C3. The resistors are sky130_fd_pr__res_high_po_0p69 (about 525 ohm plus 471 ohm per um of length at tt) and the capacitors cap_mim_m3_1 (2 fF/um2).

| Element | Value | Device |
|---|---|---|
| R1 | 9.0 kohm | res_high_po_0p69, L = 18 um |
| C1 | 231 pF | cap_mim_m3_1, 127 units of 30 x 30 um |
| C2 | 2.91 pF | cap_mim_m3_1, 38 x 38 um |
| R3 | 22.0 kohm | res_high_po_0p69, L = 45.6 um |
| C3 | 0.55 pF | cap_mim_m3_1, 16.4 x 16.4 um |

The values come from an open-loop calculation with Kvco = 40 MHz/V, N = 24.46 and Icp = 300 uA, using the exact filter impedance. It gives a crossover of 687 kHz, a phase margin of 71.7 deg and a closed-loop bandwidth of 963 kHz. C1/C2 is 79 and the third pole sits at 14 times the crossover. At half the loop gain the margin is 71.6 deg, and at twice the gain it is 64.1 deg. The phase margin row itself is judged on the model with fitted values and the detector's delay.

preset = 1 closes transmission gates from the C1 node and from cp to the midpoint of a 20 kohm divider, so both sit at half the supply. The divider is switched at both ends and draws 45 uA only while preset is asserted. The pump must be disabled (en = 0) while the preset holds cp, because the preset cannot hold the node against the offset current.

## Testbench pump

benches/pump.py runs once for each corner and mismatch sample. Reference and divider edges come from 100 ps pulse sources through 50 ohm and a kit buf_2. Each block has its own supply source, so its power is measured separately, and the pump and amplifier take their 20 uA from bench current sinks. A 5 fF capacitor on up and another on dn stand for the lock window cell's inputs, and the detector's reset is tied to the pump enable as in the loop.

The search deck holds cp at three levels, the window centre (half the supply) and 0.25 V either side, in one ngspice session. Each level takes two runs. In the first, after one settling cycle, the divider edge comes 100 ps before the reference in one cycle and 100 ps after it in the next, and the secant through the two net charges estimates the offset of zero charge. The second run puts the divider edge at that estimate, and the zero is interpolated between the points of opposite charge. Without a sign change the zero may be extrapolated by at most 30 ps, and the run fails otherwise, as it does when the charge is not monotonic in the offset. The same run then holds a 4 ns DN pulse and a 4 ns UP pulse and averages each current from 2.3 ns into the pulse, after the dummy switch has fully turned off. Because the sample's mismatch stays the same throughout the session, the static error and the currents belong to one circuit.

At the centre level the deck also records the delays through each path, all taken between crossings of half the supply. The switch delays run from the input edge (ref, div) to the cp switch command (upb falling, dn rising) and from the common reset (rstb falling) to the command's opposite edge. The flop delays end at qup and qdn.

A mismatch sample is judged on its static error alone, so a run with SIGNOFF_SEED set stops after the search deck. The main run goes on to find the fractional-mode offset at the centre by the same secant with the offset current on. The second deck releases the preset into the loop filter, loaded with the oscillator's varactor cell, and runs 16 reference cycles at each of the two offsets. The 100 MHz component of vtune over the last 10 cycles is fitted together with a drift and the harmonics. A third deck holds rst_n low over two edge pairs and then releases it. The last deck runs the oscillator in band 16 with vtune at half the supply plus and minus 0.1 V and takes Kvco from the two frequencies. The spur is 20 log10(Kvco A / (2 fref)), with A the fitted amplitude, and ref_spur_dbc is the worse of the two modes.

| Figure | Unit | Meaning |
|---|---|---|
| static_error_ps | ps | magnitude of the integer-mode offset for zero net charge, largest over the three levels |
| static_offset_low_ps, static_offset_centre_ps, static_offset_high_ps | ps | signed offset at each level (positive when the divider edge must come later) |
| up_down_mismatch_pct | % | up less down over their mean, largest magnitude over the three levels |
| up_current_LEVEL_ua, down_current_LEVEL_ua, up_down_mismatch_LEVEL_pct | uA, % | currents and mismatch at each level |
| up_current_ua, down_current_ua | uA | pump currents at the centre |
| up_on_delay_ps, dn_on_delay_ps | ps | input edge to the cp switch command turning the switch on |
| up_off_delay_ps, dn_off_delay_ps | ps | common reset to the command turning the switch off |
| up_flop_delay_ps, dn_flop_delay_ps, up_reset_delay_ps, dn_reset_delay_ps | ps | input edge to qup or qdn rising, and reset to qup or qdn falling |
| reset_overlap_ns | ns | time both flop outputs are high |
| ref_spur_dbc | dBc | reference spur, worse of integer and fractional mode (main run) |
| ref_spur_int_dbc, ref_spur_frac_dbc | dBc | each mode on its own (main run) |
| ripple_int_uv, ripple_frac_uv | uV | 100 MHz amplitude of vtune (main run) |
| frac_offset_ns | ns | reference lead in fractional mode (main run) |
| reset_held_mv, reset_released_v | mV, V | highest flop output while rst_n is low, and the lower of the two flops' highest output after release (main run) |
| kvco_mhz_per_v | MHz/V | oscillator gain measured in the run (main run) |
| vco_mid_ghz | GHz | oscillator frequency at the two points' mean (main run) |
| power_pfd_mw, power_pump_mw, power_amp_mw | mW | supply power of each block in integer mode (main run) |

You run it with `signoff sim signoff/nicfracn.toml pump --corner tt` from the project root, and add `--samples 10` for the mismatch samples.

## Results

The figures below are from the schematics. `signoff sim signoff/nicfracn.toml pump --corner CORNER --samples 10` wrote the header and netlist of each run, and benches/pump.py was then run directly on them, two runs at a time: once with nominal devices (the main run) and once for each of the seeds 1 to 10. The oscillator gain is measured in the same run on the oscillator cells of that time, so the spur follows them.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -64.6 | -71.0 | -59.6 |
| ref_spur_int_dbc | -102.6 | -108.0 | -98.2 |
| ripple_frac_uv | 2761 | 2024 | 3342 |
| ripple_int_uv | 34.8 | 28.8 | 39.3 |
| static_error_ps | 22.0 | 25.0 | 27.3 |
| static_offset_low_ps | 21.0 | 4.5 | 27.3 |
| static_offset_centre_ps | -3.4 | -17.7 | 2.8 |
| static_offset_high_ps | -22.0 | -25.0 | -24.7 |
| up_down_mismatch_pct | -0.49 | 0.56 | -0.85 |
| up_current_ua | 297.5 | 295.5 | 297.8 |
| down_current_ua | 298.6 | 296.2 | 299.2 |
| up_on_delay_ps | 119.0 | 152.9 | 87.7 |
| dn_on_delay_ps | 181.7 | 231.9 | 140.8 |
| up_off_delay_ps | 201.0 | 254.6 | 156.8 |
| dn_off_delay_ps | 233.5 | 297.3 | 178.8 |
| reset_overlap_ns | 0.572 | 0.777 | 0.434 |
| frac_offset_ns | 1.244 | 1.225 | 1.256 |
| reset_released_v | 1.896 | 1.799 | 1.988 |
| kvco_mhz_per_v | 42.5 | 27.8 | 62.4 |
| vco_mid_ghz | 2.361 | 2.268 | 2.445 |
| power_pfd_mw | 0.155 | 0.145 | 0.167 |
| power_pump_mw | 0.798 | 0.753 | 0.838 |
| power_amp_mw | 0.317 | 0.307 | 0.330 |

While rst_n was low, neither flop output rose above 0.5 mV at any corner.

| Corner | Samples | static_error_ps | Worst sample | up_down_mismatch_pct |
|---|---|---|---|---|
| tt | 10 | 21.6 to 35.5 | seed 5, 0.25 V below the centre | -0.84 to 0.44 |
| ss_hot | 10 | 15.7 to 36.8 | seed 10, 0.25 V above the centre | -0.51 to 1.24 |
| ff_cold | 10 | 26.3 to 39.4 | seed 5, 0.25 V below the centre | -1.27 to 0.53 |

Every sample holds 50 ps and 2 %. The DN switch command turns on 52 to 80 ps and off 21 to 46 ps later than the UP command, by design of the dnx stage, and the difference of the two paths' on-times changes by at most 7 ps between the samples of a corner. Most of the spread of the static error therefore comes from the pump, through its switches, the current mismatch times the overlap (at most 10 ps) and the amplifier's offset, not from the detector's timing. The fractional mode sets the reference spur, because its ripple is the offset current's sawtooth. In integer mode the ripple comes from switching transients and stays near 35 uV.

A main run takes 134 to 140 s and a sample run 33 to 54 s, on one thread each while other jobs shared the machine. The bisection that the bench used before took about 8 minutes a run.

The decks start both flops low and the dummy node at the held output level. A flop that powers up high steers a whole source into the dummy node, and the amplifier needs far longer than a run to recover from that.

| Cell | MOS | Kit cells | Resistors | Capacitors |
|---|---|---|---|---|
| pfd | 34 | 2 (16 transistors) | 0 | 0 |
| charge_pump | 35 | 0 | 0 | 2 |
| cp_amp | 21 | 0 | 0 | 1 |
| loop_filter | 8 | 0 | 4 | 3 |

## Limits and open points

The lock window cell that samples UP and DN is a separate cell. The bench loads up and dn with 5 fF in its place and does not measure the window.

The static error moves by 30 to 50 ps between 0.25 V below and 0.25 V above the window centre, at nominal devices and in every sample. Stronger switch drivers did not reduce this, so it comes from the switches themselves, whose charge and timing follow the output level. The dnx sizing only centres it. A lock point farther than 0.25 V from the centre has not been measured.

The bench takes the pump's 20 uA references from ideal sinks, so the bias cell's mismatch is not part of the samples.
