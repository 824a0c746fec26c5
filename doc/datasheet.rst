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
band is broken. A stop that stays high for 2 to 4 ns clears every capture flop, so the word fails
the decode. Die 2 always ends its returned pulse, and a channel too long for W + D returns a level
that stays high instead. The mirror is held at 2N + 1 quarter taps: the leading edge is the last tap
that the pulse passed, so it truncates the round trip by half a tap on average, which is one quarter
tap of the held code.

The capture line then measures the period with predly bypassed. The reference runs through all 64
taps, so the word holds one band of ones for each high phase, each topped by a rising edge. The
period decoder takes the leading edge at the last tap of each run that ends below tap 63, after the
same filter, and gives the period in quarter taps as four times the span from the first edge to the
last over the gaps between them, rounded half up. Fewer than two edges, or a period under 16 quarter
taps, raise cal_fail. The decoder reads eight taps a clk8 cycle and divides two quotient bits a
cycle, so the period decode takes 14 clk8 cycles. The sequencer then presets the cdl's code, adding
one period in fine codes a cycle, and holds the code for a SETTLE state of two clk8 cycles, so that
every select has passed its unit's latch, and only then enables the channel driver and releases the
channel.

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
is held off keeps its forward output high, so its taps and select latches are still, and each latch's
keeper holds the select that was written before the group was held off. The mirror runs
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
     - select retiming flop with reset and a keeper on its output
     - 21
   * - line
     - 64 ldu in 16 enable groups of four and a spare, and 128 latches
     - 4378
   * - interp
     - 8 + 8 tri-state drivers, slowed mixing node, output stage
     - 70
   * - cdl, mirror
     - line, 8 weight latches and interp; the mirror adds an input mux and 64 capture flops whose
       clock is gated with mode
     - 4672 and 6123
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

Figures from the loop bench in the clean-clone CI run of commit 83e9369, schematic, at 800 MHz with
at least 600 ps of channel (four segments at typical and slow, six at fast). The loop locks at every
corner. One or two transistor probes placed the lock at each corner, and the transistor run at the
upper code of the settled dither found fb within 13 ps of ref. The transistor run also records the
detector's output and clk8, and gives the margins on either side of clk8's rising edge. Power is
judged at typical only. CPU times differ by up to about 20% between runs of the same deck, and the
wall clock includes waits for memory.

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
     - 4, 647.7
     - 4, 857.4
     - 6, 693.5
     - transistor calibration
   * - capture leading edge N
     - taps
     - 29
     - 29
     - 35
     - transistor calibration
   * - round trip
     - ps
     - 3131.9
     - 4234.2
     - 2777.5
     - transistor calibration
   * - NAND tap
     - ps
     - 69.66
     - 92.99
     - 54.28
     - transistor calibration
   * - mirror hold code
     - quarter taps
     - 59
     - 59
     - 71
     - capture decode
   * - die-2 turn beyond W + D
     - ps
     - 88.6
     - 89.5
     - 49.7
     - transistor calibration
   * - probe codes (fb against ref, ps)
     - code
     - 86 (35.5)
     - 86 (126.6), 81 (5.1)
     - 135 (-27.7)
     - transistor probes
   * - lock from 3 fine steps off
     - reference cycles
     - 258
     - 266
     - 338
     - settling run
   * - settled dither
     - codes
     - 83, 84
     - 80, 81
     - 137, 138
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
     - 2.3
     - 2.6
     - 12.6
     - transistor run
   * - die 2 against the reference pin, mean
     - ps
     - -11.1
     - -39.2
     - 37.9
     - transistor run
   * - static phase error
     - ps
     - 29.2
     - 63.7
     - 52.6
     - transistor run
   * - power, both dies and the logic
     - mW
     - 9.56
     - 8.89
     - 11.88
     - transistor run and logic estimate
   * - early's setup and hold at clk8, smallest as % of the period
     - ps, %
     - 420.2, 723.7, 33.6
     - 387.2, 731.5, 31.0
     - 451.4, 714.0, 36.1
     - transistor run
   * - CPU time: calibration, probes, settling, transistor run (CI run of commit c5c0211, netlist setup counted)
     - s
     - 112, 200, 349, 1086
     - 127, 175+167, 327, 369
     - 149, 252, 355, 538
     - each run
   * - CPU time of the block measurement for the model (CI run of commit c5c0211)
     - s
     - 316
     - 307
     - 384
     - block decks
   * - peak memory of the transistor run (CI run of commit c5c0211), units kept of each line
     - MB
     - 9038, 64
     - 3519, 16
     - 4476, 24
     - transistor run
   * - whole bench, wall clock, memory queue included (CI run of commit c5c0211)
     - s
     - 1780
     - 1817
     - 1457
     - loop bench

