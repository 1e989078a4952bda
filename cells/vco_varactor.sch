v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator varactor} -400 -500 0 0 0.4 0.4 {}
T {Three sections with gates AC-coupled to the tank and biased at 0.40, 0.72 and 0.90 of the supply. Their steepest points are spread over the tuning window, so the gain stays within a ratio of two from 0.3 to 0.7 of the supply.} -400 -580 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=en}
T {Section 1, bias1 at 0.40 of the supply, steepest near the bottom of the window} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_var_lvt.sym} 0 0 0 0 {name=C1 model=cap_var_lvt W=6.7 L=0.5 VM=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=gate1_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -40 20 0 0 {name=l3 sig_type=std_logic lab=vss}
T {W, VM: 10 units of W = 6 um (VM enters squared). Sizes 10 : 3.4 : 11.3 across the sections flatten the gain, about 40 MHz/V loaded} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 0 0 0 {name=C2 model=cap_var_lvt W=6.7 L=0.5 VM=3 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=gate1_n}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 360 20 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches C1} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC1 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 sig_type=std_logic lab=gate1_p}
T {W, L: about twice the section's largest capacitance} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC2 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 sig_type=std_logic lab=gate1_n}
T {matches CC1} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RG1 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l11 sig_type=std_logic lab=gate1_p}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l12 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {L: 8.4 kOhm. With the coupling capacitor and varactor the gate settles in about 6 ns after the tank common mode or vtune moves} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RG2 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l14 sig_type=std_logic lab=gate1_n}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l15 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches RG1} 2040 -70 0 0 0.2 0.2 {}
T {Section 2, bias2 at 0.72 of the supply} -400 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_var_lvt.sym} 0 300 0 0 {name=C3 model=cap_var_lvt W=5.1 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=gate2_p}
C {devices/lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -40 320 0 0 {name=l19 sig_type=std_logic lab=vss}
T {W, VM: 3.4 units. The smallest section, because the outer sections' slopes overlap near mid-window} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 300 0 0 {name=C4 model=cap_var_lvt W=5.1 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l20 sig_type=std_logic lab=gate2_n}
C {devices/lab_pin.sym} 400 330 0 1 {name=l21 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 360 320 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches C3} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CC3 model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l23 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 800 330 0 1 {name=l24 sig_type=std_logic lab=gate2_p}
T {W, L: about twice the section's largest capacitance} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CC4 model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l25 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l26 sig_type=std_logic lab=gate2_n}
T {matches CC3} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=RG3 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l27 sig_type=std_logic lab=gate2_p}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l28 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l29 sig_type=std_logic lab=vss}
T {L: 19 kOhm, scaled from RG1 by the section's size, a gate time constant a little shorter than section 1} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=RG4 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l30 sig_type=std_logic lab=gate2_n}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l31 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {matches RG3} 2040 230 0 0 0.2 0.2 {}
T {Section 3, bias3 at 0.90 of the supply, steepest near the top of the window} -400 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_var_lvt.sym} 0 600 0 0 {name=C5 model=cap_var_lvt W=7.5 L=0.5 VM=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l33 sig_type=std_logic lab=gate3_p}
C {devices/lab_pin.sym} 0 630 0 1 {name=l34 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -40 620 0 0 {name=l35 sig_type=std_logic lab=vss}
T {W, VM: 11.3 units, larger than section 1 because its small coupling capacitor passes less of its swing} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 600 0 0 {name=C6 model=cap_var_lvt W=7.5 L=0.5 VM=3 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l36 sig_type=std_logic lab=gate3_n}
C {devices/lab_pin.sym} 400 630 0 1 {name=l37 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 360 620 0 0 {name=l38 sig_type=std_logic lab=vss}
T {matches C5} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CC5 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l39 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 800 630 0 1 {name=l40 sig_type=std_logic lab=gate3_p}
T {W, L: about 0.8 of the section's largest capacitance. The gate then carries about 0.45 of the tank swing, which keeps the gate-to-well voltage under 2.0 V with vtune at ground and moves the steepest point closer to the bias} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CC6 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l41 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l42 sig_type=std_logic lab=gate3_n}
T {matches CC5} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 600 0 0 {name=RG5 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l43 sig_type=std_logic lab=gate3_p}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l44 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l45 sig_type=std_logic lab=vss}
T {L: 6.9 kOhm. A vtune step couples 40 % onto this gate through the small coupling capacitor, so it must drain faster than the other sections. The small capacitor also keeps the resistor's loss on the tank low} 1640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 600 0 0 {name=RG6 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l46 sig_type=std_logic lab=gate3_n}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l47 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {matches RG5} 2040 530 0 0 0.2 0.2 {}
T {Bias ladder, 6 kOhm and 0.3 mA. Each tap's source resistance stays under 1.5 kOhm, so a vtune step's charge on the gates drains in a few ns} -400 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 900 0 0 {name=RL1 L=1.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 930 0 1 {name=l50 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} -20 900 0 0 {name=l51 sig_type=std_logic lab=vss}
T {L: 600 Ohm, 10 % of the ladder} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 900 0 0 {name=RL2 L=3.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 1 {name=l52 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 400 930 0 1 {name=l53 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=vss}
T {L: 1.08 kOhm, 18 % of the ladder} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 900 0 0 {name=RL3 L=7.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 1 {name=l55 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 800 930 0 1 {name=l56 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l57 sig_type=std_logic lab=vss}
T {L: 1.92 kOhm, 32 % of the ladder} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 900 0 0 {name=RL4 L=9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l58 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l59 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l60 sig_type=std_logic lab=vss}
T {L: 2.35 kOhm, with MEN the last 40 % of the ladder} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MEN L=0.5 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l61 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l62 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l64 sig_type=std_logic lab=vss}
T {en = 0 stops the ladder current. W: 16 mV drop at 0.3 mA. L: 0.5 um, because at 0.15 um a switch at a few mV stalls the operating point at ff_cold} 1640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CB1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l65 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l66 sig_type=std_logic lab=vss}
T {W, L: about 4.2 pF, near four times the section's gates, so a vtune step moves bias1 by under 3 %} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CB2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l67 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l68 sig_type=std_logic lab=vss}
T {W, L: about 2.2 pF. A vtune step moves bias2 by about 4 %, which drains through the ladder in a few ns} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CB3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l69 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l70 sig_type=std_logic lab=vss}
T {W, L: about 3.5 pF. A vtune step moves bias3 by about 4 %, and the tap's 0.54 kOhm, the ladder's lowest, drains it in 2 ns} 840 1130 0 0 0.2 0.2 {}
