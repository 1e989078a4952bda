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

The pump takes its reference current from the bias cell, which sinks ib_cp (20.3 uA at tt, 16.9 uA at ss_hot and 24.6 uA at ff_cold) from a PMOS diode of four units. Three PMOS segments of a quarter, a half and the whole reference, enabled by code0, code1 and code2, feed the NMOS reference branch. Both output sources mirror that branch by 15, so the pump current follows

Icp = 3.75 x ib_cp x code, where code = 4 code2 + 2 code1 + code0

which gives 300 uA at the nominal code 3'b100 from a 20 uA reference. The up source is mirrored once more through a PMOS reference branch that carries 60 uA, because the area of that branch sets most of the up/down matching. Every mirror device is 4 um long and cascoded, with low-voltage cascode bias that keeps about 0.25 V across each source. The cascode gates have 1 pF of MIM each to hold them through the switching kicks.

Each cascode drain (nup, ndn) is steered between cp and the dummy node by a pair of lvt switches, and nothing else sits in series with a source. The switches are 16 um wide, at 0.15 um (DN) and 0.35 um (UP, the shortest lvt PMOS). Their channel charge follows the gate drive, which for the DN switch is the supply less cp and for the UP switch is cp itself, and the part of it that ends up on cp makes the static error move with the output level. With the 32 um DN and 24 um UP switches of the first pump, the error moved by 65 ps from a quarter to three quarters of the supply at tt. The attempts under Results give the other sizes tried. With 12 um UP switches the error moved less, but the UP switch then took enough headroom at ss_hot with cp at three quarters that UP fell 1.7 % below DN.

The offset current is 36 uA at code 3'b100 (9 units against 75, so 12 % of Icp at every code). It sinks from cp while offset_en and en are both 1. In fractional mode the loop therefore settles with the reference leading the divider by about 1.2 ns, and every cycle carries an UP pulse. The DN pulse is only the reset overlap, so the pump never changes quadrant over the modulator's swing. For the 1.2 ns that UP outlasts DN, the DN dummy leg sinks the whole DN current from the dummy node, 36 uA on average. A copy of the offset current, 9 units of the UP mirror, therefore sources into the dummy node whenever the offset is on, and the amplifier is left with the difference of the up and down currents. With the offset off, the offset sink runs into vdd and its copy into vss, so switching the mode moves no charge onto cp or the dummy node.

en gates only the offset current and its copy. In `spice/pll.spice` the detector's reset is en_cp itself, so UP and DN stay off while the pump is disabled, both sources run into the dummy node, and cp sees only the switches' leakage. Because no switch opens in series with a source, the pump delivers its full current from the first detector pulse after en rises. Turning the bias cell off is what removes the pump's current.

The stack margins below are the least Vds less Vdsat (BSIM4) of each source and cascode while its pulse drives cp, at ss_hot (1.71 V) with cp at a quarter and at three quarters of the supply, from the main run at ss_hot in the results. A small negative margin on the DN source is its normal bias, where the cascode holds its drain about 10 to 30 mV inside the model's Vdsat. The UP cascode is the only device that leaves saturation, at the top of the window, and the UP current there still matches DN within 0.4 % at nominal devices.

| Device | Quarter | Three quarters |
|---|---|---|
| DN source | -30.6 mV | -25.0 mV |
| DN cascode | 69.7 mV | 567.9 mV |
| UP source | 59.2 mV | 9.3 mV |
| UP cascode | 365.6 mV | -127.0 mV |
| UP less DN current | 0.62 % | -0.34 % |

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| up, upb, dn, dnb | in | switch commands from the pfd |
| cp | inout | pump output, loop filter input |
| dummy | inout | dummy branch node, driven by cp_amp |
| ib | in | bias input, the bias cell sinks ib_cp from it |
| code2, code1, code0 | in | pump current code |
| offset_en | in | 1 turns on the 12 % offset sink and its copy into the dummy node (fractional mode) |
| en | in | 1 allows the offset sink and its copy. The switches are held off by the detector's reset |

