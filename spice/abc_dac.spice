* 6-bit binary-weighted current dac with fixed base and half unit

.subckt abc_dac vdd vss iunit code0 code1 code2 code3 code4 code5 half idac

* reference diode, 8.5 units: 4 na in gives units of 0.47 na, so the typical code lands near 23
* each group of k units of 2/8 is one device of k fingers (w = 2k, nf = k): the unit's model bin and
* effective width, and one mismatch draw for the group's whole area, where m= copies would share one
* draw of a unit's size
* the kit scales its threshold shifts by the whole width, so at ss and ff a group of 32 carries
* about 5 % more or 4 % less than its separate units would
xmd iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xmdh iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg iunit vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwg iunit vss 50f

* base of 32 units
xmbase idac iunit vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56

* bit 0
xmu0 u0 iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0 idac code0 u0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xmu1 u1 iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xms1 idac code1 u1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xmu2 u2 iunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xms2 idac code2 u2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
xmu3 u3 iunit vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xms3 idac code3 u3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
xmu4 u4 iunit vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xms4 idac code4 u4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 5
xmu5 u5 iunit vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
xms5 idac code5 u5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half unit
xmuh uh iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh idac half uh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwidac idac vss 60f
.ends abc_dac
