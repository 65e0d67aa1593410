reach: uncalibrated fc at dac codes 2 and 61

.include ../spice/abc_bias.spice
.include ../spice/abc_input.spice
.include ../spice/abc_dac.spice
.include ../spice/abc_filter_core.spice
.include ../spice/abc_filter_output.spice
.include ../spice/abc_filter.spice
.include ../spice/abc_envelope.spice
.include ../spice/abc_comparator.spice
.include ../spice/abc_channel.spice

vdd vdd 0 {vdd}
iiref 0 iref 50n
rref iref 0 10g
imic 0 mic dc 0 ac 1
cmic mic 0 2p
cpin mic 0 0.5p
cienv ienv 0 2p
rienv ienv 0 10meg
* test source for band_a's own impedance
iband 0 xchan.band_a dc 0 ac 0

* code 2, then 61
.param c0=0 c1=1 c2=0 c3=0 c4=0 c5=0
vcode0_in code0_in 0 {c0*vdd}
vcode1_in code1_in 0 {c1*vdd}
vcode2_in code2_in 0 {c2*vdd}
vcode3_in code3_in 0 {c3*vdd}
vcode4_in code4_in 0 {c4*vdd}
vcode5_in code5_in 0 {c5*vdd}
xcode0_buf code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_buf code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode2_buf code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode3_buf code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode4_buf code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode5_buf code5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xhalf_buf 0 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xtone_buf 0 0 0 vdd vdd tone sky130_fd_sc_hd__buf_2
xstrobe_buf 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xcal_en_buf 0 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2
xhold_buf 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xcmp_load cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1

xchan vdd 0 mic iref ienv code0 code1 code2 code3 code4 code5 half tone strobe cal_en hold cmp abc_channel

.control
* band current: band_a's voltage from MIC over band_a's own impedance
op
ac dec 40 100 100k
alter imic acmag=0
alter iband acmag=1
ac dec 40 100 100k
let h = ac1.v(xchan.band_a) / ac2.v(xchan.band_a)
let phase = 180 * cph(h) / pi
let shift = phase - 180 * floor(phase[0] / 180 + 0.5)
meas ac fc_code2_hz when shift=-90
alterparam c0=1
alterparam c1=0
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
reset
alter imic acmag=1
alter iband acmag=0
ac dec 40 100 100k
alter imic acmag=0
alter iband acmag=1
ac dec 40 100 100k
let h = ac3.v(xchan.band_a) / ac4.v(xchan.band_a)
let phase = 180 * cph(h) / pi
let shift = phase - 180 * floor(phase[0] / 180 + 0.5)
meas ac fc_code61_hz when shift=-90
.endc
.end