| Device | Size | Role |
|---|---|---|
| MN_dn, MP_up | 75 units of 4/4 (NMOS), 12/4 (PMOS) | output sources, 4 uA a unit at code 3'b100 |
| MN_dnc, MP_upc | 15 units of 5/0.5, 10/0.5 | cascodes |
| MN_dn_cp, MN_dn_dummy | nfet_01v8_lvt 16/0.15 | DN switches to cp and to the dummy node |
| MP_up_cp, MP_up_dummy | pfet_01v8_lvt 16/0.35 | UP switches to cp and to the dummy node |
| MN_off, MN_offc | 9 units of 4/4, 2 of 5/0.5 | offset sink and its cascode |
| MP_copy, MP_copyc | 9 units of 12/4, 2 of 10/0.5 | offset copy into the dummy node and its cascode |
| MN_off_cp, MN_off_vdd, MP_copy_dummy, MP_copy_vss | 1/0.15, 2/0.15 | offset and copy steering |
| MP_off_nand_a/b, MN_off_nand_a/b, MP_off_on, MN_off_on | minimum logic | offset_en and en into off_on and off_onb |

## Pump amplifier

The amplifier is a unity-gain buffer that holds the dummy node at cp. Its first stage is a folded cascode with complementary input pairs on 30 uA tails, so that it works over the whole tuning window at every corner: the NMOS pair covers the upper half and the PMOS pair the lower half. Both pairs fold into one cascoded branch with a self-biased NMOS mirror. The second stage is a PMOS common-source device (MP_out, 80/0.5 in weak inversion) with a 60 uA NMOS sink, which drives the dummy node. 6 pF of MIM in series with 1.9 kohm of res_high_po_0p69 from the first stage's output (first) to the dummy node compensates the loop, and 9 pF of MIM on the output holds the dummy node through a pump pulse. It takes its reference on ib like the pump and draws about 0.43 mW at tt.

The single-stage follower that the amplifier replaces had a closed-loop output resistance of about 4.7 kohm (operating point of the cell alone at tt on a 20 uA reference source, with 10 uA drawn from its output and fed into it, work tree before commit 50ffe80), so the dummy node moved 4.7 mV for every microampere the pump left it to carry. At nominal devices the up and down currents differ by about 1 uA, which held the dummy node 5 mV below cp in fractional mode at tt even with the offset copy (attempts under Results). The second stage brings the output resistance to a few ohms, and the amplifier's offset and output resistance are measured in every main run (table of results).

Note that the output can source far more than it can sink (60 uA). A pump event that pushes the dummy node up recovers at about 7 mV/ns, so the dummy node follows cp's own ripple with a lag, and its peak difference from cp in fractional mode is 60 to 110 mV.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| inp | in | input, the pump output cp |
| out | out | output, the dummy node |
| ib | inout | bias input, the bias cell sinks ib_amp from it |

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

benches/pump.py runs once for each corner and mismatch sample. Every deck takes its currents from the bias cell, enabled, with each output on its consumer: ib_cp on the pump, ib_amp on the amplifier, ib_win on the lock window cell, whose gates load upb and dnb as in `spice/pll.spice`, and ib_vco on the oscillator or on a PMOS diode of 10/1 where the oscillator is not in the deck. The corner's pump current and the bias cell's mismatch therefore reach every figure. Reference and divider edges come from 100 ps pulse sources through 50 ohm and a kit buf_2. The detector, pump and amplifier have their own supply sources, so the power of each is measured separately, and the detector's reset is tied to the pump enable as in the loop. The decks start both flops low and let the operating point settle the dummy node on the amplifier, with a nodeset at the output level to help it converge.

The search deck holds cp at five levels, a quarter, three eighths, a half, five eighths and three quarters of the supply, in one ngspice session. Each level takes two runs. In the first, after one settling cycle, the divider edge comes 100 ps before the reference in one cycle and 100 ps after it in the next, and the secant through the two net charges estimates the offset of zero charge. The second run puts the divider edge at that estimate, and the zero is interpolated between the points of opposite charge. Without a sign change the zero may be extrapolated by at most 30 ps, and the run fails otherwise, as it does when the charge is not monotonic in the offset. The same run then holds a 4 ns DN pulse and a 4 ns UP pulse, averages each current from 2.3 ns into the pulse, after the dummy switch has fully turned off, and takes the least Vds less Vdsat of each source and cascode over the same time. Because the sample's mismatch stays the same throughout the session, the static error, the currents and the margins belong to one circuit. static_error_ps is the largest magnitude over the five levels.

At the half-supply level the deck also records the delays through each path, all taken between crossings of half the supply. The switch delays run from the input edge (ref, div) to the cp switch command (upb falling, dn rising) and from the common reset (rstb falling) to the command's opposite edge. The flop delays end at qup and qdn.

