* two TSPC stages clocked by ps_out
.subckt div_counters vdd vss ps_out d q
XMP11 x1 ps_out a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMP12 a1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 mult=1 m=1
XMN11 x1 d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1
XMP1Y y1 ps_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 mult=1 m=1
XMN1Y y1 x1 e1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 mult=1 m=1
XMN1YC e1 ps_out vss vss sky130_fd_pr__nfet_01v8
+ L=0.15 W=0.52 nf=1 mult=1 m=1
XMP1Q q y1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
.ends
