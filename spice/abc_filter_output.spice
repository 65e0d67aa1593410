.subckt abc_filter_output vdd vss v2 band_a band_b
* expander, long against flicker, and its two copies
xmx nx v2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.6 ps=14.6
xmxd nx nx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxa band_a nx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxb band_b nx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwx nx vss 10f
.ends abc_filter_output