A mismatch sample is judged on its static error alone, so a run with SIGNOFF_SEED set stops after the search deck and runs one ngspice process. The main run goes on to find the fractional-mode offset at half the supply by the same secant with the offset current on, and then keeps two decks running at once (PUMP_WORKERS sets another count):

- Ripple. The preset releases into the loop filter, loaded with the oscillator's varactor cell, and the deck runs 16 reference cycles in integer mode and in fractional mode at the offsets found. The 100 MHz component of vtune over the last 10 cycles is fitted together with a drift and the harmonics.
- Dummy node. The same circuit runs 2 us in fractional mode with a 50 ps largest step, and the deck gives the time-weighted mean and the peak of dummy less cp from 0.2 us to the end.
- Reset. rst_n is held low over two edge pairs and then released.
- Amplifier. The amplifier alone on the bias cell, at its operating point with the input at each level, and at half the supply with 20 uA drawn from its output and then fed into it.
- Oscillator. The oscillator runs on the bias cell's ib_vco with vtune at half the supply, the level at which the preset holds it during the band search. Bands 8 and 24 give a line through 1/f squared against the band code, the line gives a first guess of the band nearest 2.446 GHz, and the guess and its neighbours are run until the nearest measured band has both neighbours measured. That band is the lock band. It then runs at half the supply plus and minus 0.1 V, and the larger of the two gains either side of the preset level is the gain for the spur.
- Lock window. benches/window.py measures the window beside the detector.

The spur is 20 log10(Kvco A / (2 fref)), with A the fitted amplitude, and ref_spur_dbc is the worse of the two modes.

| Figure | Unit | Meaning |
|---|---|---|
| static_error_ps | ps | magnitude of the integer-mode offset for zero net charge, largest over the five levels |
| static_error_level_v | V | level of that largest offset |
| static_offset_LEVEL_ps | ps | signed offset at each level (positive when the divider edge must come later), LEVEL being quarter, three_eighths, half, five_eighths or three_quarters |
| up_down_mismatch_pct | % | up less down over their mean, largest magnitude over the five levels |
| up_current_LEVEL_ua, down_current_LEVEL_ua, up_down_mismatch_LEVEL_pct | uA, % | currents and mismatch at each level |
| up_current_ua, down_current_ua | uA | pump currents at half the supply |
| margin_DEVICE_LEVEL_mv | mV | least Vds less Vdsat of dn_source, dn_cascode, up_source and up_cascode while its pulse drives cp |
| stack_margin_mv | mV | least of those margins |
| up_on_delay_ps, dn_on_delay_ps | ps | input edge to the cp switch command turning the switch on |
| up_off_delay_ps, dn_off_delay_ps | ps | common reset to the command turning the switch off |
| up_flop_delay_ps, dn_flop_delay_ps, up_reset_delay_ps, dn_reset_delay_ps | ps | input edge to qup or qdn rising, and reset to qup or qdn falling |
| reset_overlap_ns | ns | time both flop outputs are high |
| ref_spur_dbc | dBc | reference spur, worse of integer and fractional mode (main run) |
| ref_spur_int_dbc, ref_spur_frac_dbc | dBc | each mode on its own (main run) |
| ripple_int_uv, ripple_frac_uv | uV | 100 MHz amplitude of vtune (main run) |
| frac_offset_ns | ns | reference lead in fractional mode (main run) |
| dummy_less_cp_mean_mv, dummy_less_cp_peak_mv | mV | mean and peak of dummy less cp over 0.2 to 2 us in fractional mode (main run) |
| amp_offset_LEVEL_mv, amp_output_ohm | mV, ohm | amplifier output less input at each level, and its output resistance at half the supply (main run) |
| lock_band | | band nearest 2.446 GHz at half the supply (main run) |
| vco_preset_ghz | GHz | oscillator frequency in the lock band at half the supply (main run) |
| kvco_below_mhz_per_v, kvco_above_mhz_per_v, kvco_mhz_per_v | MHz/V | gain 0.1 V below and above half the supply, and the larger of the two (main run) |
| reset_held_mv, reset_released_v | mV, V | highest flop output while rst_n is low, and the lower of the two flops' highest output after release (main run) |
| power_pfd_mw, power_pump_mw, power_amp_mw | mW | supply power of each block in integer mode (main run) |
| window_*, lock_lead_ns, window_margin_ns | | lock window figures (doc/window.md) (main run) |

