* nicfracn oscillator

.subckt vco vdd vss vtune b4 b3 b2 b1 b0 ib en ck_div ck_out
xcoil tank_p tank_n vss coil
xcore vdd vss tank_p tank_n ib en vco_core
xvaractor tank_p tank_n vtune vdd vss en vco_varactor
xbank vdd vss tank_p tank_n b4 b3 b2 b1 b0 vco_bank
xbuffer vdd vss tank_p tank_n en ck_div ck_out vco_buffer

* Wire estimates
c_wire_tank_p tank_p vss 15f
c_wire_tank_n tank_n vss 15f
c_wire_vtune vtune vss 5f
c_wire_ck_div ck_div vss 5f
c_wire_ck_out ck_out vss 5f
.ends vco
