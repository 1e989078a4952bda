** counter whose clock drives no gate
.subckt freq_counter vdd vss ps_out count_window count_clear count0
XMN1 count0 count_window vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
R1 ps_out vss 10k
.ends freq_counter
