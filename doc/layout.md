# Prescaler layout

The TSPC 4/5 prescaler (`cells/prescaler.sch`) is the one drawn block of the PLL. It is drawn by the Magic script `layout/prescaler.tcl`, which places the kit's own device generators and writes every wire explicitly. You build it with

```
make layout
```

which writes `build/layout/prescaler.mag`, the generated device cells beside it and `build/layout/prescaler.gds`. Nothing is written into the repository. Every bench of `signoff/nicfracn.toml` simulates the extracted prescaler, because the configuration gives the cell its layout key.

![Prescaler layout](prescaler_layout.png)

The picture is a generated file. It is made from the GDS by `klayout -zz -r scripts/layout_png.py` after `make layout`, and shows the layout of commit 0af2f92 with the kit's layer colours.

## Floorplan

The cell is one row of PMOS above one row of NMOS, in 20 columns at a pitch of 1.3 um. Each column holds a PMOS and an NMOS whose gates are on the same net, so one met1 line joins the two gate contacts across the channel between the rows. Three columns (MN3Y, MN1Y, MN2Y) hold an NMOS alone. Every device is the kit's `sky130_fd_pr__pfet_01v8` or `sky130_fd_pr__nfet_01v8_lvt` generator with the schematic's W, L of 0.15 um and nf of 1, no guard ring and one gate contact on the channel side. The generator centres a device on its bounding box, so a device with one gate contact is drawn 0.18 um (PMOS) or 0.155 um (NMOS) away from its origin, and the script places the origin to correct for it.

| Columns | Block | Devices |
|---|---|---|
| 1 to 7 | Flop 3, mirrored | MP3Q/MN3Q, MP3Y/MN3QC, MN3Y, MP31/MN3YC, MP34/MN33, MP33/MN32, MP32/MN31 |
| 8 | q2b inverter | MP41/MN41 |
| 9 to 14 | Flop 1 | MP13/MN12, MP12/MN11, MP11/MN1YC, MN1Y, MP1Y/MN1QC, MP1Q/MN1Q |
| 15 to 19 | Flop 2 | MP22/MN21, MP21/MN2YC, MN2Y, MP2Y/MN2QC, MP2Q/MN2Q |
| 20 | Output inverter | MP42/MN42 |

The three flops feed each other in a ring, so one net of the ring must cross a whole flop. The order above keeps q2b within two columns and puts flop 3's q1b and q2 inputs next to the inverter, so q1b spans 9 columns and q2 13. q3b crosses flop 3 instead (8 columns), because in the speed runs below with mc low its wiring mattered less than that of q1b and q2.

Wires run vertically in met1 and horizontally in met2. Each net has one met2 trunk on its own track and a met1 stub from every pin, with a via where they cross. Two tracks (B1, B2) run through the NMOS row, six (K1 to K6) through the channel and two (T1, T2) through the PMOS row. The eleven nets that join a PMOS drain to an NMOS drain cross the rows on a met1 line in the gap between two columns. Track and gap of each net are tables at the top of the script.

The vss rail (met1) lies along the bottom over a continuous substrate tap, and the vdd rail along the top over a continuous n-well tap in the one n-well of the PMOS row. No device lies more than 4.5 um from its tap, and vss is the only net that taps the substrate.

| Port | Metal | Place |
|---|---|---|
| vdd | met1 | Top rail |
| vss | met1 | Bottom rail |
| ck | met2 | Left edge, track K1 |
| mc | met2 | Left edge, track K2 |
| ps_out | met1 | Right edge, on its crossing line |

The state nets q1b, q2, q3b and q2b are labelled on their met2 trunks in the top cell, so a bench can set start states on them by `.ic` on the extracted netlist, and also under the layout fault.

## Clock and output

`ck` enters at the left edge on K1, the lowest channel track, and ends at column 18, the last clock column. `ps_out` is made by the output inverter in column 20 and leaves at the right edge on its own crossing line. The two nets share no track and never run side by side. Their nearest approach is 2.4 um, between the clock gate line of column 18 and the first `ps_out` wire in column 20, with the y2 and q2 lines of column 19 between them. On K2, next to `ck`, lie only mc, which is static, and the short trunk of q2b.

Magic extracts no capacitance between `ck` and `ps_out`, so the coupling Cc in the extracted netlist is zero. Note that the extraction gives capacitance only, so coupling through the resistance of the substrate between the two nets is not in the netlist.

| Figure | Value |
|---|---|
| Cc, `ck` to `ps_out` | 0 (no capacitor) |
| Wiring capacitance on `ps_out` | 2.14 fF (0.89 to vss, 0.88 to vdd, 0.36 to q2, 0.01 to f2) |
| Wiring capacitance on `ck` | 9.66 fF |
| All wiring capacitance | 67.0 fF in 165 capacitors |

