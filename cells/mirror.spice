* Mirror line with capture flops

.subckt mirror in start stop mode rst_b turn_a0 turn_a1 turn_a2 turn_a3 turn_a4 turn_a5 turn_a6 turn_a7 turn_a8 turn_a9 turn_a10 turn_a11 turn_a12 turn_a13 turn_a14 turn_a15 turn_a16 turn_a17 turn_a18 turn_a19 turn_a20 turn_a21 turn_a22 turn_a23 turn_a24 turn_a25 turn_a26 turn_a27 turn_a28 turn_a29 turn_a30 turn_a31 turn_a32 turn_a33 turn_a34 turn_a35 turn_a36 turn_a37 turn_a38 turn_a39 turn_a40 turn_a41 turn_a42 turn_a43 turn_a44 turn_a45 turn_a46 turn_a47 turn_a48 turn_a49 turn_a50 turn_a51 turn_a52 turn_a53 turn_a54 turn_a55 turn_a56 turn_a57 turn_a58 turn_a59 turn_a60 turn_a61 turn_a62 turn_a63 turn_b0 turn_b1 turn_b2 turn_b3 turn_b4 turn_b5 turn_b6 turn_b7 turn_b8 turn_b9 turn_b10 turn_b11 turn_b12 turn_b13 turn_b14 turn_b15 turn_b16 turn_b17 turn_b18 turn_b19 turn_b20 turn_b21 turn_b22 turn_b23 turn_b24 turn_b25 turn_b26 turn_b27 turn_b28 turn_b29 turn_b30 turn_b31 turn_b32 turn_b33 turn_b34 turn_b35 turn_b36 turn_b37 turn_b38 turn_b39 turn_b40 turn_b41 turn_b42 turn_b43 turn_b44 turn_b45 turn_b46 turn_b47 turn_b48 turn_b49 turn_b50 turn_b51 turn_b52 turn_b53 turn_b54 turn_b55 turn_b56 turn_b57 turn_b58 turn_b59 turn_b60 turn_b61 turn_b62 turn_b63 w0 w1 w2 w3 w4 w5 w6 w7 fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 y q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 vpwr vss

* The supply port is named vpwr inside this cell. ngspice replaces a node token that matches
* a global parameter (vdd) once an instance line passes 100 tokens, so the line instance
* must not carry a node called vdd.

* Select the line input
Xnmode mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: static select
Xpmode mode_b mode vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: static select
Xpstartt pick_start start vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: same as the in side
Xpstartb pick_start mode vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: same as the in side
Xnstartt pick_start start start_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x: two in series, same as the in side
Xnstartb start_m mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 $ 2x: two in series, same as the in side
Xpint pick_in in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: same as the start side
Xpinb pick_in mode_b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: same as the start side
Xnint pick_in in in_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x: two in series, same as the start side
Xninb in_m mode_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 $ 2x: two in series, same as the start side
Xplinx lin pick_start vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ ldu NAND size, drives unit 0 like a unit
Xpliny lin pick_in vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ ldu NAND size, drives unit 0 like a unit
Xnlinx1 lin pick_start lin_m1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.0945 pd=1.84 ps=0.3 $ two half stacks: an ldu NAND pull-down, equal from both inputs
Xnliny1 lin_m1 pick_in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.0945 as=0.1827 pd=0.3 ps=1.84 $ two half stacks: an ldu NAND pull-down, equal from both inputs
Xnliny2 lin pick_in lin_m2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.0945 pd=1.84 ps=0.3 $ two half stacks: an ldu NAND pull-down, equal from both inputs
Xnlinx2 lin_m2 pick_start vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.0945 as=0.1827 pd=0.3 ps=1.84 $ two half stacks: an ldu NAND pull-down, equal from both inputs

