loops: tian probes in the local feedback loops (written by benches/make_loops.py)

.include ../spice/abc_bias.spice
.include ../spice/abc_input.spice
.include ../spice/abc_dac.spice
.include ../spice/abc_filter_core.spice
.include ../spice/abc_filter_output.spice
.include ../spice/abc_envelope.spice
.include ../spice/abc_comparator.spice

vdd vdd 0 {vdd}
iiref 0 iref 50n
rref iref 0 10g
.param offset=0 inject=0
imic 0 mic {offset}
cmic mic 0 2p
cpin mic 0 0.5p
cienv ienv 0 2p
rienv ienv 0 10meg
iinject 0 peak {inject}

* dac code from one parameter, through the output buffers
.param code=2
vcode0_in code0_in 0 {(floor(code/1)-2*floor(code/2))*vdd}
xcode0_buf code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
vcode1_in code1_in 0 {(floor(code/2)-2*floor(code/4))*vdd}
xcode1_buf code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
vcode2_in code2_in 0 {(floor(code/4)-2*floor(code/8))*vdd}
xcode2_buf code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
vcode3_in code3_in 0 {(floor(code/8)-2*floor(code/16))*vdd}
xcode3_buf code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
vcode4_in code4_in 0 {(floor(code/16)-2*floor(code/32))*vdd}
xcode4_buf code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
vcode5_in code5_in 0 {(floor(code/32)-2*floor(code/64))*vdd}
xcode5_buf code5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xhalf_buf 0 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xtone_buf 0 0 0 vdd vdd tone sky130_fd_sc_hd__buf_2
xstrobe_buf 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xcal_en_buf 0 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2
xhold_buf 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xcmp_load cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1

* the channel, with every core opened
xbias vdd 0 iref ib_input ib_dac ib_filter ib_envelope abc_bias
xinput vdd 0 mic vin ib_input tone cal_en abc_input
xdac vdd 0 ib_dac code0 code1 code2 code3 code4 code5 half idac abc_dac
xfilter vdd 0 vin idac ib_filter v2 d1 g1 d2 g2 abc_filter_core
xoutput vdd 0 v2 band_a band_b abc_filter_output
xenvelope vdd 0 band_a ib_envelope hold mean ienv loop_out loop_in trim_out trim_in peak follow abc_envelope_core
xcomparator vdd 0 band_b mean strobe cal_en cmp abc_comparator

* probes
.param v_filter1=0 i_filter1=0
vprobe_filter1 d1 g1 dc 0 ac {v_filter1}
iprobe_filter1 0 d1 dc 0 ac {i_filter1}
.param v_filter2=0 i_filter2=0
vprobe_filter2 d2 g2 dc 0 ac {v_filter2}
iprobe_filter2 0 d2 dc 0 ac {i_filter2}
.param v_mean=0 i_mean=0
vprobe_mean loop_out loop_in dc 0 ac {v_mean}
iprobe_mean 0 loop_out dc 0 ac {i_mean}
.param v_balance=0 i_balance=0
vprobe_balance trim_out trim_in dc 0 ac {v_balance}
iprobe_balance 0 trim_out dc 0 ac {i_balance}
.param v_peak=0 i_peak=0
vprobe_peak peak follow dc 0 ac {v_peak}
iprobe_peak 0 peak dc 0 ac {i_peak}

