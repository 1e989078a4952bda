# Oscillator

The oscillator is a complementary LC oscillator. An NMOS cross-coupled pair and a PMOS cross-coupled pair drive the tank nodes `tank_p` and `tank_n`, and a PMOS tail source feeds the PMOS pair from vdd. The tank holds the coil, a varactor pair tuned by `vtune`, a fixed MIM capacitor and a 5-bit bank of switched MIM capacitors. A buffer turns each tank node into a full-swing CMOS clock.

`spice/vco.spice` connects the coil model and the four leaf cells and adds wire estimates on the tank, `vtune` and both clocks. The four cells contain 39 kit devices (20 transistors, 2 varactors, 14 MIM capacitors and 3 poly resistors, counting a device with a multiplier once). The coil is six SPICE elements and is never drawn.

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
| en | in | 1 runs the core, 0 turns the tail off |
| ck_div | out | Clock from `tank_p` for the prescaler and the retimer's last flop |
| ck_out | out | Clock from `tank_n` for `out_buffer` |

## Core

`cells/vco_core.sch` takes the bias sink in the diode MPD (two units of W = 4 um, L = 0.5 um). R1 (25 kohm) and C1 (0.8 pF) filter the mirror node, and the 280 units of MPT give a tail of 2.8 mA. MPEN pulls the tail gate to vdd while `en` is low. The diode leaves about 0.66 V across the bias sink at tt.

The PMOS pair is `pfet_01v8_lvt` of W = 280 um at its 0.35 um minimum length, and the NMOS pair is the standard `nfet_01v8` of W = 32 um. Note that this split is chosen for the tank's DC level, not only for gain. The varactor's gate sits on the tank, and its capacitance changes between 0 and 0.5 V of gate-to-well voltage, so the tank must sit as high as the stack allows for the tuning curve to reach the middle of the window. Low-Vt NMOS put the tank at 0.67 V and left the upper half of the window with almost no tuning. The weak NMOS and wide PMOS hold it at 0.85 to 0.90 V.

The start-up figure is gm·Rp = (gm,n + gm,p)/2 · Rp, with the transconductances taken at the balanced operating point and Rp the coil's parallel resistance at 2.4 GHz. It is at least 2.5 at ss_hot, where the coil's Q falls to 8.2.

## Tank

The coil model (`spice/coil.spice`) is 2.5 nH differential in series with 3.31 ohm. The series resistor has `tc1=0.0035` from 27 C, and each end has 40 fF to a 300 ohm substrate resistance. Its differential Q is 11.0 at 2.4 GHz and 27 C.

`cells/vco_varactor.sch` holds two `cap_var_lvt` of W = 3.4 um, L = 0.5 um, VM = 6. The gate is on the tank and the well on `vtune`, so the frequency rises with `vtune`. The substrate pin is tied to `vtune` because the cell has no ground port. The model gives it only 0.15 fF.

`cells/vco_bank.sch` holds CFIX (19 um square, about 0.72 pF across the tank) and one unit of 5.2 um square MIM on each tank node per LSB, switched by an NMOS of W = 20 um between the two bottom plates. Bit k uses 2^k units and 2^k switches, so the steps stay binary. The bottom plates have no DC path. With a bit at 0 they settle by rectification, and with a bit at 1 the switch holds them together near ground.

## Buffer

`cells/vco_buffer.sch` has two identical branches. A 7 um square MIM couples the tank node to an inverter whose 30 kohm poly feedback resistor biases it at its trip point, and a second inverter (W = 6 um NMOS, 12 um PMOS) drives the clock. The branch on `tank_p` drives `ck_div` and the branch on `tank_n` drives `ck_out`, so the two tank nodes see the same load. The buffers draw about 1.2 mW at tt. Note that they have no enable, so about 0.5 mA keeps flowing through the self-biased inverters while `en` is low.

## Testbench

You run the bench with `signoff sim signoff/nicfracn.toml vco --corner tt` from the project root (about 2 to 5 minutes a corner). `benches/vco.py` measures the coil's impedance at 2.4 GHz by AC analysis, takes the core's operating point, and then runs every band at 0.25, 0.5 and 0.75 times the supply in one ngspice session, plus the centre band (code 16) at 0.375 and 0.625 for its gain. Each transient is 8 ns at 7 ps steps with trap integration. The tank starts 0.1 V apart about its own DC level, and the frequency comes from the zero crossings of the differential tank voltage after 4 ns. Finally the oscillator in band 0 at 0.75 times the supply clocks `spice/divider.spice` at ratios 16 and 31, and the bench counts oscillator cycles in 8 divider periods of each with the divider's own counting function.

The decks set `reltol=1e-4` and put a `.nodeset` on the bank's bottom plates. Without them the varactor model stepped out of range in band 7 at ff_cold and the transient stopped on a tiny time step. Any deck that contains the oscillator may need the same two settings.

| Figure | Meaning |
|---|---|
| overlap_min_pct | Least overlap of two adjacent codes as a share of the narrower band |
| f_low_ghz, f_high_ghz | Lowest and highest frequency of any band within the window |
| coil_q | Differential Q of the coil at 2.4 GHz |
| divide_errors | Divider periods with a wrong count at ratios 16 and 31 |
| kvco_mhz_per_v | Gain of band 16 between 0.375 and 0.625 times the supply |
| gm_rp | Start-up gain as defined above |
| swing_target_min_v | Least peak differential swing of the runs between 2.34 and 2.46 GHz |
| core_power_mw, vco_power_mw | Tail power and whole supply power in band 16 at mid-window |
| off_current_ua | Supply current with `en` low |

## Results

The figures below are from `signoff sim signoff/nicfracn.toml vco` on the schematic netlists, one run at each corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| overlap_min_pct | 67.4 | 48.4 | 76.3 |
| f_low_ghz | 2.147 | 2.041 | 2.221 |
| f_high_ghz | 2.645 | 2.535 | 2.751 |
| coil_q | 11.01 | 8.25 | 14.29 |
| divide_errors | 0 | 0 | 0 |
| kvco_mhz_per_v | 45.0 | 31.2 | 64.3 |
| gm_rp | 4.29 | 2.73 | 6.67 |
| swing_target_min_v | 1.05 | 0.85 | 1.14 |
| core_power_mw | 4.86 | 4.57 | 5.23 |
| vco_power_mw | 6.05 | 5.58 | 6.39 |
| off_current_ua | 535 | 498 | 830 |

The band table at tt, from the same run, in GHz:

| Code | 0.25 vdd | 0.5 vdd | 0.75 vdd |
|---|---|---|---|
| 0 | 2.5862 | 2.6344 | 2.6449 |
| 15 | 2.3418 | 2.3791 | 2.3865 |
| 31 | 2.1468 | 2.1764 | 2.1817 |

The step between codes is 11 MHz at the bottom of the range and 20 MHz at the top, and each band spans 35 to 59 MHz across the window.

## Limitations

The tuning curve is not linear. In band 16 at tt the gain is 82 MHz/V over the lower half of the window and 16 MHz/V over the upper half, against 45 MHz/V at the centre, because the varactor approaches its depletion plateau as `vtune` rises above the tank's DC level. The gain at the centre also moves with the corner (31 MHz/V at ss_hot, 64 MHz/V at ff_cold), since the tank's DC level and swing move the varactor's operating range. You should fit the loop from the measured gain at the lock point.

The lowest bands at ss_hot swing less than 0.8 V peak differential (0.65 V in band 31 at 0.25 times the supply), because the coil's parallel resistance falls with frequency and the varactor is lossier in accumulation. Every run between 2.34 and 2.46 GHz swings more than 0.8 V.
