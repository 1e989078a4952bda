** small counter with a three-device clock load
.subckt freq_counter vdd vss ps_out count_window count_clear count1
+ count0
* sampling pair, its top net pulled up while count_window is low
XMP1 top count_window vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
XMP2 mid ps_out top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26
+ nf=1 mult=1 m=1
* clock inverter
XMP3 clk ps_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 mult=1 m=1
XMN1 clk ps_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
XMN2 count0 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMN3 count1 count0 pulled vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMN4 pulled ps_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMP4 pulled count_clear vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
.subckt other vdd vss ps_out
XMN9 vss ps_out vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=9
.ends
.subckt vtune_monitor vdd vss vtune en ib tune_low tune_high
XMP_in_low low_diode vtune tail_low tail_low sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 mult=1 m=1
XMN_tail_high tail_high ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends
