v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=2 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L: Vsg below 1.3 V at 20 uA, long for matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=2 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches MP1} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 L=1 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit device, moderate inversion at 20 uA} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 L=1 W=10 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 units} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R1 L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l17 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {L: 3.26 kohm, 20 uA at tt, loop filter's type} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN3 L=1 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l20 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {copy of MN1} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN4 L=1 W=1.1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 280 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=vss}
T {PTAT part of ib_cp, about 2.2 uA} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN5 L=1 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l28 sig_type=std_logic lab=ib_amp}
C {devices/lab_pin.sym} 280 250 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 280 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 250 0 1 {name=l31 sig_type=std_logic lab=vss}
T {copy of MN1} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MC1 L=8 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l35 sig_type=std_logic lab=vss}
T {about 0.7 pF, damps kicks from the consumers} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 280 0 1 {name=l38 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 250 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l40 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l44 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l45 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l47 sig_type=std_logic lab=vss}
T {holds nbias low when off} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 500 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {holds pbias high when off} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l53 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 530 0 1 {name=l54 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 320 500 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {L: 1 to 2 uA pull-up while on} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l56 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 580 500 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 530 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l59 sig_type=std_logic lab=vss}
T {W: holds kick near 10 mV once running} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l60 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 500 0 0 {name=l61 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 920 530 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l63 sig_type=std_logic lab=vss}
T {pulls pbias to vss, not to nbias, which stalls at ss cold} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l64 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l67 sig_type=std_logic lab=vss}
T {keeps MS3 off when disabled} 1240 440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -320 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -300 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -300 0 0 {name=p3 lab=en}
C {devices/opin.sym} -80 -300 0 0 {name=p4 lab=ib_vco}
C {devices/opin.sym} 0 -300 0 0 {name=p5 lab=ib_cp}
C {devices/opin.sym} 80 -300 0 0 {name=p6 lab=ib_amp}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MP3 L=2 W=2.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l82 sig_type=std_logic lab=ib_win}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {PTAT part of ib_win, about 2.2 uA, sourced into the window's NMOS diode} 1540 440 0 0 0.2 0.2 {}
C {devices/opin.sym} 160 -300 0 0 {name=p7 lab=ib_win}
T {Pump reference: Vgs of MV1 over nine units of R1, plus the PTAT part from MN4} -400 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MF L=2 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l86 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l87 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 20 800 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {copy of MP2, feeds MV1 the PTAT current} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MV1 L=1 W=10 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l89 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 280 800 0 0 {name=l90 sig_type=std_logic lab=ctat}
C {devices/lab_pin.sym} 320 830 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W/L 40, weak inversion: Vgs falls with temperature as R1 rises} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MV2 L=1 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l93 sig_type=std_logic lab=ctat_mirror}
C {devices/lab_pin.sym} 580 800 0 0 {name=l94 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 620 830 0 1 {name=l95 sig_type=std_logic lab=ctat}
C {devices/lab_pin.sym} 620 800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {follower, holds Vgs of MV1 across R2} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MCX L=12 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l98 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 920 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {about 2 pF: dominant pole, the follower loop rings without it} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MV3 L=1 W=10 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l102 sig_type=std_logic lab=ctat_mirror}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l103 sig_type=std_logic lab=ctat_mirror}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {lvt, so MV2 stays saturated at 1.71 V and -40 C} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MV4 L=1 W=10 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l106 sig_type=std_logic lab=ctat_mirror}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l107 sig_type=std_logic lab=ctat_sum}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {matches MV3} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=MV5 L=2 W=10 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l109 sig_type=std_logic lab=ctat_sum}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l110 sig_type=std_logic lab=ctat_sum}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=MN6 L=2 W=10 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l113 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l114 sig_type=std_logic lab=ctat_sum}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l116 sig_type=std_logic lab=vss}
T {copy of MV5: CTAT part of ib_cp, about 17.9 uA} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l117 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l118 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l120 sig_type=std_logic lab=vss}
T {holds MV2 off when off} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l122 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l123 sig_type=std_logic lab=ctat_mirror}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {holds MV3 and MV4 off when off} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MD5 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l125 sig_type=std_logic lab=ctat_sum}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l126 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l128 sig_type=std_logic lab=vss}
T {keeps MN6 off when off} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1300 0 0 {name=R2a L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l129 sig_type=std_logic lab=ctat}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l130 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l131 sig_type=std_logic lab=vss}
T {R2: nine units of R1 in series, so R2/R1 holds at every corner} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1300 0 0 {name=R2b L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l132 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l133 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1300 0 0 {name=R2c L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l135 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l136 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1300 0 0 {name=R2d L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l138 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l139 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1300 0 0 {name=R2e L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l141 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l142 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1300 0 0 {name=R2f L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l144 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l145 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 1300 0 0 {name=R2g L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l147 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l148 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 1300 0 0 {name=R2h L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l150 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l151 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 1300 0 0 {name=R2i L=5.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1270 0 1 {name=l153 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 2400 1330 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1050 0 0 {name=MPW L=1 W=10 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l301 sig_type=std_logic lab=ctat_mirror}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l302 sig_type=std_logic lab=ib_win}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {copy of MV3: flat part of ib_win, about 17.9 uA, so the ramp follows R1 and not temperature} 940 990 0 0 0.2 0.2 {}
