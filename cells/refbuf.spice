* Reference input buffer
.subckt refbuf a y vdd vss

* sense the input
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 4 fF on a, FO4 into the driver
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 as=0.667 ad=0.667 ps=5.18 pd=5.18 $ 2.3x nfet: equal edges into the FO4 load, so the pair keeps the duty
cw_mid mid vss 1f $ local wire between the stages

* drive the loop loads
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about FO4 into 70 fF of loop load
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2x nfet for equal edges
.ends refbuf
