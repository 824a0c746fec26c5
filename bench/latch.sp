Select latch testbench

* The clock runs 12 cycles at 800 MHz and then rests low, as a held unit's tap
* does. d rises before cycle 5 and falls before cycle 9, and rises again
* before cycle 11, so the latch is left holding a 1 and its twin a 0.
.param per=1.25n
vdd vdd 0 {vdd}
vss vss 0 0
vclk sclk vss pwl(0 0 1n 0 1.08n {vdd} 1.625n {vdd} 1.705n 0 2.25n 0 2.33n {vdd} 2.875n {vdd} 2.955n 0
+ 3.5n 0 3.58n {vdd} 4.125n {vdd} 4.205n 0 4.75n 0 4.83n {vdd} 5.375n {vdd} 5.455n 0
+ 6n 0 6.08n {vdd} 6.625n {vdd} 6.705n 0 7.25n 0 7.33n {vdd} 7.875n {vdd} 7.955n 0
+ 8.5n 0 8.58n {vdd} 9.125n {vdd} 9.205n 0 9.75n 0 9.83n {vdd} 10.375n {vdd} 10.455n 0
+ 11n 0 11.08n {vdd} 11.625n {vdd} 11.705n 0 12.25n 0 12.33n {vdd} 12.875n {vdd} 12.955n 0
+ 13.5n 0 13.58n {vdd} 14.125n {vdd} 14.205n 0 14.75n 0 14.83n {vdd} 15.375n {vdd} 15.455n 0)
vd sd vss pwl(0 0 5.3n 0 5.38n {vdd} 10.3n {vdd} 10.38n 0 12.8n 0 12.88n {vdd})
vrst srst vss pwl(0 0 0.5n 0 0.55n {vdd})
rclk sclk clk_in 100
rd sd d_in 100
xclk clk_in fin vdd vss refbuf
xd d_in d vdd vss refbuf
xrst srst rst_b vdd vss refbuf

* a running unit and the next one, each select on its turn gate
xu0 fin f1 ra1 ra0 rb1 rb0 sel_a0 sel_b0 vdd tap0 vdd vss ldu
xu1 f1 f2 vss ra1 vdd rb1 sel_a1 sel_b1 vdd tap1 vdd vss ldu
xla0 d tap0 rst_b sel_a0 selb_a0 vdd vss latch
xlb0 vss tap0 rst_b sel_b0 selb_b0 vdd vss latch
xla1 vss tap1 rst_b sel_a1 selb_a1 vdd vss latch
xlb1 vss tap1 rst_b sel_b1 selb_b1 vdd vss latch

.options method=trap
.control
echo "latch: select writes at 800 MHz"
let tmax = 1.25e-9/100
tran 1p 16n 0 $&tmax
meas tran latch_vdd find v(vdd) at=0.5n
let vhalf = latch_vdd/2
meas tran tap_up when v(tap0)=$&vhalf rise=1 td=5.4n
meas tran sel_up when v(sel_a0)=$&vhalf rise=1 td=5.4n
meas tran tap_down when v(tap0)=$&vhalf rise=1 td=10.4n
meas tran sel_down when v(sel_a0)=$&vhalf fall=1 td=10.4n
meas tran fin_up when v(fin)=$&vhalf rise=1 td=5.4n
let write_one_ps = 1e12*(sel_up - tap_up)
let write_zero_ps = 1e12*(sel_down - tap_down)
let tap_ps = 1e12*(tap_up - fin_up)
print write_one_ps
print write_zero_ps
print tap_ps

echo "latch: selects held 30 ms with the clock at rest low"
tran 1n 30.01m 0 100u
meas tran held_one_10us find v(sel_a0) at=10u
meas tran held_one_30ms find v(sel_a0) at=30m
meas tran held_zero_10us find v(sel_b0) at=10u
meas tran held_zero_30ms find v(sel_b0) at=30m
meas tran held_vdd find v(vdd) at=30m
let held_one_loss_v = abs(held_vdd - held_one_30ms)
let held_zero_loss_v = abs(held_zero_30ms)
print held_one_loss_v
print held_zero_loss_v
.endc
.end
