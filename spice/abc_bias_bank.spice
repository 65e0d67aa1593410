* reference distribution of the bank from the 50 na iref pin

.subckt abc_bias_bank vdd vss iref ib_input ib_dac_a ib_filter_a ib_envelope_a ib_dac_b ib_filter_b ib_envelope_b
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmm pm iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwiref iref vss 20f

* pmos master, 1 na per unit
xmpd pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xcpm pm vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwpm pm vss 20f

* one input block serves both channels
xminput ib_input pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5

* channel a at 4.096 khz
xmdaca ib_dac_a pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmfiltera ib_filter_a pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xmenvelopea ib_envelope_a pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5

* channel b at 2.048 khz, half the dac unit
xmdacb ib_dac_b pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmfilterb ib_filter_b pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xmenvelopeb ib_envelope_b pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
.ends abc_bias_bank