These are the sums of the capacitors in `build/extracted/prescaler.spice`, written by `signoff extract signoff/prescaler.toml prescaler` at commit 0af2f92. The wiring capacitors are the same at every corner, because signoff's corners change only the kit's resistor and capacitor models. The drain junctions of MP42 and MN42 are not included in the ps_out figure, since they come from the device models.

## Checks

| Check | Result |
|---|---|
| drc | 0 errors in the kit's KLayout deck and in Magic's full rules |
| lvs | Match, 37 devices, sizes equal |
| pex | Extracted netlist written, parasitics "c" |
| Area | 293.9 um2 (27.1 um by 10.8 um) |

The results come from `signoff run signoff/prescaler.toml --only drc,lvs,pex` at commit 0af2f92. The speed row of the prescaler configuration is measured by bench `prescaler`.

## Speed

The wiring slows the flops, because their dynamic nodes carry only a few femtofarads of their own. Development runs, which are not kept in the repository, drove the extracted netlist at ss_hot (ss, 1.71 V, 125 C) with a 30 ps pulse through a `sky130_fd_sc_hd__inv_4`, loaded `ps_out` with 10 fF, and timed five or ten `ps_out` periods from the third rising edge against 4 (mc low) or 5 (mc high) clock periods each.

| Layout | Change | mc low | mc high |
|---|---|---|---|
| Schematic | | Right up to 4.1 GHz, the highest tried | Right up to 4.0 GHz, the highest tried |
| 2571372 | 1.7 um columns, flop order 1, 2, 3, tracks outside the rows | Right at 2.0 GHz, wrong at 2.6 GHz | Not run |
| 23c5a6d | 1.3 um columns, flop 3 and the q2b inverter before flop 1, tracks inside the rows | Right at 2.75 GHz, wrong at 2.8 GHz | Right at 2.75 GHz |
| 0af2f92 | Flop 3 mirrored | Right at 2.75 GHz, wrong at 2.8 GHz | Right at 2.75 GHz, wrong at 2.8 GHz |

A work tree after 5d2ed4b, not committed, drew the columns at 1.05 um with the crossing lines in met3 over the columns (235.3 um2). It counted right at 2.75 GHz and wrong at 2.8 GHz with mc low, as 0af2f92 does, with 9.11 fF of wiring on `ck`, 7.38 fF on q2 and 5.78 fF on q1b, so the 1.3 um columns were kept. Because shorter trunks changed little, most of the remaining wiring is likely in the stubs, gate lines and device contacts of each pin.

| Net | Wiring in 2571372 | Wiring in 0af2f92 |
|---|---|---|
| ck | 12.37 fF | 9.66 fF |
| q2 | 7.62 fF | 7.47 fF |
| q1b | 6.42 fF | 5.49 fF |
| q2b | 9.58 fF | 3.25 fF |
| q3b | 10.21 fF | 4.37 fF |
| y2 | 4.10 fF | 3.18 fF |

In a development version between the first two commits, removing the wiring capacitors of any one of `ck`, q1b, q2, q2b or y2 let the netlist count right at 2.9 GHz with mc low, while removing those of q3b or of any single x, y, a, d, e, f or g node did not. A `sky130_fd_sc_hd__inv_8` driver in place of `inv_4` let the 0af2f92 netlist count right at 3.0 GHz with either modulus. At tt (1.8 V, 27 C) the 0af2f92 netlist counted right at 3.4 GHz and wrong at 3.8 GHz with either modulus.

## In the PLL

Bench `vco` runs the whole divider on the extracted prescaler, clocked by the oscillator in its highest band. `signoff sim signoff/nicfracn.toml vco --corner tt -j 1` and `--corner ss_hot`, on the layout of 0af2f92, gave rows divider_top, counter_errors and counter_clear at 0 at both corners, with the highest band at 2.6253 GHz (tt) and 2.5489 GHz (ss_hot). The run's listing names every listed cell but the prescaler as a schematic, and its netlist holds the extracted prescaler.

## Layout fault

`tests/faults/layout_y1_track.patch` writes the channel track of y1 as K3, the track of the q1b trunk, so y1 is shorted to q1b. The `[[fault]]` entry of `signoff/prescaler.toml` rebuilds the layout with `make layout` and expects check `lvs` to fail. In a clone of the branch, `signoff run signoff/prescaler.toml --only lvs` failed with the patch (26 nets in the layout against 27) and passed without it, and `signoff run signoff/prescaler.toml --only faults` passed.
