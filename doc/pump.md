# Phase detector, charge pump and loop filter

The loop's phase path is four leaf cells. The phase detector (pfd) compares the reference with the retimed divider clock and drives the charge pump (charge_pump), which steers two cascoded current sources between the loop filter and a dummy node. The pump amplifier (cp_amp) holds the dummy node at the pump output, so a source never sees a voltage step when it is steered. The loop filter (loop_filter) is a passive third-order type II network that drives the varactors.

## Phase detector

Two kit flip-flops (sky130_fd_sc_hd__dfrtp_1) with D tied high are clocked by ref and div. A nand2 of both outputs, delayed by a clkdlybuf4s50_1, resets them. The delay is needed because a flop's reset-to-Q alone gives too short a pulse for the pump to settle. Both currents therefore flow for the whole reset path, which is the reset overlap (about 0.56 ns at tt, 0.77 ns at ss_hot).

The last stage is four transistor inverters with skewed strengths. The PMOS switch gates (up, upb) fall fast and rise slowly, and the NMOS switch gates (dn, dnb) rise fast and fall slowly. Their crossings then sit where both switches of a pair conduct, so each source is steered make-before-break and its cascode node never collapses. Kit buffers on these nets cross near mid-supply, where both switches of a pair are off, and the charge that the collapsing node then takes from cp adds tens of picoseconds of static error.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| ref | in | reference clock, rising edge active |
| div | in | divider clock, rising edge active |
| up, upb | out | pump up command and its complement (gates of the PMOS switches) |
| dn, dnb | out | pump down command and its complement (gates of the NMOS switches) |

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

benches/pump.py runs once for each corner and mismatch sample. Reference and divider edges come from 100 ps pulse sources through 50 ohm and a kit buf_2. Each block has its own supply source, so its power is measured separately, and the pump and amplifier take their 20 uA from bench current sinks.

The first deck holds cp at half the supply and searches, in one ngspice session, for the divider offset that gives zero net pump charge over one reference cycle. It brackets the zero at plus and minus 300 ps and bisects eight times, with three reference cycles a step, and the zero is interpolated between the last bracket. The same session records the flip-flop outputs at that offset for the reset overlap, measures each pump current in a 3 ns single pulse, and finds the fractional-mode offset by secant with the offset current on. Because the sample's mismatch stays the same throughout, the static error and the currents belong to one circuit.

The second deck releases the preset into the loop filter, loaded with the oscillator's varactor cell, and runs 16 reference cycles at each of the two offsets. The 100 MHz component of vtune over the last 10 cycles is fitted together with a drift and the harmonics. The third deck runs the oscillator in band 16 with vtune at half the supply plus and minus 0.1 V and takes Kvco from the two frequencies. The spur is 20 log10(Kvco A / (2 fref)), with A the fitted amplitude, and ref_spur_dbc is the worse of the two modes.

| Figure | Unit | Meaning |
|---|---|---|
| ref_spur_dbc | dBc | reference spur, worse of integer and fractional mode |
| ref_spur_int_dbc, ref_spur_frac_dbc | dBc | each mode on its own |
| ripple_int_uv, ripple_frac_uv | uV | 100 MHz amplitude of vtune |
| static_error_ps | ps | magnitude of the integer-mode offset for zero net charge |
| frac_offset_ns | ns | reference lead in fractional mode |
| reset_overlap_ns | ns | time both flip-flop outputs are high |
| up_current_ua, down_current_ua | uA | pump currents at half the supply |
| up_down_mismatch_pct | % | up less down, over their mean |
| kvco_mhz_per_v | MHz/V | oscillator gain measured in the run |
| vco_mid_ghz | GHz | oscillator frequency at the two points' mean |
| power_pfd_mw, power_pump_mw, power_amp_mw | mW | supply power of each block in integer mode |

You run it with `signoff sim signoff/nicfracn.toml pump --corner tt` from the project root. A run takes about 4.5 minutes on one thread.

