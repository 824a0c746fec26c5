* Coarse delay line with interpolator

.subckt cdl in rst_b turn_a0 turn_a1 turn_a2 turn_a3 turn_a4 turn_a5 turn_a6 turn_a7 turn_a8 turn_a9 turn_a10 turn_a11 turn_a12 turn_a13 turn_a14 turn_a15 turn_a16 turn_a17 turn_a18 turn_a19 turn_a20 turn_a21 turn_a22 turn_a23 turn_a24 turn_a25 turn_a26 turn_a27 turn_a28 turn_a29 turn_a30 turn_a31 turn_a32 turn_a33 turn_a34 turn_a35 turn_a36 turn_a37 turn_a38 turn_a39 turn_a40 turn_a41 turn_a42 turn_a43 turn_a44 turn_a45 turn_a46 turn_a47 turn_a48 turn_a49 turn_a50 turn_a51 turn_a52 turn_a53 turn_a54 turn_a55 turn_a56 turn_a57 turn_a58 turn_a59 turn_a60 turn_a61 turn_a62 turn_a63 turn_b0 turn_b1 turn_b2 turn_b3 turn_b4 turn_b5 turn_b6 turn_b7 turn_b8 turn_b9 turn_b10 turn_b11 turn_b12 turn_b13 turn_b14 turn_b15 turn_b16 turn_b17 turn_b18 turn_b19 turn_b20 turn_b21 turn_b22 turn_b23 turn_b24 turn_b25 turn_b26 turn_b27 turn_b28 turn_b29 turn_b30 turn_b31 turn_b32 turn_b33 turn_b34 turn_b35 turn_b36 turn_b37 turn_b38 turn_b39 turn_b40 turn_b41 turn_b42 turn_b43 turn_b44 turn_b45 turn_b46 turn_b47 turn_b48 turn_b49 turn_b50 turn_b51 turn_b52 turn_b53 turn_b54 turn_b55 turn_b56 turn_b57 turn_b58 turn_b59 turn_b60 turn_b61 turn_b62 turn_b63 w0 w1 w2 w3 w4 w5 w6 w7 fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 y vpwr vss

* The supply port is named vpwr inside this cell. ngspice replaces a node token that matches
* a global parameter (vdd) once an instance line passes 100 tokens, so the line instance
* must not carry a node called vdd.

* Select the line input
* The mirror's mux is repeated with start and mode tied low, so that cdl and
* mirror have the same delay from in to y.
Xnmode mode_b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: static select
Xpmode mode_b vss vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: static select
Xpstartt pick_start vss vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: same as the in side
Xpstartb pick_start vss vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: same as the in side
Xnstartt pick_start vss start_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x: two in series, same as the in side
Xnstartb start_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 $ 2x: two in series, same as the in side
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
.ends cdl