* Delay
Xline lin rst_b turn_a0 turn_a1 turn_a2 turn_a3 turn_a4 turn_a5 turn_a6 turn_a7 turn_a8 turn_a9 turn_a10 turn_a11 turn_a12 turn_a13 turn_a14 turn_a15 turn_a16 turn_a17 turn_a18 turn_a19 turn_a20 turn_a21 turn_a22 turn_a23 turn_a24 turn_a25 turn_a26 turn_a27 turn_a28 turn_a29 turn_a30 turn_a31 turn_a32 turn_a33 turn_a34 turn_a35 turn_a36 turn_a37 turn_a38 turn_a39 turn_a40 turn_a41 turn_a42 turn_a43 turn_a44 turn_a45 turn_a46 turn_a47 turn_a48 turn_a49 turn_a50 turn_a51 turn_a52 turn_a53 turn_a54 turn_a55 turn_a56 turn_a57 turn_a58 turn_a59 turn_a60 turn_a61 turn_a62 turn_a63 turn_b0 turn_b1 turn_b2 turn_b3 turn_b4 turn_b5 turn_b6 turn_b7 turn_b8 turn_b9 turn_b10 turn_b11 turn_b12 turn_b13 turn_b14 turn_b15 turn_b16 turn_b17 turn_b18 turn_b19 turn_b20 turn_b21 turn_b22 turn_b23 turn_b24 turn_b25 turn_b26 turn_b27 turn_b28 turn_b29 turn_b30 turn_b31 turn_b32 turn_b33 turn_b34 turn_b35 turn_b36 turn_b37 turn_b38 turn_b39 turn_b40 turn_b41 turn_b42 turn_b43 turn_b44 turn_b45 turn_b46 turn_b47 turn_b48 turn_b49 turn_b50 turn_b51 turn_b52 turn_b53 turn_b54 turn_b55 turn_b56 turn_b57 turn_b58 turn_b59 turn_b60 turn_b61 turn_b62 turn_b63 a b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 vpwr vss line

* Clock the weights while a and b are both high
* A weight moves a driver between a and b, which changes nothing while both sit at the
* same level. The clock rises after the later of the two, and the latches settle well
* before the earlier one falls half a period later.
Xpbothx both_b a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: equal edges, light load on a and b
Xpbothy both_b b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: equal edges, light load on a and b
Xnbothx1 both_b a both_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ min: light load on a and b
Xnbothy1 both_m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on a and b
Xnbothy2 both_b b both_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ min: light load on a and b
Xnbothx2 both_m2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on a and b
Xnwclk wclk both_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: eight latch clocks
Xpwclk wclk both_b vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x: eight latch clocks
cw_wclk wclk vss 4f $ clock wire along the 8 latches
Xw0 w0 wclk rst_b wq0 wq_unused0 vpwr vss latch
Xw1 w1 wclk rst_b wq1 wq_unused1 vpwr vss latch
Xw2 w2 wclk rst_b wq2 wq_unused2 vpwr vss latch
Xw3 w3 wclk rst_b wq3 wq_unused3 vpwr vss latch
Xw4 w4 wclk rst_b wq4 wq_unused4 vpwr vss latch
Xw5 w5 wclk rst_b wq5 wq_unused5 vpwr vss latch
Xw6 w6 wclk rst_b wq6 wq_unused6 vpwr vss latch
Xw7 w7 wclk rst_b wq7 wq_unused7 vpwr vss latch

* Drive the weights
* The latch's keeper is weak, and the mixing node would drag its output
* through the enable gates. Static inverters hold every weight line firmly.
Xnwn0 weight_b0 wq0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn0 weight_b0 wq0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw0 weight0 weight_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw0 weight0 weight_b0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnwn1 weight_b1 wq1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn1 weight_b1 wq1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw1 weight1 weight_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw1 weight1 weight_b1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnwn2 weight_b2 wq2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn2 weight_b2 wq2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw2 weight2 weight_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw2 weight2 weight_b2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnwn3 weight_b3 wq3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn3 weight_b3 wq3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw3 weight3 weight_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw3 weight3 weight_b3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnwn4 weight_b4 wq4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn4 weight_b4 wq4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw4 weight4 weight_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw4 weight4 weight_b4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnwn5 weight_b5 wq5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn5 weight_b5 wq5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw5 weight5 weight_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw5 weight5 weight_b5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnwn6 weight_b6 wq6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn6 weight_b6 wq6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw6 weight6 weight_b6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw6 weight6 weight_b6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnwn7 weight_b7 wq7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpwn7 weight_b7 wq7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node
Xnw7 weight7 weight_b7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the enable gates against the mix node
Xpw7 weight7 weight_b7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the enable gates against the mix node

