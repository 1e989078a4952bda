v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator capacitor bank} -400 -500 0 0 0.4 0.4 {}
T {A bit at 1 switches its capacitor pair in and grounds its plates. A bit at 0 ties each plate to its own tank node, so an off plate rides on the tank's common mode.} -400 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=tank_p}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=b4}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=b3}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=b1}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CFIX model=cap_mim_m3_1 W=19.0 L=19.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=tank_n}
T {W, L: sets code 0 at the top of the window, typical} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CP4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l3 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 330 0 1 {name=l4 sig_type=std_logic lab=bot_p4}
T {16 units} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CN4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l5 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 330 0 1 {name=l6 sig_type=std_logic lab=bot_n4}
T {matches CP4} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS4 L=0.25 W=20 nf=4 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l7 sig_type=std_logic lab=bot_p4}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 820 330 0 1 {name=l9 sig_type=std_logic lab=bot_n4}
C {devices/lab_pin.sym} 820 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {16 units, scaled with the capacitors} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MDP4 L=0.5 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l11 sig_type=std_logic lab=bot_p4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l12 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l14 sig_type=std_logic lab=vss}
T {grounds the plate within a few ns when the bit turns on. L: 0.5 um for the operating point, as MS} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MDN4 L=0.5 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l15 sig_type=std_logic lab=bot_n4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l16 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matches MDP4} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MTP4 L=0.25 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l19 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l20 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l21 sig_type=std_logic lab=bot_p4}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l22 sig_type=std_logic lab=vss}
T {ties the off plate to its tank node in about 6 ns at ss_hot, against 11 ns at L = 0.5 um. Only the swing across the MIM drops on it, so it costs little Q. Not 0.15 um, for the operating point, as MS} 2040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MTN4 L=0.25 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l23 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l24 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l25 sig_type=std_logic lab=bot_n4}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matches MTP4} 2440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l27 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l28 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {scaled with its load, because the ties couple the tank's even harmonic onto off. A single minimum inverter let off4 ride 0.1 V above vdd} 2840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MPI4 L=0.15 W=0.84 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l31 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l32 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {twice MNI4 for a mid-rail trip point} 3240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MNG4 L=0.15 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l35 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l36 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l38 sig_type=std_logic lab=vss}
T {drives the switch gates, so b4 loads the logic with about 25 fF, not 0.7 pF. With the switches on b4 and a kit buf_2, bit 4 took 11 ns to settle at ss_hot} 3640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=MPG4 L=0.15 W=0.84 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l39 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l40 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {twice MNG4} 4040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CP3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l43 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 630 0 1 {name=l44 sig_type=std_logic lab=bot_p3}
T {8 units} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CN3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l45 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 630 0 1 {name=l46 sig_type=std_logic lab=bot_n3}
T {matches CP3} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS3 L=0.25 W=20 nf=4 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l47 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l48 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 820 630 0 1 {name=l49 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 820 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {8 units, scaled with the capacitors} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MDP3 L=0.5 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l51 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l52 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l54 sig_type=std_logic lab=vss}
T {8 units, scaled with the plate} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MDN3 L=0.5 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l55 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l56 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 sig_type=std_logic lab=vss}
T {matches MDP3} 1640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MTP3 L=0.25 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l59 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l60 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l61 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l62 sig_type=std_logic lab=vss}
T {8 units, scaled with the plate} 2040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MTN3 L=0.25 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l63 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l64 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l65 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {matches MTP3} 2440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l67 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l68 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l70 sig_type=std_logic lab=vss}
T {8 units, scaled with its load} 2840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l71 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l72 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {twice MNI3 for a mid-rail trip point} 3240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MNG3 L=0.15 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l75 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l76 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l78 sig_type=std_logic lab=vss}
T {8 units, scaled with the switches} 3640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MPG3 L=0.15 W=0.84 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l79 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l80 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {twice MNG3} 4040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CP2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l83 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 930 0 1 {name=l84 sig_type=std_logic lab=bot_p2}
T {4 units} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CN2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 1 {name=l85 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 930 0 1 {name=l86 sig_type=std_logic lab=bot_n2}
T {matches CP2} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MS2 L=0.25 W=20 nf=4 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l87 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l88 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 820 930 0 1 {name=l89 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 820 900 0 1 {name=l90 sig_type=std_logic lab=vss}
T {4 units, scaled with the capacitors} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MDP2 L=0.5 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l91 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l92 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l94 sig_type=std_logic lab=vss}
T {4 units, scaled with the plate} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MDN2 L=0.5 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l95 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l96 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l98 sig_type=std_logic lab=vss}
T {matches MDP2} 1640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MTP2 L=0.25 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l99 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l100 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l101 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l102 sig_type=std_logic lab=vss}
T {4 units, scaled with the plate} 2040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MTN2 L=0.25 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l103 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l104 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l105 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l106 sig_type=std_logic lab=vss}
T {matches MTP2} 2440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l107 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l108 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l110 sig_type=std_logic lab=vss}
T {4 units, scaled with its load} 2840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l111 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l112 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {twice MNI2 for a mid-rail trip point} 3240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 900 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 870 0 1 {name=l115 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l116 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l118 sig_type=std_logic lab=vss}
T {4 units, scaled with the switches} 3640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=MPG2 L=0.15 W=0.84 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 930 0 1 {name=l119 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 3980 900 0 0 {name=l120 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 4020 870 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 900 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {twice MNG2} 4040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CP1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l123 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l124 sig_type=std_logic lab=bot_p1}
T {2 units} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CN1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l125 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l126 sig_type=std_logic lab=bot_n1}
T {matches CP1} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MS1 L=0.25 W=20 nf=4 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l127 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l128 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l129 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
T {2 units, scaled with the capacitors} 840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MDP1 L=0.5 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l131 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l132 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l134 sig_type=std_logic lab=vss}
T {2 units, scaled with the plate} 1240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MDN1 L=0.5 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l135 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l136 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l138 sig_type=std_logic lab=vss}
T {matches MDP1} 1640 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MTP1 L=0.25 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l139 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l140 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l141 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l142 sig_type=std_logic lab=vss}
T {2 units, scaled with the plate} 2040 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MTN1 L=0.25 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l143 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l144 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l145 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l146 sig_type=std_logic lab=vss}
T {matches MTP1} 2440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l147 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l148 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l150 sig_type=std_logic lab=vss}
T {2 units, scaled with its load} 2840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l151 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l152 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {twice MNI1 for a mid-rail trip point} 3240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l155 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l156 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l158 sig_type=std_logic lab=vss}
T {2 units, scaled with the switches} 3640 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=MPG1 L=0.15 W=0.84 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l159 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l160 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {twice MNG1} 4040 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CP0 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l163 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l164 sig_type=std_logic lab=bot_p0}
T {unit about 19 fF differential, one band step} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CN0 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l165 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l166 sig_type=std_logic lab=bot_n0}
T {matches CP0} 440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MS0 L=0.25 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l167 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l168 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l169 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l170 sig_type=std_logic lab=vss}
T {W: unit Q about 45 when on. L: 0.25 um, because at 0.15 um the on switch, with no drain current, stalls the operating point at ff_cold} 840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MDP0 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l171 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l172 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l174 sig_type=std_logic lab=vss}
T {1 unit, scaled with the plate} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MDN0 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l175 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l176 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l178 sig_type=std_logic lab=vss}
T {matches MDP0} 1640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MTP0 L=0.25 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l179 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l180 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l181 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l182 sig_type=std_logic lab=vss}
T {1 unit, scaled with the plate} 2040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MTN0 L=0.25 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l183 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l184 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l185 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l186 sig_type=std_logic lab=vss}
T {matches MTP0} 2440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l187 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l188 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l190 sig_type=std_logic lab=vss}
T {1 unit, scaled with its load} 2840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1500 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1530 0 1 {name=l191 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l192 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 3220 1470 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 1500 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {twice MNI0 for a mid-rail trip point} 3240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1500 0 0 {name=MNG0 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l195 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 3580 1500 0 0 {name=l196 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 3620 1530 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 1500 0 1 {name=l198 sig_type=std_logic lab=vss}
T {1 unit, scaled with the switches} 3640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1500 0 0 {name=MPG0 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1530 0 1 {name=l199 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 3980 1500 0 0 {name=l200 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 4020 1470 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 1500 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {twice MNG0} 4040 1430 0 0 0.2 0.2 {}
