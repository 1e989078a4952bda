v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator buffer} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=tank_p}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=en}
C {devices/opin.sym} -400 -250 0 0 {name=p5 lab=ck_div}
C {devices/opin.sym} -400 -220 0 0 {name=p6 lab=ck_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=in_a}
T {coupling, ten times the inverter input} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=RA L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=in_a}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {L: 30 kOhm feedback biases the inverter at its trip point} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1A L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l6 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=in_a}
C {devices/lab_pin.sym} 820 30 0 1 {name=l8 sig_type=std_logic lab=foot_a}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {self-biased first stage} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1A L=0.15 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=in_a}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {twice MN1 for a mid-rail trip point} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2A L=0.15 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 sig_type=std_logic lab=ck_div}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l17 sig_type=std_logic lab=vss}
T {drives the prescaler and retimer, 25 fF} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP2A L=0.15 W=12 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l18 sig_type=std_logic lab=ck_div}
C {devices/lab_pin.sym} 380 300 0 0 {name=l19 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 420 270 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {matches MN2A} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l22 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 800 330 0 1 {name=l23 sig_type=std_logic lab=in_b}
T {coupling, ten times the inverter input} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=RB L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l24 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l25 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {L: 30 kOhm feedback biases the inverter at its trip point} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1B L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l27 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l28 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l29 sig_type=std_logic lab=foot_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l30 sig_type=std_logic lab=vss}
T {self-biased first stage} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP1B L=0.15 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l31 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l32 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {twice MN1 for a mid-rail trip point} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN2B L=0.15 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l35 sig_type=std_logic lab=ck_out}
C {devices/lab_pin.sym} 780 600 0 0 {name=l36 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 820 630 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l38 sig_type=std_logic lab=vss}
T {drives the out_buffer, 15 fF} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP2B L=0.15 W=12 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l39 sig_type=std_logic lab=ck_out}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l40 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {matches MN2B} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MFA L=0.25 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=foot_a}
C {devices/lab_pin.sym} -20 900 0 0 {name=l44 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 930 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W, L: the on resistance of a 6 um minimum-length switch. At 0.15 um it stalls the operating point at ff_cold. en = 0 stops the self-bias current} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MUA L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l47 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 380 900 0 0 {name=l48 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 870 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {minimum, holds mid_a high and ck_div low while off} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MFB L=0.25 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l51 sig_type=std_logic lab=foot_b}
C {devices/lab_pin.sym} 780 900 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 930 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l54 sig_type=std_logic lab=vss}
T {matches MFA} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MUB L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l55 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l56 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {matches MUA} 1240 830 0 0 0.2 0.2 {}
