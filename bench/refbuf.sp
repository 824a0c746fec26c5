Reference buffer testbench

* source buffer, a kit inverter pair
.subckt srcbuf in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends srcbuf

* first forward NAND2 of the coarse line, other input high
.subckt nandin a vdd vss
xna y a ns vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.30 pd=2.26
xnb ns vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.30
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends nandin

* detector input stage alone
.subckt pdin a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends pdin

.param per=1.25n
vdd vdd 0 {vdd}
vss vss 0 0
vclk sclk vss pulse(0 {vdd} 1n 50p 50p {per/2-50p} {per})
vrst srst vss pwl(0 0 0.5n 0 0.55n {vdd})
rclk sclk clk_in 100
rrst srst rst_in 100
xsc clk_in clk_src vdd vss srcbuf
xsr rst_in rst_b vdd vss srcbuf

* refbuf with its loop loads: coarse line, detector ref, divider
xref clk_src ref vdd vss refbuf
xline ref vdd vss nandin
xdiv ref rst_b clk8 vdd vss div8
cw_ref ref vss 30f $ route to cdl, pd and div8
cw_clk8 clk8 vss 20f $ divider output route

* fbbuf with the detector fb and dummies that copy the refbuf loads
xfbbuf clk_src fb vdd vss refbuf
xdummyline fb vdd vss nandin
xdummydiv fb rst_b clk8d vdd vss div8
cw_fb fb vss 30f $ route to pd, equal to the refbuf route
cw_clk8d clk8d vss 20f $ dummy divider output route

xpd ref fb early vdd vss pd
cw_early early vss 5f $ controller input

* a third copy with the detector input alone, to show what the dummies buy
xbare clk_src bare vdd vss refbuf
xbareload bare vdd vss pdin
cw_bare bare vss 30f $ route to pd

.options method=trap
.control
echo "refbuf: delays at 800 MHz"
let tmax = 1.25e-9/50
tran 5p 8n 0 $&tmax
meas tran buf_vdd find v(vdd) at=0.5n
let vhalf = buf_vdd/2
let v20 = 0.2*buf_vdd
let v80 = 0.8*buf_vdd
meas tran buf_ar when v(clk_src)=$&vhalf rise=5
meas tran buf_af when v(clk_src)=$&vhalf fall=5
meas tran buf_rr when v(ref)=$&vhalf rise=5
meas tran buf_rf when v(ref)=$&vhalf fall=5
meas tran buf_fr when v(fb)=$&vhalf rise=5
meas tran buf_ff when v(fb)=$&vhalf fall=5
meas tran buf_br when v(bare)=$&vhalf rise=5
meas tran buf_s20 when v(ref)=$&v20 rise=5
meas tran buf_s80 when v(ref)=$&v80 rise=5
meas tran buf_in20 when v(clk_src)=$&v20 rise=5
meas tran buf_in80 when v(clk_src)=$&v80 rise=5
meas tran buf_idd avg i(vdd) from=5n to=7.5n
let rise_ps = 1e12*(buf_rr - buf_ar)
let fall_ps = 1e12*(buf_rf - buf_af)
let delay_ps = (rise_ps + fall_ps)/2
let fb_rise_ps = 1e12*(buf_fr - buf_ar)
let fb_fall_ps = 1e12*(buf_ff - buf_af)
let mismatch_ps = abs(fb_rise_ps - rise_ps)
let bare_mismatch_ps = abs(1e12*(buf_br - buf_ar) - rise_ps)
let slew_ps = 1e12*(buf_s80 - buf_s20)
let input_slew_ps = 1e12*(buf_in80 - buf_in20)
print delay_ps
print rise_ps
print fall_ps
print fb_rise_ps
print fb_fall_ps
print mismatch_ps
print bare_mismatch_ps
print slew_ps
print input_slew_ps
.endc
.end
