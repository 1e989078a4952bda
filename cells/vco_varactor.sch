v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator varactor} -400 -500 0 0 0.4 0.4 {}
T {Gates are AC-coupled to the tank and biased at 0.78 of the supply, so the capacitance swing is centred on the tuning window.} -400 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=en}
C {sky130_fd_pr/cap_var_lvt.sym} 0 0 0 0 {name=C1 model=cap_var_lvt W=6 L=0.5 VM=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -40 20 0 0 {name=l3 sig_type=std_logic lab=vss}
T {W, VM: about 40 MHz/V loaded at mid-window. Well on vtune, so frequency rises with vtune} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 0 0 0 {name=C2 model=cap_var_lvt W=6 L=0.5 VM=3 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 360 20 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches C1} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 sig_type=std_logic lab=gate_p}
T {W, L: twice the varactor's largest capacitance} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 sig_type=std_logic lab=gate_n}
T {matches CC1} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RG1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l11 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 0 330 0 1 {name=l12 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 sig_type=std_logic lab=vss}
T {L: 10 kOhm, the gate settles in 5 ns when the tank's common mode moves at start-up, and costs about 1 % of the tank Q} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=RG2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l14 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 400 330 0 1 {name=l15 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches RG1} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RT L=4.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 330 0 1 {name=l18 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 780 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {L: 22 % of the divider, 0.3 mA in all. The divider's 1.2 kOhm lets the gates' charge after a vtune step drain in a few ns} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RB L=18.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l20 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l21 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {L: bias at 0.78 of the supply with MEN puts the steepest point at mid-window} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MEN L=0.5 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=vss}
T {en = 0 stops the divider current. W: 16 mV drop at 0.3 mA. L: 0.5 um, because at 0.15 um a switch at a few mV stalls the operating point at ff_cold} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CB model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l27 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 400 630 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W, L: about 4.4 pF, near four times the two gates' 1.2 pF, so a vtune step moves bias by under 3 %. With the divider, filters its noise and supply ripple above about 25 MHz} 440 530 0 0 0.2 0.2 {}
