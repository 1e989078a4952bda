* Coil split in two halves, and a second subcircuit
.subckt coil p n vss
l_half_p p mid 1.25n
l_half_n mid end 1250p
r_metal end n 3.31
.ends coil
.subckt nokit_coil p n
l1 p n 7n
.ends