The lock transient of the settling run at typical in that CI run is in ``lock_transient.png``, drawn
by ``scripts/plot_lock.py`` from ``runs/loop_tt_025C_1v80_trace.csv``.

The probes, which only place the lock code, run both lines cut four units past the furthest turn
of either, built from the lines' own netlists as the model bench's short lines are. A hand run of
the probe at code 86 and hold 59 at typical (``loop::probe_loop`` with the loop bench's header) kept
16 units and gave fb 7.35 ps from ref in 94 s of CPU and 4.6 GB, against 7.5 ps, 343 s and 9.3 GB for
the whole deck in the ``make loop`` run above. The transistor run cuts both lines the same way at
every corner, and also keeps every unit of a forward group that either line enables, so that no
unit past the cut switches. A cut inside an enabled group would drop up to two units that still
switch (at code 96, for example, the probes keep 18 units and the groups run to unit 19).

The units past the cut still draw a static current, which the power row must count. A second deck
holds one pair of units of each line on a supply of its own: two lattice units with their four
select latches for the cdl, and the same with two capture flops for the mirror. Each unit has its
forward enable, fin, tap and turn bits at the levels that every unit past the cut holds, and the
two return NANDs of a unit sit at opposite levels, which swap from one unit to the next, so the pair
holds both states. A held unit never clocks its select latches after reset, so the deck follows the
pair for 30 ms from reset and averages its draw over the next 0.3 ms, at the levels that the selects
hold in operation. The pair's draw times half the number of units past
the cut is printed as ``power_cdl_quiet_mw`` and ``power_mirror_quiet_mw``, beside the cut lines'
own ``power_cdl_cut_mw``, ``power_mirror_cut_mw`` and ``power_die1_cut_mw``, and the sums give
``power_cdl_mw``, ``power_mirror_mw``, ``power_die1_mw`` and ``power_mw`` at every corner. The
quiet deck holds 316 MOSFETs and takes about 3 s of CPU and 260 MB.

The cut against the whole lines below was run when the quiet deck still followed its pair only for
the transistor run's length, so its quiet figures are those of selects fresh from reset.

At ss_125C_1v71, where leakage is largest, the quiet deck gives 2.97 uW for the cdl's 48 quiet units
and 3.57 uW for the mirror's (``runs/loop_quiet_units.txt``, schematic). Added to the cut run at code
81 and hold 59 this gives 2.607 and 2.412 mW, which the whole lines gave at the same code
(``runs/loop_cut_ss_125C_1v71.txt`` and ``runs/loop_whole_ss_125C_1v71.txt``, schematic). The cut run
also gave the same detector residual (2.6 ps), die-2 error (-39.2 ps) and static phase error
(63.7 ps) as the whole lines, and early's margins within 0.5 ps, in 267 s of CPU and 3.7 GB against
728 s and 9.0 GB.

At typical the loop bench with the cut run (code 85, hold 59, 16 units kept) gave the cdl 2.790,
the mirror 2.578, die 1 7.63 and the IP 9.55 mW, a detector residual of 18.8 ps and a static phase
error of 24.4 ps, which are the whole lines' figures at the same code to the last printed digit.
The quiet units added 0.71 uW to the cdl and 0.85 uW to the mirror. The transistor run took 315 s
of CPU and 3.5 GB and the quiet deck 6 s and 257 MB, against 797 s and 9.0 GB for the whole lines
(``runs/loop_quiet_tt_025C_1v80.txt`` and ``runs/loop_whole_tt_025C_1v80.txt``, schematic, with
other benches on the machine). Early's setup and its longest delay differ by 0.9 ps (419.3 against
420.2 ps, margin 33.5 against 33.6%). Note that early's delays come from its changes in the first
five reference cycles, while the lines start from 0 V, and it does not change after that. The whole
lines have 48 more units on each return chain, which most likely settle from the chain's tied end,
so their first edges differ from the cut lines' by up to 1.1 ns. From the fifth cycle on every edge
of line_out, mirror_out, fb and clk_die2 agrees within 0.04 ps.

Model against the loop
----------------------

