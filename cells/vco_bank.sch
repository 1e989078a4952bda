v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator capacitor bank} -400 -500 0 0 0.4 0.4 {}
T {A bit at 1 switches its capacitor pair in, so a higher code gives a lower frequency (code 0 is the top band).} -400 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=tank_p}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=tank_n}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=b4}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=b3}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CFIX model=cap_mim_m3_1 W=19.0 L=19.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=tank_n}
T {W, L: sets code 0 at 2.64 GHz, typical, top of the window} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CP4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=bot_p4}
T {16 units} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CN4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 sig_type=std_logic lab=bot_n4}
T {matches CP4} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS4 L=0.15 W=20 nf=4 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l7 sig_type=std_logic lab=bot_p4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l8 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=bot_n4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {16 units, scaled with the capacitors} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CP3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l11 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 330 0 1 {name=l12 sig_type=std_logic lab=bot_p3}
T {8 units} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CN3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l13 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 330 0 1 {name=l14 sig_type=std_logic lab=bot_n3}
T {matches CP3} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS3 L=0.15 W=20 nf=4 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l15 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l16 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 820 330 0 1 {name=l17 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 820 300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {8 units, scaled with the capacitors} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CP2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l19 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l20 sig_type=std_logic lab=bot_p2}
T {4 units} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CN2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l21 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 0 630 0 1 {name=l22 sig_type=std_logic lab=bot_n2}
T {matches CP2} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MS2 L=0.15 W=20 nf=4 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l23 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l24 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 420 630 0 1 {name=l25 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l26 sig_type=std_logic lab=vss}
T {4 units, scaled with the capacitors} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CP1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l27 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 800 630 0 1 {name=l28 sig_type=std_logic lab=bot_p1}
T {2 units} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CN1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l29 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l30 sig_type=std_logic lab=bot_n1}
T {matches CP1} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MS1 L=0.15 W=20 nf=4 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l31 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l32 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l33 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l34 sig_type=std_logic lab=vss}
T {2 units, scaled with the capacitors} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CP0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 1 {name=l35 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 400 930 0 1 {name=l36 sig_type=std_logic lab=bot_p0}
T {unit about 21 fF differential, one band step} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CN0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 1 {name=l37 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 800 930 0 1 {name=l38 sig_type=std_logic lab=bot_n0}
T {matches CP0} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MS0 L=0.15 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l39 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l40 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l41 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l42 sig_type=std_logic lab=vss}
T {W: unit Q above 60 when on} 1240 830 0 0 0.2 0.2 {}
