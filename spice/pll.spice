* nicfracn analog top level

.subckt pll vdd vss ref_in clk_out b4 b3 b2 b1 b0 code2 code1 code0 en_bias en_vco en_cp offset_en preset
+ r4 r3 r2 r1 r0 div_clk in_window count_window count_clear count11 count10 count9 count8 count7 count6 count5
+ count4 count3 count2 count1 count0 div_hold tune_low tune_high

* Reference buffer
xrefbuf ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_2

* Bias and oscillator
xbias vdd vss en_bias ib_vco ib_cp ib_amp ib_win bias
xvco vdd vss vtune b4 b3 b2 b1 b0 ib_vco en_vco ck_div ck_out vco
xout vdd vss ck_out clk_out out_buffer

* Divider and retimer
xdivider vdd vss ck_div r4 r3 r2 r1 r0 ps_out div_clk div_hold divider

* Frequency counter
xcounter vdd vss ps_out count_window count_clear count11 count10 count9 count8 count7 count6 count5 count4 count3
+ count2 count1 count0 freq_counter

* Detector, pump and filter
xpfd vdd vss ref div_clk up upb dn dnb en_cp pfd
xpump vdd vss up upb dn dnb cp dummy ib_cp code2 code1 code0 offset_en en_cp charge_pump
xamp vdd vss cp dummy ib_amp cp_amp
xfilter vdd vss cp vtune preset loop_filter

* Lock window, beside the detector
xwindow vdd vss upb dnb ib_win in_window lock_window
c_wire_window_upb upb vss 2f
c_wire_window_dnb dnb vss 2f
c_wire_in_window in_window vss 10f

* Tuning monitor on vtune, biased from the lock window's diode on ib_win
xmonitor vdd vss vtune en_bias ib_win tune_low tune_high vtune_monitor
c_wire_monitor_vtune vtune vss 10f
c_wire_monitor_ib ib_win vss 10f
c_wire_tune_low tune_low vss 30f
c_wire_tune_high tune_high vss 30f

* Wire estimates
c_wire_ref ref vss 10f
c_wire_div_clk div_clk vss 10f
c_wire_up up vss 5f
c_wire_dn dn vss 5f
c_wire_cp cp vss 20f
c_wire_vtune vtune vss 20f
c_wire_count_window count_window vss 5f
c_wire_count_clear count_clear vss 5f
c_wire_div_hold div_hold vss 5f
c_wire_count11 count11 vss 5f
c_wire_count10 count10 vss 5f
c_wire_count9 count9 vss 5f
c_wire_count8 count8 vss 5f
c_wire_count7 count7 vss 5f
c_wire_count6 count6 vss 5f
c_wire_count5 count5 vss 5f
c_wire_count4 count4 vss 5f
c_wire_count3 count3 vss 5f
c_wire_count2 count2 vss 5f
c_wire_count1 count1 vss 5f
c_wire_count0 count0 vss 5f
.ends pll
