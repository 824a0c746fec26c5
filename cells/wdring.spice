* Watchdog ring oscillator
.subckt wdring en clk vdd vss

* gate the ring with en
xna x0 en ns vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.126 ad=0.2436 ps=0.30 pd=2.26 $ NAND2 stack at 2x width, 2x length for flicker noise
xnb ns x32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.126 ps=2.26 pd=0.30 $ NAND2 stack at 2x width, 2x length for flicker noise
xpa x0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the ring pfets
xpb x0 x32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the ring pfets
cw_x0 x0 vss 0.5f $ hop to the first inverter

* close the ring through 32 inverters
* The stage count alone sets the range. With 33 stages at twice the minimum
* length the slow and fast corners sit about equally far inside 100 and 300 MHz.
xn1 x1 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp1 x1 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x1 x1 vss 0.5f $ hop to the next stage
xn2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x2 x2 vss 0.5f $ hop to the next stage
xn3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x3 x3 vss 0.5f $ hop to the next stage
xn4 x4 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp4 x4 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x4 x4 vss 0.5f $ hop to the next stage
xn5 x5 x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp5 x5 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x5 x5 vss 0.5f $ hop to the next stage
xn6 x6 x5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp6 x6 x5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x6 x6 vss 0.5f $ hop to the next stage
xn7 x7 x6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp7 x7 x6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x7 x7 vss 0.5f $ hop to the next stage
xn8 x8 x7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp8 x8 x7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x8 x8 vss 0.5f $ hop to the next stage
xn9 x9 x8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp9 x9 x8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x9 x9 vss 0.5f $ hop to the next stage
xn10 x10 x9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp10 x10 x9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x10 x10 vss 0.5f $ hop to the next stage
xn11 x11 x10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp11 x11 x10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x11 x11 vss 0.5f $ hop to the next stage
xn12 x12 x11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp12 x12 x11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x12 x12 vss 0.5f $ hop to the next stage
xn13 x13 x12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp13 x13 x12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x13 x13 vss 0.5f $ hop to the next stage
xn14 x14 x13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp14 x14 x13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x14 x14 vss 0.5f $ hop to the next stage
xn15 x15 x14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp15 x15 x14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x15 x15 vss 0.5f $ hop to the next stage
xn16 x16 x15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp16 x16 x15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x16 x16 vss 0.5f $ hop to the next stage
xn17 x17 x16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp17 x17 x16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x17 x17 vss 0.5f $ hop to the next stage
xn18 x18 x17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp18 x18 x17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x18 x18 vss 0.5f $ hop to the next stage
xn19 x19 x18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp19 x19 x18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x19 x19 vss 0.5f $ hop to the next stage
xn20 x20 x19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp20 x20 x19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x20 x20 vss 0.5f $ hop to the next stage
xn21 x21 x20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp21 x21 x20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x21 x21 vss 0.5f $ hop to the next stage
xn22 x22 x21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp22 x22 x21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x22 x22 vss 0.5f $ hop to the next stage
xn23 x23 x22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp23 x23 x22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x23 x23 vss 0.5f $ hop to the next stage
xn24 x24 x23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp24 x24 x23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x24 x24 vss 0.5f $ hop to the next stage
xn25 x25 x24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp25 x25 x24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x25 x25 vss 0.5f $ hop to the next stage
xn26 x26 x25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp26 x26 x25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x26 x26 vss 0.5f $ hop to the next stage
xn27 x27 x26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp27 x27 x26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x27 x27 vss 0.5f $ hop to the next stage
xn28 x28 x27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp28 x28 x27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x28 x28 vss 0.5f $ hop to the next stage
xn29 x29 x28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp29 x29 x28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x29 x29 vss 0.5f $ hop to the next stage
xn30 x30 x29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp30 x30 x29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x30 x30 vss 0.5f $ hop to the next stage
xn31 x31 x30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp31 x31 x30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x31 x31 vss 0.5f $ hop to the next stage
xn32 x32 x31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, 2x length for flicker noise
xp32 x32 x31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
cw_x32 x32 vss 0.5f $ hop to the next stage

* buffer the output, low while en is low
xno1 ckb x32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, light load on the ring
xpo1 ckb x32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x nfet for equal edges
xno2 clkn ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ FO3 from the first inverter
xpo2 clkn ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x nfet for equal edges
xno3 clk clkn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 50 fF: watchdog clock root and route
xpo3 clk clkn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2x nfet for equal edges
.ends wdring
