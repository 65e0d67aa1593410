* the regulation loops of the two source nodes close outside the core (d1 to g1, d2 to g2),
* so that the loops bench can open them
.subckt abc_filter_core vdd vss vin idac ibias v2 d1 g1 d2 g2

* input and pre-bias log compressors, 3.75 na per square: the density 25 times that of m4 and m5
* lifts the shared source nodes about 0.1 v, the headroom of their sinks m8 and m12
xmin vin vin vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.75 as=0.75 pd=5.8 ps=5.8
* the pre-bias enters like three times the input, so its 5 na diode is filtered well below fc
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* time-constant legs against damping, 10:3 units of 20 um2; the core's own parasitic
* phase takes about 0.05 off 1/q, so the damping is 0.30 of itau rather than 0.25
xmtd idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmt1 d1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmt2 d2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmdd dampn idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xcf idac vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmdn dampn dampn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xmds v2 dampn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* first integrator: tau c dv1/dt = itau (iin + ib - y2) / y1
* m6 holds itau at p1, so m4, m5 and m7 see only gate differences; 100 um2 loop devices for q sigma
xm6 d1 v1 p1 vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm7 v1 v2 p1 vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm4 n1 vin p1 vss sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6
xm5a n1 ibias p1 vss sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6
xm5b n1 ibias p1 vss sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6
xm5c n1 ibias p1 vss sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6
* sink of p1, driven by the regulation loop through d1
xm8 p1 g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 pf puts the loop's unity gain near 110 to 290 khz, well below the p1 pole
xcc1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* small pmos mirror: its pole stays above 100 fc
xmp1d n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1o v1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 v1 vss abc_filter_cstate

* second integrator: tau c dv2/dt = itau (y1 - y2/q - ib) / y2
xm11 d2 v2 p2 vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm9 n2 v1 p2 vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm10a v2 ibias p2 vss sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6
xm10b v2 ibias p2 vss sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6
xm10c v2 ibias p2 vss sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6
xm12 p2 g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmp2d n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2o v2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 v2 vss abc_filter_cstate
.ends abc_filter_core

* 30 pf as four mim units
.subckt abc_filter_cstate top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
.ends abc_filter_cstate
