* Lattice delay unit

.subckt ldu fin fout ra_in ra_out rb_in rb_out sel_a sel_b fen tap vdd vss

* forward
* fen low holds fout high, so the tap and every later unit stay quiet. fin sees
* the same gates whatever fen is, so an enabled unit keeps its delay.
xnfa fout fin f_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.3654 ps=0.3 pd=3.1 $ 3x: two in series, sets t_tap
xnfb f_m fen vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.189 ps=3.1 pd=0.3 $ 3x: two in series, sets t_tap
xpfa fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match
xpfb fout fen vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match

* turns
xntaa ta fin ta_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.3654 ps=0.3 pd=3.1 $ 3x: two in series, sets t_tap
xntab ta_m sel_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.189 ps=3.1 pd=0.3 $ 3x: two in series, sets t_tap
xptaa ta fin vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match
xptab ta sel_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match
xntba tb fin tb_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.3654 ps=0.3 pd=3.1 $ 3x: two in series, sets t_tap
xntbb tb_m sel_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.189 ps=3.1 pd=0.3 $ 3x: two in series, sets t_tap
xptba tb fin vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match
xptbb tb sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match

* returns
xnraa ra_out ra_in ra_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.3654 ps=0.3 pd=3.1 $ 3x: two in series, sets t_tap
xnrab ra_m ta vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.189 ps=3.1 pd=0.3 $ 3x: two in series, sets t_tap
xpraa ra_out ra_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match
xprab ra_out ta vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match
xnrba rb_out rb_in rb_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.3654 ps=0.3 pd=3.1 $ 3x: two in series, sets t_tap
xnrbb rb_m tb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.189 ps=3.1 pd=0.3 $ 3x: two in series, sets t_tap
xprba rb_out rb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match
xprbb rb_out tb vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ 4.5x: evens rise and fall, so a and b steps match

* tap
xntap tap fout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: light load on fout
xptap tap fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: light load on fout

* Load each return node with a dummy inverter, so that it matches fout, which
* also drives two turn inputs and the tap inverter. Sized at tt, holds at ss and ff.
xnrad ra_dummy ra_out vss vss sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 as=0.6699 ad=0.6699 ps=5.2 pd=5.2 $ tuned: return stage delay equals forward
xprad ra_dummy ra_out vdd vdd sky130_fd_pr__pfet_01v8 w=3.08 l=0.15 as=0.8932 ad=0.8932 ps=6.74 pd=6.74 $ tuned: return stage delay equals forward
xnrbd rb_dummy rb_out vss vss sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 as=0.6699 ad=0.6699 ps=5.2 pd=5.2 $ tuned: return stage delay equals forward
xprbd rb_dummy rb_out vdd vdd sky130_fd_pr__pfet_01v8 w=3.08 l=0.15 as=0.8932 ad=0.8932 ps=6.74 pd=6.74 $ tuned: return stage delay equals forward

* wiring to the next unit
cw_fout fout vss 0.5f $ wire to the next unit
cw_ra ra_out vss 0.5f $ wire to the next unit
cw_rb rb_out vss 0.5f $ wire to the next unit

.ends ldu
