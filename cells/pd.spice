* Bang-bang phase detector
.subckt pd ref fb early vdd vss

* buffer both ports alike
xnr1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same on both ports, so ref and fb load alike
xpr1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x nfet for equal edges
xnr2 rin refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives one arbiter input and the clock chain
xpr2 rin refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x nfet for equal edges
xnf1 fbb fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of the ref side
xpf1 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the ref side
xnf2 fin fbb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of the ref side
xpf2 fin fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the ref side

* delay the sample clock past the arbiter
xnr3 ckb rin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ FO3 into the clock driver
xpr3 ckb rin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x nfet for equal edges
xnr4 sclk ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the tail, four precharge gates and the latch
xpr4 sclk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2x nfet for equal edges
cw_sclk sclk vss 1f $ clock wire across the latch

* copy the clock chain onto fin
* Any load difference between fin and rin shows up as offset, so fin drives a
* dummy copy of the chain.
xnf3 fckb fin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of xnr3
xpf3 fckb fin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of xpr3
xnf4 fck fckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of xnr4, loads fckb like ckb
xpf4 fck fckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xpr4

* arbitrate the rising edges
xna1 ga fin gas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.15 ad=0.29 ps=0.30 pd=2.58 $ NAND2 stack, 2x for series
xna2 gas gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=0.30 $ NAND2 stack, 2x for series
xpa1 ga fin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reset pull-up
xpa2 ga gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to the reset pull-up for a symmetric latch
xnb1 gb rin gbs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.15 ad=0.29 ps=0.30 pd=2.58 $ mirror of the fb side
xnb2 gbs ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=0.30 $ mirror of the fb side
xpb1 gb rin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the fb side
xpb2 gb ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the fb side

* filter the grants
* A grant rises only once its side leads the other by a threshold voltage, so a
* metastable arbiter shows the sense amplifier no difference at all.
xpwa wina ga gb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ sourced from gb
xnwa wina ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, holds the grant low
xpwb winb gb ga vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ sourced from ga
xnwb winb gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, holds the grant low

* sample the grants
xntail tail sclk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fast evaluation at ss
xninp xl wina tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the filter
xninn xr winb tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the filter
xnl sal sar xl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration, same width as the input pair
xnr sar sal xr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration, same width as the input pair
xpl sal sar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ regeneration, 0.84 keeps the outputs light
xpr sar sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ regeneration, 0.84 keeps the outputs light
xpsl sal sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge within the low phase at ss
xpsr sar sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge within the low phase at ss
xpxl xl sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, clears the history of xl
xpxr xr sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, clears the history of xr

* hold through the precharge
xnq1 q sal qs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.15 ad=0.29 ps=0.30 pd=2.58 $ NAND2 stack, 2x for series
xnq2 qs qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=0.30 $ NAND2 stack, 2x for series
xpq1 q sal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ set pull-up
xpq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ hold pull-up
xnp1 qb sar qbs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.15 ad=0.29 ps=0.30 pd=2.58 $ mirror of the q side
xnp2 qbs q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=0.30 $ mirror of the q side
xpp1 qb sar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ mirror of the q side
xpp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ mirror of the q side

* sample the decision at the falling edge of sclk
* A decision close to the aperture can settle late in the low phase, and early
* would then follow it up to the rising edge of ref, where clk8 samples it. This
* latch closes on the falling edge, so early moves only once a cycle, half a
* period clear of clk8.
xnh1 h1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.30 $ clocked inverter, 2x for series
xnh2 hb sclk h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.30 pd=2.26 $ enable while sclk is high
xph1 h2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.30 $ clocked inverter
xph2 hb ckb h2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.30 pd=2.26 $ enable while ckb is low
xnhi h hb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the latch below as q did
xphi h hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the pull-ups of q
xnj1 j1 h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ hold only
xnj2 hb ckb j1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ hold while ckb is high
xpj1 j2 h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ hold only
xpj2 hb sclk j2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ hold while sclk is low

* pass the sample while sclk is low
xnm1 m1 h vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.30 $ clocked inverter, 2x for series
xnm2 m ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.30 pd=2.26 $ enable while ckb is high
xpm1 m2 h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.30 $ clocked inverter
xpm2 m sclk m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.30 pd=2.26 $ enable while sclk is low
xnk1 k1 early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ hold only
xnk2 m sclk k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ hold while sclk is high
xpk1 k2 early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.30 $ hold only
xpk2 m ckb k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.30 pd=1.42 $ hold while ckb is low
xno early m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the controller input and its wire
xpo early m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x nfet for equal edges
cw_early early vss 5f $ route to the controller
.ends pd
