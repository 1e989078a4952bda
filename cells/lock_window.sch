v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p_upb lab=upb}
C {devices/ipin.sym} -600 -280 0 0 {name=p_dnb lab=dnb}
C {devices/ipin.sym} -600 -240 0 0 {name=p_ib lab=ib}
C {devices/opin.sym} -600 -200 0 0 {name=p_in_window lab=in_window}
T {Lock window} -400 -500 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=x_either VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=either}
T {detector reset nand: high while UP or DN is on} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 0 0 0 {name=x_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 0 0 0 {name=l4 sig_type=std_logic lab=either}
C {devices/lab_pin.sym} 440 0 0 1 {name=l5 sig_type=std_logic lab=late}
T {detector reset delay: the ramp starts after it} 340 50 0 0 0.2 0.2 {}
T {The ramp runs from late rising until either falls, so a pulse longer than the replica delay plus the ramp time reads out of window} -60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_bias L=1 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 330 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {W/L: diode for 20 uA, as the bias mirrors} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN_starve L=1 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l11 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 330 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l13 sig_type=std_logic lab=vss}
T {ramp current, 20 uA} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN_either L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l14 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 780 300 0 0 {name=l15 sig_type=std_logic lab=either}
C {devices/lab_pin.sym} 820 330 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 300 0 1 {name=l17 sig_type=std_logic lab=vss}
T {stops the ramp as the pulse ends} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN_late L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l18 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l19 sig_type=std_logic lab=late_delayed}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l20 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l21 sig_type=std_logic lab=vss}
T {starts the ramp after the replica and the lag pair} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP_reset L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l23 sig_type=std_logic lab=either}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l24 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {L: recharges slower than seen latches} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M_ramp L=3 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l27 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l201 sig_type=std_logic lab=vss}
T {gate oxide, not MIM: the ramp must not follow the passive corner. W/L sets the ramp time} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MP_sense L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l29 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l30 sig_type=std_logic lab=long}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {sense inverter, minimum widths to load the ramp little} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MN_sense L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l32 sig_type=std_logic lab=long}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l33 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l35 sig_type=std_logic lab=vss}
T {as MP_sense} 2840 240 0 0 0.2 0.2 {}
T {seen = nor(either, short), short = nor(long, seen): seen clears when a pulse starts, short falls when the ramp trips} -60 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MP_seen_either L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 650 0 0 {name=l37 sig_type=std_logic lab=either}
C {devices/lab_pin.sym} 20 680 0 1 {name=l38 sig_type=std_logic lab=seen_mid}
C {devices/lab_pin.sym} 20 650 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {two in series} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MP_seen_short L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 1 {name=l40 sig_type=std_logic lab=seen_mid}
C {devices/lab_pin.sym} 380 650 0 0 {name=l41 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 420 680 0 1 {name=l42 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 420 650 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {two in series} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MN_seen_either L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 1 {name=l44 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 780 650 0 0 {name=l45 sig_type=std_logic lab=either}
C {devices/lab_pin.sym} 820 680 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 650 0 1 {name=l47 sig_type=std_logic lab=vss}
T {minimum} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=MN_seen_short L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l48 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l49 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l51 sig_type=std_logic lab=vss}
T {minimum} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MP_short_long L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l53 sig_type=std_logic lab=long}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l54 sig_type=std_logic lab=short_mid}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {two in series} 1640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=MP_short_seen L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l56 sig_type=std_logic lab=short_mid}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l57 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 2020 680 0 1 {name=l58 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2020 650 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {two in series} 2040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 650 0 0 {name=MN_short_long L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l60 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l61 sig_type=std_logic lab=long}
C {devices/lab_pin.sym} 2420 680 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l63 sig_type=std_logic lab=vss}
T {minimum} 2440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 650 0 0 {name=MN_short_seen L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l64 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l65 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 2820 680 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l67 sig_type=std_logic lab=vss}
T {minimum} 2840 590 0 0 0.2 0.2 {}
T {in_window rises after a pulse that never tripped the ramp, falls as soon as one trips it, and floats while a pulse is on} -60 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP_window_either L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l69 sig_type=std_logic lab=either}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l70 sig_type=std_logic lab=window_top}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {three in series into 10 fF of wire} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MP_window_long L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l72 sig_type=std_logic lab=window_top}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l73 sig_type=std_logic lab=long}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l74 sig_type=std_logic lab=window_mid}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {blocks the set until the ramp recovers} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP_window_seen L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l76 sig_type=std_logic lab=window_mid}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l77 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l78 sig_type=std_logic lab=in_window}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {three in series} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MN_window_seen L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l80 sig_type=std_logic lab=in_window}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l81 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l83 sig_type=std_logic lab=vss}
T {holds 0 after a long pulse} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MN_window_long L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l84 sig_type=std_logic lab=in_window}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l85 sig_type=std_logic lab=long}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l87 sig_type=std_logic lab=vss}
T {clears as the ramp trips} 1640 940 0 0 0.2 0.2 {}
T {Lag pair: adds gate delay to the replica, so the window gains lead where the gates are slow} -60 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP_lag_a L=1 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l89 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l90 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {L: slow stages, so the lag follows the gate speed} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN_lag_a L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l92 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l93 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP_lag_b L=1 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l97 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l98 sig_type=std_logic lab=late_delayed}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {as MP_lag_a} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN_lag_b L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l100 sig_type=std_logic lab=late_delayed}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l101 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l103 sig_type=std_logic lab=vss}
