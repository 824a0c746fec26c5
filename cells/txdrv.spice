* Channel driver
.subckt txdrv in pulse en hold_low chan rx vdd vss

* Invert controls
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives two gates
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xhop holdn hold_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives two gates
Xhon holdn hold_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Gate pull-up
Xua1 uinp in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=1.5 ps=20.58 pd=0.3 $ 2-stack with pulse, releases the 24u pfet as fast as the nfets pull it on
Xua2 upg pulse uinp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=1.5 ad=2.9 ps=0.3 pd=20.58 $ 2-stack with in
Xub upg en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ static enable
Xuc upg holdn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ static enable
Xun1 upg in ux vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 as=1.35 ad=2.61 ps=0.3 pd=18.58 $ 3-stack, drives 24u pfet
Xun2 upg pulse ux vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 as=1.35 ad=2.61 ps=0.3 pd=18.58 $ 3-stack, drives 24u pfet
Xun3 ux en uy vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 as=1.35 ad=1.35 ps=0.3 pd=0.3 $ 3-stack
Xun4 uy holdn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 as=2.61 ad=1.35 ps=18.58 pd=0.3 $ 3-stack

* Gate pull-down
Xda1 dp1 in vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 as=4.06 ad=2.1 ps=28.58 pd=0.3 $ 3-stack, turns the 14u nfet on as fast as the pfet
Xda2 dp2 pulse dp1 vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 as=2.1 ad=2.1 ps=0.3 pd=0.3 $ 3-stack
Xda3 dng enb dp2 vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 as=2.1 ad=4.06 ps=0.3 pd=28.58 $ 3-stack
Xdb dng holdn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ static hold
Xdn1 dng in dnx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.45 ad=0.87 ps=0.3 pd=6.58 $ parallel leg
Xdn2 dng pulse dnx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.45 ad=0.87 ps=0.3 pd=6.58 $ parallel leg
Xdn3 dng enb dnx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.45 ad=0.87 ps=0.3 pd=6.58 $ parallel leg
Xdn4 dnx holdn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=0.9 ps=12.58 pd=0.3 $ series with three legs

* Drive channel
Xop chan upg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ drives one line segment
Xon chan dng vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ drives one line segment

* Receive channel
Xr1p rxb chan vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on chan
Xr1n rxb chan vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ light load on chan
Xr2p rx rxb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives stop buffer
Xr2n rx rxb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives stop buffer
.ends txdrv
