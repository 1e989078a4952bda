v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider retimer} -300 -300 0 0 0.5 0.5 {}
T {pulse changes about 160 to 260 ps after a ck edge over the corners, so the ck flop samples it 0.36 to 0.64 of a period later at 2.34 to 2.46 GHz.} -300 -240 0 0 0.25 0.25 {}
T {The last flop is static in its output path, because a TSPC output droops while it holds 1 and div_clk clocks the detector.} -300 -210 0 0 0.25 0.25 {}
T {first flop: pulse = not(div_out) at the rising edge of ps_out} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=ps_out}
C {devices/lab_pin.sym} 20 210 0 1 {name=l3 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {clock switch next to x, so x cannot charge-share up} 30 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l5 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 240 0 0 {name=l6 sig_type=std_logic lab=div_out}
C {devices/lab_pin.sym} 280 210 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 240 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W: not timed, div_out settles a prescaler cycle early} 290 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MN11 L=0.15 W=0.52 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l9 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 500 240 0 0 {name=l10 sig_type=std_logic lab=div_out}
C {devices/lab_pin.sym} 540 270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W: as MP12} 550 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MP13 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l13 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 760 240 0 0 {name=l14 sig_type=std_logic lab=ps_out}
C {devices/lab_pin.sym} 800 210 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W: precharge at ps_out rate} 810 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MN13 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l17 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l18 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l19 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W: fast y discharge sets the rising delay of pulse} 1070 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MN14 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l21 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l22 sig_type=std_logic lab=ps_out}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W: same as the stack above} 1330 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 240 0 0 {name=MP15 L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l25 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l26 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {W: rising pulse into the ck flop, matched to the falling edge} 1590 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=MN15 L=0.15 W=0.52 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 210 0 1 {name=l29 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l30 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1840 270 0 1 {name=l31 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1840 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W: small, so the falling pulse is no faster than the rising one} 1850 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 240 0 0 {name=MN16 L=0.15 W=0.52 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l33 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2060 240 0 0 {name=l34 sig_type=std_logic lab=ps_out}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 240 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W: same as the stack above} 2110 180 0 0 0.15 0.15 {}
T {ckb for the clocked inverters} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP21 L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l37 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 450 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W: ckb within 20 ps of ck} 30 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 480 0 0 {name=MN21 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l41 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 240 480 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W: as MP21} 290 420 0 0 0.15 0.15 {}
T {last flop: clocked-inverter master and slave on ck} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP31 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l45 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l46 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 20 690 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W: two in series at the ck rate} 30 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=MP32 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l49 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 240 720 0 0 {name=l50 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 690 0 1 {name=l51 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 280 720 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W: as MP31} 290 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=MN31 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=l53 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 500 720 0 0 {name=l54 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 540 750 0 1 {name=l55 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 540 720 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W: two in series at the ck rate} 550 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 720 0 0 {name=MN32 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 1 {name=l57 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 760 720 0 0 {name=l58 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 800 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 720 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W: as MN31} 810 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=MP33 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l61 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l62 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {W: as MP31} 1070 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=MP34 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l65 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l66 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l67 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W: as MP31} 1330 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 720 0 0 {name=MN33 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l69 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1540 720 0 0 {name=l70 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l71 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1580 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W: as MN31} 1590 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 720 0 0 {name=MN34 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l73 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l74 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W: as MN31} 1850 660 0 0 0.15 0.15 {}
T {div_clk buffer} -40 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP41 L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -20 960 0 0 {name=l78 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 930 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {W: fanout of about 3 into the output stage} 30 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 960 0 0 {name=MN41 L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l81 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 240 960 0 0 {name=l82 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 280 990 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 960 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W: as MP41} 290 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MP42 L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 990 0 1 {name=l85 sig_type=std_logic lab=div_clk}
C {devices/lab_pin.sym} 500 960 0 0 {name=l86 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 540 930 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 960 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {W: drives the detector flop and the modulator clock tree} 550 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 960 0 0 {name=MN42 L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l89 sig_type=std_logic lab=div_clk}
C {devices/lab_pin.sym} 760 960 0 0 {name=l90 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 800 990 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 960 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W: as MP42} 810 900 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=ps_out}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=div_out}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=div_clk}
