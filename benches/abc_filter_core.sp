* abc_filter_core alone: fc and q from an .ac at the bias currents of the channel at code 24, tt
xcore vdd 0 vin idac ibias v2 d1 d1 d2 d2 abc_filter_core
vdd vdd 0 {vdd}

* bench sources: input copy, pre-bias and dac currents as the channel gives them at tt
iin vdd vin dc 35.4n ac 1n
rin vdd vin 10g
ibias vdd ibias dc 5.32n
rbias vdd ibias 10g
idac idac 0 dc 29.9n
rdac idac 0 10g

* the output expander's gate is the load of v2
xload vdd v2 0 0 sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.6 ps=14.6

.control
set num_threads=1
op
ac dec 40 200 50k
let phase = cph(v(v2)) * 180 / pi
let gain = mag(v(v2))
let target = phase[0] - 90
meas ac fc_hz when phase=target
meas ac gain_fc find gain at=fc_hz
let q = gain_fc / gain[0]
print q fc_hz
.endc
.end
