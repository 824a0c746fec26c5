* Channel segment
.subckt chseg a b dir vddr vdd vss
* The repeaters draw only from vddr, so that their power is metered apart, and vdd is left unconnected.

* Line in five pi sections
XR1a a l1 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR1b a l1 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR2a l1 l2 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR2b l1 l2 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR3a l2 l3 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR3b l2 l3 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR4a l3 l4 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR4b l3 l4 vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR5a l4 m vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XR5b l4 m vss sky130_fd_pr__res_high_po_5p73 l=0.8 $ 118 ohm, two in parallel per section; 295 ohm in all puts four segments over 600 ps at tt
XCa a vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ 25 fF end cap
XCl1 l1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF section cap
XCl2 l2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF section cap
XCl3 l3 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF section cap
XCl4 l4 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF section cap
XCm m vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ 25 fF end cap

* Buffer dir
Xdirp fwd dir vddr vddr sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ drives the enables of both directions
Xdirn fwd dir vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives the enables of both directions
Xrevp rev fwd vddr vddr sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ drives the enables of both directions
Xrevn rev fwd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives the enables of both directions

* Repeat a to b while dir is low
Xfap fu m vddr vddr sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ NAND, drives the output pfet
Xfbp fu fwd vddr vddr sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ NAND enable
Xfan fu m fs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=1.5 ad=2.9 ps=0.3 pd=20.58 $ NAND 2-stack
Xfbn fs fwd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=1.5 ps=20.58 pd=0.3 $ NAND 2-stack
Xfcp ft rev vddr vddr sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=2.7 ps=36.58 pd=0.3 $ NOR 2-stack, sized for equal edges
Xfdp fd m ft vddr sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=2.7 ad=5.22 ps=0.3 pd=36.58 $ NOR 2-stack, sized for equal edges
Xfcn fd m vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ NOR, drives the output nfet
Xfdn fd rev vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ NOR enable
Xfop b fu vddr vddr sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ drives 250 fF of line and the next input
Xfon b fd vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ drives 250 fF of line and the next input

* Repeat b to a while dir is high
Xrap ru b vddr vddr sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ NAND, drives the output pfet
Xrbp ru rev vddr vddr sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ NAND enable
Xran ru b rs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=1.5 ad=2.9 ps=0.3 pd=20.58 $ NAND 2-stack
Xrbn rs rev vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=1.5 ps=20.58 pd=0.3 $ NAND 2-stack
Xrcp rt fwd vddr vddr sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=2.7 ps=36.58 pd=0.3 $ NOR 2-stack, sized for equal edges
Xrdp rd b rt vddr sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=2.7 ad=5.22 ps=0.3 pd=36.58 $ NOR 2-stack, sized for equal edges
Xrcn rd b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ NOR, drives the output nfet
Xrdn rd fwd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ NOR enable
Xrop m ru vddr vddr sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ drives 250 fF of line and the next input
Xron m rd vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ drives 250 fF of line and the next input
.ends chseg
