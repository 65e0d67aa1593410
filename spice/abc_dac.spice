* 6-bit binary-weighted current dac with fixed base and half unit

.subckt abc_dac vdd vss iunit code0 code1 code2 code3 code4 code5 half idac

* reference diode, 8.5 units: 4 na in gives units of 0.47 na, so the typical code lands near 23
* each group of k units of 2/8 is one instance of the unit with m = k and mult = k: m= keeps the
* unit's width, so its model bin and the corner shift of its threshold, which the kit scales by the
* instance's whole width; mult = k scales the one mismatch draw to the group's whole area
* (sqrt(l w mult)), as k separate units give in sum
xmd iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xmdh iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg iunit vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwg iunit vss 50f

* base of 32 units
xmbase idac iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32

* bit 0
xmu0 u0 iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0 idac code0 u0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xmu1 u1 iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xms1 idac code1 u1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xmu2 u2 iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xms2 idac code2 u2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
xmu3 u3 iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xms3 idac code3 u3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
xmu4 u4 iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xms4 idac code4 u4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 5
xmu5 u5 iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xms5 idac code5 u5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half unit
xmuh uh iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh idac half uh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwidac idac vss 60f
.ends abc_dac
