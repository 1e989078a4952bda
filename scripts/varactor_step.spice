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
vstep step 0 pwl(0 0.9 20n 0.9 21n 0.95)
rsource step vtune 1k
c_wire_vtune vtune 0 5f

xvaractor tank_p tank_n vtune vdd 0 en vco_varactor

.options method=trap
.tran 20p 520n 0 20p
.control
set num_threads=1
run
let excess = 100 * (v(xvaractor.gate_p) - v(xvaractor.gate_p)[0]) / 0.05
let bias_excess = 100 * (v(xvaractor.bias) - v(xvaractor.bias)[0]) / 0.05
meas tran excess_peak max excess from=20n to=520n
meas tran excess_5ns find excess at=26n
meas tran excess_10ns find excess at=31n
meas tran excess_30ns find excess at=51n
meas tran excess_100ns find excess at=121n
meas tran excess_300ns find excess at=321n
meas tran bias_peak max bias_excess from=20n to=520n
meas tran gate_bias find v(xvaractor.gate_p) at=19n
.endc
.end