You run it with `signoff sim signoff/nicfracn.toml pump --corner tt -j 2` from the project root, and add `--samples 10` for the mismatch samples. Because a main run keeps two decks going, set PUMP_WORKERS=1 when signoff runs samples beside it and the machine allows only two simulations at once.

## Results

The figures below are from the schematics. The main runs were made with the cells and benches of commit 8ec0041 by `signoff sim signoff/nicfracn.toml pump --corner CORNER -j 1 --samples 0`, which leaves the static_phase_error row out but runs the whole bench with two decks at once. The samples were made with those of commit 6c386a1, whose search deck is the same, by `PUMP_WORKERS=1 signoff sim signoff/nicfracn.toml pump --corner CORNER -j 2 --samples 10`. The oscillator gain is measured in the same run on the oscillator cells of that time, so the spur follows them.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -64.2 | -68.9 | -60.1 |
| ref_spur_int_dbc | -102.7 | -103.8 | -102.7 |
| ripple_frac_uv | 3036 | 1868 | 5107 |
| ripple_int_uv | 36.3 | 33.7 | 37.8 |
| static_error_ps | 18.4 | 25.8 | 24.0 |
| static_error_level_v | 1.350 | 1.069 | 1.417 |
| static_offset_quarter_ps | 13.6 | 1.3 | 12.4 |
| static_offset_three_eighths_ps | 1.4 | -7.4 | 0.2 |
| static_offset_half_ps | -7.7 | -17.3 | -7.9 |
| static_offset_five_eighths_ps | -17.5 | -25.8 | -18.2 |
| static_offset_three_quarters_ps | -18.4 | -16.2 | -24.0 |
| up_down_mismatch_pct | -0.58 | 0.62 | -0.66 |
| up_current_ua | 302.2 | 251.8 | 366.2 |
| down_current_ua | 303.3 | 252.5 | 367.4 |
| stack_margin_mv | -56.2 | -127.0 | -5.7 |
| up_on_delay_ps | 121.3 | 156.3 | 88.3 |
| dn_on_delay_ps | 178.0 | 228.7 | 135.9 |
| up_off_delay_ps | 193.1 | 244.2 | 150.8 |
| dn_off_delay_ps | 224.1 | 285.0 | 171.7 |
| reset_overlap_ns | 0.571 | 0.777 | 0.430 |
| frac_offset_ns | 1.207 | 1.197 | 1.208 |
| dummy_less_cp_mean_mv | -0.20 | 0.22 | -0.80 |
| dummy_less_cp_peak_mv | -81.1 | -59.5 | -112.2 |
| amp_offset_quarter_mv | -2.05 | -0.88 | -2.40 |
| amp_offset_half_mv | -0.04 | 0.30 | -0.14 |
| amp_offset_three_quarters_mv | -0.04 | 0.28 | -0.13 |
| amp_output_ohm | 5.7 | 7.4 | 4.7 |
| lock_band | 14 | 8 | 19 |
| vco_preset_ghz | 2.4493 | 2.4487 | 2.4514 |
| kvco_below_mhz_per_v | 37.3 | 38.5 | 26.6 |
| kvco_above_mhz_per_v | 40.5 | 36.5 | 38.8 |
| reset_released_v | 1.896 | 1.799 | 1.989 |
| power_pfd_mw | 0.133 | 0.125 | 0.144 |
| power_pump_mw | 0.876 | 0.693 | 1.114 |
| power_amp_mw | 0.429 | 0.429 | 0.459 |

While rst_n was low, neither flop output rose above 0.5 mV at any corner.

| Corner | Samples | static_error_ps | Worst sample | up_down_mismatch_pct | stack_margin_mv |
|---|---|---|---|---|---|
| tt | 10 | 17.5 to 34.3 | seed 2, three quarters | -0.94 to 0.67 | -65.1 to -42.2 |
| ss_hot | 10 | 18.4 to 40.8 | seed 4, five eighths | -0.73 to 1.09 | -135.0 to -113.9 |
| ff_cold | 10 | 21.5 to 34.4 | seed 2, three quarters | -1.04 to 0.60 | -14.0 to -0.6 |

Every sample holds 50 ps, and up and down stay within 2 % at all five levels. At ss_hot (1.71 V), UP less DN ran from 0.24 to 1.09 % with cp at a quarter of the supply and from -0.73 to 0.36 % at three quarters, the DN cascode kept 65 to 79 mV of margin at a quarter, and the UP cascode was 114 to 135 mV out of saturation at three quarters in every sample. The largest errors sit in the upper half of the window, where the UP switch carries the most channel charge. The last two columns give the range over the samples of each sample's worst level.

