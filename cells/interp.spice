* Phase interpolator

.subckt interp a b w0 w1 w2 w3 w4 w5 w6 w7 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 y vdd vss

* Mix in a where w = 0
Xpd_a0 up_a0 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a0 mix w0 up_a0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a0 mix wn0 dn_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a0 dn_a0 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_a1 up_a1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a1 mix w1 up_a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a1 mix wn1 dn_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a1 dn_a1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_a2 up_a2 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a2 mix w2 up_a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a2 mix wn2 dn_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a2 dn_a2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_a3 up_a3 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a3 mix w3 up_a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a3 mix wn3 dn_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a3 dn_a3 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_a4 up_a4 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a4 mix w4 up_a4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a4 mix wn4 dn_a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a4 dn_a4 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_a5 up_a5 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a5 mix w5 up_a5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a5 mix wn5 dn_a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a5 dn_a5 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_a6 up_a6 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a6 mix w6 up_a6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a6 mix wn6 dn_a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a6 dn_a6 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_a7 up_a7 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_a7 mix w7 up_a7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_a7 mix wn7 dn_a7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_a7 dn_a7 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node

* Mix in b where w = 1
Xpd_b0 up_b0 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b0 mix wn0 up_b0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b0 mix w0 dn_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b0 dn_b0 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_b1 up_b1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b1 mix wn1 up_b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b1 mix w1 dn_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b1 dn_b1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_b2 up_b2 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b2 mix wn2 up_b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b2 mix w2 dn_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b2 dn_b2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_b3 up_b3 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b3 mix wn3 up_b3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b3 mix w3 dn_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b3 dn_b3 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_b4 up_b4 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b4 mix wn4 up_b4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b4 mix w4 dn_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b4 dn_b4 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_b5 up_b5 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b5 mix wn5 up_b5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b5 mix w5 dn_b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b5 dn_b5 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_b6 up_b6 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b6 mix wn6 up_b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b6 mix w6 dn_b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b6 dn_b6 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpd_b7 up_b7 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node
Xpe_b7 mix wn7 up_b7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ 2x, long: balances the starved pull-down, equal duty at tt and ss
Xne_b7 mix w7 dn_b7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.063 pd=1.42 ps=0.3 $ long: starves the pull-down so the mix node stays slow
Xnd_b7 dn_b7 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 $ min: light load on the return node

* Slow the mixing node
* Its fall from a alone must outlast one coarse step, or the middle steps grow.
Xcap_mix mix vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF: with the wire, the fall from a alone outlasts a coarse step
cw_mix mix vss 4f $ wire joining 16 driver outputs, about 20 um

* Sharpen the mixed edge
Xns1 sharp mix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the mix node
Xps1 sharp mix vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the mix node
Xns2 sharpb sharp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of 2
Xps2 sharpb sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fan-out of 2

* Drive y
Xno2 y sharpb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the channel driver input, about 45 fF
Xpo2 y sharpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the channel driver input, about 45 fF
.ends interp
