v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p_up lab=up}
C {devices/ipin.sym} -600 -280 0 0 {name=p_upb lab=upb}
C {devices/ipin.sym} -600 -240 0 0 {name=p_dn lab=dn}
C {devices/ipin.sym} -600 -200 0 0 {name=p_dnb lab=dnb}
C {devices/iopin.sym} -600 -160 0 0 {name=p_cp lab=cp}
C {devices/iopin.sym} -600 -120 0 0 {name=p_dummy lab=dummy}
C {devices/iopin.sym} -600 -80 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} -600 -40 0 0 {name=p_code2 lab=code2}
C {devices/ipin.sym} -600 0 0 0 {name=p_code1 lab=code1}
C {devices/ipin.sym} -600 40 0 0 {name=p_code0 lab=code0}
C {devices/ipin.sym} -600 80 0 0 {name=p_offset_en lab=offset_en}
C {devices/ipin.sym} -600 120 0 0 {name=p_en lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_ib L=2 W=6 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W/L: 5 uA a unit, 4 units take the 20 uA reference, wide enough to leave the bias sink 0.4 V at ss, -40 C} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_seg0 L=2 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=seg0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1 unit: 5 uA for code0} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_seg1 L=2 W=6 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=seg1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2 units: 10 uA for code1} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_seg2 L=2 W=6 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=seg2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {4 units: 20 uA for code2} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN_code0 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=seg0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN_code1 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=seg1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN_code2 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=seg2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W: a switch with body effect must still pass 20 uA at ss, -40 C} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP_casn L=2 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l31 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {5 uA fixed, independent of the code} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_casn L=3 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W/L: vbnc = Vgs + 0.25 V keeps the sources saturated} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN_casp L=3 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {copies the 5 uA into the PMOS cascode diode} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP_casp L=1.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {W/L: vdd - vbpc = Vsg + 0.25 V} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C_vbnc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l45 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1 pF: holds the cascode gates through switching kicks} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C_vbpc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l48 sig_type=std_logic lab=vbpc}
T {1 pF} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN_refc L=0.5 W=5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l49 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l51 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cascode at 20 uA a unit, as the output} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN_ref L=4 W=4 nf=1 mult=5 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l53 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l54 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {unit 4/4 at 4 uA: Vov near 0.17 V, long for matching} 2460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MN_pref L=4 W=4 nf=1 mult=15 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l57 sig_type=std_logic lab=xpref}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l58 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l60 sig_type=std_logic lab=vss}
T {15 units, 60 uA: area sets up/down matching} 2860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN_prefc L=0.5 W=5 nf=1 mult=3 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 630 0 0 {name=l63 sig_type=std_logic lab=xpref}
C {devices/lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP_refc L=0.5 W=10 nf=1 mult=3 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l65 sig_type=std_logic lab=ypref}
C {devices/lab_pin.sym} 380 600 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 420 630 0 0 {name=l67 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 420 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP_ref L=4 W=12 nf=1 mult=15 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l70 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 820 630 0 0 {name=l71 sig_type=std_logic lab=ypref}
C {devices/lab_pin.sym} 820 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {unit 12/4 at 4 uA, 15 units match MN_pref} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN_dn L=4 W=4 nf=1 mult=75 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l73 sig_type=std_logic lab=xdn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {75 units: 300 uA at code 3'b100} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN_dnc L=0.5 W=5 nf=1 mult=15 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l77 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l78 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l79 sig_type=std_logic lab=xdn}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {cascode, 20 uA a unit} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MN_dn_cp L=0.15 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l81 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l82 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l83 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {lvt, W: channel charge small enough that the static error moves little with cp} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=MN_dn_dummy L=0.15 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l85 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l86 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l87 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MP_up L=4 W=12 nf=1 mult=75 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l90 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l91 sig_type=std_logic lab=yup}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {75 units: 300 uA at code 3'b100} 2860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP_upc L=0.5 W=10 nf=1 mult=15 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l93 sig_type=std_logic lab=yup}
C {devices/lab_pin.sym} -20 900 0 0 {name=l94 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 930 0 0 {name=l95 sig_type=std_logic lab=nup}
C {devices/lab_pin.sym} 20 900 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {cascode, 20 uA a unit} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MP_up_cp L=0.35 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l97 sig_type=std_logic lab=nup}
C {devices/lab_pin.sym} 380 900 0 0 {name=l98 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l99 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 420 900 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {lvt, W: passes 300 uA at ss_hot with cp at three quarters, little channel charge} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MP_up_dummy L=0.35 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l101 sig_type=std_logic lab=nup}
C {devices/lab_pin.sym} 780 900 0 0 {name=l102 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 820 930 0 0 {name=l103 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 820 900 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MN_off L=4 W=4 nf=1 mult=9 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l105 sig_type=std_logic lab=xoff}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l106 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l108 sig_type=std_logic lab=vss}
T {9 units: 36 uA, 12 % of Icp at every code} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN_offc L=0.5 W=5 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l109 sig_type=std_logic lab=noff}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l110 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l111 sig_type=std_logic lab=xoff}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN_off_cp L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l113 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l114 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l115 sig_type=std_logic lab=noff}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MN_off_vdd L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l118 sig_type=std_logic lab=off_onb}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l119 sig_type=std_logic lab=noff}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l120 sig_type=std_logic lab=vss}
T {keeps the offset source running in integer mode, away from the dummy node} 2460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MP_off_nand_a L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l122 sig_type=std_logic lab=offset_en}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l123 sig_type=std_logic lab=off_onb}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN_off_nand_a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l125 sig_type=std_logic lab=off_onb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l126 sig_type=std_logic lab=offset_en}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l127 sig_type=std_logic lab=off_nand}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP_off_nand_b L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l130 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l131 sig_type=std_logic lab=off_onb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN_off_nand_b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l133 sig_type=std_logic lab=off_nand}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l134 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP_off_on L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l202 sig_type=std_logic lab=off_onb}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l203 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MN_off_on L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l205 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l206 sig_type=std_logic lab=off_onb}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l208 sig_type=std_logic lab=vss}
T {offset on only while offset_en and en are both set} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MP_copy L=4 W=12 nf=1 mult=9 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l210 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l211 sig_type=std_logic lab=ycopy}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {9 units of MP_up: sources the offset current into the dummy node} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MP_copyc L=0.5 W=10 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l213 sig_type=std_logic lab=ycopy}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l214 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l215 sig_type=std_logic lab=ncopy}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {cascode, as MN_offc} 2460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MP_copy_dummy L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l217 sig_type=std_logic lab=ncopy}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l218 sig_type=std_logic lab=off_onb}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l219 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {replaces the charge that the DN dummy leg sinks while UP carries the offset} 2860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP_copy_vss L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l221 sig_type=std_logic lab=ncopy}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l222 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {keeps the copy running while the offset is off} 60 1540 0 0 0.2 0.2 {}
