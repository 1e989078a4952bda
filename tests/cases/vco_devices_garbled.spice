* A parent whose second instance names a cell that is not there
.subckt leaf_a vdd vss p n g
XM1 p g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
.subckt top vdd vss p n well
xa vdd vss p n ctl leaf_a
xb p n well vss leaf_missing
.ends
