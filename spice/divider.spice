* nicfracn divider

.subckt divider vdd vss ck r4 r3 r2 r1 r0 ps_out div_clk hold
xprescaler vdd vss ck mc ps_out prescaler
xcounters vdd vss ps_out r4 r3 r2 r1 r0 mc div_out hold div_counters
xretimer vdd vss ck ps_out div_out div_clk retimer

* wire estimates
c_wire_ck ck vss 12f
c_wire_ps_out ps_out vss 15f
c_wire_mc mc vss 4f
c_wire_div_out div_out vss 4f
.ends divider
