nagskew datasheet
=================

nagskew aligns the clock that die 1 forwards over one bidirectional channel with die 1's own clock,
at 600 to 800 MHz, in SKY130 at 1.71 to 1.89 V over -40 to 125 C. Every figure below names the run
that made it and whether it comes from the schematic, the model or an extracted layout. No block is
drawn yet, so every simulated figure is from the schematic, and the model's figures take parameters
that the same run measured on the schematic at its corner.

Operation
---------

After reset, pg fires one pulse of width W into the channel driver and into predly. Die 2 passes the
pulse through rx2 and dly2 and returns it through dly2r and tx2 while turn2 enables the driver for
that one pulse. The returned edge clocks 64 capture flops on the mirror's forward taps. The decoder
takes the leading edge N of the band of ones, after a three-tap majority that removes one-tap
bubbles, and raises cal_fail when the edge is at tap 62 or above, when there is no band, or when the
band is broken. The mirror is held at 2N + 1 quarter taps: the leading edge is the last tap that the
pulse passed, so it truncates the round trip by half a tap on average, which is one quarter tap of
the held code.

The capture line then measures the period, the sequencer presets the cdl's code and holds the code
for a SETTLE state of two clk8 cycles, so that every select has passed its unit's latch, and only
then enables the channel driver and releases the channel.

In operation the bang-bang detector compares the buffered reference with the mirror output through
fbbuf, a second refbuf with the same loads. The controller, clocked by the reference divided by 8,
makes one fine step per decision, only from a sample taken three controller cycles after the
previous step, and moves the coarse turn points only while their branch carries no weight. A loss
of lock clears the reversal window and the run count, so a lock lost at an end of the maintain range
is not declared again by the next reversal.

Each line runs its forward chain only as far as it needs. The 64 lattice units form 16 groups of four,
and group g (units 4g to 4g+3) runs while its enable is high. The controller registers, for each
line, the enable of every group whose first unit lies at most four units past the furthest turn unit
of either branch, over the code it applies on a clk8 edge and the code of the edge before. The enable
therefore grows on the edge that sends a new select and shrinks one clk8 cycle after the select that
needed it went away, so the latch at a turn is always clocked while its select changes. A group that
is held off keeps its forward output high, so its taps and select latches are still. The mirror runs
all 16 groups in every capture state, registered from the next state, and afterwards the groups of
its held code. Its capture clock is gated with ``mode``, so the 64 capture flops are still in
maintain. The logic's registers that hold still in maintain (the calibration results, the mirror's
codes, the turn points, the sequence timer, the preset sum, the move target and the override
register) sit behind four kit clock gates.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Transistors
   * - ldu
     - lattice unit: forward NAND2 with its forward enable, two turn and two return NAND2, tap
       inverter, dummy loads
     - 26
   * - latch
     - select retiming flop with reset
     - 18
   * - line
     - 64 ldu in 16 enable groups of four, and 128 latches
     - 3712
   * - interp
     - 8 + 8 tri-state drivers, slowed mixing node, output stage
     - 70
   * - cdl, mirror
     - line, 8 weight latches and interp; the mirror adds an input mux and 64 capture flops whose
       clock is gated with mode
     - about 3930 and 5050
   * - refbuf, pd, div8, wdring
     - reference buffer, arbiter detector, TSPC divider with keepers, watchdog ring
     - 4, 67, 110, 74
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
     - 4213.8
     - calibration deck, schematic

Loop figures
------------

