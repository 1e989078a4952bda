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
C {devices/ipin.sym} -600 -80 0 0 {name=p_rst_n lab=rst_n}
C {sky130_stdcells/a21boi_1.sym} 800 0 0 0 {name=x_both VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 -40 0 0 {name=l1 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 720 0 0 0 {name=l2 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 720 40 0 0 {name=l3 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l4 sig_type=std_logic lab=rst_pulse}
T {rst_n low holds both flops clear, in the shared reset path so UP and DN stay matched} 740 60 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1200 0 0 0 {name=x_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l5 sig_type=std_logic lab=rst_pulse}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
T {delay: the reset pulse lets the pump settle before both sources turn off} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP_rst L=0.15 W=7 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l8 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 300 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {P/N 7/3 for equal edges} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN_rst L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l11 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 330 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 420 300 0 0 {name=l14 sig_type=std_logic lab=vss}
T {drives the reset gates of both flops} 460 340 0 0 0.2 0.2 {}
T {UP flop: sup precharges while ref is low, qupn falls on the ref edge} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP_up_hold L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l16 sig_type=std_logic lab=hup}
C {devices/lab_pin.sym} 780 300 0 0 {name=l17 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 820 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {no precharge during reset} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP_up_pre L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l19 sig_type=std_logic lab=hup}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l20 sig_type=std_logic lab=sup}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l21 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {precharge has the low half period, so small} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN_up_clear L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l23 sig_type=std_logic lab=sup}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l25 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {reset path: clears the stage} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP_up_reset L=0.15 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l28 sig_type=std_logic lab=qupn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l29 sig_type=std_logic lab=sup}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {reset path: qupn rises} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN_up_clock L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l31 sig_type=std_logic lab=qupn}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l32 sig_type=std_logic lab=mup}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l33 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {set path: wide for matching} 2460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MN_up_set L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l35 sig_type=std_logic lab=mup}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l37 sig_type=std_logic lab=sup}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {as the clock device} 2860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP_qup L=0.15 W=7 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l40 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 sig_type=std_logic lab=qupn}
C {devices/lab_pin.sym} 20 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {P/N 7/3 for equal edges} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN_qup L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l43 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 420 630 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l45 sig_type=std_logic lab=qupn}
C {devices/lab_pin.sym} 420 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {flop output, drives the next stage in about 50 ps} 460 640 0 0 0.2 0.2 {}
T {DN flop: sdn precharges while div is low, qdnn falls on the div edge} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP_dn_hold L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 630 0 0 {name=l48 sig_type=std_logic lab=hdn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l49 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 820 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {no precharge during reset} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP_dn_pre L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l51 sig_type=std_logic lab=hdn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l52 sig_type=std_logic lab=sdn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l53 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {precharge has the low half period, so small} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN_dn_clear L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l55 sig_type=std_logic lab=sdn}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l58 sig_type=std_logic lab=vss}
T {reset path: clears the stage} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP_dn_reset L=0.15 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l60 sig_type=std_logic lab=qdnn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l61 sig_type=std_logic lab=sdn}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {reset path: qdnn rises} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MN_dn_clock L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l63 sig_type=std_logic lab=qdnn}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l64 sig_type=std_logic lab=mdn}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l65 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {set path: wide for matching} 2460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MN_dn_set L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l67 sig_type=std_logic lab=mdn}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l69 sig_type=std_logic lab=sdn}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l70 sig_type=std_logic lab=vss}
T {as the clock device} 2860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP_qdn L=0.15 W=7 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l72 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l73 sig_type=std_logic lab=qdnn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {P/N 7/3 for equal edges} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN_qdn L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l75 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 420 930 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l77 sig_type=std_logic lab=qdnn}
C {devices/lab_pin.sym} 420 900 0 0 {name=l78 sig_type=std_logic lab=vss}
T {flop output, drives the next stage in about 50 ps} 460 940 0 0 0.2 0.2 {}
T {UP path: upb drives the cp switch, up follows upb and drives the dummy switch} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP_upb L=0.15 W=14 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 930 0 0 {name=l80 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 780 900 0 0 {name=l81 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 820 900 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {upb rise turns the UP switch off} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MN_upb L=0.15 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l83 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l85 sig_type=std_logic lab=qup}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l86 sig_type=std_logic lab=vss}
T {fast, balanced edges: the switch turns on and off where the gate crosses its own threshold} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MP_up L=0.15 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l88 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l89 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {P/N 10/4 for equal edges into the dummy switch} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN_up L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l91 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l93 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l94 sig_type=std_logic lab=vss}
T {dummy follows the cp switch one stage later, on both paths alike} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MP_upb_load L=0.3 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l97 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {gate load as the lock window's input on dn} 2460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MN_upb_load L=0.3 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l101 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l102 sig_type=std_logic lab=vss}
T {DN path: dnx, then dn drives the cp switch, dnb follows dn and drives the dummy switch} 0 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP_dnx L=0.15 W=5.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l104 sig_type=std_logic lab=dnx}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l105 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {strong rise: DN turns off early, for the same centring} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN_dnx L=0.15 W=1.55 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l107 sig_type=std_logic lab=dnx}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l109 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
T {polarity stage: its weak fall delays the DN switch's turn-on, which centres the static error over the window} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP_qdn_load L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l113 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {loads qdn as MN_upb/MP_upb load qup, with the input of MN_dnx/MP_dnx} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN_qdn_load L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l117 sig_type=std_logic lab=qdn}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP_dn L=0.15 W=12 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l120 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l121 sig_type=std_logic lab=dnx}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {dn rise turns the DN switch on} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN_dn L=0.15 W=5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l123 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l125 sig_type=std_logic lab=dnx}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l126 sig_type=std_logic lab=vss}
T {fast, balanced edges, as MN_upb/MP_upb} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MP_dnb L=0.15 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l128 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l129 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {as MP_up} 2460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MN_dnb L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l131 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l133 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l134 sig_type=std_logic lab=vss}
T {as MN_up} 2860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP_dnb_load L=0.3 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l137 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {gate load as the lock window's input on up} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MN_dnb_load L=0.3 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l141 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l142 sig_type=std_logic lab=vss}