The settling run co-simulates the product's own search core (the one that the sequencer
instantiates), so the phase-domain model and the loop bench follow the same decisions. While the
calibration and probes run, the loop bench measures every block as the model bench does and writes
the parameters into its run folder. After the transistor run it gives the model the settling run's
initial error in codes (the preset less the lock point found from the detector's mean phase at the
two dither codes) at 800 MHz and the bench's channel, and compares the reference cycles from reset
release to lock, counted in clk8 edges by the same rule in both. Where the lock point lies so close
to a code that no two codes' means straddle the detector's offset, that code's own phases, which
the divider's load moves by about a picosecond from cycle to cycle, place it on the line through its
neighbour's mean. The model draws its detector's noise from a seed, and from a lock point on a code
one draw can give anything from 264 to 408 cycles, so the model's count is the mean over seeds 1
to 8. In the CI run of commit 522af08 (schematic) the initial errors were -2.99, -2.69 and -3.00
codes at typical, slow and fast, the settling run took 288, 272 and 296 reference cycles and the
model 321, 264 and 315 (264 to 408, 264 and 264 to 360 over the seeds), so ``settling_error_pct``
is 11.5, 2.9 and 6.4% (limit 20%). At typical and fast the lock point lies on a code, and a lock
point there lets the dither span three codes, which the search needs up to 16 decisions to declare
as lock, so both counts move with the dither's pattern (R50, R66). Note that the settling run's
lines are behavioural, fitted to the transistor probes, and its search core is the model's, so the
figure compares the model with that run and not with a settle on transistors, which the next section
gives. The block measurement adds about 300 to 400 s of CPU a corner.

Before the settling comparison, the bench prints what the model predicts from its own parameters
for the transistor runs that it has already made: the capture N and mirror hold at the bench's
channel, and fb against ref at the detector with the cdl held at the last probe code. Each is
printed beside the transistors' figure with the model's less the transistors' (``model_n``,
``transistor_n`` and ``model_n_difference``, then the same for ``hold`` and ``probe_fb_ps``, the
phase difference folded into one period). None of these figures is a row. At ss_125C_1v71 the model
gave N = 29 and a hold of 59 against the transistors' 29 and 59, and fb 1.9 ps after ref at probe
code 81 against 5.1 ps on transistors, so the phase differs by -3.2 ps
(``runs/loop_predictions_ss_125C_1v71.txt``, schematic). The loop bench has not run at the other
corners with this printout.

Settling on transistors
~~~~~~~~~~~~~~~~~~~~~~~

``make loop-settle CORNER=...`` runs the loop bench at one corner with a settle of the loop on
transistors beside its behavioural settling run, outside CI. The settle takes the bench's own
calibration and its last probe of the whole loop deck to place the lock, and releases the controller at a preset two to three fine steps below that lock, so the loop
starts from the error that a step of its delay would leave. The settling deck keeps refbuf, the cdl
cut one unit past the furthest turn that the walk can reach, txdrv into one channel segment as the
cdl's load, the mirror held at its hold code and cut one unit past its own turn, fbbuf with its
loads, the detector and div8. The product's search core runs in Icarus through d_cosim, and its
selects reach the cdl's latches through bridges with 80 ps edges. Select latches whose select
stays low through the run keep only the gate load on their forward tap, and the mirror's capture
flops keep only their input stage, because neither changes state. At typical this is 2,042
MOSFETs against 4,431 in the probe deck, and the run's lock point (83.98) lies 0.02 codes from the
one that the probe deck's fb at code 86 gives with a quarter tap a code (83.96).

Both sides are counted by one procedure in the model. The controller's code is read once a
controller cycle, the walk is the line through the points where the code changes, and the count is
the reference cycles from the release until that line reaches the lock point. On transistors the
lock point is the code at which fb against ref meets the detector's offset, interpolated between
the mean phases of the two neighbouring codes. The model predicts the same walk from its own
parameters, from the same preset: its own calibration's hold, its loop delay, its line's steps, the
detector's offset and noise, and the sequencer's decision cycles. Its lock point is where its own
phase error crosses zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - preset, lock point on transistors
     - code
     - 81, 83.98
     - 78, 81.04
     - 134, 137.33
   * - lock point of the model
     - code
     - 83.83
     - 80.84
     - 137.14
   * - settling on transistors, by the model
     - reference cycles
     - 71.6, 68.0
     - 81.0, 74.9
     - 87.9, 83.4
   * - model against transistors
     - %
     - 5.0
     - 7.5
     - 5.1
   * - settling deck: MOSFETs, reference cycles
     - count
     - 2,042, 136
     - 2,042, 136
     - 2,378, 136
   * - settling deck: CPU, peak memory
     - s, MB
     - 699, 1,717
     - 730, 1,717
     - 1,028, 1,982

The figures are from ``runs/loop_settle_<corner>.txt`` (``make loop-settle``, schematic, on commit
b83949a at slow and fast and on commit 68ac58f at typical), the model's on the parameters that the same runs measured. Other decks shared the
machine during the runs, so their CPU seconds carry some load. An earlier bench of its own, with
its own calibration and probe, gave the same transistor and model figures
(``runs/loop_settle_model.txt``), and a typical run with four spare units past each turn (2,275
MOSFETs) gave the same transistor figures.