Figures from the loop bench in the clean-clone CI run of commit b0cc803, schematic, at 800 MHz with
at least 600 ps of channel (four segments at typical and slow, six at fast). The loop locks at every
corner. One transistor probe placed the lock at each corner, and the transistor run at the upper code
of the settled dither found fb within 10 ps of ref. Power is judged at typical only. CPU times differ
by up to about 20% between runs of the same deck, and the wall clock includes waits for memory.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Run
   * - channel segments, and the channel's delay
     - count, ps
     - 4, 648.2
     - 4, 857.8
     - 6, 694.2
     - transistor calibration
   * - capture leading edge N
     - taps
     - 29
     - 29
     - 35
     - transistor calibration
   * - round trip
     - ps
     - 3116.7
     - 4213.7
     - 2765.0
     - transistor calibration
   * - NAND tap
     - ps
     - 69.68
     - 93.00
     - 54.30
     - transistor calibration
   * - mirror hold code
     - quarter taps
     - 59
     - 59
     - 71
     - capture decode
   * - die-2 turn beyond W + D
     - ps
     - 71.8
     - 69.2
     - 34.3
     - transistor calibration
   * - probe codes (fb against ref, ps)
     - code
     - 86 (7.4)
     - 86 (82.5)
     - 135 (-47.8)
     - transistor probes
   * - lock from 3 fine steps off
     - reference cycles
     - 258
     - 290
     - 258
     - settling run
   * - settled dither
     - codes
     - 85, 86
     - 82, 83
     - 138, 139
     - settling run
   * - right count and right sign
     - 1 = yes
     - 1, 1
     - 1, 1
     - 1, 1
     - transistor run
   * - locked (both runs)
     - 1 = yes
     - 1
     - 1
     - 1
     - both runs
   * - fb against ref
     - ps
     - 7.6
     - 8.1
     - 9.3
     - transistor run
   * - die 2 against the reference pin, mean
     - ps
     - -16.6
     - -45.4
     - 22.4
     - transistor run
   * - static phase error
     - ps
     - 35.2
     - 70.0
     - 36.8
     - transistor run
   * - power of every transistor block
     - mW
     - 15.73
     - 14.74
     - 17.86
     - transistor run
   * - CPU time: calibration, first probe, settling, transistor run
     - s
     - 96, 148, 251, 612
     - 88, 104, 229, 506
     - 134, 163, 313, 714
     - each run
   * - peak memory of the transistor run
     - MB
     - 9617
     - 9617
     - 9663
     - transistor run
   * - whole bench, wall clock, memory queue included
     - s
     - 2982
     - 1637
     - 2266
     - loop bench

The lock transient of the settling run at typical in that CI run is in ``lock_transient.png``, drawn
by ``scripts/plot_lock.py`` from ``runs/loop_tt_025C_1v80_trace.csv``.

The probes, which only place the lock code, run both lines cut four units past the furthest turn
of either, built from the lines' own netlists as the model bench's short lines are. A hand run of
the probe at code 86 and hold 59 at typical (``loop::probe_loop`` with the loop bench's header) kept
16 units and gave fb 7.35 ps from ref in 94 s of CPU and 4.6 GB, against 7.5 ps, 343 s and 9.3 GB for
the whole deck in the ``make loop`` run above. The transistor run keeps both whole lines, because it
gives the power.

Model against the loop
----------------------

The settling run co-simulates the product's own search core (the one that the sequencer
instantiates), so the phase-domain model and the loop bench follow the same decisions. While the
calibration and probes run, the loop bench measures every block as the model bench does and writes
the parameters into its run folder. After the transistor run it gives the model the settling run's
initial error in codes (the preset less the lock point found from the detector's mean phase at the
two dither codes) at 800 MHz and the bench's channel, and compares the reference cycles from reset
release to lock, counted in clk8 edges by the same rule in both. In the CI run of commit b0cc803
(schematic) the initial errors were -2.34, -3.24 and -2.60 codes at typical, slow and fast, and the
settling run and the model both took 264, 296 and 264 reference cycles, so ``settling_error_pct`` is
0.0% at every corner (limit 20%). Note that the settling run's lines are
behavioural, fitted to the transistor probes, so the figure compares the model with that run and
not with a settle on transistors. The block measurement adds about 310 s of CPU on a second core.

Power by block
--------------

The loop bench's transistor run gives every block a supply source of its own and averages each over
the last eight reference cycles at 800 MHz. The channel's segments belong to the bench and draw
nothing from the IP's supplies, because their repeaters sit on their own supply. Figures in mW from
``make loop`` one corner at a time (``runs/loop_make_loop.txt``; typical and slow on the tree of the
commit that added the table, fast on an earlier tree with the same cells), schematic. The limit of
16 mW holds at typical only.

.. list-table::
   :header-rows: 1

   * - Block
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - cdl (line, weight latches, interpolator)
     - 5.947
     - 5.540
     - 7.229
   * - mirror (held, capture flops idle)
     - 6.380
     - 5.950
     - 7.045
   * - txdrv
     - 1.371
     - 1.363
     - 1.423
   * - obuf into 200 fF
     - 0.704
     - 0.708
     - 0.696
   * - pd
     - 0.263
     - 0.221
     - 0.283
   * - dly2r, dly2, rx2
     - 0.228, 0.195, 0.028
     - 0.213, 0.181, 0.026
     - 0.246, 0.210, 0.030
   * - fbbuf and its matching loads
     - 0.174
     - 0.163
     - 0.189
   * - refbuf
     - 0.121
     - 0.112
     - 0.131
   * - div8
     - 0.118
     - 0.109
     - 0.130
   * - wdring
     - 0.102
     - 0.072
     - 0.146
   * - turn2, tx2
     - 0.080, 0.000
     - 0.070, 0.000
     - 0.093, 0.000
   * - pg, predly
     - 0.011, 0.000
     - 0.011, 0.001
     - 0.012, 0.000
   * - die 1, die 2
     - 14.49, 1.24
     - 13.54, 1.20
     - 16.59, 1.28
   * - all transistor blocks (the power row)
     - 15.73
     - 14.74
     - 17.86

