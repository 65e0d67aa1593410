* class-a current input with the calibration tone pair

.subckt abc_input vdd vss mic vin ibias tone cal_en

* pmos diode at the microphone and its half-size copy
xmpd mic mic vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmpo vin mic vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
cwmic mic vss 30f

* class-a sink, 24 units of the ibias diode; the filter reaches 3 % thd when vin nearly empties,
* so 6 units are taken back from the copy and vin keeps its 30 na while the diode still carries
* half its current at the trough of that tone, with its pole above 10 fc
xmnr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns mic ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
xmnv vin ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
* the 24x mirror gain would carry the reference noise into the band, so the gate is filtered
xcib ibias vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* tone sink, 6 units while tone and cal_en are high, for a band swing near half its mean
xmts ts ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xmtsa tsa cal_en ts vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtsb mic tone tsa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tone source, the same current mirrored through a pmos pair, off with cal_en
xmtr tr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xmtra tp cal_en tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpd tp tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtpo tq tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtqa tqa cal_b tq vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtqb mic tone tqa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib cal_b cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmip cal_b cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends abc_input
