* Behavioural loop blocks

* Oscillator from accumulated phase
.subckt vco vdd vss vtune b4 b3 b2 b1 b0 ib en ck_div ck_out f0=2.446e9 kvco=40e6 v0=0.9
* phase in cycles on a 1 F node
bphase 0 phase i=({f0}+{kvco}*(v(vtune)-{v0}))*(time>0)
cphase phase 0 1
* keep the phase node defined at the operating point
rphase phase 0 1e12
bclock clock 0 v=v(vdd)*0.5*(1+tanh(8*sin(2*pi*v(phase))))
rdiv clock ck_div 100
cdiv ck_div vss 20f
rout clock ck_out 100
cout ck_out vss 20f
.ends vco

* Divider and modulator in one co-simulation
* ngspice crashed with two co-simulated libraries in one run, so the behavioural divider holds the modulator and
* drives the ratio nodes itself, and the behavioural modulator below is empty.
.subckt divider vdd vss ck r4 r3 r2 r1 r0 ps_out div_clk hold
aadc [ck vdd] [dck drst] adc
acount [dck drst] [ddiv d4 d3 d2 d1 d0] count
adac [ddiv d4 d3 d2 d1 d0] [div_raw r4 r3 r2 r1 r0] dac
rdiv div_raw div_clk 200
cdiv div_clk vss 20f
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model count d_cosim(simulation={divider_library} delay=1e-12)
.ends divider

.subckt modulator vdd vss div_clk rst_n r4 r3 r2 r1 r0
.ends modulator

* Phase detector with a fixed reset delay, held clear while rst_n is low
.subckt pfd vdd vss ref div up upb dn dnb rst_n
aadc [ref div rst_n] [dref ddiv drst_n] adc
aone one_high one
aup one_high dref null reset dup dupb flop
adn one_high ddiv null reset ddn ddnb flop
aand [dup ddn] both and
aclear [both ~drst_n] reset or
adac [dup dupb ddn ddnb] [up upb dn dnb] dac
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model one d_pullup(load=0)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
.model and d_and(rise_delay=300p fall_delay=100p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd

* Pump with offset current
.subckt charge_pump vdd vss up upb dn dnb cp dummy ib code2 code1 code0 offset_en en icp=300u offset=0.12
bup vdd cp i={icp}*0.5*(1+tanh(20*(v(up)-0.9)))*(v(en)>0.9)
bdn cp vss i={icp}*0.5*(1+tanh(20*(v(dn)-0.9)))*(v(en)>0.9)
boffset cp vss i={icp}*{offset}*(v(offset_en)>0.9)*(v(en)>0.9)
rdummy dummy vss 1meg
.ends charge_pump

* Pump amplifier
.subckt cp_amp vdd vss inp out ib
efollow out vss inp vss 1
.ends cp_amp

* Bias currents
.subckt bias vdd vss en ib_vco ib_cp ib_amp ib_win
.ends bias

* Lock window, never in window
.subckt lock_window vdd vss upb dnb ib in_window
rlow in_window vss 1k
.ends lock_window

* Passive filter with ideal parts
.subckt loop_filter vdd vss cp vtune preset r1=9k c1=230p c2=2.9p r3=2k c3=8p
r1 cp zero {r1}
c1 zero vss {c1}
c2 cp vss {c2}
r3 cp vtune {r3}
c3 vtune vss {c3}
.ends loop_filter

* Frequency counter, held at zero
.subckt freq_counter vdd vss ps_out count_window count_clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
r11 count11 vss 1k
r10 count10 vss 1k
r9 count9 vss 1k
r8 count8 vss 1k
r7 count7 vss 1k
r6 count6 vss 1k
r5 count5 vss 1k
r4 count4 vss 1k
r3 count3 vss 1k
r2 count2 vss 1k
r1 count1 vss 1k
r0 count0 vss 1k
.ends freq_counter

* Output inverter
.subckt out_buffer vdd vss in clk_out
bout raw vss v=v(vdd)*0.5*(1-tanh(10*(v(in)-0.9)))
rout raw clk_out 100
.ends out_buffer
