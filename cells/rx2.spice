* Die 2 channel receiver
.subckt rx2 in y vdd vss

* Receive channel
Xap yb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ light load on the channel, 2.4x nfet puts the threshold mid-swing for the slow channel edge
Xan yb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ light load on the channel
Xbp y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives dly2 and turn2
Xbn y yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives dly2 and turn2
.ends rx2
