v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p_vtune lab=vtune}
C {devices/ipin.sym} -600 -280 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -600 -240 0 0 {name=p_ib lab=ib}
C {devices/opin.sym} -600 -200 0 0 {name=p_tune_low lab=tune_low}
C {devices/opin.sym} -600 -160 0 0 {name=p_tune_high lab=tune_high}
T {Tuning-voltage monitor} -400 -500 0 0 0.4 0.4 {}
T {Bias: copies of the lock window diode on ib, so no new bias output is needed} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN_ref L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l1 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -20 220 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 250 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L: a tenth of the window diode, about 1.7 uA} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MP_ref L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 220 0 0 {name=l6 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 420 250 0 1 {name=l7 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 420 220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W/L: same current density as the tail and load it feeds} 440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MN_ladder_en L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 1 {name=l9 sig_type=std_logic lab=ladder_foot}
C {devices/lab_pin.sym} 780 220 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 250 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W: a few hundred ohm, under 0.1 % of the ladder} 840 160 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 220 0 0 {name=x_en_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 220 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l14 sig_type=std_logic lab=en_b}
T {enable, inverted for the output gates} 1240 160 0 0 0.2 0.2 {}
T {Ladder: equal end and centre pieces around two hysteresis pieces, so each pair of taps centres on 0.25 and 0.75 of the supply} -60 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 440 0 0 {name=R_bottom L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l15 sig_type=std_logic lab=tap_low_down}
C {devices/lab_pin.sym} 0 470 0 0 {name=l16 sig_type=std_logic lab=ladder_foot}
C {devices/lab_pin.sym} -20 440 0 0 {name=l17 sig_type=std_logic lab=vss}
T {L: about 150 kohm, 3 uA through the ladder} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 440 0 0 {name=R_low_hyst L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 410 0 0 {name=l18 sig_type=std_logic lab=tap_low_up}
C {devices/lab_pin.sym} 400 470 0 0 {name=l19 sig_type=std_logic lab=tap_low_down}
C {devices/lab_pin.sym} 380 440 0 0 {name=l20 sig_type=std_logic lab=vss}
T {L: about 5 kohm, sets the hysteresis at about 16 mV} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 440 0 0 {name=R_centre_a L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 410 0 0 {name=l21 sig_type=std_logic lab=ladder_centre}
C {devices/lab_pin.sym} 800 470 0 0 {name=l22 sig_type=std_logic lab=tap_low_up}
C {devices/lab_pin.sym} 780 440 0 0 {name=l23 sig_type=std_logic lab=vss}
T {unit piece} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 440 0 0 {name=R_centre_b L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l24 sig_type=std_logic lab=tap_high_down}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l25 sig_type=std_logic lab=ladder_centre}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l26 sig_type=std_logic lab=vss}
T {unit piece} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 440 0 0 {name=R_high_hyst L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l27 sig_type=std_logic lab=tap_high_up}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l28 sig_type=std_logic lab=tap_high_down}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l29 sig_type=std_logic lab=vss}
T {as R_low_hyst} 1640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 440 0 0 {name=R_top L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 410 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l31 sig_type=std_logic lab=tap_high_up}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l32 sig_type=std_logic lab=vss}
T {unit piece} 2040 380 0 0 0.2 0.2 {}
T {Low edge: PMOS pair, since its common mode sits near 0.45 V} -60 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP_tail_low L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l34 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 20 690 0 1 {name=l35 sig_type=std_logic lab=tail_low}
C {devices/lab_pin.sym} 20 660 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {copy of MP_ref} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 660 0 0 {name=MP_in_low L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l37 sig_type=std_logic lab=tail_low}
C {devices/lab_pin.sym} 380 660 0 0 {name=l38 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 420 690 0 1 {name=l39 sig_type=std_logic lab=low_diode}
C {devices/lab_pin.sym} 420 660 0 1 {name=l40 sig_type=std_logic lab=tail_low}
T {W: weak inversion and low offset, at most about 70 fF of gate load on vtune. Own well, for headroom at 1.71 V} 440 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 660 0 0 {name=MP_edge_low L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l41 sig_type=std_logic lab=tail_low}
C {devices/lab_pin.sym} 780 660 0 0 {name=l42 sig_type=std_logic lab=ref_low}
C {devices/lab_pin.sym} 820 690 0 1 {name=l43 sig_type=std_logic lab=low_first}
C {devices/lab_pin.sym} 820 660 0 1 {name=l44 sig_type=std_logic lab=tail_low}
T {matches MP_in_low} 840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MN_load_low_a L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l45 sig_type=std_logic lab=low_diode}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l46 sig_type=std_logic lab=low_diode}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l48 sig_type=std_logic lab=vss}
T {mirror load, half the tail. W and L: at 1 x 1 um its mismatch dominated the offset} 1240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MN_load_low_b L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l49 sig_type=std_logic lab=low_first}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l50 sig_type=std_logic lab=low_diode}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matches MN_load_low_a} 1640 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MN_gain_low L=2 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l53 sig_type=std_logic lab=low_second}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l54 sig_type=std_logic lab=low_first}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l56 sig_type=std_logic lab=vss}
T {twice the load at twice its current, so no systematic offset} 2040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 660 0 0 {name=MP_load2_low L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 660 0 0 {name=l58 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l59 sig_type=std_logic lab=low_second}
C {devices/lab_pin.sym} 2420 660 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {copy of MP_ref} 2440 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 660 0 0 {name=MN_off_low L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l61 sig_type=std_logic lab=low_second}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l62 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum: holds the stage low while off} 2840 600 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3200 660 0 0 {name=x_low_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 660 0 0 {name=l65 sig_type=std_logic lab=low_second}
C {devices/lab_pin.sym} 3240 660 0 1 {name=l66 sig_type=std_logic lab=low_second_b}
T {restores CMOS levels} 3240 600 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3600 660 0 0 {name=x_low_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 660 0 0 {name=l67 sig_type=std_logic lab=low_second_b}
C {devices/lab_pin.sym} 3640 660 0 1 {name=l68 sig_type=std_logic lab=below}
T {full-swing gates for the tap switches} 3640 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 660 0 0 {name=MN_hyst_low_up L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l69 sig_type=std_logic lab=tap_low_up}
C {devices/lab_pin.sym} 3980 660 0 0 {name=l70 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 4020 690 0 1 {name=l71 sig_type=std_logic lab=ref_low}
C {devices/lab_pin.sym} 4020 660 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum: carries no DC current. Upper tap while vtune is below the edge} 4040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 660 0 0 {name=MN_hyst_low_down L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l73 sig_type=std_logic lab=tap_low_down}
C {devices/lab_pin.sym} 4380 660 0 0 {name=l74 sig_type=std_logic lab=low_second_b}
C {devices/lab_pin.sym} 4420 690 0 1 {name=l75 sig_type=std_logic lab=ref_low}
C {devices/lab_pin.sym} 4420 660 0 1 {name=l76 sig_type=std_logic lab=vss}
T {lower tap while vtune is above it} 4440 600 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 4800 660 0 0 {name=x_low_out VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4740 640 0 0 {name=l77 sig_type=std_logic lab=low_second_b}
C {devices/lab_pin.sym} 4740 680 0 0 {name=l78 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 4860 660 0 1 {name=l79 sig_type=std_logic lab=tune_low}
T {low while disabled} 4840 600 0 0 0.2 0.2 {}
T {High edge: NMOS pair, since its common mode sits near 1.35 V} -60 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN_tail_high L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l80 sig_type=std_logic lab=tail_high}
C {devices/lab_pin.sym} -20 880 0 0 {name=l81 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 910 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l83 sig_type=std_logic lab=vss}
T {copy of MN_ref} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=MN_in_high L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 1 {name=l84 sig_type=std_logic lab=high_diode}
C {devices/lab_pin.sym} 380 880 0 0 {name=l85 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 420 910 0 1 {name=l86 sig_type=std_logic lab=tail_high}
C {devices/lab_pin.sym} 420 880 0 1 {name=l87 sig_type=std_logic lab=vss}
T {W: weak inversion and low offset, at most about 70 fF of gate load on vtune} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=MN_edge_high L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 850 0 1 {name=l88 sig_type=std_logic lab=high_first}
C {devices/lab_pin.sym} 780 880 0 0 {name=l89 sig_type=std_logic lab=ref_high}
C {devices/lab_pin.sym} 820 910 0 1 {name=l90 sig_type=std_logic lab=tail_high}
C {devices/lab_pin.sym} 820 880 0 1 {name=l91 sig_type=std_logic lab=vss}
T {matches MN_in_high} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 880 0 0 {name=MP_load_high_a L=2 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l93 sig_type=std_logic lab=high_diode}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l94 sig_type=std_logic lab=high_diode}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {mirror load, half the tail. lvt: a standard PMOS takes 1.1 V and puts the pair in triode. W and L: at 2 x 1 um its mismatch dominated the offset} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 880 0 0 {name=MP_load_high_b L=2 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l97 sig_type=std_logic lab=high_diode}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l98 sig_type=std_logic lab=high_first}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {matches MP_load_high_a} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 880 0 0 {name=MP_gain_high L=2 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l101 sig_type=std_logic lab=high_first}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l102 sig_type=std_logic lab=high_second}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {twice the load at twice its current, so no systematic offset} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 880 0 0 {name=MN_load2_high L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 850 0 1 {name=l104 sig_type=std_logic lab=high_second}
C {devices/lab_pin.sym} 2380 880 0 0 {name=l105 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2420 910 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 880 0 1 {name=l107 sig_type=std_logic lab=vss}
T {copy of MN_ref} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 880 0 0 {name=MP_off_high L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 850 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 880 0 0 {name=l109 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2820 910 0 1 {name=l110 sig_type=std_logic lab=high_second}
C {devices/lab_pin.sym} 2820 880 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {minimum: holds the stage high while off} 2840 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3200 880 0 0 {name=x_high_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 880 0 0 {name=l112 sig_type=std_logic lab=high_second}
C {devices/lab_pin.sym} 3240 880 0 1 {name=l113 sig_type=std_logic lab=above}
T {restores CMOS levels} 3240 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3600 880 0 0 {name=x_high_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 880 0 0 {name=l114 sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 3640 880 0 1 {name=l115 sig_type=std_logic lab=above_b}
T {full-swing gates for the tap switches} 3640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 880 0 0 {name=MP_hyst_high_down L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 850 0 1 {name=l116 sig_type=std_logic lab=tap_high_down}
C {devices/lab_pin.sym} 3980 880 0 0 {name=l117 sig_type=std_logic lab=above_b}
C {devices/lab_pin.sym} 4020 910 0 1 {name=l118 sig_type=std_logic lab=ref_high}
C {devices/lab_pin.sym} 4020 880 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {minimum: carries no DC current. Lower tap while vtune is above the edge} 4040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 880 0 0 {name=MP_hyst_high_up L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 850 0 1 {name=l120 sig_type=std_logic lab=tap_high_up}
C {devices/lab_pin.sym} 4380 880 0 0 {name=l121 sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 4420 910 0 1 {name=l122 sig_type=std_logic lab=ref_high}
C {devices/lab_pin.sym} 4420 880 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {upper tap while vtune is below it} 4440 820 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 4800 880 0 0 {name=x_high_out VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4740 860 0 0 {name=l124 sig_type=std_logic lab=above_b}
C {devices/lab_pin.sym} 4740 900 0 0 {name=l125 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 4860 880 0 1 {name=l126 sig_type=std_logic lab=tune_high}
T {low while disabled} 4840 820 0 0 0.2 0.2 {}