.control
set wr_singlescale
set wr_vecnames
alterparam code=2
alterparam offset=0
alterparam inject=0
alterparam v_filter1=1
alterparam i_filter1=0
reset
ac dec 20 10 100meg
wrdata loops_filter1_p1_v.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=1
reset
ac dec 20 10 100meg
wrdata loops_filter1_p1_i.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=0
alterparam v_filter2=1
alterparam i_filter2=0
reset
ac dec 20 10 100meg
wrdata loops_filter2_p1_v.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=1
reset
ac dec 20 10 100meg
wrdata loops_filter2_p1_i.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=0
alterparam v_mean=1
alterparam i_mean=0
reset
ac dec 20 10 100meg
wrdata loops_mean_p1_v.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=1
reset
ac dec 20 10 100meg
wrdata loops_mean_p1_i.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=0
alterparam v_balance=1
alterparam i_balance=0
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p1_v.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=1
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p1_i.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=0
alterparam code=2
alterparam offset=3e-08
alterparam inject=0
alterparam v_filter1=1
alterparam i_filter1=0
reset
ac dec 20 10 100meg
wrdata loops_filter1_p2_v.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=1
reset
ac dec 20 10 100meg
wrdata loops_filter1_p2_i.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=0
alterparam v_filter2=1
alterparam i_filter2=0
reset
ac dec 20 10 100meg
wrdata loops_filter2_p2_v.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=1
reset
ac dec 20 10 100meg
wrdata loops_filter2_p2_i.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=0
alterparam v_mean=1
alterparam i_mean=0
reset
ac dec 20 10 100meg
wrdata loops_mean_p2_v.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=1
reset
ac dec 20 10 100meg
wrdata loops_mean_p2_i.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=0
alterparam v_balance=1
alterparam i_balance=0
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p2_v.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=1
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p2_i.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=0
alterparam code=2
alterparam offset=-3e-08
alterparam inject=0
alterparam v_filter1=1
alterparam i_filter1=0
reset
ac dec 20 10 100meg
wrdata loops_filter1_p3_v.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=1
reset
ac dec 20 10 100meg
wrdata loops_filter1_p3_i.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=0
alterparam v_filter2=1
alterparam i_filter2=0
reset
ac dec 20 10 100meg
wrdata loops_filter2_p3_v.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=1
reset
ac dec 20 10 100meg
wrdata loops_filter2_p3_i.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=0
alterparam v_mean=1
alterparam i_mean=0
reset
ac dec 20 10 100meg
wrdata loops_mean_p3_v.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=1
reset
ac dec 20 10 100meg
wrdata loops_mean_p3_i.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=0
alterparam v_balance=1
alterparam i_balance=0
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p3_v.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=1
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p3_i.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=0
alterparam code=61
alterparam offset=0
alterparam inject=0
alterparam v_filter1=1
alterparam i_filter1=0
reset
ac dec 20 10 100meg
wrdata loops_filter1_p4_v.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=1
reset
ac dec 20 10 100meg
wrdata loops_filter1_p4_i.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=0
alterparam v_filter2=1
alterparam i_filter2=0
reset
ac dec 20 10 100meg
wrdata loops_filter2_p4_v.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=1
reset
ac dec 20 10 100meg
wrdata loops_filter2_p4_i.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=0
alterparam v_mean=1
alterparam i_mean=0
reset
ac dec 20 10 100meg
wrdata loops_mean_p4_v.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=1
reset
ac dec 20 10 100meg
wrdata loops_mean_p4_i.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=0
alterparam v_balance=1
alterparam i_balance=0
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p4_v.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=1
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p4_i.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=0
alterparam code=61
alterparam offset=3e-08
alterparam inject=0
alterparam v_filter1=1
alterparam i_filter1=0
reset
ac dec 20 10 100meg
wrdata loops_filter1_p5_v.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=1
reset
ac dec 20 10 100meg
wrdata loops_filter1_p5_i.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=0
alterparam v_filter2=1
alterparam i_filter2=0
reset
ac dec 20 10 100meg
wrdata loops_filter2_p5_v.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=1
reset
ac dec 20 10 100meg
wrdata loops_filter2_p5_i.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=0
alterparam v_mean=1
alterparam i_mean=0
reset
ac dec 20 10 100meg
wrdata loops_mean_p5_v.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=1
reset
ac dec 20 10 100meg
wrdata loops_mean_p5_i.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=0
alterparam v_balance=1
alterparam i_balance=0
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p5_v.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=1
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p5_i.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=0
alterparam code=61
alterparam offset=-3e-08
alterparam inject=0
alterparam v_filter1=1
alterparam i_filter1=0
reset
ac dec 20 10 100meg
wrdata loops_filter1_p6_v.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=1
reset
ac dec 20 10 100meg
wrdata loops_filter1_p6_i.txt i(vprobe_filter1) v(d1)
alterparam v_filter1=0
alterparam i_filter1=0
alterparam v_filter2=1
alterparam i_filter2=0
reset
ac dec 20 10 100meg
wrdata loops_filter2_p6_v.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=1
reset
ac dec 20 10 100meg
wrdata loops_filter2_p6_i.txt i(vprobe_filter2) v(d2)
alterparam v_filter2=0
alterparam i_filter2=0
alterparam v_mean=1
alterparam i_mean=0
reset
ac dec 20 10 100meg
wrdata loops_mean_p6_v.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=1
reset
ac dec 20 10 100meg
wrdata loops_mean_p6_i.txt i(vprobe_mean) v(loop_out)
alterparam v_mean=0
alterparam i_mean=0
alterparam v_balance=1
alterparam i_balance=0
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p6_v.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=1
reset
ac dec 20 0.001 100meg
wrdata loops_balance_p6_i.txt i(vprobe_balance) v(trim_out)
alterparam v_balance=0
alterparam i_balance=0
alterparam code=23
alterparam offset=0
alterparam inject=1e-09
alterparam v_peak=1
alterparam i_peak=0
reset
ac dec 20 10 100meg
wrdata loops_peak_q1_v.txt i(vprobe_peak) v(peak)
alterparam v_peak=0
alterparam i_peak=1
reset
ac dec 20 10 100meg
wrdata loops_peak_q1_i.txt i(vprobe_peak) v(peak)
alterparam v_peak=0
alterparam i_peak=0
alterparam code=23
alterparam offset=0
alterparam inject=6e-09
alterparam v_peak=1
alterparam i_peak=0
reset
ac dec 20 10 100meg
wrdata loops_peak_q2_v.txt i(vprobe_peak) v(peak)
alterparam v_peak=0
alterparam i_peak=1
reset
ac dec 20 10 100meg
wrdata loops_peak_q2_i.txt i(vprobe_peak) v(peak)
alterparam v_peak=0
alterparam i_peak=0
alterparam code=23
alterparam offset=0
alterparam inject=1.8e-08
alterparam v_peak=1
alterparam i_peak=0
reset
ac dec 20 10 100meg
wrdata loops_peak_q3_v.txt i(vprobe_peak) v(peak)
alterparam v_peak=0
alterparam i_peak=1
reset
ac dec 20 10 100meg
wrdata loops_peak_q3_i.txt i(vprobe_peak) v(peak)
alterparam v_peak=0
alterparam i_peak=0
.endc
.end
