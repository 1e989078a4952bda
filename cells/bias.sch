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
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN4 L=1 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 280 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=vss}
T {copy of MN1} 40 190 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MP3 L=2 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l82 sig_type=std_logic lab=ib_win}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {copy of MP2: sources 20 uA into the lock window's NMOS diode} 1540 440 0 0 0.2 0.2 {}
C {devices/opin.sym} 160 -300 0 0 {name=p7 lab=ib_win}
