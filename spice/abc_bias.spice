* reference distribution from the 50 na iref pin

.subckt abc_bias vdd vss iref ib_input ib_dac ib_filter ib_envelope dac_units=4

* every ratio is a count of equal units, so it holds at every corner
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmm pm iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwiref iref vss 20f

* pmos master, 1 na per unit
xmpd pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xcpm pm vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwpm pm vss 20f

* outputs, sourced into each block's nmos diode
xminput ib_input pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
* two dac units halve fc at every code, for the channel one octave down
xmdac ib_dac pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={dac_units}
xmfilter ib_filter pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xmenvelope ib_envelope pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
.ends abc_bias
