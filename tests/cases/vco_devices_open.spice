* A cell that is never closed
.subckt leaf_a vdd vss p n g
XM1 p g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
