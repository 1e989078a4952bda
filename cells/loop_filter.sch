v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -600 -320 0 0 {name=p_cp lab=cp}
C {devices/opin.sym} -600 -280 0 0 {name=p_vtune lab=vtune}
C {devices/ipin.sym} -600 -240 0 0 {name=p_preset lab=preset}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R1 9 kohm} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=127 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {C1 230 pF} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l6 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l7 sig_type=std_logic lab=vss}
T {C2 2.9 pF, C1/C2 = 80} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R3 L=45.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l8 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l9 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {R3 22 kohm} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C3 model=cap_mim_m3_1 W=16.4 L=16.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l11 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {C3 0.55 pF, with about 0.2 pF of varactor the third pole sits at 14 times the crossover} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP_presetb L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l15 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN_presetb L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP_top L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l22 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l23 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R_top L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {20 kohm} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 300 0 0 {name=R_bot L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l28 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 400 330 0 0 {name=l29 sig_type=std_logic lab=dbot}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {20 kohm} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN_bot L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l31 sig_type=std_logic lab=dbot}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN_zero L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP_zero L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l39 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN_cp L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l43 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l45 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {minimum size: off leakage loads cp} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MP_cp L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l47 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l48 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l49 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l50 sig_type=std_logic lab=vdd}