The two lines draw 12.3 of the 15.73 mW at typical, because both run their forward chains the whole
64 units and clock all of their select latches on every cycle. The logic is not on transistors. Its
estimate from synthesised cells is 1.59 mW at typical (``make logic-power``), which would bring the
total to about 17.3 mW, over the limit. The cuts are not made yet.

Registers
---------

The register port is synchronous to clk8 and reads combinationally, so the held codes and the status
can be read while the reference is missing.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Contents
   * - 0
     - status
     - bit 0 locked, 1 ref_lost, 2 cal_fail, 3 held, 4 calibrated, 5 override active, 13:8 N
   * - 1
     - code
     - the cdl's code, 9 bits (coarse unit in 8:3, weight in 2:0)
   * - 2
     - hold
     - the mirror's code in quarter taps
   * - 3
     - period
     - the period capture, in taps
   * - 4
     - override
     - bit 15 on, 8:0 target code; the controller walks to it one fine step at a time, and a release
       resumes the search from the code it holds
   * - 5
     - control
     - bit 0 requests a recalibration, which sends the preamble first

Alignment range and lock time (model)
-------------------------------------

The ``model`` bench measures the blocks at its corner (tap, coarse steps at even and odd units, the
eight fine steps, the mirror's quarter-tap step, insertion, driver, die-2 turn, detector, ring) and
runs the phase-domain model over 600 to 800 MHz by 150 to 600 ps in 10 MHz and 10 ps steps, with the
sequencer's own cycle counts. The line's jitter in the model is 3.5 ps, an estimate. Model figures
on schematic parameters: typical from the clean-clone CI run of commit 1a995f6, slow and fast from
``make model`` runs of that commit, because their CI runs timed out while waiting for memory.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - coarse steps spare at the short end
     - 2 min
     - 6.0
     - 6.25
     - 7.25
   * - coarse steps spare at the long end
     - 2 min
     - 44.9
     - 48.3
     - 43.9
   * - missed points of the grid
     - 0 max
     - 0
     - 0
     - 0
   * - reference cycles from reset to lock at 600 MHz
     - 2000 max
     - 624
     - 640
     - 704
   * - tap, ps
     -
     - 70.07
     - 93.46
     - 54.6
   * - coarse step at an even and an odd unit, ps
     -
     - 129.7, 146.4
     - 183.1, 185.3
     - 96.1, 119.3
   * - largest and smallest fine step, ps
     -
     - 17.5, 10.3
     - 24.4, 15.6
     - 13.1, 6.6

The coarse step alternates with the parity of the turn unit, so the capture's two taps match a
coarse step only on average. The eighth fine step, taken with the idle branch above, is the smallest.
The plot below is drawn by ``scripts/plot_delay.py`` (``make plots``) from the parameters that the
model bench measured at each corner, recorded in ``runs/``: the typical corner's from the CI run of
commit 1a995f6, the slow and fast corners' from ``make model`` runs beside it.

.. image:: delay_code.png

Code steps (line bench)
-----------------------

The ``line`` bench runs the transistor cdl at 800 MHz with its real loads, through refbuf from a 100 ohm
source, and drives its select bits through the real retiming latches. Each update is placed at one
of eight phases across the period. The cases are a start from reset with every latch set wrong,
single steps both ways, carries both ways near units 3, 30 and 61, overrides of -1 and +4 units walked
one step at a time and their releases. ``make line-period`` adds the move by one period from the low
end of the window. Figures from single-corner runs while the bench was written (schematic).

Each group of cases (the low end, the carry near unit 30 and the carry near unit 61) runs as its
own deck, starting from reset with its latches set wrong, and each deck keeps only the units up to
four past its furthest turn. Beyond the turn only the forward chain switches and the return inputs
are static, so the cut leaves the output's timing alone. The last kept unit takes the return ties of
unit 63 and the spare unit loads its forward node. The low end runs on 12 units, the carry near unit
30 on 36 and the carry near unit 61 on the whole line. The mismatch samples run the low-end group
alone, on 10 units. In a ``signoff sim`` run of the line bench at typical with two samples, the
nominal run took 157, 139 and 359 s of CPU for the three decks (1029, 2201 and 3569 MB) against
1060 s for the single deck in the CI run of commit 8f243a9, and a sample took 90 s and 931 MB
against about 300 s and 3569 MB. The shortest phase at typical moved from 42.88% to 42.95%
(schematic). In the CI run of commit b0cc803 the nominal runs took 623, 571 and 1031 s of CPU at
typical, slow and fast, the eight samples 57 to 90 s each, and the samples' shortest phase was
40.18% to 43.89%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - shortest output phase through every case
     - 40% min
     - 42.88%
     - 44.38%
     - 43.59%
   * - shortest output phase through the period move
     - 40% min
     - 42.96%
     - not run
     - not run
   * - fine steps crossed, smallest and largest, ps
     -
     - 10.78, 22.37
     - 15.76, 29.83
     - 8.81, 17.70
   * - CPU time and peak memory of a run
     -
     - 1303 s, 3570 MB
     - 1079 s, 3570 MB
     - 2129 s, 3571 MB

Note that the cdl's output is low for about 43 to 44% of the period at every code before any step,
so most of the margin to 40% is spent before a step begins. A fine step at a carry also depends on the
direction of travel (10.8 ps down and 15.7 ps up across the carry at code 24 at typical).

Loss of reference (watchdog bench)
----------------------------------

refbuf, div8 and wdring run on transistors and the watchdog logic is co-simulated. The reference runs
at 600, 700 and 800 MHz and at frequencies whose clk8 is 1x and 1/2x (and 1/3x where it falls in
range) of the ring measured in the same run, each beating once across a ring period, then stops for
400 ns high and low. A second deck stops the divider for 20 us at each level. ``ref_lost`` rises 15
ring cycles after the last clk8 edge and clears after eight counter changes, one whole turn of the
Gray count. Figures from single-corner runs while the bench was written (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - freeze from the last reference edge, worst of the divider's states
     - 400 ns max
     - 81.8
     - 107.3
     - 61.4
   * - false flags while the reference runs
     - 0 max
     - 0
     - 0
     - 0
   * - flag drops during a stop, clk8 edges during 20 us stops
     - 0 max
     - 0, 0
     - 0, 0
     - 0, 0
   * - ring frequency, MHz
     - 100 to 300
     - 181.1
     - 136.6
     - 243.1
   * - release after the reference returns at 600 MHz, ns
     -
     - 112.9
     - 115.2
     - 109.1

``make watchdog-sweep`` at the slow corner (600 to 800 MHz in 10 MHz steps, 1 us stops and 50 us
holds) found no false flag and a freeze of 108.6 ns, recorded in ``runs/``.

Jitter (estimate)
-----------------

ngspice's devices are silent in a transient, so the added random jitter is an estimate. The ``jitter``
bench runs the path at the longest code on transistors (refbuf, cdl with a shortened line whose stages
are counted up to the whole path, txdrv, one channel segment, rx2, dly2, obuf), takes each stage's
bias at its 50% crossing, runs .noise there, divides each stage's noise by its edge slope, integrates
10 kHz to 400 MHz and adds the 161 stages in quadrature.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
   * - added random jitter at 800 MHz, longest code
     - 7 ps max at ss
     - 0.87 ps
     - 1.21 ps
   * - largest contributors (return chain, forward chain, dly2), ps
     -
     - 0.56, 0.53, 0.24
     - 0.76, 0.73, 0.36

One line NAND adds about 0.09 ps at the slow corner, well under the 0.3 ps a gate that the plan
budgeted. The plot below is drawn by ``scripts/plot_jitter.py`` (``make plots``) from the bench's
printout in the clean-clone CI run of commit 1a995f6, recorded in ``runs/``.

.. image:: jitter_sources.png

Logic
-----

The logic bench closes the sequencer, the watchdog and the registers around a model of the analog
path in Icarus. The model takes its constants from a parameter file of block figures, gives the line
one reference cycle of latch latency and the detector its loop delay, and fails any case in which the
channel is driven while the line takes more than one fine step, is in reset or holds an illegal code.
Its cases lock at 600 and 800 MHz with 150 and 600 ps of channel, fail the calibrations that cannot
succeed (an overrun shaped as a band, no return, a broken band, a period word of 63 taps) with the
codes at their reset values, relock through a period move from either end, hold lock once at each
end of the maintain range, freeze and resume on a lost reference (in FAIL too), walk an override and
release it, resume after a die-1 reset without a new calibration, take a recalibration request
written while frozen, and hold with the ring at 1x and 2x clk8. With the typical parameter file it
makes 38,211 checks with no failure, and ``make logic-bench-corners`` passes with the slow and fast
files too (``runs/logic_bench_corners.txt``). The reset test finds no unknown output, the lines'
enables included. The two enable testbenches check the forward-enable rule through fine steps,
period moves, loads, calibration, a die-1 reset and a recalibration.

.. list-table::
   :header-rows: 1

   * - State
     - Entered
     - Does
     - Leaves to
   * - SETTLE
     - after PRESET, and after BOOT when calibrated
     - holds the codes two clk8 cycles with the channel held low and txdrv_en low
     - SEARCH
   * - FAIL
     - on any calibration failure
     - cdl and mirror at their reset codes, cal_fail set
     - CLEAR on a recalibration request; an outage returns to FAIL
   * - FREEZE
     - ref_lost
     - codes held, a recalibration request waits
     - FAIL while cal_fail is set, SEARCH when calibrated, else CLEAR; a waiting request goes to
       CLEAR

Synthesised onto the kit's standard cells the logic has 286 flops and four clock gates. Its power
comes from the synthesised netlist run in Icarus with the kit's cell models around the same analog
model, from reset through calibration to lock, with the activity of 2 us of maintain at 800 MHz
read by OpenSTA (``make logic-power``, ``runs/logic_power_tt.txt``): 0.56 mW at typical, an estimate
from the kit's cell library with no clock tree or wires. The loop bench runs the same estimate at
its own corner for the power row.

Calibration capture (mirror bench)
----------------------------------

The ``mirror`` bench runs the calibration on transistors (pg, txdrv, the channel, the die-2 path,
turn2, predly and the mirror's capture) and, in the same deck, holds the mirror at the decoded code
and measures its delay against the channel's one-way delay, so that one mismatch draw serves both.
The code is decoded in the deck and checked against the logic's own decoder after the run. The
mirror keeps its first 17 units whole. The units beyond carry only the forward chain, the turn
NANDs and the tap, with each select latch replaced by its clock-input devices, which keeps every tap
within 0.8 ps of the whole mirror. At typical the lean deck gave the same N (29), hold code (59) and
capture error (8.4 ps) as the whole mirror (``make mirror-compare``, schematic). A run takes 250 to
330 s of CPU and 4.2 GB at typical. The loop bench's calibration uses the same capture with two
whole units (3.6 GB). The figures below come from the mirror bench in the CI run of commit b0cc803
(schematic), and the capture error is its magnitude.

.. list-table::
   :header-rows: 1

   * - Run (600 ps or more of channel)
     - N
     - hold
     - capture error, ps
     - die-2 turn beyond W + D, ps
   * - tt_025C_1v80, vdd2 1.71 and 1.89 V
     - 31, 27
     - 63, 55
     - 22.1, 13.3
     - 203.7, -34.7
   * - tt_025C_1v80, eight mismatch samples
     - 29
     - 59
     - 4.3 to 14.5
     - 47.6 to 107.4
   * - ss_125C_1v71, vdd2 1.71 and 1.89 V
     - 29, 25
     - 59, 51
     - 41.5, 12.6
     - 69.2, -214.2
   * - ff_n40C_1v89, vdd2 1.71 and 1.89 V
     - 39, 35
     - 79, 71
     - 5.6, 23.4
     - 230.4, 34.3

The limit is 150 ps on the capture error. The die-2 turn beyond W + D is negative at high vdd2 at
the slow and typical corners, and a channel longer than W + D gives a false capture at the fast
corner. Both are open (see the design failures). A short channel segment of 1 to 4 sections gives
0.58 to 0.87 of a whole one at every corner (``make mirror-segments``), so the channel sweep can
step in about 50 ps; the sweep over 150 to 600 ps has not run at any corner yet.

Not measured yet
----------------

The OpenROAD flow and the drawn interpolator have no figure yet, and the loop, line and mirror
benches have not run at the range crossings. The power row counts the transistor blocks and not the
logic. Each stands in ``signoff/pending`` with its reason.
