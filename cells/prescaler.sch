v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 4/5 prescaler} -300 -300 0 0 0.5 0.5 {}
T {Cycle 000, 100, 110, 010 (then 001 when mc = 1) in q1 q2 q3. Every other state joins it within 2 clocks.} -300 -240 0 0 0.25 0.25 {}
T {NMOS are nfet_01v8_lvt. PMOS are pfet_01v8 at 0.15 um, because pfet_01v8_lvt has a 0.35 um minimum length} -300 -210 0 0 0.25 0.25 {}
T {and gives less current per width (118 against 154 uA/um at ss, 125 C).} -300 -185 0 0 0.25 0.25 {}
T {flop 1: q1b = nand(q2b, q3b)} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MP11 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 210 0 1 {name=l3 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {clock switch next to x, so x cannot charge-share up while ck is high} 30 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=MP12 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l5 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 240 0 0 {name=l6 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 280 210 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 240 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W: charges x through the clock switch in half a period at ss} 290 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MP13 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l9 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 500 240 0 0 {name=l10 sig_type=std_logic lab=q3b}
C {devices/lab_pin.sym} 540 210 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W: as MP12} 550 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 240 0 0 {name=MN11 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 760 240 0 0 {name=l14 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 800 270 0 1 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 800 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W: two in series} 810 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 240 0 0 {name=MN12 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l18 sig_type=std_logic lab=q3b}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W: two in series} 1070 180 0 0 0.15 0.15 {}
T {flop 1 stages 2 and 3} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP1Y L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l21 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 450 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W: precharges y within half a period at ss} 30 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 480 0 0 {name=MN1Y L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l25 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 280 510 0 1 {name=l27 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 280 480 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W: y falls before the output stage droops} 290 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 480 0 0 {name=MN1YC L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l29 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 500 480 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 510 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W: same as the stack above} 550 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=MP1Q L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 1 {name=l33 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 760 480 0 0 {name=l34 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 800 450 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W: output rise into the next stage at 2.8 GHz} 810 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 480 0 0 {name=MN1Q L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l37 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l38 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l39 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W: kept below stage 2 to limit the hold-high droop} 1070 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 480 0 0 {name=MN1QC L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l41 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W: same as the stack above} 1330 420 0 0 0.15 0.15 {}
T {flop 2: q2 = not(q1b)} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP21 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l45 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l46 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 690 0 1 {name=l47 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 720 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {clock switch next to x, as in flop 1} 30 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=MP22 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l49 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 240 720 0 0 {name=l50 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 280 690 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 720 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W: as MP12} 290 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=MN21 L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=l53 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 500 720 0 0 {name=l54 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 540 750 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 720 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W: single device} 550 660 0 0 0.15 0.15 {}
T {flop 2 stages 2 and 3} -40 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP2Y L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l57 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} -20 960 0 0 {name=l58 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {W: precharges y within half a period at ss} 30 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 960 0 0 {name=MN2Y L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l61 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 240 960 0 0 {name=l62 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 280 990 0 1 {name=l63 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 280 960 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W: y falls before the output stage droops} 290 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 960 0 0 {name=MN2YC L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l65 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 500 960 0 0 {name=l66 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 990 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 960 0 1 {name=l68 sig_type=std_logic lab=vss}
T {W: same as the stack above} 550 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 960 0 0 {name=MP2Q L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 990 0 1 {name=l69 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 760 960 0 0 {name=l70 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 800 930 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 960 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {W: output rise into the next stage at 2.8 GHz} 810 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 960 0 0 {name=MN2Q L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l73 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l74 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l75 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W: kept below stage 2 to limit the hold-high droop} 1070 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 960 0 0 {name=MN2QC L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l77 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l78 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W: same as the stack above} 1330 900 0 0 0.15 0.15 {}
T {flop 2 output stage is larger because q2 drives ps_out and sets the retimer delay} 300 1500 0 0 0.2 0.2 {}
T {flop 3: q3b = nand(q2, q1b, mc), samples mc in state 010 only} -40 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP31 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l81 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l83 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {clock switch next to x, as in flop 1} 30 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MP32 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l85 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l86 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {W: as MP12} 290 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MP33 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l89 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l90 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {W: as MP12} 550 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MP34 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l93 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l94 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {W: as MP12} 810 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=MN31 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l97 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l98 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l99 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {W: three in series} 1070 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=MN32 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l101 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l102 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l103 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {W: three in series} 1330 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=MN33 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l105 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l106 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {mc is static by the sampling edge, so it sits at the bottom} 1590 1140 0 0 0.15 0.15 {}
T {flop 3 stages 2 and 3} -40 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP3Y L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l109 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l110 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {W: precharges y within half a period at ss} 30 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1440 0 0 {name=MN3Y L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l113 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l114 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l115 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l116 sig_type=std_logic lab=vss}
T {W: y falls before the output stage droops} 290 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1440 0 0 {name=MN3YC L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l117 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l118 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l120 sig_type=std_logic lab=vss}
T {W: same as the stack above} 550 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1440 0 0 {name=MP3Q L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l121 sig_type=std_logic lab=q3b}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l122 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {W: output rise into the next stage at 2.8 GHz} 810 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1440 0 0 {name=MN3Q L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l125 sig_type=std_logic lab=q3b}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l126 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l127 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l128 sig_type=std_logic lab=vss}
T {W: kept below stage 2 to limit the hold-high droop} 1070 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1440 0 0 {name=MN3QC L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l129 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l130 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1440 0 1 {name=l132 sig_type=std_logic lab=vss}
T {W: same as the stack above} 1330 1380 0 0 0.15 0.15 {}
T {q2b and the ps_out driver} -40 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP41 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l133 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l134 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {W: loop inverter, light load on q2} 30 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1680 0 0 {name=MN41 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 1 {name=l137 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l138 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 280 1710 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1680 0 1 {name=l140 sig_type=std_logic lab=vss}
T {W: as MP41} 290 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1680 0 0 {name=MP42 L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1710 0 1 {name=l141 sig_type=std_logic lab=ps_out}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l142 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1680 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {W: one stage from q2 to keep the retimer's delay short} 550 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1680 0 0 {name=MN42 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1650 0 1 {name=l145 sig_type=std_logic lab=ps_out}
C {devices/lab_pin.sym} 760 1680 0 0 {name=l146 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 800 1710 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1680 0 1 {name=l148 sig_type=std_logic lab=vss}
T {W: falling edge is not timed} 810 1620 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=mc}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=ps_out}
