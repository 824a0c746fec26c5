* Die 2 return driver
.subckt tx2 in oe chan vdd vss

* Gate the drive
Xep oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
Xen oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xupa ug in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives 8u pfet
Xupb ug oe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives 8u pfet
Xuna ug in us vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.3 ad=0.58 ps=0.3 pd=4.58 $ drives 8u pfet
Xunb us oe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.3 ps=4.58 pd=0.3 $ drives 8u pfet
Xdpa ds in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.45 ps=6.58 pd=0.3 $ drives 5u nfet
Xdpb dg oeb ds vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.45 ad=0.87 ps=0.3 pd=6.58 $ drives 5u nfet
Xdna dg in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives 5u nfet
Xdnb dg oeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives 5u nfet

* Drive channel
Xop chan ug vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ drives the last segment's input
Xon chan dg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ drives the last segment's input
.ends tx2
