* Select retiming flop

.subckt latch d clk rst_b q qb vdd vss

* clock and reset inverters
xnck clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpck clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, clkb edge not critical
xnrs rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xprs rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* master, open while clk is low
* Reset sets mb as well, so that q stays low when rst_b rises while clk is high.
xpm1 pm d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
xpm2 mb clk pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
xpmr mb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xnm2 mb clkb nm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
xnm1 nm1 d nm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.063 ps=0.3 pd=0.3 $ minimum
xnmr nm2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum

* slave, open while clk is high, cleared by rst
* The clocked devices sit away from q so that clock edges do not kick the held level.
xps1 ps1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.3 $ 2x: three in series
xps2 ps2 clkb ps1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.126 ps=0.3 pd=0.3 $ 2x: three in series
xps3 q mb ps2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.3 pd=2.26 $ 2x: three in series
xns2 q mb ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
xns1 ns clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
xnsr q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* keeper
* A unit held off by its forward enable never clocks its latches again, so q
* must hold against leakage for as long as the unit stays held. The pull-down
* is off while the slave is open, because the slave's three-high pull-up could
* not override it. The pull-up stays on, long, since the slave's pull-down
* overrides it, and it shares the reset device, so reset never fights it.
xpk q qb ps1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ long: weak, no clock load on the tap
xnk2 q qb nk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
xnk1 nk1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum: off while the slave is open

* complement
xnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

.ends latch
