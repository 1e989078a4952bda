v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC oscillator core} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=tank_p}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=tank_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W: gm*Rp above 2.5 at ss_hot, standard Vt lifts the tank common mode for the varactor} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=0.15 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches MN1} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP1 L=0.35 W=280 nf=56 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W: low Vt and wide, 2.8 mA within 0.75 V of the tail at 1.71 V} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP2 L=0.35 W=280 nf=56 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matches MP1} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPT L=0.5 W=4 nf=1 mult=280 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mult: 140 times the diode, 2.8 mA tail from 20 uA} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPD L=0.5 W=4 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {diode for the bias sink, unit of MPT} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=R1 L=50 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=l25 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 800 330 0 1 {name=l26 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {L: 25 kOhm, with C1 and MPT's gate filters bias noise} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l28 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {filter capacitor on the tail gate} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} -20 600 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 570 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {en = 0 pulls the tail gate to vdd and stops the core} 40 530 0 0 0.2 0.2 {}
