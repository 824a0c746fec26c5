* Capture flop

.subckt capff d clk rst_b q vdd vss

* Sample d while clk is low
* The clock device sits at the supply, so s1 is already high when d falls.
Xp1c s1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=0.3 ps=3.94 $ 4x: n1 rises as fast as it falls
Xp1d n1 d s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=0.3 $ 4x: n1 rises as fast as it falls
Xn1d n1 d r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ min: d is a forward tap, keep its load small
Xn1r r1 rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min
Xp1r n1 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: holds n1 high in clear

* Precharge n2 while clk is low
Xp2 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
Xn2a n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x: n2 falls well before clkd rises
Xn2b s2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 $ 2x: n2 falls well before clkd rises

* Delay the output stage's clock
* Stage 3 evaluates only once clkd has risen, so a falling d no longer races n2 against qb.
* clk stays in the stack, so the stage still turns off at once when clk falls.
Xdl1p ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: delay only
Xdl1n ck1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: delay only
Xdl2p clkd ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: delay only
Xdl2n clkd ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: delay only

* Output latch stage
* Clear pulls qb high and opens its pull-down. Holding n1 high as well makes n2 fall on any clock
* edge seen during clear, so a clear released while clk is high cannot set the flop.
Xp3 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: overrides the keeper
Xn3c qb clk s3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3 $ 3x: 4-stack overrides the keeper
Xn3d s3 clkd s5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3 $ 3x: 4-stack overrides the keeper
Xn3n s5 n2 s4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3 $ 3x: 4-stack overrides the keeper
Xn3r s4 rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1 $ 3x: 4-stack overrides the keeper
Xp3r qb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: clear only has to beat the keeper

* Drive q and keep qb
* The keeper holds the captured word through a long stop-low phase at the hot corner.
Xn4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: one logic input
Xp4 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: equal edges
Xkn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: weak keeper
Xkp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: weak keeper
.ends capff