The model holds the mirror on the line's own map of codes to delay (coarse steps by parity, the
fine steps of each unit), scaled to the mirror's walk over one odd and one even coarse step. It
held the mirror at a straight quarter tap a code before, which ignores that the short eighth fine
step and an even unit sit under the hold at fast (code 71). There the mirror read 130.1 ps against
123.7 ps on transistors (folded into one period), the model's lock point sat 0.56 codes low, and
the settling differed by 17.3%. With the line's map the mirror reads 124.5 ps at fast, and 341.0
and -339.9 ps against 341.0 and -337.2 ps at typical and slow.

The deck sets ``xtrtol`` to 7. ngspice lowers trtol to 1 for the whole circuit once a deck holds an
XSPICE device, and with trtol 1 the first six cycles of an earlier cut of the deck took 1,194 time
points (233 rejected) and 114 s of CPU against 770 and 71 s (``runs/loop_settle_trials.txt``). A time step of a fiftieth of a
period took 29% fewer iterations but moved fb by 21 ps at code 81, more than a fine step, so the
deck keeps a hundredth. Even so, the settle costs 699 to 1,028 CPU s a corner, about 2,500 s at
three corners, while the clean-clone CI run of commit 68ac58f took 12,527 of its 15,000 CPU s
(``runs/ci_68ac58f.txt``), and the landing machine took 14,132 CPU s for commit 296f768 where a
run here took 13,290 (``runs/ci_296f768.txt``), so ``settling_error_pct``
still compares the model with the behavioural settling run, and the transistor figure is printed as
``transistor_settling_error_pct``.

Power by block
--------------

The loop bench's transistor run sets the forward enables of both lines from the cdl's code and the
mirror's hold as the controller sets them, gives every block a supply source of its own, and
averages each over the last eight reference cycles at 800 MHz. The cdl and mirror figures are the
cut lines' own draw plus the quiet deck's figure for their units past the cut (see Loop figures). The channel's segments belong to the bench and draw nothing from the IP's supplies,
because their repeaters sit on their own supply. The logic's figure is an estimate from its
synthesised netlist on the kit's cell library of the corner, with the activity of a gate-level run
in maintain at 800 MHz and no clock tree or wires. The table gives figures in mW from the loop bench
in the clean-clone CI run of commit 522af08 (schematic), with both lines cut past their furthest
turn and the quiet units' draw read 30 ms after reset. The limit of 16 mW holds at typical only.

.. list-table::
   :header-rows: 1

   * - Block
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - cdl (line, weight latches, interpolator)
     - 2.844
     - 2.654
     - 4.444
   * - mirror (held, capture clock gated)
     - 2.632
     - 2.459
     - 2.962
   * - of which the quiet units past the cut, cdl and mirror (uW)
     - 0.111, 0.132
     - 2.161, 2.593
     - 0.025, 0.029
   * - txdrv
     - 1.467
     - 1.454
     - 1.541
   * - obuf into 200 fF
     - 0.705
     - 0.708
     - 0.695
   * - pd
     - 0.265
     - 0.225
     - 0.287
   * - dly2r, dly2, rx2
     - 0.228, 0.194, 0.028
     - 0.213, 0.181, 0.027
     - 0.246, 0.210, 0.031
   * - fbbuf and its matching loads
     - 0.175
     - 0.164
     - 0.190
   * - refbuf
     - 0.122
     - 0.113
     - 0.132
   * - div8
     - 0.118
     - 0.109
     - 0.130
   * - wdring
     - 0.102
     - 0.072
     - 0.146
   * - turn2, tx2
     - 0.083, 0.000
     - 0.073, 0.000
     - 0.096, 0.000
   * - pg, predly
     - 0.011, 0.000
     - 0.011, 0.001
     - 0.012, 0.000
   * - logic (estimate)
     - 0.683
     - 0.530
     - 0.983
   * - die 1 transistors, die 2
     - 7.74, 1.24
     - 7.26, 1.20
     - 9.84, 1.28
   * - the IP (the power row)
     - 9.66
     - 8.99
     - 12.11

Before the forward enable the two lines drew 12.3 of 15.73 mW at typical (CI run of commit b0cc803),
because both ran their forward chains the whole 64 units and clocked every select latch on every
cycle, the mirror too after calibration. They now draw 5.5 mW, and the IP as a whole draws less than
the lines alone did.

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
     - bits 7:0 the period capture in quarter taps, which is one period in fine codes
   * - 4
     - override
     - bit 15 on, 8:0 target code; the controller walks to it one fine step at a time, and a release
       resumes the search from the code it holds
   * - 5
     - control
     - bit 0 requests a recalibration, which sends the preamble first, but the preamble has no
       driver to the channel yet (open, R37)

Alignment range and lock time (model)
-------------------------------------

