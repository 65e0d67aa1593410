* second copy of the microphone current, for the channel one octave down

.subckt abc_input_b vdd vss mic vin ibias
* the same half-size copy and class-a take-back as the first, so both filters see one input
xmpo vin mic vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmnv vin ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
.ends abc_input_b
