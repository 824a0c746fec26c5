* Calibration start pre-delay

.subckt predly in y vdd vss

* units, branch a turned at unit 8
xu0 in f1 ra1 y rb1 rb0 vss vss vdd tap0 vdd vss ldu
xu1 f1 f2 ra2 ra1 rb2 rb1 vss vss vdd tap1 vdd vss ldu
xu2 f2 f3 ra3 ra2 rb3 rb2 vss vss vdd tap2 vdd vss ldu
xu3 f3 f4 ra4 ra3 rb4 rb3 vss vss vdd tap3 vdd vss ldu
xu4 f4 f5 ra5 ra4 rb5 rb4 vss vss vdd tap4 vdd vss ldu
xu5 f5 f6 ra6 ra5 rb6 rb5 vss vss vdd tap5 vdd vss ldu
xu6 f6 f7 ra7 ra6 rb7 rb6 vss vss vdd tap6 vdd vss ldu
xu7 f7 f8 ra8 ra7 rb8 rb7 vss vss vdd tap7 vdd vss ldu
xu8 f8 f9 vdd ra8 vdd rb8 vdd vss vdd tap8 vdd vss ldu

* Load the last forward node with a spare unit, as in the line.
* The spare keeps running, because a held-off unit loads its input less and the
* calibration bench takes the tap from tap0 to tap8.
xspare f9 spare_f vss spare_ra vdd spare_rb vss vss vdd spare_tap vdd vss ldu

* Load each tap with two held latches, as in the line.
xla0 vss tap0 vss qa0 qba0 vdd vss latch
xlb0 vss tap0 vss qb0 qbb0 vdd vss latch
xla1 vss tap1 vss qa1 qba1 vdd vss latch
xlb1 vss tap1 vss qb1 qbb1 vdd vss latch
xla2 vss tap2 vss qa2 qba2 vdd vss latch
xlb2 vss tap2 vss qb2 qbb2 vdd vss latch
xla3 vss tap3 vss qa3 qba3 vdd vss latch
xlb3 vss tap3 vss qb3 qbb3 vdd vss latch
xla4 vss tap4 vss qa4 qba4 vdd vss latch
xlb4 vss tap4 vss qb4 qbb4 vdd vss latch
xla5 vss tap5 vss qa5 qba5 vdd vss latch
xlb5 vss tap5 vss qb5 qbb5 vdd vss latch
xla6 vss tap6 vss qa6 qba6 vdd vss latch
xlb6 vss tap6 vss qb6 qbb6 vdd vss latch
xla7 vss tap7 vss qa7 qba7 vdd vss latch
xlb7 vss tap7 vss qb7 qbb7 vdd vss latch
xla8 vss tap8 vss qa8 qba8 vdd vss latch
xlb8 vss tap8 vss qb8 qbb8 vdd vss latch

* wiring
cw_tap0 tap0 vss 1f $ tap to its two latches
cw_tap1 tap1 vss 1f $ tap to its two latches
cw_tap2 tap2 vss 1f $ tap to its two latches
cw_tap3 tap3 vss 1f $ tap to its two latches
cw_tap4 tap4 vss 1f $ tap to its two latches
cw_tap5 tap5 vss 1f $ tap to its two latches
cw_tap6 tap6 vss 1f $ tap to its two latches
cw_tap7 tap7 vss 1f $ tap to its two latches
cw_tap8 tap8 vss 1f $ tap to its two latches

.ends predly
