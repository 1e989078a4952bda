* Modulator through d_cosim

* The including deck sets .param vdd (supply) and .param modulator_lib, the path of
* a library built by scripts/build_cosim.sh, and includes the kit's standard cells.
* tco is the ratio register's clock-to-output, a kit dfrtp_1 at tt by default.
.subckt modulator vdd vss div_clk rst_n r4 r3 r2 r1 r0 params: tco=200p

* Clock pin load and input bridges
* rst_n goes straight to its bridge because it is static while the loop runs.
c_wire_div_clk div_clk vss 20f $ wire estimate, retimer to logic
x_clk div_clk vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_1
a_in [clk_in rst_n] [clk_d rst_n_d] modulator_in
.model modulator_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Logic, control = {div_clk, rst_n}, most significant bit first
a_logic [clk_d rst_n_d] [q4 q3 q2 q1 q0] null modulator_logic
.model modulator_logic d_cosim simulation={modulator_lib} delay={tco}

* Output bridges and kit drivers
a_out [q4 q3 q2 q1 q0] [d4 d3 d2 d1 d0] modulator_out
.model modulator_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
x_r4 d4 vss vss vdd vdd r4 sky130_fd_sc_hd__buf_1
x_r3 d3 vss vss vdd vdd r3 sky130_fd_sc_hd__buf_1
x_r2 d2 vss vss vdd vdd r2 sky130_fd_sc_hd__buf_1
x_r1 d1 vss vss vdd vdd r1 sky130_fd_sc_hd__buf_1
x_r0 d0 vss vss vdd vdd r0 sky130_fd_sc_hd__buf_1
c_wire_r4 r4 vss 20f $ wire estimate, logic to divider
c_wire_r3 r3 vss 20f $ wire estimate, logic to divider
c_wire_r2 r2 vss 20f $ wire estimate, logic to divider
c_wire_r1 r1 vss 20f $ wire estimate, logic to divider
c_wire_r0 r0 vss 20f $ wire estimate, logic to divider

.ends modulator