A main run took 4.7 to 5.6 minutes with two decks at once (11.5 minutes with PUMP_WORKERS=1), and a sample run 2.1 to 2.6 minutes, one thread a deck, while other jobs shared the machine.

| Cell | MOS | Kit cells | Resistors | Capacitors |
|---|---|---|---|---|
| pfd | 34 | 2 (16 transistors) | 0 | 0 |
| charge_pump | 39 | 0 | 0 | 2 |
| cp_amp | 23 | 0 | 1 | 2 |
| loop_filter | 8 | 0 | 4 | 3 |

### Attempts

The switch sizes were chosen on the search deck of benches/pump.py at a quarter, half and three quarters of the supply, run by a scratch script directly on header files made from the kit's corner files, on the work tree before commit 50ffe80 with the enable devices already removed and the single-stage amplifier. The table gives the offset at each of the three levels and UP less DN at three quarters.

| DN switch | UP switch | tt | ss_hot | ff_cold | UP less DN, ss_hot, three quarters |
|---|---|---|---|---|---|
| 32 um | 24 um | 44.3, 6.5, -21.4 ps (first attempt in the table below) | | | |
| 16 um | 12 um | 8.3, -7.0, -1.3 ps | -6.2, -16.9, 19.0 ps | 9.1, -6.8, -11.5 ps | -1.73 % |
| 8 um | 6 um | | -27.2, -21.6, 161.3 ps | | -20.97 % |
| 16 um | 24 um | 12.2, -5.2, -25.0 ps | -1.5, -14.8, -16.1 ps | 11.2, -5.6, -34.5 ps | 0.35 % |
| 8 um | 24 um | | -19.6, -20.3, -18.7 ps | -2.3, -11.0, -36.8 ps | 0.44 % |
| 16 um | 16 um (kept) | 9.6 ps at a quarter | -4.6, -16.1, 1.8 ps | 9.9, -6.5, -18.4 ps | 0.02 % |

With the 32 and 24 um switches, steering at the sources, below separate cascodes for cp and the dummy node, removed the dependence on the level (-69.6, -74.9 and -65.9 ps at tt) but left a constant offset of about 70 ps and UP 4.4 to 5.5 % below DN, from the charge of each cascode's source node, which cp refills while its switch is off. Widening the UP cascode (30 units) or raising its bias put UP 2.4 % above or 5.4 % below DN at ss_hot with cp at three quarters.

| Attempt | Figure | Run |
|---|---|---|
| Enable devices removed, switches of 32 and 24 um, single-stage amplifier with the offset copy | static_error_ps 44.33 at tt (a quarter of the supply), dummy_less_cp_mean_mv -5.0 at tt | `signoff sim signoff/nicfracn.toml pump --corner tt -j 2 --samples 0`, work tree before commit 50ffe80 (dummy run with a 20 ps step) |
| Switches of 16 um and the two-stage amplifier, dummy node forced by .ic | static_error_ps 53.21 at tt (a quarter of the supply) | the same command at commit 50ffe80 |
| The same with the dummy node by nodeset | static_error_ps 18.40 at tt | the same command at commit 66a52c0 |

## Limits and open points

The static error still moves with the output level between a quarter and three quarters of the supply, by 32 ps at tt, 27 ps at ss_hot and 36 ps at ff_cold at nominal devices. Narrower switches trade this against the UP headroom at ss_hot (attempts above), and steering below the cascodes trades it for a constant offset.

The UP cascode leaves saturation with cp at three quarters of the supply, by 56 mV at tt and 127 mV at ss_hot, and sits at its edge at ff_cold. The UP current there holds within 0.4 % of DN at nominal devices, because the source beneath it stays in saturation, but a larger code or a lower supply would lose UP current first at the top of the window.

The amplifier can sink only 60 uA, so the dummy node lags cp's own ripple, and in fractional mode it peaks 60 to 110 mV away from cp for a few nanoseconds each cycle. Its mean over microseconds stays within 1 mV.

A deck that forces the dummy node by .ic starts the amplifier's output stage out of balance, and the dummy node then drifts for tens of nanoseconds. Force the detector's flops instead and give the dummy node a nodeset.

The stack margins read each device's Vdsat by its schematic name (@m.xpump.xmn_dn...), which an extracted pump renumbers. Once the pump has a layout, the bench must run its schematic for them (signoff's --schematic) or read the margins from node voltages alone.
