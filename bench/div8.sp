Divide-by-8 testbench

* source buffer, a kit inverter pair
.subckt srcbuf in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends srcbuf

* controller clock root
.subckt clkroot in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends clkroot

* The clock runs np cycles and then stops, low for stop = 0 and high for
* stop = 1. Reset is released at trel.
.param per=1.25n np=100000 stop=0 trel=5.3n

vdd vdd 0 {vdd}
vss vss 0 0
vclk sclk vss pulse({stop*vdd} {(1-stop)*vdd} 1n 50p 50p {per/2-50p} {per} {np})
vrst srst vss pwl(0 0 {trel} 0 {trel+50p} {vdd})
rclk sclk clk_in 100
rrst srst rst_in 100
xsc clk_in clk_src vdd vss srcbuf
xsr rst_in rst_b vdd vss srcbuf

* reference buffer, loaded as in the loop by the divider and its wire
xbuf clk_src clk vdd vss refbuf
cw_clk clk vss 40f $ route from the buffer to cdl, pd and div8

xdut clk rst_b clk8 vdd vss div8
cw_clk8 clk8 vss 50f $ route to the controller clock root
xroot clk8 vdd vss clkroot

.options method=trap
.control
let vhalf = 0
let works = 1
let got = 0
let ratio = 0
let duty = 0
let delay = 0
let tc = 0
let t8 = 0
let t8b = 0
let t8c = 0
let perv = 0

* read the supply
op
let const.vhalf = v(vdd)/2
setplot const
destroy all

* count at 600, 700 and 800 MHz, reset held for the first 4 ns
echo "div8: ratio and delay at 600, 700 and 800 MHz"
foreach period 1.6667e-9 1.4286e-9 1.25e-9
  let perv = $period
  let tstop = 5.3e-9 + 40*perv
  alterparam per = $period
  reset
  let tmax = perv/50
  tran 5p $&tstop 0 $&tmax
  meas tran run_rst max v(clk8) from=1n to=5.2n
  meas tran run_c0 when v(clk)=$&vhalf rise=1
  meas tran run_r2 when v(clk8)=$&vhalf rise=2
  meas tran run_r3 when v(clk8)=$&vhalf rise=3
  meas tran run_f3 when v(clk8)=$&vhalf fall=3
  meas tran run_r4 when v(clk8)=$&vhalf rise=4
  let const.got = run_rst
  let const.tc = run_c0
  let const.t8 = run_r2
  let const.t8b = run_r3
  let const.t8c = run_r4
  let const.duty = (run_f3 - run_r3)/(run_r4 - run_r3)
  setplot const
  destroy all
  if got > vhalf/4
    let works = 0
  end
  let ratio = (t8c - t8b)/perv
  if abs(ratio - 8) > 0.05
    let works = 0
  end
  if abs((t8c - t8b) - (t8b - t8)) > 5e-12
    let works = 0
  end
  if abs(duty - 0.5) > 0.05
    let works = 0
  end
  let delay = (t8b - tc) - perv*floor((t8b - tc)/perv)
end

* stop the clock high and low in each of the eight states
echo "div8: stopped clock, 30 us after the last edge, eight states each way"
let toggles = 0
let drift = 0
let hold = 30e-6
foreach level 0 1
  foreach count 16 17 18 19 20 21 22 23
    let tlast = 1e-9 + $count*perv
    let tfrom = tlast + 10e-9
    let tend = tlast + 10e-9 + hold
    alterparam stop = $level
    alterparam np = $count
    reset
    tran 5p $&tend 0 1e-6
    meas tran hold_c8hi max v(clk8) from=$&tfrom to=$&tend
    meas tran hold_c8lo min v(clk8) from=$&tfrom to=$&tend
    meas tran hold_o1hi max v(xdut.o1) from=$&tfrom to=$&tend
    meas tran hold_o1lo min v(xdut.o1) from=$&tfrom to=$&tend
    meas tran hold_o2hi max v(xdut.o2) from=$&tfrom to=$&tend
    meas tran hold_o2lo min v(xdut.o2) from=$&tfrom to=$&tend
    meas tran hold_o3hi max v(xdut.o3) from=$&tfrom to=$&tend
    meas tran hold_o3lo min v(xdut.o3) from=$&tfrom to=$&tend
    let const.got = hold_c8hi - hold_c8lo
    let const.t8 = max(max(hold_o1hi - hold_o1lo, hold_o2hi - hold_o2lo), hold_o3hi - hold_o3lo)
    setplot const
    destroy all
    if got > vhalf
      let toggles = toggles + 1
    end
    if t8 > drift
      let drift = t8
    end
  end
end
if toggles > 0
  let works = 0
end

let ratio = ratio
let duty_pct = 100*duty
let delay_ps = 1e12*delay
let stop_toggles = toggles
let stop_drift_mv = 1e3*drift
let stop_hold_us = 1e6*hold
print works
print ratio
print duty_pct
print delay_ps
print stop_toggles
print stop_drift_mv
print stop_hold_us
.endc
.end
