* Varactor gate settling after a vtune step
* Run from the project root after make netlists: ngspice -b scripts/varactor_step.spice

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/vco_varactor.spice
.include build/cells/vco_bank.spice
.include spice/coil.spice

* Supply and enable
vdd vdd 0 1.8
ven en 0 1.8

* Tank at its common mode, loaded by the coil and the bank at band 16
* The core holds the tank's common mode through a few tens of ohms, so a source through 20 ohm stands in for it.
vcommon common 0 0.9
rhold_p common tank_p 20
rhold_n common tank_n 20
xcoil tank_p tank_n 0 coil
xbank vdd 0 tank_p tank_n vdd 0 0 0 0 vco_bank
c_wire_tank_p tank_p 0 15f
c_wire_tank_n tank_n 0 15f

* Step vtune by 50 mV at mid-window with a 1 ns edge through 1 kohm
vstep step 0 dc 0.9 ac 1 pwl(0 0.9 20n 0.9 21n 0.95)
rsource step vtune 1k
c_wire_vtune vtune 0 5f

xvaractor tank_p tank_n vtune vdd 0 en vco_varactor

.options method=trap
.tran 20p 520n 0 20p
.control
set num_threads=1
run

* Section 1
let excess1 = 100 * (v(xvaractor.gate1_p) - v(xvaractor.gate1_p)[0]) / 0.05
let bias_excess1 = 100 * (v(xvaractor.bias1) - v(xvaractor.bias1)[0]) / 0.05
meas tran gate1_bias find v(xvaractor.gate1_p) at=19n
meas tran excess1_peak max excess1 from=20n to=520n
meas tran excess1_5ns find excess1 at=26n
meas tran excess1_10ns find excess1 at=31n
meas tran excess1_30ns find excess1 at=51n
meas tran excess1_100ns find excess1 at=121n
meas tran excess1_300ns find excess1 at=321n
meas tran bias1_peak max bias_excess1 from=20n to=520n

* Section 2
let excess2 = 100 * (v(xvaractor.gate2_p) - v(xvaractor.gate2_p)[0]) / 0.05
let bias_excess2 = 100 * (v(xvaractor.bias2) - v(xvaractor.bias2)[0]) / 0.05
meas tran gate2_bias find v(xvaractor.gate2_p) at=19n
meas tran excess2_peak max excess2 from=20n to=520n
meas tran excess2_5ns find excess2 at=26n
meas tran excess2_10ns find excess2 at=31n
meas tran excess2_30ns find excess2 at=51n
meas tran excess2_100ns find excess2 at=121n
meas tran excess2_300ns find excess2 at=321n
meas tran bias2_peak max bias_excess2 from=20n to=520n

* Section 3
let excess3 = 100 * (v(xvaractor.gate3_p) - v(xvaractor.gate3_p)[0]) / 0.05
let bias_excess3 = 100 * (v(xvaractor.bias3) - v(xvaractor.bias3)[0]) / 0.05
meas tran gate3_bias find v(xvaractor.gate3_p) at=19n
meas tran excess3_peak max excess3 from=20n to=520n
meas tran excess3_5ns find excess3 at=26n
meas tran excess3_10ns find excess3 at=31n
meas tran excess3_30ns find excess3 at=51n
meas tran excess3_100ns find excess3 at=121n
meas tran excess3_300ns find excess3 at=321n
meas tran bias3_peak max bias_excess3 from=20n to=520n
* Capacitance that the cell and its wire put on vtune at 1 MHz, as the loop filter sees it
ac lin 1 1meg 1meg
let vtune_load = imag((v(step) - v(vtune)) / 1k / v(vtune)) / (2 * pi * 1e6)
print vtune_load
.endc
.end
