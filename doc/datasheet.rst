nagskew datasheet
=================

nagskew aligns the clock that die 1 forwards over one bidirectional channel with die 1's own clock,
at 600 to 800 MHz, in SKY130 at 1.71 to 1.89 V over -40 to 125 C. Every figure below names the run
that made it and whether it comes from the schematic, the model or an extracted layout. This first
release has no model and no drawn block, so every figure is from the schematic.

Operation
---------

After reset, pg fires one pulse of width W into the channel driver and into predly. Die 2 passes the
pulse through rx2 and dly2 and returns it through dly2r and tx2 while turn2 enables the driver for
that one pulse. The returned edge clocks 64 capture flops on the mirror's forward taps. The decoder
takes the leading edge N of the band of ones, after a three-tap majority that removes one-tap
bubbles, and raises cal_fail when the edge is at tap 62 or above, when there is no band, or when the
band is broken. The mirror is held at 2N + offset quarter taps, with an offset of -1.

In operation the bang-bang detector compares the buffered reference with the mirror output through
fbbuf, a second refbuf with the same loads. The controller, clocked by the reference divided by 8,
makes one fine step per decision, only from a sample taken three controller cycles after the
previous step, and moves the coarse turn points only while their branch carries no weight.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Transistors
   * - ldu
     - lattice unit: forward, two turn and two return NAND2, tap inverter, dummy loads
     - 26
   * - latch
     - select retiming flop with reset
     - 16
   * - line
     - 64 ldu and 128 latches
     - 3712
   * - interp
     - 8 + 8 tri-state drivers, slowed mixing node, output stage
     - 70
   * - cdl, mirror
     - line, 8 weight latches and interp; the mirror adds an input mux and 64 capture flops
     - about 3930 and 5050
   * - refbuf, pd, div8, wdring
     - reference buffer, arbiter detector, TSPC divider with keepers, watchdog ring
     - 4, 57, 110, 74
   * - pg, txdrv, chseg, turn2
     - pulse generator, channel driver, channel segment (bench), die-2 turn control
     - 122, 26, 24, 108
   * - rx2, dly2, obuf, dly2r, tx2
     - die-2 forward path and its return twin
     - 4, 40, 4, 56, 12

Block figures
-------------

The block benches in ``bench/`` were run at the three corners of the sign-off configuration, outside
CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Run
   * - refbuf delay (ps)
     - 113.6
     - 146.0
     - 92.8
     - bench/refbuf.sp, schematic
   * - detector offset (ps)
     - -0.03
     - -0.04
     - -0.03
     - bench/pd.sp, schematic, no mismatch
   * - clk to clk8 (ps)
     - 200
     - 266
     - 153
     - bench/div8.sp, schematic
   * - watchdog ring (MHz)
     - 178.6
     - 135.3
     - 237.9
     - bench/wdring.sp, schematic
   * - NAND tap (ps)
     - 69.8
     - 93.1
     - 54.7
     - calibration deck, predly taps, schematic
   * - channel segment (ps)
     - 146
     - 174
     - 116
     - calibration deck, 4 segments, schematic
   * - round trip, 1 and 4 segments (ps)
     - 2106, 3050
     - 2812, 3951
     - 1612, 2353
     - calibration deck, schematic

Loop figures
------------

Figures from the loop bench in a clean-clone CI run of commit 5988134, schematic, at 800 MHz with four
channel segments. The loop locks at every corner. One transistor probe placed the lock at each
corner, and the transistor run at the upper code of the settled dither found fb within 14 ps of ref.
Power is judged at typical only. CPU times differ by up to about 20% between runs of the same deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Run
   * - capture leading edge N, 4 segments
     - taps
     - 28
     - 28
     - 25
     - transistor calibration
   * - round trip, 4 segments
     - ps
     - 3027.0
     - 4086.5
     - 2227.9
     - transistor calibration
   * - NAND tap
     - ps
     - 69.68
     - 93.00
     - 54.29
     - transistor calibration
   * - mirror hold code
     - quarter taps
     - 55
     - 55
     - 49
     - capture decode
   * - die-2 turn beyond W + D
     - ps
     - 398.8
     - 525.3
     - 311.6
     - transistor calibration
   * - probe code
     - code
     - 90
     - 90
     - 65
     - transistor probe
   * - fb against ref at the probe
     - ps
     - 4.2
     - 73.0
     - -31.0
     - transistor probe
   * - lock from 3 fine steps off
     - reference cycles
     - 266
     - 258
     - 330
     - settling run
   * - lock reached and held
     - 1 = yes
     - 1
     - 1
     - 1
     - settling run
   * - settled dither
     - codes
     - 89, 90
     - 86, 87
     - 67, 68
     - settling run
   * - right count (div8, same lock point)
     - 1 = yes
     - 1
     - 1
     - 1
     - transistor run
   * - detector correction of the right sign
     - 1 = yes
     - 1
     - 1
     - 1
     - transistor run
   * - locked (both runs)
     - 1 = yes
     - 1
     - 1
     - 1
     - both runs
   * - fb against ref
     - ps
     - 4.2
     - 13.3
     - 8.4
     - transistor run
   * - die 2 against the reference pin, mean
     - ps
     - 6.0
     - -9.8
     - 43.5
     - transistor run
   * - static phase error
     - ps
     - 24.6
     - 34.6
     - 57.8
     - transistor run
   * - power of die 1 and die 2
     - mW
     - 15.37
     - 14.31
     - 16.28
     - transistor run
   * - calibration CPU time and peak memory
     - s, MB
     - 125, 5110
     - 119, 5110
     - 192, 5110
     - transistor calibration
   * - probe CPU time and peak memory
     - s, MB
     - 260, 9057
     - 229, 9057
     - 315, 9059
     - transistor probe
   * - settling run CPU time and peak memory
     - s, MB
     - 191, 799
     - 200, 765
     - 180, 828
     - settling run
   * - transistor run CPU time and peak memory
     - s, MB
     - 487, 9329
     - 441, 9329
     - 565, 9334
     - transistor run
   * - whole bench, wall clock
     - s
     - 1528
     - 1294
     - 1949
     - loop bench

The lock transient of the settling run at typical in that CI run is in ``lock_transient.png``, drawn
by ``scripts/plot_lock.py`` from ``runs/loop_tt_025C_1v80_trace.csv``.

Not measured yet
----------------

Mismatch, the supply split on the mirror, the line's shortest phase during code steps, jitter, the
freeze on a missing reference, the model and its agreement with the transistors, and the OpenROAD
flow have no figure yet. The loop runs with four channel segments, which fall short of 600 ps at the
typical and fast corners. They stand in ``signoff/pending`` with their reasons.
