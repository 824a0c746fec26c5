Watchdog ring testbench

* source buffer, a kit inverter pair
.subckt srcbuf in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends srcbuf

* watchdog clock root
.subckt clkroot in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends clkroot

* en rises at 2 ns and falls at 120 ns
vdd vdd 0 {vdd}
vss vss 0 0
ven sen vss pwl(0 0 2n 0 2.05n {vdd} 120n {vdd} 120.05n 0)
ren sen en_in 100
xsrc en_in en vdd vss srcbuf

vring vdd_ring 0 {vdd}
xdut en clk vdd_ring vss wdring
cw_clk clk vss 50f $ route to the watchdog clock root
xroot clk vdd vss clkroot

.options method=trap
.control
echo "wdring: enable, run and stop"
tran 10p 160n 0 50p
meas tran ring_vdd find v(vdd) at=1n
let vhalf = ring_vdd/2
meas tran ring_en when v(en)=$&vhalf rise=1
meas tran ring_first when v(clk)=$&vhalf rise=1
meas tran ring_r5 when v(clk)=$&vhalf rise=5
meas tran ring_f5 when v(clk)=$&vhalf fall=5
meas tran ring_r6 when v(clk)=$&vhalf rise=6
meas tran ring_r10 when v(clk)=$&vhalf rise=10
meas tran ring_stopmax max v(clk) from=130n to=160n
meas tran ring_idd avg i(vring) from=$&ring_r5 to=$&ring_r10
let freq_mhz = 5/(ring_r10 - ring_r5)/1e6
let duty_pct = 100*(ring_f5 - ring_r5)/(ring_r6 - ring_r5)
let start_ns = 1e9*(ring_first - ring_en)
let power_uw = -1e6*ring_idd*ring_vdd
let works = 1
if ring_stopmax > vhalf/4
  let works = 0
end
if freq_mhz < 100
  let works = 0
end
if freq_mhz > 300
  let works = 0
end
print works
print freq_mhz
print duty_pct
print start_ns
print power_uw
.endc
.end
