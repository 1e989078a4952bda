* counters with no device on ps_out
.subckt div_counters vdd vss ps_out d q
XMP12 a1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 mult=1 m=1
XMN11 x1 d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1
.ends
