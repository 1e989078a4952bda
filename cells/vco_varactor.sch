v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator varactor} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vtune}
C {sky130_fd_pr/cap_var_lvt.sym} 0 0 0 0 {name=C1 model=cap_var_lvt W=3.4 L=0.5 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -40 20 0 0 {name=l3 sig_type=std_logic lab=vtune}
T {VM: about 40 MHz/V at mid-window. Gate on the tank, well on vtune, so frequency rises with vtune} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 0 0 0 {name=C2 model=cap_var_lvt W=3.4 L=0.5 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 360 20 0 0 {name=l6 sig_type=std_logic lab=vtune}
T {matches C1. Substrate pin on vtune because the cell has no ground port (0.15 fF in the model)} 440 -70 0 0 0.2 0.2 {}
