v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p_ref lab=ref}
C {devices/ipin.sym} -600 -280 0 0 {name=p_div lab=div}
C {devices/opin.sym} -600 -240 0 0 {name=p_up lab=up}
C {devices/opin.sym} -600 -200 0 0 {name=p_upb lab=upb}
C {devices/opin.sym} -600 -160 0 0 {name=p_dn lab=dn}
C {devices/opin.sym} -600 -120 0 0 {name=p_dnb lab=dnb}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=x_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 -20 0 0 {name=l5 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 310 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 310 20 0 0 {name=l7 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l8 sig_type=std_logic lab=qdn}
C {sky130_stdcells/nand2_1.sym} 800 0 0 0 {name=x_both VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 -20 0 0 {name=l9 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 740 20 0 0 {name=l10 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=rst}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1200 0 0 0 {name=x_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l12 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=rstb}
T {delay: reset overlap 0.5 ns at tt, flop reset needs a minimum pulse} 1140 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x_up_invert VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 0 0 0 {name=l14 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l15 sig_type=std_logic lab=qupb}
C {sky130_stdcells/inv_1.sym} 2000 0 0 0 {name=x_dn_invert VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 0 0 0 {name=l16 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l17 sig_type=std_logic lab=qdnb}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP_upb L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l19 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l20 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {weak pull-up: gates cross low, so the PMOS switches make before break} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN_upb L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l22 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l23 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP_up L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=qupb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l28 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 300 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN_up L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l30 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 380 300 0 0 {name=l31 sig_type=std_logic lab=qupb}
C {devices/lab_pin.sym} 420 330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP_dnb L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l35 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 820 330 0 0 {name=l36 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {weak pull-down: gates cross high, so the NMOS switches make before break} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN_dnb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l38 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l39 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP_dn L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l43 sig_type=std_logic lab=qdnb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l44 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN_dn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l46 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l47 sig_type=std_logic lab=qdnb}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l49 sig_type=std_logic lab=vss}
