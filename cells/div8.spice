* TSPC divide-by-8
.subckt div8_flop ck d rst_b o ob vdd vss

* sample d while ck is low
xp1a p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.30 $ series pair, 2x nfet
xp1b n1 ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.30 pd=2.26 $ series pair, 2x nfet
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, pulls n1 low while ck is low

* precharge and evaluate n2
xp2 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge within the low phase at ss
xn2a n2 n1 n2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.30 pd=2.26 $ series pair, discharges n2 early in the high phase
xn2b n2s ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.30 $ series pair

* drive o, with reset
* rst_b low lifts o and opens the pull-down stack, so a running ck cannot move
* o and every later stage sees a still clock.
xp3 o n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.10 pd=3.10 $ drives D, the keeper and the inverter
xn3a o n2 n3a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.3654 ps=0.30 pd=3.10 $ three in series, 3x minimum
xn3b n3a ck n3b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.189 ps=0.30 pd=0.30 $ three in series, 3x minimum
xn3c n3b rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.189 ps=3.10 pd=0.30 $ three in series, 3x minimum
xp3r o rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ overrides the o keeper at ff -40 C

* clock the next stage
xn4 ob o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 7 fF of next-stage clock
xp4 ob o vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x nfet for equal edges

* keep the dynamic nodes
* At 125 C leakage moves a node left floating by a stopped clock within tens of
* microseconds. Each keeper is a half latch that holds only the level its node
* already has, so it never fights a node that floats on purpose across a clock
* edge. A long device with its gate on a rail limits each keeper's current, so
* the stage overrides it at every corner and the switch loads its sense node
* lightly.
xn1i n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, senses n1
xp1i n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, senses n1
xk1 n1 n1b k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ minimum switch, light load on n1b
xk1r k1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ limiter, 4 um long so the input pull-up wins at ss -40 C
xn2i n2b n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, senses n2
xp2i n2b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, senses n2
xk2p n2 n2b k2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ minimum switch, holds n2 high
xk2pr k2p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ limiter, 2 um long so the evaluation wins
xk2n n2 n2b k2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ minimum switch, holds n2 low
xk2nr k2n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ limiter, 4 um long so the precharge wins
xk3p o ob k3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ minimum switch, holds o high while ck is low
xk3pr k3p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ limiter, 2 um long so the pull-down stack wins
xk3n o ob k3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ minimum switch, holds o low while ck is low
xk3nr k3n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ limiter, 4 um long so the reset pull-up wins
cw_ob ob vss 1f $ hop to the next stage
.ends div8_flop

.subckt div8 clk rst_b clk8 vdd vss

* divide in three toggle stages
xs1 clk o1 rst_b o1 ob1 vdd vss div8_flop
xs2 ob1 o2 rst_b o2 ob2 vdd vss div8_flop
xs3 ob2 o3 rst_b o3 ob3 vdd vss div8_flop

* retime on clk
* The ripple delay reaches 0.5 ns at ss, and after the controller's clock tree
* it would land clk8 edges on the update of early. One more flop clocked by clk
* puts every clk8 edge a single flop delay after a clk edge.
xr clk ob3 rst_b o4 ob4 vdd vss div8_flop

* drive clk8, low during reset
xnb clk8 o4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 60 fF: clock root and route
xpb clk8 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2x nfet for equal edges
.ends div8