* Interpolate
Xmix a b weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight_b0 weight_b1 weight_b2 weight_b3 weight_b4 weight_b5 weight_b6 weight_b7 y vpwr vss interp

* Buffer stop to the capture flops
* A balanced tree: every flop clock sees the same four stages and wire lengths.
* The first stage is a NAND with mode, because stop follows the channel return
* at every clock edge outside capture. With mode low the flops stay clocked off.
Xnstop0 stop_l0 stop stop_m vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.504 pd=7.3 ps=0.3 $ 2x: two in series, falls as fast as the inverter it replaced
Xnstop0m stop_m mode vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.9744 pd=0.3 ps=7.3 $ 2x: two in series; mode sits at the rail, stop nearest the output
Xpstop0 stop_l0 stop vpwr vpwr sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives two branches and the longest wire
Xpstop0m stop_l0 mode vpwr vpwr sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds the tree's input high outside capture
cw_stop_l0 stop_l0 vss 40f $ trunk to both halves of the line, about 260 um
Xnstop1_0 stop_l1_0 stop_l0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two branches
Xpstop1_0 stop_l1_0 stop_l0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two branches
cw_stop_l1_0 stop_l1_0 vss 20f $ branch to two quarters, about 130 um
Xnstop1_1 stop_l1_1 stop_l0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two branches
Xpstop1_1 stop_l1_1 stop_l0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two branches
cw_stop_l1_1 stop_l1_1 vss 20f $ branch to two quarters, about 130 um
Xnstop2_0 stop_l2_0 stop_l1_0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives two leaf buffers
Xpstop2_0 stop_l2_0 stop_l1_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives two leaf buffers
cw_stop_l2_0 stop_l2_0 vss 10f $ branch to two eighths, about 65 um
Xnstop2_1 stop_l2_1 stop_l1_0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives two leaf buffers
Xpstop2_1 stop_l2_1 stop_l1_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives two leaf buffers
cw_stop_l2_1 stop_l2_1 vss 10f $ branch to two eighths, about 65 um
Xnstop2_2 stop_l2_2 stop_l1_1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives two leaf buffers
Xpstop2_2 stop_l2_2 stop_l1_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives two leaf buffers
cw_stop_l2_2 stop_l2_2 vss 10f $ branch to two eighths, about 65 um
Xnstop2_3 stop_l2_3 stop_l1_1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives two leaf buffers
Xpstop2_3 stop_l2_3 stop_l1_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives two leaf buffers
cw_stop_l2_3 stop_l2_3 vss 10f $ branch to two eighths, about 65 um
Xnstop3_0 cap_clk0 stop_l2_0 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_0 cap_clk0 stop_l2_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk0 cap_clk0 vss 6f $ leaf wire along eight taps
Xnstop3_1 cap_clk1 stop_l2_0 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_1 cap_clk1 stop_l2_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk1 cap_clk1 vss 6f $ leaf wire along eight taps
Xnstop3_2 cap_clk2 stop_l2_1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_2 cap_clk2 stop_l2_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk2 cap_clk2 vss 6f $ leaf wire along eight taps
Xnstop3_3 cap_clk3 stop_l2_1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_3 cap_clk3 stop_l2_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk3 cap_clk3 vss 6f $ leaf wire along eight taps
Xnstop3_4 cap_clk4 stop_l2_2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_4 cap_clk4 stop_l2_2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk4 cap_clk4 vss 6f $ leaf wire along eight taps
Xnstop3_5 cap_clk5 stop_l2_2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_5 cap_clk5 stop_l2_2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk5 cap_clk5 vss 6f $ leaf wire along eight taps
Xnstop3_6 cap_clk6 stop_l2_3 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_6 cap_clk6 stop_l2_3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk6 cap_clk6 vss 6f $ leaf wire along eight taps
Xnstop3_7 cap_clk7 stop_l2_3 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: a sharp clock keeps the setup equal on both polarities
Xpstop3_7 cap_clk7 stop_l2_3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: a sharp clock keeps the setup equal on both polarities
cw_cap_clk7 cap_clk7 vss 6f $ leaf wire along eight taps

