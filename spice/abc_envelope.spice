* mean tracker loop, b held at the reference by the shared-source sink
.subckt abc_envelope_mean vdd vss vx vm vcas pcas pb charge fb_out fb_in
* translinear pair
xma da vx vs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb db vm vs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* both drains cascoded from one gate, so a and b sit at the same drain voltage
xmac charge vcas da vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc fb_out vcas db vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* narrow and long so that fb_out stays well above db
xms vs fb_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference into b, cascoded like its diode
xmref rm pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrefc fb_out pcas rm vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop compensation; a larger cap lets the 4 khz band swing reach b through the shared
* source and pulls the mean down by about 2%
xcc fb_out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

cw_vs vs vss 2f
cw_fb fb_out vss 2f
.ends abc_envelope_mean

* peak detector loop
.subckt abc_envelope_peak vdd vss hold pref nrel vp fb_out fb_in
xme fb_out vp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf fd fb_in vp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* attack limited to about 2 nA, an unlimited follower overshoots to 8x the peak
xma fd pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 4 pF and about 2 pA give 37 to 49 ms release
xch vp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* two in series, the model stops at l=20
xmrel vp nrel rel vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrel2 rel nrel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold resets the detector to its quiet level: the switch makes xme a diode on vp, so vp settles
* where xme carries the rectified current and the follower carries nothing. a sink through the
* follower instead lifted the follower's pole past that of fb_out and left 7 to 21 degrees.
* opening the switch pushes fb_out down, so the follower stays off and vp does not step
xmh fb_out hold vp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

cw_d fb_out vss 2f
cw_vp vp vss 2f
cw_fd fd vss 1f
.ends abc_envelope_peak

.subckt abc_envelope vdd vss band_a ibias hold mean ienv mean_caps=1
xcore vdd vss band_a ibias hold mean ienv loop loop trim trim peak peak abc_envelope_core mean_caps={mean_caps}
.ends abc_envelope

* the mean tracker, balance and peak detector loops close outside the core, so that the loops bench can open them
.subckt abc_envelope_core vdd vss band_a ibias hold mean ienv loop_out loop_in trim_out trim_in peak follow mean_caps=1
* bias, 5 na in, 0.125 na unit out; the input current first crosses the cascode diode, so
* vcas exists as soon as ibias flows and the bias has no zero-current state
xmbc ibias ibias ib0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb0 ib0 ib0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1 pd1 ib0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1c pref ibias pd1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 nrel pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 diodes halve the release current: the follower then carries so little in silence that
* its pole stays below the quiet unity gain, above 50 degrees instead of 42 at slow_cold
xmb5 nrel nrel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering gate, one unit through two diodes at lower density than the cascode bias, so it
* sits 0.28 to 0.35 v below ibias over the corners
xmv0 vo pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv1 vo vo vv vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmv2 vv vv vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low nmos cascode bias for the tracker sinks, whose drains go down to 0.3 v
xmk1 ncas pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 ncas ncas nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk3 nk ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos cascode bias, two wide diodes on one unit
xmg1 pg1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2 pcas pcas pg1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg3 pdg ib0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3c pcas ibias pdg vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* b reference, 8 units through a cascoded pmos mirror
xmr1 pdr ib0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1c pb ncas pdr vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2 rdm pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2c pb pcas rdm vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge, 2 units; 9.8 pF gives about 110 Hz
xmb3 pd3 ib0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3c vm ncas pd3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* charge mirror 4:1 of the a current, cascoded on both sides; four separate diode units
* so that each side carries the same leakage per unit
xmd1 cd1 charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1c charge pcas cd1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 cd2 charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2c charge pcas cd2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3 cd3 charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3c charge pcas cd3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4 cd4 charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4c charge pcas cd4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 com charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2c vm pcas com vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slows the cascoded diode below its mid-node poles, 40 degrees of margin without it
xcq charge vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xtrack vdd vss band_a vm ibias pcas pb charge loop_out loop_in abc_envelope_mean
* one unit puts the tracker at fc / 37 of 4.096 khz; two at 2.048 khz keep its ripple at the tone
xcm vm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m={mean_caps}

* band diode and its mean copy. the cascodes run at the same density, x with one device of the
* splitter's total w/l and y with the splitter itself, so that x and y sit at the same drain voltage
xmxc band_a ibias dx vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx dx band_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmy dy vm sy vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the mean pin serves the comparator alone, so its copy is off once hold falls after calibration
xmyen sy hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* splitter: eight equal cascode units share the copy, one into the filtered diode ny and seven
* into as many units of the same diode, so that every unit sees the same drain voltage. a copy
* device of an eighth would set the ratio by its geometry instead, 6.7 to 7.0 over the corners
* for a stack of eight and 9.8 to 12.6 for a w 1
xms1 ny ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 nd ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 nd ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 nd ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5 nd ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6 nd ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms7 nd ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms8 nd ibias dy vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd7d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mean copy: one unit in ny, eight out, cascoded at the same density
xmy0 ym0 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmy0c ny pcas ym0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the copy's own pole, well below the tone because the diode carries an eighth of the mean. it
* turns the tracker's ripple away from quadrature, 0.02 to 0.05 % of the mean at the strobes
* against 1.0 to 1.4 % without it. to vss so that the diode charges it at start-up at full current
xcy ny vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xmm1 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm3 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm4 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm5 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm6 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm7 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm8 ym1 ny vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmy1c mean pcas ym1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rectifier: one band copy against one reference copy, so the sign of the difference is decided
* at one node. a band excess pulls t down until the steering device feeds it from the positive
* diode; a reference excess lifts neg into the stacked diode
xmx1 t band_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmy2 neg nr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxs neg ibias t vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxo pos vo t vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* positive half wave
xmp0 pos pos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 peak pos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative half wave; the narrow stacked diode lifts neg at picoamperes, which holds t up and the
* steering device's leakage down in silence, also where the cascode falls into triode (ff, 70 c)
xmn0 neg neg nst vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn0s nst nst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1 flip neg fst vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1s fst nst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 flip flip vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmn3 peak flip vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* balance loop: the rectifier's reference is its own copy, set by a gate that small copies of
* the two half waves charge and discharge. it settles where the half waves balance, so every
* copy's mismatch stays inside the loop. the mean output keeps the tracker's copy, because an
* error between the two small copies moves the balance whenever a tone is present
xmr dr trim_in vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrc nr ibias dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr0 rm0 nr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0c nr pcas rm0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqp trim_out pos vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqn trim_out neg qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqns qn nst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two units, about 20 pF: one alone left 30 degrees at ss, 1.95 v, 0 c, where the higher supply
* doubles the copies' gain
xct trim_out vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xct2 trim_out vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* peak detector
xhold vdd vss hold pref nrel vp peak follow abc_envelope_peak

* output
xmo0 out vp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1 out out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 ienv out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
cw_band band_a vss 5f
cw_vm vm vss 3f
cw_ny ny vss 2f
cw_nd nd vss 2f
cw_dy dy vss 2f
cw_ym1 ym1 vss 2f
cw_pos pos vss 2f
cw_t t vss 1f
cw_neg neg vss 2f
cw_trim trim_out vss 2f
cw_nr nr vss 2f
cw_flip flip vss 1f
cw_peak peak vss 2f
cw_out out vss 1f
cw_mean mean vss 5f
cw_ienv ienv vss 10f
.ends abc_envelope_core
