* Bank admittance at 2.4 GHz
* Run from the project root after make netlists: ngspice -b scripts/bank_admittance.spice

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/vco_bank.spice

* Tank nodes at their running common mode, 1 V differential
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
vdd vdd 0 1.8
vp tank_p 0 dc 0.75 ac 0.5
vn tank_n 0 dc 0.75 ac 0.5 180
vb4 b4 0 {1.8*bit4}
vb3 b3 0 {1.8*bit3}
vb2 b2 0 {1.8*bit2}
vb1 b1 0 {1.8*bit1}
vb0 b0 0 {1.8*bit0}
xbank vdd 0 tank_p tank_n b4 b3 b2 b1 b0 vco_bank

.control
set num_threads=1

* Band 0, every bit off
echo band 0
ac lin 1 2.4g 2.4g
let y = -i(vp)
let capacitance_ff = 1e15 * imag(y) / (2 * pi * 2.4e9)
let q = imag(y) / real(y)
let rp_kohm = 1e-3 / real(y)
print capacitance_ff q rp_kohm

* Band 16
alterparam bit4=1
reset
echo band 16
ac lin 1 2.4g 2.4g
let y = -i(vp)
let capacitance_ff = 1e15 * imag(y) / (2 * pi * 2.4e9)
let q = imag(y) / real(y)
let rp_kohm = 1e-3 / real(y)
print capacitance_ff q rp_kohm

* Band 31, every bit on
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
echo band 31
ac lin 1 2.4g 2.4g
let y = -i(vp)
let capacitance_ff = 1e15 * imag(y) / (2 * pi * 2.4e9)
let q = imag(y) / real(y)
let rp_kohm = 1e-3 / real(y)
print capacitance_ff q rp_kohm
.endc
.end
