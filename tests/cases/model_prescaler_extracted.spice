* Prescaler in the form of the flat capacitance-only extraction, written by hand for the coupling tests
* Cc is 0.043 fF (C0, C1) and ps_out holds 2.463 fF (C0, C1, C2, C3, C5).

.subckt div_counters vdd vss ps_out r4 r3 r2 r1 r0 mc div_out hold
C0 ck ps_out 5f
.ends

.subckt prescaler vdd vss ck mc ps_out
X0 ps_out q2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 ps_out q2 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2352 pd=2.24
+ as=0.2352 ps=2.24 w=0.84 l=0.15
X2 x1_n ck vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
C0 ps_out ck 0.031f
C1 ck ps_out 0.012f
C2 ps_out vss 1.25f
C3 vdd ps_out 0.84f
C4 ck vss 2.1f
C5 q2 ps_out 0.33f
C6 x1_n ck 0.07f
C7 mc q2 0.2f
.ends