The ``model`` bench measures the blocks at its corner (tap, coarse steps at even and odd units, the
eight fine steps at an even and at an odd unit, the mirror's quarter-tap step, insertion, driver,
die-2 turn, detector, ring, the capture's timing, the line jitter and the detector's noise, each from a
deck of its own) and runs the phase-domain model over 600 to 800 MHz by
150 to 600 ps in 10 MHz and 10 ps steps, with the sequencer's own cycle counts, the settle state and
the quiet timer included. Model figures on schematic parameters from the clean-clone CI run of commit
edd48f8. The line jitter is an estimate from .noise at the edges' bias points, at the longest code
and hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - coarse steps spare at the short end
     - 2 min
     - 5.750
     - 5.500
     - 6.375
   * - coarse steps spare at the long end
     - 2 min
     - 45.625
     - 49.125
     - 44.375
   * - missed points of the grid
     - 0 max
     - 0
     - 0
     - 0
   * - reference cycles from reset to lock at 600 MHz
     - 2000 max
     - 536
     - 640
     - 680
   * - line jitter at the detector, ps (estimate)
     -
     - 0.932
     - 1.302
     - 1.114
   * - tap, ps
     -
     - 69.82
     - 93.21
     - 54.39
   * - coarse step at an even and an odd unit, ps
     -
     - 129.4, 147.3
     - 182.7, 186.8
     - 96.2, 119.7
   * - largest and smallest fine step at unit 2, ps
     -
     - 17.6, 10.8
     - 24.8, 15.7
     - 13.2, 7.4
   * - largest and smallest fine step at unit 1, ps
     -
     - 20.2, 12.6
     - 25.6, 17.1
     - 17.9, 9.6