## Results

The figures below are from the schematics, each from `signoff sim signoff/nicfracn.toml pump --corner CORNER --samples 0` (nominal devices, no mismatch). The oscillator gain is measured in the same run on the oscillator cells of that time, so the spur follows them.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -64.1 | -70.7 | -59.1 |
| ref_spur_int_dbc | -102.7 | -107.1 | -99.9 |
| ripple_frac_uv | 2936 | 2107 | 3556 |
| ripple_int_uv | 34.4 | 31.7 | 32.3 |
| static_error_ps | 10.4 | 8.5 | 4.3 |
| frac_offset_ns | 1.270 | 1.273 | 1.279 |
| reset_overlap_ns | 0.560 | 0.776 | 0.419 |
| up_current_ua | 296.3 | 294.1 | 295.9 |
| down_current_ua | 298.2 | 296.9 | 298.2 |
| up_down_mismatch_pct | -0.63 | -0.94 | -0.78 |
| kvco_mhz_per_v | 42.5 | 27.8 | 62.4 |
| vco_mid_ghz | 2.361 | 2.268 | 2.445 |
| power_pfd_mw | 0.074 | 0.069 | 0.081 |
| power_pump_mw | 0.798 | 0.753 | 0.839 |
| power_amp_mw | 0.317 | 0.307 | 0.330 |

The fractional mode sets the reference spur, because its ripple is the offset current's sawtooth. In integer mode the ripple comes from switching transients and stays near 30 uV. Most of the static error at nominal devices comes from the charge that the switches move when they turn on and off. The up/down mismatch times the overlap adds only 3 to 7 ps.

Six ss_hot mismatch samples (seeds 1 to 6) were run one at a time with the headers that `signoff sim signoff/nicfracn.toml pump --corner ss_hot` wrote, and benches/pump.py run directly on each. These runs predate the start-up fix described below, except seed 4, whose search deck alone was rerun after it. At nominal devices the fix moved the ss_hot static error from 11.5 to 8.5 ps.

| Seed | Static offset (ps) | Up (uA) | Down (uA) | Mismatch (%) | ref_spur_dbc |
|---|---|---|---|---|---|
| 1 | -36.9 | 297.8 | 301.2 | -1.15 | -71.0 |
| 2 | -16.6 | 294.7 | 298.1 | -1.13 | -70.2 |
| 3 | 24.4 | 287.6 | 289.7 | -0.76 | -71.0 |
| 4 | 5.7 | 280.4 | 283.6 | -1.11 | |
| 5 | 39.6 | 292.0 | 293.7 | -0.60 | -70.0 |
| 6 | 35.2 | 292.6 | 295.9 | -1.12 | -70.9 |

Every sample holds 50 ps, but the spread is about 30 ps, against 11.5 ps at nominal devices. The current mismatch stays within 1.2 %, which with the 0.77 ns overlap accounts for less than 10 ps, so most of the spread is timing mismatch in the input buffers, the flops and the small skewed inverters. Wider skewed inverters are the first step if a corner sample fails.

The first run of seed 4 failed (the charge never changed sign). Its operating point had the divider flop high, which steered the whole up current into the dummy node and pulled it to the rail. The amplifier needs far longer than a run to recover from that. The decks now start both flops low and the dummy node at half the supply.

| Cell | MOS | Kit cells | Resistors | Capacitors |
|---|---|---|---|---|
| pfd | 8 | 6 (72 transistors) | 0 | 0 |
| charge_pump | 35 | 0 | 0 | 2 |
| cp_amp | 21 | 0 | 0 | 1 |
| loop_filter | 8 | 0 | 4 | 3 |

## Limits and open points

The window cell that samples UP and DN for the lock detector is not part of this pfd, whose ports are fixed without a window output. The bench does not measure the window.

The search holds cp at half the supply. The lock point can be up to 0.25 V from the centre, where the up/down balance shifts by the sources' output resistance and the amplifier's tracking error.
