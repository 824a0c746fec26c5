Bang-bang phase detector testbench

* source buffer, a kit inverter pair
.subckt srcbuf in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends srcbuf

* controller flop input
.subckt dload in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends dload

* Skew is set at the sources, fb against the measured ref edge. With pol = 1
* fb starts high, so the measured edge always moves q away from its old value.
.param per=1.25n skew=0 pol=0 lead=0.3n
.param tmeas={lead+2*per}

vdd vdd 0 {vdd}
vss vss 0 0
vref sref vss pulse(0 {vdd} {lead} 50p 50p {per/2-50p} {per})
vfb sfb vss pulse({pol*vdd} {(1-pol)*vdd} {tmeas+skew-pol*per/2} 50p 50p {per/2-50p} {per})
rref sref ref_in 100
rfb sfb fb_in 100
xsr ref_in ref_src vdd vss srcbuf
xsf fb_in fb_src vdd vss srcbuf

* equal buffers and wires into both ports
xbr ref_src ref vdd vss refbuf
xbf fb_src fb vdd vss refbuf
cw_ref ref vss 40f $ route from the buffer
cw_fb fb vss 40f $ route from the buffer

xdut ref fb early vdd vss pd
xload early vdd vss dload

.options method=trap
.control
let lead = 0.3e-9
let per = 1.25e-9
let tm = lead + 2*per
let tstop = tm + 1.5*per
let tcheck = tm + 1.5*per - 60e-12
let vhalf = 0
let works = 1
let got = 0
let flip = vector(2)
let early_side = 0
let port = vector(2)
let tdec = vector(8)
let dist = vector(8)
let reft = 0
let qt = 0

* check the sign from both start states at 800 and 600 MHz
echo "pd: sign checks at 800 and 600 MHz"
foreach period 1.25e-9 1.6667e-9
  let per = $period
  let tm = lead + 2*per
  let tstop = tm + 1.5*per
  let tcheck = tm + 1.5*per - 60e-12
  alterparam per = $period
  foreach p 0 1
    foreach s -50e-12 50e-12
      alterparam pol = $p
      alterparam skew = $s
      reset
      tran 5p $&tstop 0 5p
      meas tran chk_vdd find v(vdd) at=1n
      meas tran chk_early find v(early) at=$&tcheck
      let const.vhalf = chk_vdd/2
      let const.got = chk_early
      setplot const
      destroy all
      if $s < 0
        if got < vhalf
          let works = 0
        end
      else
        if got > vhalf
          let works = 0
        end
      end
    end
  end
end

* bisect the flip point from each start state at 800 MHz
alterparam per = 1.25e-9
let per = 1.25e-9
let tm = lead + 2*per
let tstop = tm + 1.5*per
let tcheck = tm + 1.5*per - 60e-12
foreach p 0 1
  echo "pd: bisecting the flip point from start state $p"
  alterparam pol = $p
  let lo = -150e-12
  let hi = 150e-12

  * narrow the bracket to 1 ps around the flip point from start state 0
  * Both probes keep the bracket valid, so a flip point outside them is still found.
  let centre = 0
  if $p = 1
    let centre = flip[0]
  end
  let probe = centre - 0.5e-12
  alterparam skew = $&probe
  reset
  tran 5p $&tstop 0 5p
  meas tran near_low_early find v(early) at=$&tcheck
  let const.got = near_low_early
  setplot const
  destroy all
  if got > vhalf
    let lo = probe
    let probe = centre + 0.5e-12
    alterparam skew = $&probe
    reset
    tran 5p $&tstop 0 5p
    meas tran near_high_early find v(early) at=$&tcheck
    let const.got = near_high_early
    setplot const
    destroy all
    if got > vhalf
      let lo = probe
    else
      let hi = probe
    end
  else
    let hi = probe
  end

  * bisect down to 0.29 fs, the width of twenty halvings of 300 ps
  let width = hi - lo
  while width > 0.29e-15
    let mid = (lo + hi)/2
    alterparam skew = $&mid
    reset
    tran 5p $&tstop 0 5p
    meas tran bis_early find v(early) at=$&tcheck
    let const.got = bis_early
    setplot const
    destroy all
    if got > vhalf
      let lo = mid
    else
      let hi = mid
    end
    let width = hi - lo
  end
  if $p = 0
    let early_side = lo
  end
  let mid = (lo + hi)/2
  let flip[$p] = mid
  alterparam skew = $&mid
  reset
  tran 5p $&tstop 0 5p
  meas tran port_ref when v(ref)=$&vhalf rise=3
  meas tran port_fb when v(fb)=$&vhalf rise=1 td=$&tm
  let const.reft = port_ref
  let const.qt = port_fb
  setplot const
  destroy all
  let port[$p] = qt - reft
end

* time the decision against distance from the flip point
echo "pd: decision delay against skew"
alterparam pol = 0
let dist[0] = 20e-12
let dist[1] = 3e-12
let dist[2] = 1e-12
let dist[3] = 3e-13
let dist[4] = 1e-13
let dist[5] = 3e-14
let dist[6] = 1e-14
let dist[7] = 1e-15
let k = 0
while k < 8
  let sk = early_side - dist[k]
  alterparam skew = $&sk
  reset
  tran 5p $&tstop 0 5p
  meas tran dec_ref when v(ref)=$&vhalf rise=3
  meas tran dec_q when v(xdut.q)=$&vhalf rise=1 td=$&tm
  let const.reft = dec_ref
  let const.qt = dec_q
  setplot const
  destroy all
  let tdec[k] = qt - reft
  let k = k + 1
end

* time the update of early and check that it holds for three cycles
let tlong = tm + 4*per
let thold = 0
alterparam skew = -20e-12
reset
tran 5p $&tlong 0 5p
meas tran upd_ref when v(ref)=$&vhalf rise=3
meas tran upd_early when v(early)=$&vhalf rise=1 td=$&tm
let const.reft = upd_ref
let const.qt = upd_early
let const.thold = upd_early + 50e-12
meas tran hold_min min v(early) from=$&thold to=$&tlong
let const.got = hold_min
setplot const
destroy all
if got < vhalf
  let works = 0
end

* estimate the aperture as the skew range whose decision takes twice as long
let slow = 2*tdec[0]
let aperture = 0
let k = 1
while k < 8
  if tdec[k] > slow
    let aperture = 2*dist[k-1]
    let k = 8
  end
  let k = k + 1
end

let offset_ps = 1e12*(port[0] + port[1])/2
let offset_mag_ps = abs(offset_ps)
let hysteresis_ps = 1e12*abs(port[0] - port[1])
let source_offset_ps = 1e12*(flip[0] + flip[1])/2
let decision_ps = 1e12*tdec[0]
let decision_1ps_ps = 1e12*tdec[2]
let decision_100fs_ps = 1e12*tdec[4]
let decision_1fs_ps = 1e12*tdec[7]
let aperture_ps = 1e12*aperture
let update_ps = 1e12*(qt - reft)
let update_pct = 100*(qt - reft)/per
print works
print offset_ps
print offset_mag_ps
print hysteresis_ps
print source_offset_ps
print decision_ps
print decision_1ps_ps
print decision_100fs_ps
print decision_1fs_ps
print aperture_ps
print update_ps
print update_pct
.endc
.end
