v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator capacitor bank} -400 -500 0 0 0.4 0.4 {}
T {A bit at 1 switches its capacitor pair in, so a higher code gives a lower frequency (code 0 is the top band).} -400 -560 0 0 0.25 0.25 {}
T {Each bit's plates are held at ground when on and at vdd when off, so the switch junctions stay reverse biased.} -400 -530 0 0 0.25 0.25 {}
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
T {W, L: sets code 0 at 2.69 GHz, typical, top of the window} 40 -70 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 780 300 0 0 {name=l8 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 820 330 0 1 {name=l9 sig_type=std_logic lab=bot_n4}
C {devices/lab_pin.sym} 820 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {16 units, scaled with the capacitors} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 300 0 0 {name=RP4 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l11 sig_type=std_logic lab=bot_p4}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l12 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l13 sig_type=std_logic lab=vss}
T {L: 500 kOhm, loses little Q and settles in 0.5 us} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 300 0 0 {name=RN4 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l14 sig_type=std_logic lab=bot_n4}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l15 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches RP4} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l17 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l18 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum, drives only the two resistors} 2040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPI4 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l21 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l22 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {twice MNI for a mid-rail trip point} 2440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CP3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l25 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 630 0 1 {name=l26 sig_type=std_logic lab=bot_p3}
T {8 units} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CN3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l27 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 630 0 1 {name=l28 sig_type=std_logic lab=bot_n3}
T {matches CP3} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS3 L=0.25 W=20 nf=4 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l29 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l30 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 820 630 0 1 {name=l31 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 820 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {8 units, scaled with the capacitors} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 600 0 0 {name=RP3 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l33 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l34 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l35 sig_type=std_logic lab=vss}
T {matches RP4} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 600 0 0 {name=RN3 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l36 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l37 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {matches RP3} 1640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l39 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l40 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {minimum, drives only the two resistors} 2040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l43 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l44 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {twice MNI for a mid-rail trip point} 2440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CP2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l47 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 930 0 1 {name=l48 sig_type=std_logic lab=bot_p2}
T {4 units} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CN2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 1 {name=l49 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 930 0 1 {name=l50 sig_type=std_logic lab=bot_n2}
T {matches CP2} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MS2 L=0.25 W=20 nf=4 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l51 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l52 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 820 930 0 1 {name=l53 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 820 900 0 1 {name=l54 sig_type=std_logic lab=vss}
T {4 units, scaled with the capacitors} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 900 0 0 {name=RP2 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l55 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l56 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l57 sig_type=std_logic lab=vss}
T {matches RP4} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 900 0 0 {name=RN2 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l58 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l59 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l60 sig_type=std_logic lab=vss}
T {matches RP2} 1640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l61 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l62 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum, drives only the two resistors} 2040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l65 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l66 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {twice MNI for a mid-rail trip point} 2440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CP1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l69 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l70 sig_type=std_logic lab=bot_p1}
T {2 units} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CN1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l71 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l72 sig_type=std_logic lab=bot_n1}
T {matches CP1} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MS1 L=0.25 W=20 nf=4 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l75 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {2 units, scaled with the capacitors} 840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1200 0 0 {name=RP1 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l77 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l78 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l79 sig_type=std_logic lab=vss}
T {matches RP4} 1240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 1200 0 0 {name=RN1 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l80 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l81 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {matches RP1} 1640 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l83 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l84 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {minimum, drives only the two resistors} 2040 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l87 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l88 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {twice MNI for a mid-rail trip point} 2440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CP0 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l91 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l92 sig_type=std_logic lab=bot_p0}
T {unit about 19 fF differential, one band step} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CN0 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l93 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l94 sig_type=std_logic lab=bot_n0}
T {matches CP0} 440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MS0 L=0.25 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l95 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l96 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l97 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l98 sig_type=std_logic lab=vss}
T {W: unit Q about 45 when on. L: 0.25 um, because at 0.15 um the on switch, with no drain current, stalls the operating point at ff_cold} 840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1500 0 0 {name=RP0 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l99 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l100 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l101 sig_type=std_logic lab=vss}
T {matches RP4} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 1500 0 0 {name=RN0 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=l102 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 1600 1530 0 1 {name=l103 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l104 sig_type=std_logic lab=vss}
T {matches RP0} 1640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l105 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l106 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l108 sig_type=std_logic lab=vss}
T {minimum, drives only the two resistors} 2040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l109 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l110 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {twice MNI for a mid-rail trip point} 2440 1430 0 0 0.2 0.2 {}