* Capture the taps
Xcap0 tap0 cap_clk0 cap_rst_b q0 vpwr vss capff
Xcap1 tap1 cap_clk0 cap_rst_b q1 vpwr vss capff
Xcap2 tap2 cap_clk0 cap_rst_b q2 vpwr vss capff
Xcap3 tap3 cap_clk0 cap_rst_b q3 vpwr vss capff
Xcap4 tap4 cap_clk0 cap_rst_b q4 vpwr vss capff
Xcap5 tap5 cap_clk0 cap_rst_b q5 vpwr vss capff
Xcap6 tap6 cap_clk0 cap_rst_b q6 vpwr vss capff
Xcap7 tap7 cap_clk0 cap_rst_b q7 vpwr vss capff
Xcap8 tap8 cap_clk1 cap_rst_b q8 vpwr vss capff
Xcap9 tap9 cap_clk1 cap_rst_b q9 vpwr vss capff
Xcap10 tap10 cap_clk1 cap_rst_b q10 vpwr vss capff
Xcap11 tap11 cap_clk1 cap_rst_b q11 vpwr vss capff
Xcap12 tap12 cap_clk1 cap_rst_b q12 vpwr vss capff
Xcap13 tap13 cap_clk1 cap_rst_b q13 vpwr vss capff
Xcap14 tap14 cap_clk1 cap_rst_b q14 vpwr vss capff
Xcap15 tap15 cap_clk1 cap_rst_b q15 vpwr vss capff
Xcap16 tap16 cap_clk2 cap_rst_b q16 vpwr vss capff
Xcap17 tap17 cap_clk2 cap_rst_b q17 vpwr vss capff
Xcap18 tap18 cap_clk2 cap_rst_b q18 vpwr vss capff
Xcap19 tap19 cap_clk2 cap_rst_b q19 vpwr vss capff
Xcap20 tap20 cap_clk2 cap_rst_b q20 vpwr vss capff
Xcap21 tap21 cap_clk2 cap_rst_b q21 vpwr vss capff
Xcap22 tap22 cap_clk2 cap_rst_b q22 vpwr vss capff
Xcap23 tap23 cap_clk2 cap_rst_b q23 vpwr vss capff
Xcap24 tap24 cap_clk3 cap_rst_b q24 vpwr vss capff
Xcap25 tap25 cap_clk3 cap_rst_b q25 vpwr vss capff
Xcap26 tap26 cap_clk3 cap_rst_b q26 vpwr vss capff
Xcap27 tap27 cap_clk3 cap_rst_b q27 vpwr vss capff
Xcap28 tap28 cap_clk3 cap_rst_b q28 vpwr vss capff
Xcap29 tap29 cap_clk3 cap_rst_b q29 vpwr vss capff
Xcap30 tap30 cap_clk3 cap_rst_b q30 vpwr vss capff
Xcap31 tap31 cap_clk3 cap_rst_b q31 vpwr vss capff
Xcap32 tap32 cap_clk4 cap_rst_b q32 vpwr vss capff
Xcap33 tap33 cap_clk4 cap_rst_b q33 vpwr vss capff
Xcap34 tap34 cap_clk4 cap_rst_b q34 vpwr vss capff
Xcap35 tap35 cap_clk4 cap_rst_b q35 vpwr vss capff
Xcap36 tap36 cap_clk4 cap_rst_b q36 vpwr vss capff
Xcap37 tap37 cap_clk4 cap_rst_b q37 vpwr vss capff
Xcap38 tap38 cap_clk4 cap_rst_b q38 vpwr vss capff
Xcap39 tap39 cap_clk4 cap_rst_b q39 vpwr vss capff
Xcap40 tap40 cap_clk5 cap_rst_b q40 vpwr vss capff
Xcap41 tap41 cap_clk5 cap_rst_b q41 vpwr vss capff
Xcap42 tap42 cap_clk5 cap_rst_b q42 vpwr vss capff
Xcap43 tap43 cap_clk5 cap_rst_b q43 vpwr vss capff
Xcap44 tap44 cap_clk5 cap_rst_b q44 vpwr vss capff
Xcap45 tap45 cap_clk5 cap_rst_b q45 vpwr vss capff
Xcap46 tap46 cap_clk5 cap_rst_b q46 vpwr vss capff
Xcap47 tap47 cap_clk5 cap_rst_b q47 vpwr vss capff
Xcap48 tap48 cap_clk6 cap_rst_b q48 vpwr vss capff
Xcap49 tap49 cap_clk6 cap_rst_b q49 vpwr vss capff
Xcap50 tap50 cap_clk6 cap_rst_b q50 vpwr vss capff
Xcap51 tap51 cap_clk6 cap_rst_b q51 vpwr vss capff
Xcap52 tap52 cap_clk6 cap_rst_b q52 vpwr vss capff
Xcap53 tap53 cap_clk6 cap_rst_b q53 vpwr vss capff
Xcap54 tap54 cap_clk6 cap_rst_b q54 vpwr vss capff
Xcap55 tap55 cap_clk6 cap_rst_b q55 vpwr vss capff
Xcap56 tap56 cap_clk7 cap_rst_b q56 vpwr vss capff
Xcap57 tap57 cap_clk7 cap_rst_b q57 vpwr vss capff
Xcap58 tap58 cap_clk7 cap_rst_b q58 vpwr vss capff
Xcap59 tap59 cap_clk7 cap_rst_b q59 vpwr vss capff
Xcap60 tap60 cap_clk7 cap_rst_b q60 vpwr vss capff
Xcap61 tap61 cap_clk7 cap_rst_b q61 vpwr vss capff
Xcap62 tap62 cap_clk7 cap_rst_b q62 vpwr vss capff
Xcap63 tap63 cap_clk7 cap_rst_b q63 vpwr vss capff
* Clear the capture on a held stop
* Die 2 always drives its returned pulse low again. A channel too long for W + D leaves die 2's
* pad floating high once the far repeater turns, and the repeaters carry that level back as a
* step. A stop held high for 2 to 4 ns clears every flop, and the decode rejects the all-zero
* word. Genuine returns and the period capture's reference high phases stay under 1.1 ns.
Xclrin held_in stop_l0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: light load on the trunk
Xclrip held_in stop_l0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min: light load on the trunk
Xclrr held_in held_time vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, with the cap sets the hold time
Xclrc held_time vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF hold timer
Xclrd held_time stop_l0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the timer whenever stop falls
Xclrsp held_b held_time vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min: light load on the timer
Xclrsn held_b held_time vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: light load on the timer
Xclrgpa clr held_b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of reset and held
Xclrgpb clr rst_b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of reset and held
Xclrgna clr held_b clr_gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2-stack, drives the clear buffer
Xclrgnb clr_gm rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 $ 2-stack, drives the clear buffer
Xclrop cap_rst_b clr vpwr vpwr sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears 64 flops within a few hundred ps
Xclron cap_rst_b clr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears 64 flops within a few hundred ps
cw_clr cap_rst_b vss 40f $ clear wire along the flops, about 260 um
.ends mirror