The detector's own decision noise is added in quadrature to the line jitter. The table below gives
the model's calibration with the capture timed in the model bench's ``channel`` deck, from model
bench runs made outside CI in which every deck ran (``runs/model_capture_timed_*.txt``,
schematic). The capture's taps cross in pairs, because each even tap rises late through its tap
inverter, so the model takes the capture's start, tap, pair skew and stop as times rather than an
offset in taps (model's description, "Phase-domain model", Equations). Nothing in it comes from the
transistor calibration that it is compared with. The detector noise is an estimate from .noise at
the bias points of a decision 20 ps from the detector's flip point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - capture N of the model and of the transistor calibration at the loop's channel
     -
     - 29, 29
     - 29, 29
     - 35, 35
   * - mirror hold of the model and of the transistor calibration, quarter taps
     -
     - 59, 59
     - 59, 59
     - 71, 71
   * - round trip of the model and of the transistor calibration, ps
     -
     - 3132.5, 3132.0
     - 4235.5, 4234.9
     - 2775.7, 2777.5
   * - capture tap and lag of an even tap, ps
     -
     - 69.04, 65.18
     - 92.22, 73.80
     - 53.75, 52.24
   * - detector noise, ps (estimate)
     -
     - 0.117
     - 0.192
     - 0.121
   * - coarse steps spare at the short and the long end
     - 2 min
     - 5.750, 46.125
     - 5.250, 48.875
     - 6.625, 44.750
   * - reference cycles from reset to lock at 600 MHz
     - 2000 max
     - 512
     - 600
     - 640

The coarse step alternates with the parity of the turn unit, so the capture's two taps match a
coarse step only on average. The eighth fine step, taken with the idle branch above, is the smallest.
Since that run the model decodes the period word in quarter taps as the logic does, and counts the
period decoder's 14 controller cycles. The model bench then gave 560, 640 and 656 reference cycles
to lock, 5.750, 5.250 and 6.375 coarse steps spare at the short end, 46.250, 49.125 and 44.750 at
the long end, and no missed point at typical, slow and fast (``runs/model_period_decode_*.txt``).
The plot below is drawn by ``scripts/plot_delay.py`` (``make plots``) from the parameters that the
model bench measured at each corner, recorded in ``runs/``: the typical corner's from the CI run of
commit 1a995f6, the slow and fast corners' from ``make model`` runs beside it.

.. image:: delay_code.png

Code steps (line bench)
-----------------------

The ``line`` bench runs the transistor cdl at 800 MHz with its real loads, through refbuf from a 100 ohm
source, and drives its select bits through the real retiming latches. The cdl drives txdrv into the
loop's channel (four segments at typical and slow, six at fast, at least 600 ps) and die 2's path
(rx2, dly2, obuf into 200 fF, with dly2r, tx2 and turn2 as loads), so that every case is judged at
line_out and at clk_die2. Die 2's windows are the line's, later by the path's delay, and the row takes
the smaller of the two shortest phases. The cases are a start from reset with every latch set wrong,
single steps both ways, carries, overrides of -1 and +4 units walked one step at a time and their
releases. Every carry moves its turn both ways at all eight update phases, which the bench checks when
it builds the plan. Each group of cases runs as its own deck on a line cut one unit past its
furthest turn (R48 in the design review): the low end with the carry at unit 3 on 10 units, and the carry at
unit 30 on 34 units. The mismatch samples run the low end on 6 units. The decks of one run run side
by side.

Figures from the line bench in the clean-clone CI run of commit 522af08 (schematic), and from the
make targets (line-long, line-period) in the runs folder, made on the cells of commit 83e9369 before
the cut to one unit and before the select latch's keeper, which have not run since. The high share
is the one furthest from 50% over the decks' reset cases, before any step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - shortest phase, the row (line_out, clk_die2)
     - 40% min
     - 42.28% (44.50, 42.28)
     - 45.82% (45.82, 46.33)
     - 42.29% (44.90, 42.29)
   * - high share with no step, line_out and clk_die2
     - 
     - 54.63, 56.10%
     - 51.92, 50.87%
     - 54.20, 56.82%
   * - fine steps crossed, smallest and largest, ps
     - 
     - 13.20, 21.23
     - 18.13, 32.22
     - 8.59, 17.38
   * - CPU time of the two decks, peak memory
     - 
     - 498 + 431 s, 2542 MB
     - 424 + 377 s, 2542 MB
     - 757 + 605 s, 2580 MB
   * - carry at unit 61 on the whole line (``make line-long``)
     - 40% min
     - 42.07% (43.82, 42.07)
     - 48.01% (48.01, 48.15)
     - 42.21% (44.91, 42.21)
   * - move by one period on 20 units (``make line-period``)
     - 40% min
     - 42.33% (44.63, 42.33)
     - 47.76% (47.76, 48.10)
     - 42.25% (44.95, 42.25)

In the same CI run the eight mismatch samples at typical gave 40.94% to 44.36% (met), always at
clk_die2, in 154 to 181 s of CPU and 1043 MB each. ``make line-sample-carries`` runs the carries at
units 30 and 61 under the same eight draws, two update phases a sample, so that the eight cover every
phase at both units. On the merged cells it gave 38.74% to 46.13%: sample 6, a carry at unit 61,
reached 38.74% at clk_die2, under the 40% limit, which stands open (``runs/line_sample_carries_tt_025C_1v80.txt``;
the target's nominal run stops, because its cases need a sample's seed). The carry at unit 61 needs the whole line
(3.8 GB, 700 to 1,200 s of CPU a corner), and the period move 720 to 1,440 s, which CI's time does not
hold, so both are recorded make targets.

``make line-preset`` jumps the code from 0 to 80 with the channel held low for two clk8 cycles, then
releases the hold at each of eight update phases. A release in a low phase of line_out gives a first
high phase of 44% at clk_die2, but a release in a high phase cuts it to 15.28% (open, R39).

Note that most of the margin to 40% is spent before any step: clk_die2 is 56.1% high at typical and
56.8% at fast with the codes still, because the interpolator and the cdl's input mux stretch the
high phase (R20, R25). A fine step at a carry also depends on the direction of travel.

Held units (hold bench)
-----------------------

A unit whose forward group is held off never clocks its two select latches again, so its selects are
held by the latches' keepers alone, for as long as the group stays off. The ``hold`` bench follows a
pair of held units of each line for 30 ms from reset (the loop bench's quiet deck) and reads the
selects at 10 us, 100 us, 10 ms and 30 ms and the draw of one unit. It then runs the cdl at its lock
code and the mirror at its hold at 800 MHz, each through refbuf from a 100 ohm source with 80 ps
edges and loaded by a refbuf and about 20 fF, with every held select started at the level that the
pair reached. The lines are cut two units past the enabled groups of the longer one, so the first
held unit, whose fin still toggles, is in the deck. The row held_select limits the largest distance
of a held select from the level written at reset to 0.1 V. The row held_min_phase holds the shorter
of each output's shortest phase and the period less its longest stretch without an edge to 40%,
so an output that misses an edge or has none fails it.

Figures from the hold bench in the clean-clone CI run of commit 522af08 (schematic). ``make
hold-record`` gave the same selects and phases at each corner (``runs/hold_<corner>.txt``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - held select at 30 ms, worst of eight (V)
     - 0.0000
     - 0.0000
     - 0.0000
   * - draw of a held cdl unit (uW)
     - 0.0023
     - 0.045
     - 0.0006
   * - cdl code and mirror hold
     - 84, 59
     - 80, 59
     - 137, 71
   * - shortest phase, cdl and mirror
     - 43.52, 43.73%
     - 47.24, 46.76%
     - 43.53, 43.51%
   * - CPU time of the lines deck, peak memory
     - 146 s, 2815 MB
     - 120 s, 2815 MB
     - 215 s, 3810 MB

At ff_125C_1v89 (``make hold-record CORNER=ff_n40C_1v89 HOLD_AT=temp=125``) the selects hold 0 V and
the shortest phases are 47.36 and 49.95%. At ss_n40C_1v71 (``CORNER=ss_125C_1v71 HOLD_AT=temp=-40``)
the selects hold 0 V too, but the lines give 32.25 and 17.83%, the interpolator's distortion at slow
and cold that stands open under the range crossings (R20).

The ``latch`` block bench (``make bench-latch``) writes a 1 and a 0 through one latch at 800 MHz and
then holds both for 30 ms with the clock at rest low (``runs/bench_latch.txt``, schematic). Writing a
1 takes 254, 310 and 205 ps from the tap's rise at typical, slow and fast, and writing a 0 takes 119,
197 and 80 ps. Neither held select moves by more than 1.2 mV in 30 ms at any corner.

Loss of reference (watchdog bench)
----------------------------------

refbuf, div8 and wdring run on transistors and the watchdog logic is co-simulated. refbuf is loaded by
the input stages of the lattice unit and the detector, as it is in the loop. The reference runs at
600, 700 and 800 MHz and at frequencies whose clk8 is 1x and 1/2x (and 1/3x where the walked
reference falls in range) of the ring measured in the same run. Each point lasts the longer of one
beat of clk8 across a ring period and 17 ring periods, so any single point could raise a flag on its
own. The reference then stops high and low, each stop lasting 16 reference periods and 32 ring
periods, which covers the threshold count twice, and each return lasts 13 clk8 cycles, one more than
the release allows. A second deck stops the divider for 20 us at each level. ``ref_lost`` rises 15
ring cycles after the last clk8 edge and clears after eight counter changes, one whole turn of the
Gray count. Figures from the clean-clone CI run of commit 83e9369 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - freeze from the last reference edge, worst of the divider's states
     - 400 ns max
     - 78.9
     - 106.6
     - 60.3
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
     - 181.11
     - 136.62
     - 243.10
   * - CPU time of the ring, main and hold decks, s (CI run of commit bf882f3)
     - 
     - 4, 240, 17
     - 4, 252, 17
     - 6, 294, 33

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
succeed (an overrun shaped as a band, no return, a broken band, a period word with one leading edge,
with its odd taps uninverted, or with every flop low) with the
codes at their reset values, relock through a period move from either end, hold lock once at each
end of the maintain range, freeze and resume on a lost reference (in FAIL too), walk an override and
release it, resume after a die-1 reset without a new calibration, take a recalibration request
written while frozen, and hold with the ring at 1x and 2x clk8. The period word is the one that a
running reference leaves on transistors: a band for each high phase, the odd taps inverted, and a
lone high tap two below each band's trailing edge. Two cases set the period in taps so that every
parameter file gives the same word, 30.7 taps with two leading edges (the fast corner at 600 MHz)
and 13.44 taps with five (the slow corner at 800 MHz). Every lock case checks the period read back
against the word's edges and the code loaded at the preset. With the typical parameter file it
makes 39,185 checks with no failure, and ``make logic-bench-corners`` passes with the slow and fast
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

Synthesised onto the kit's standard cells the logic has 359 flops and five clock gates (3,659 cells
in Yosys before mapping, of which the period decoder adds 524). Its power comes from the
synthesised netlist run in Icarus with the kit's cell models around the same analog model, from
reset through calibration to lock, with the activity of 2 us of maintain at 800 MHz read by OpenSTA
(``make logic-power``, ``runs/logic_power_tt.txt``): 0.701 mW at typical with the period decoder
(0.684 mW in the CI run of commit edd48f8, before it), an estimate from the kit's cell library with
no clock tree or wires. The loop bench runs the same estimate at its own corner for the power row.

Calibration capture (mirror bench)
----------------------------------

The ``mirror`` bench runs the calibration on transistors (pg, txdrv, the channel, the die-2 path,
turn2, predly and the mirror's capture) in a capture deck that stops 0.9 ns after the estimated
return, decodes the word in the deck and checks it against the logic's own decoder. A held deck then
runs the same mirror at the decoded code, with its line cut four units past the furthest turn, its
forward enables set from the hold, and the capture flops reduced to their input stage, and measures
the mirror's delay against the channel's one-way delay. Both decks place the mirror first, so that a
mismatch sample draws the same values for the devices they share, and the held mirror is a prefix of
the capture mirror, device for device. At typical and fast the split decks gave the same N, hold and
capture error as the single deck that held both (``make mirror-split``, recorded in the runs folder),
in 138 s against 399 s of CPU at typical. The figures below come from the mirror bench in the CI run
of commit 83e9369 (schematic), except the slow corner, where that run stopped on a measure at the
very end of the capture deck and the held deck then moved by 2.2 ps between its two measured cycles.
The capture word is now read one time step before the end, and the held deck lets the mirror settle
three cycles, as the single deck did; a ``signoff sim`` of the mirror bench on that code gave the
slow corner's figures, and the same figures at typical and fast as the CI run. The capture error is
its magnitude.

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
     - 11.7, 23.2
     - 221.1, -17.1
   * - tt_025C_1v80, eight mismatch samples
     - 27 or 29
     - 55 or 59
     - 0.7 to 62.4
     - 55.0 to 126.6
   * - ss_125C_1v71, vdd2 1.71 and 1.89 V
     - 29, 25
     - 59, 51
     - 26.0, 28.4
     - 90.7, -193.0
   * - ff_n40C_1v89, vdd2 1.71 and 1.89 V
     - 39, 35
     - 79, 71
     - 5.7, 33.5
     - 248.7, 49.4

The limit is 150 ps on the capture error. A run takes 120 to 235 s of CPU (122 to 160 s for the
samples) and 4.0 GB for the capture deck and 1.1 GB for the held deck. The die-2 turn beyond W + D is
negative at high vdd2 at typical and slow (R22). A short channel segment of 1 to 4 sections gives
0.58 to 0.87 of a whole one at every corner (``make mirror-segments``), so the channel sweep steps
in about 50 ps. The sweep (``make mirror-sweep``, schematic, recorded in ``runs/mirror_sweep_*``
with the fits in ``runs/mirror_slope_*``) kept every capture error within 150 ps over about 100 to
575 ps of channel at three corners and both vdd2 ends. The worst was 126.1 ps at the slow corner,
vdd2 1.89 V and 154 ps, where die 2's return waits for the far repeater to turn, so N stays at 13
from 154 to 295 ps and the fitted slope is -32% (R22, open). Elsewhere the fits lie between -10.9
and +10.7%, which the half-tap step of the hold limits to about 5% over that range, so the 2% aim of
R6 is not shown. Channels of 8 to 16 segments, longer than W + D, end in cal_fail at every corner
(``runs/mirror_sweep_long_*.txt``). With 8 to 10 segments die 2's floating pad returns a held level
that clears the capture, and with more the returned fragment dies in the channel (R23, R59).

Period capture (period bench)
-----------------------------

The ``period`` bench runs the capture on transistors at 800 MHz with predly bypassed: refbuf drives
the mirror's start and stop through the NAND selectors that mirror_start and mirror_stop imply, the
selects stay on until the line has filled and two more whole captures have followed, and the word
left by the last, short stop pulse is decoded by the logic's own period decoder (``perdec_cli``). A
Tcl decode of the same edges must give the same period, or the bench fails. The row is
period_decoded, cal_fail at most 0. The preset uses the hold and the lock code of the loop bench in
the CI run of commit bf882f3. Figures from ``make mirror-period-bench`` at each corner (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Leading edges
     - Period, quarter taps (ideal)
     - cal_fail
     - Preset, lock code
   * - tt_025C_1v80
     - 1, 19, 37, 55
     - 72 (71.8)
     - 0
     - 87, 84
   * - ss_125C_1v71
     - 1, 15, 29, 41, 55
     - 54 (53.8)
     - 0
     - 87, 81
   * - ff_n40C_1v89
     - 2, 25, 49
     - 94 (92.1)
     - 0
     - 141, 137

The ideal period is the reference period over the loop bench's tap at that corner. Every preset
lies within one coarse step of the lock code, well inside the e = 4 coarse steps that the window
keeps spare. At 600 MHz and typical (``make mirror-period``, ``runs/mirror_period_tt_025C_1v80.txt``)
the word holds three edges (1, 25 and 49), which give 96 quarter taps (ideal 95.7) and a preset
of 63. A run takes 92 to 103 s of CPU and 2.6 GB with 3,238 MOSFETs.

Open items
----------

The OpenROAD flow and the drawn interpolator have no figure yet. At the range crossing
ss_n40C_1v71 the loop cannot lock, because the mirror, fed from the cdl's distorted output, gives
no output edges and the detector sees no feedback. The loop has not run at the other crossings, and
the line and mirror benches have not run at any. The high share at clk_die2 misses the 47 to 53%
aim, and the channel's release after a preset can cut a runt. A calibration driven by the
controller's own channel enable fails at typical with four segments. No pulse reaches the channel,
the capture word stays empty and cal_fail is raised. The preamble has no driver to the channel
either, so it cannot re-arm die 2. Each stands in ``signoff/pending`` with its reason.
