* Two leaf cells and a parent for the oscillator's device reader
.subckt leaf_a vdd vss p n g
XM1 p g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29
+ mult=1 m=1
XM2 n g inner vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 mult=1 m=1
XC1 p n sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
.subckt leaf_b p n well vss
XV1 gate well vss sky130_fd_pr__cap_var_lvt W=6 L=0.5 VM=3 m=3
XR1 gate p vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
.ends
.subckt top vdd vss p n well
xa vdd vss p n ctl leaf_a
xb p n well vss leaf_b
r1 p n 1k
.ends
