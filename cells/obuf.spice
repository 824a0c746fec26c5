* Die 2 output buffer
.subckt obuf in y vdd vss

* Drive clk_die2
Xap m in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ FO4 into the output stage
Xan m in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ FO4 into the output stage
Xbp y m vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ drives 200 fF
Xbn y m vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ drives 200 fF
.ends obuf
