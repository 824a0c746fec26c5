Design review findings
======================

The plan was read before any circuit existed, with the requirements and the plan as the only
inputs, and concrete failing cases were worked through it by reading and arithmetic. A second reading of the plan added
cases S1 to S4. Every finding from those readings was fixed in the plan or in the design, and none
eased a limit. R15 to R19 came from the first loop on transistors, R20 and R21 from the block
benches at the range crossings, R22 and R23 from the mirror bench, R24 to R29 from a review of the
loop at three corners, R33 to R42 from the work on those, and R43 to R55 from bringing CI within its
time. R30 to R32 come from a review of the model against the transistors, and R58 and R59 from a
review of the loop as it starts itself. R66 came from a clean-clone CI run, R67 from the loop
bench's cost, and R68 from timing the capture taps for the model.
The last column says which test or run covers the finding today, or that none does yet and what
will. The change that R24 made to the line was reviewed on its own before it was built, and its
findings F1 to F6 follow the main table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Slow corner at 800 MHz, a carry from (c, 0) to (c-1, 7): fine and coarse latches catch the
       update on different edges, one edge moves by a whole coarse step and a phase falls to 36%.
     - blocks min_phase
     - Two return chains with their own turn points and a 0 to 8 weight interpolator. A turn moves
       only while its branch has zero weight, so every step is t_c/8. Coarse corrections after the
       preset go as fine steps.
     - Logic: the codemap testbench checks that every code step moves one driver or one idle turn.
       Line bench at every corner on transistors: carries both ways at codes 3, 30 and 61 with the
       update at eight phases across the period (min_phase), and the low-end cases in every mismatch
       sample (min_phase_mismatch).
   * - R2
     - clk8 sampled by a slow watchdog ring reads the same level every time and freezes a running loop.
     - blocks freeze_false_flags
     - Gray count of clk8 synchronised into a 100 to 300 MHz ring domain, threshold 12 ring cycles.
     - Watchdog bench at every corner (wdring, div8 and refbuf on transistors, the watchdog logic
       co-simulated): 600, 700 and 800 MHz, and clk8 at 1x and 1/2x of the ring measured in the same
       run (1/3x where it lands in range), each beating once across a ring period. The watchdog
       testbench at 1x and 1/2x with coincident edges, and the logic bench with the ring at 1x and 2x
       clk8. A 600 to 800 MHz sweep in 10 MHz steps at the slow corner is recorded in the runs folder.
   * - R3
     - Four segments, 600 ps: a short pulse shrinks through eight RC hops and vanishes, and a longer
       die-2 turn overruns the capture at the fast corner.
     - blocks the alignment rows
     - Pulse width of three segment time constants at the slow corner, matched die-2 forward and
       return twins, and a pre-delay of P lattice units in front of the capture.
     - Calibration at typical with 1 and 4 segments (pulse width at every repeater in both
       directions, dir against the returned edge), recorded in the runs folder. The loop bench
       calibrates on transistors with 4 segments at every corner and prints W, D, the turn margin and
       the capture word.
   * - R4
     - NAND2 ratio of 2.9 between slow and fast corners: 0.75 tap of quantization reaches 70 ps and the
       error sum 153 ps.
     - blocks static_phase_error
     - The mirror is held through a copy of the interpolator in quarter-tap steps.
     - The loop bench holds the mirror at 2N + offset quarter taps. Not covered yet: the mirror bench
       at the slow and fast corners with 8 samples.
   * - R5
     - A half-unit NAND inverts, so the loop locks to the wrong edge and die 2 sits half a period away.
     - blocks static_phase_error
     - No half-unit NAND. Fine resolution comes from the interpolator, which does not invert.
     - Loop bench (die 2 against die 1 at the end of the transistor loop). Not covered yet: the mirror
       bench stepping the channel in 50 ps steps.
   * - R6
     - Forward nodes also drive a capture flop, so forward NANDs are slower than return NANDs and the
       held mirror is 0.915 of the one-way delay.
     - blocks static_phase_error
     - Equal loads on every forward and return node, cdl and mirror from the same unit.
     - Not covered yet: the mirror bench at 1 to 4 segments with the slope against channel delay.
   * - R7
     - At the slow corner the largest fine step is 1.6 times the ideal.
     - budget
     - The budget takes the largest measured step, and the model takes the measured steps.
     - The line bench prints every fine step it crosses at every corner, and the model bench
       measures the eight steps at every corner and the model takes them.
   * - R8
     - A round trip of 66 taps at the fast corner leaves a band of ones, so overrun decodes as N = 63
       with no flag.
     - misses the calibration-fail requirement
     - Decode the band's leading edge and raise cal_fail at tap 62 or above, with no band, or with a
       broken band.
     - Logic: the capdec testbench (band, overrun at 62 and 63, no band, broken band, band wider
       than the window, and the one-tap bubble that the transistor capture showed), and the logic
       bench's overrun shaped as a band, no return and broken band, each ending in cal_fail with the
       codes at their reset values. Not covered yet: the mirror bench near the top at the fast corner.
   * - R9
     - Die 1 reset alone after a calibration, or die 2 released late, leaves turn2 disarmed so every
       later calibration fails, and a die-2 reset while locked can echo a clock edge.
     - blocks lock after a die-1 reset
     - turn2 arms after its reset or on a preamble, only after t_quiet with no edges, for one pulse.
       Die 1 holds the channel low in reset and while ref_lost.
     - Logic bench: a die-1 reset after lock resumes the search with no preamble or pulse, and a
       die-1 reset during calibration sends the preamble first. Not covered yet on transistors: a
       die-2 reset 200 ns late and a die-2 reset alone while locked.
   * - R10
     - Supply split between the dies: the die-2 turn slows 15% and the round trip passes the capture.
     - blocks align_missed_points
     - Matched die-2 forward and return twins that cancel in N/2, with margin at both splits.
     - Not covered yet: the mirror bench with vdd2 at 1.71 and 1.89 V (a locked row).
   * - R11
     - A preset on code 2 with the true lock at 1.5 steps to code 1 and declares loss of lock.
     - blocks align_missed_points
     - Preset into 2 + e to 61 - e with e = 4, and move by a period at the ends.
     - Logic bench: codes at 2 with the lock at coarse 1.5, and at 61 with the lock at 61.5, both
       relock through a period move with the codes kept inside the window. The model bench sweeps
       600 to 800 MHz by 150 to 600 ps in 10 MHz and 10 ps steps at every corner
       (align_missed_points, align_spare_short, align_spare_long).
   * - R12
     - An override write of several units leaves latches past the turn unclocked with power-up
       states, and a release moves an edge by 400 ps.
     - blocks min_phase
     - Every select latch is reset, and override walks one fine step at a time. The forward chain
       no longer runs the whole length (R24): it runs four units past the furthest turn of the
       code applied now and of the code before, so the latch at a turn is always clocked while its
       select changes, and the enable of a group shrinks one clk8 cycle after its select went
       away. The change was reviewed before it was built (F1 to F6 below).
     - Line bench at every corner: a start from reset with every select latch set wrong by .ic,
       overrides of -1 and +4 units walked one fine step at a time, and their releases. Logic bench:
       override write, readback and release.
   * - R13
     - Three coarse codes corrected by fine steps take 72 controller cycles, not 12.
     - budget slip
     - Budget corrected to about 120 to 160 of 250 controller cycles.
     - The model bench's lock_ref_cycles at every corner (lock_time), with the sequencer's own
       cycle counts.
   * - R14
     - The transistor loop is estimated at 11 to 100 minutes a corner.
     - may break CI's time
     - Time a 20-cycle slice at each corner first and use the two-run form past 30 minutes.
     - The full settle on transistors was measured at about 0.4 s per Newton iteration and 8.5 GB, so
       the loop bench uses the two-run form. Its run times at every corner are recorded in the runs
       folder. A settle of 136 reference cycles on a lean deck (2,042 to 2,378 MOSFETs, the
       controller co-simulated) takes 699 to 1,028 CPU s a corner (``make loop-settle``, R30).
   * - S1
     - The detector compares refbuf's output with fb, so die 2 aligns with refbuf's output and lags
       the pin by the whole refbuf delay (about 100 ps at the slow corner), and a residual taken at
       the detector hides it.
     - blocks static_phase_error
     - A second refbuf (fbbuf) sits between the mirror and the detector, and the loop bench measures
       die 2 against the reference pin.
     - Loop bench: fbbuf carries copies of refbuf's loads, and die 2 is measured against the
       reference pin in the transistor run.
   * - S2
     - A reference missing before calibration ends lets the loop lock on an uncalibrated mirror, with
       lock set and cal_fail clear.
     - blocks static_phase_error
     - Resume at the fine search only when calibration and preset have completed since reset;
       otherwise recalibrate, preamble first.
     - Logic bench: a die-1 reset resumes at the fine search only after calibration and preset,
       and a reset during calibration recalibrates with the preamble.
   * - S3
     - The period move lets the idle branch jump several coarse steps, so at weight 4/8 the mixing
       node splits two edges 224 ps apart and a phase falls to 32%.
     - blocks min_phase
     - Make the period move by ordinary fine steps and carries, the branches never more than one
       coarse step apart, and include the whole move in the line bench.
     - Logic bench: both period moves are checked to move no edge by more than one fine step, and
       a planted fault that carries with weight on the moving branch is caught by it. Not covered
       yet: the whole move on the transistor line.
   * - S4
     - A stopped TSPC divider leaks at 125 C, clk8 toggles during an outage and clears ref_lost.
     - blocks the freeze for a long outage
     - Keepers on the divider's dynamic nodes. Clear ref_lost only after several counter changes at
       the normal rate.
     - Divider bench with the clock stopped high and low at the slow corner. Watchdog bench at
       every corner: 400 ns stops at each level with ref_lost held (freeze_held), and 20 us stops of
       the divider alone with no clk8 edge (freeze_divider_still). Release needs eight counter
       changes, one whole turn of the Gray count.
   * - R15
     - Typical corner, 800 MHz, four segments: the settling run dithers at codes 96 to 98, but the
       transistor run at code 98 finds fb 165 ps from ref (220 ps at the slow corner), so lock is not
       shown and the static phase error reads 199 ps. The behavioural line was fitted to the mirror
       driving fbbuf, not to the cdl in its own load.
     - blocks loop_lock, static_phase_error
     - The settling model is pinned to short runs of the whole transistor loop, with the cdl driving
       txdrv and the mirror and the mirror at its hold code. At most two such probes find the lock
       code, and the model's loop delay equals the transistors' at the last one. Equal output loads
       on cdl and mirror are not made yet.
     - Loop bench at every corner: the probes' fb phase, then the detector residual of the
       transistor run started at the settled code.
   * - R16
     - Typical corner, 800 MHz: 15.50 mW against 16 before any logic is counted. Both lines clock
       all 256 select latches every cycle and run 64 forward units.
     - blocks power
     - Fixed by R24: a forward enable in both lines, the mirror quiet after calibration, and
       clock gates on the logic's still registers.
     - Power row and the table by block in the loop bench at typical, with the logic counted.
   * - R17
     - capff needs about 80 ps more setup for a falling D, so the leading edge comes a tap early on
       odd taps, and a hold offset of -1 found at typical is used at every corner.
     - blocks static_phase_error at the slow and fast corners
     - capff's clocked pfet on the supply side, wider first-stage pfets, larger stop buffers and a
       delayed clock for the third stage: the setup differs by 4 to 7 ps between polarities at the
       three corners. The hold offset is +1 quarter tap everywhere, from the leading edge's
       truncation of half a tap on average.
     - capff setup deck at three corners (``make mirror-setup``, in the runs folder), and the loop
       bench's calibration at every corner, and the mirror bench's 8 samples at typical in sign-off
       (4.3 to 14.5 ps, CI run of commit b0cc803). Not covered: the crossing ss_n40C_1v71 (R21).
   * - R18
     - One segment is 146, 174 and 116 ps at the typical, slow and fast corners, so four segments
       give 584 ps at typical and 464 ps at fast, short of 600 ps. With five segments at the fast
       corner dir reaches the far repeater 23 ps after the pulse's tail.
     - blocks the alignment rows at the long end
     - The segment is 162, 214 and 115 ps at the three corners, and the loop and mirror benches use
       four segments at typical and slow and six at fast (648, 858 and 694 ps). D grew so that dir
       reaches the far repeater 175 ps after the pulse's tail with six segments at fast. A channel
       too long for the window is a point of the mirror sweep, which expects cal_fail.
     - Loop bench at every corner with at least 600 ps, printing the channel's delay. Mirror bench in
       sign-off at every corner with vdd2 at both ends, printing the die-2 turn margin. The sweep
       (``make mirror-sweep``) at three corners and both vdd2 ends, and the too-long channels of
       10 to 16 segments, recorded in ``runs/mirror_sweep_*``.
   * - R19
     - The whole CI took 63 minutes. The loop bench took 34 to 63 minutes a corner with two 9 GB
       decks at a time, and the fast corner's transistor run took three times the CPU of typical's.
     - may break CI's time
     - The loop bench prints the CPU time and peak memory of every deck it runs. The fast corner's
       slowness was Newton iterations at -40 C, and a time step capped at a hundredth of a period
       halves the line's CPU there. The first transistor probe is placed from the loop's insertion,
       so one probe usually finds the lock.
     - Loop bench figures in every sign-off run, recorded in the runs folder. The spec part of the
       CI run of commit 1a995f6 took 70 minutes, because runs waited for memory in a strict
       first-come queue. Small runs now pass the queue when they fit, and the whole CI run of
       commit 8f243a9 took 63 minutes (spec part 3,389 s). The line bench now runs each group of
       cases on a line cut a few units past its furthest turn, which took its nominal run at typical
       from 1,060 to 655 s of CPU and a mismatch sample from about 300 s and 3.6 GB to 90 s and
       0.9 GB, and the loop's probes take the same cut (9.3 GB to 3.6 GB at typical). Not met yet:
       the CI run of commit b0cc803, with the mirror bench's 14 runs of 4.2 GB added, took 73
       minutes, and a run of commit 165a8c8 about 100 minutes and 25,600 CPU s in its spec part.
       The mirror bench now runs a capture deck and a held deck (138 s against 399 s a run at
       typical), the watchdog bench its shortest cases (about 350 s a corner against 1,273 s), and
       the line bench's carry at unit 61 and its carries under mismatch are recorded make targets.
       The CI run of commit 83e9369 took 73.8 minutes and 19,945 CPU s, spec and faults, with the
       line bench now judging die 2 and every carry at eight phases and the loop counting the logic.
       After R43 to R51 the CI run of commit c5c0211 took 53.1 minutes and 15,230 CPU s (spec part
       2,384 s against 3,379 s, faults 713 s), and its spec part's bench runs printed about 13,500
       CPU s with the netlists' setup now counted.
       After R52 to R54 the CI run of commit bf882f3 took 35.8 minutes and 11,658 CPU s (spec part
       1,813 s, faults 261 s), within the budget of 45 minutes and 15,000 CPU s
       (``runs/ci_bf882f3.txt``). The loop bench at typical now sets the spec part's end. With the
       model's new parameters (R31) and the period capture (R32) added, the CI run of commit edd48f8
       took 41.0 minutes and 14,764 CPU s with a mirror sweep running on the same machine
       (``runs/ci_edd48f8.txt``), and the run of commit 064bcc1 alone 37.3 minutes and 12,837 CPU s
       (``runs/ci_064bcc1.txt``).
   * - R20
     - Crossing ss_n40C_1v71 (slow, cold, low supply), 800 MHz: the interpolator's output is high
       for 63.6% of the period at even codes and 67.7% at odd codes, so its low phase is 32 to 36%.
       The mix node falls in 174 ps but rises in 366 ps, because the two-PMOS pull-up loses more
       than the long starved pull-down at cold.
     - blocks min_phase at that crossing
     - Not made. Four sizings of the mixer's pull-up and pull-down were tried and each broke
       something else (design failures, "Interpolator duty at slow and cold"). Through 600 ps of
       channel the output reaches clk_die2 72.5% high at that crossing.
     - ``make bench-duty CORNER=ss_n40C_1v71`` (``runs/duty_path.txt``) and ``make crossings``.
       The line bench has not run at the crossing.
   * - R21
     - Crossing ss_n40C_1v71: capff needs 68.5 ps of setup for a rising D and 148.3 ps for a falling
       D, so R17's skew returns there (0.9 tap) and the leading edge lands a tap early on odd taps,
       about 45 ps more on the held code. The static phase error estimate there grows from 121 ps to
       about 166 ps.
     - likely blocks static_phase_error at that crossing
     - Not made. Six first stages were tried at the crossing, and none gave equal setup; a
       single-ended tap cannot give it by construction (design failures, "Capture setup skew at
       slow and cold"). A balance sized and checked at every corner and crossing, or a capture of
       one polarity, remains.
     - ``make crossings`` (capff setup). The mirror bench has not run at the crossing. The loop
       cannot lock there, because the mirror, fed from the cdl's distorted output (R20), gives no
       output edges.
   * - R22
     - ss_125C_1v71 with vdd2 at 1.89 V, 600 ps or more of channel: die 2 turns 1865 ps after the
       pulse, while W + D is 2080 ps, so its turn margin beyond W + D is -214 ps (-35 ps at typical).
       Four segments hide it, because dir reaches the far repeater 670 ps after the pulse's tail, but
       a short channel may let die 2's turn meet the far repeater's release.
     - medium
     - Not made yet. The sweep shows the return waiting for the far repeater at short channels
       there (N 13 from 154 to 295 ps, error 126.1 ps at 154 ps, an empty word at 105 ps). Four more
       FO1 stages in each of dly2 and dly2r gave margins of 105 to 126 ps at that corner alone.
       A second attempt built them into both twins and swept 150 to 600 ps at three corners and both
       vdd2 ends: margins of 87 to 497 ps and a largest capture error of 49.0 ps. It is not on main,
       because the added devices redraw the line bench's mismatch samples, and sample 8 then gave a
       shortest phase of 39.67% against the 40% of row min_phase_mismatch in a clean-clone CI run.
       The line's shortest phase needs margin (R25, the interpolator) before die 2's twins change.
     - Mirror bench (supply split, every corner, in sign-off), which prints the turn margin;
       ``runs/mirror_sweep_ss_125C_1v71_vdd2_1.89*.txt``,
       ``runs/mirror_turn_repair_ss_125C_1v71_vdd2_1.89.txt``.
   * - R23
     - ff_n40C_1v89, a channel of 16 segments, longer than W + D: dir flips while the pulse is still
       in the channel, the repeaters send it back, and die 1 captures a clean band at N = 32 with
       cal_fail low. With 12 segments cal_fail rises, but the round trip reads shorter than with 6.
     - high (outside 150 to 600 ps, but a channel too long for the window must end in cal_fail)
     - Made for the case that occurs on the present cells (R59): when the pulse's head has reached
       die 2 and its tail has not, die 2 returns nothing and its floating pad comes back as a step,
       and the mirror clears its capture flops once stop has been high for 1.9 to 4.1 ns. Open where
       the head never reaches die 2: the fragment that comes back dies in the channel in every run,
       and nothing yet rejects one that survives. That needs a mark on die 2's return, such as a
       return stretched by die 2 with a lower bound on its width at die 1 outside the period capture.
     - ``make mirror-clear`` (``runs/mirror_clear.txt``); the sweep at 7 to 16 segments and three
       corners (``runs/mirror_sweep_long_*.txt``), whose points of 10 to 16 segments at tt and ss
       and 11 to 16 at ff end with an empty word.
   * - R24
     - Typical corner, 800 MHz: the power row summed die 1 and die 2 (15.73 mW) and left out the
       logic (1.59 mW estimated), so the IP drew about 17.3 mW against 16 while the row passed. Both
       lines ran all 64 forward units and clocked all 128 select latches, the mirror too after
       calibration.
     - blocks power
     - The row counts the logic, from its synthesised netlist with the activity of a gate-level run
       in maintain at 800 MHz. A forward enable in sixteen groups of four units stops each line four
       units past its furthest turn, the mirror runs whole only while it captures, its capture
       clock is gated with mode (R40), and four kit clock gates hold the logic's still registers.
     - Loop bench at typical: power with the logic and the table by block; ``enable_tb`` and
       ``enable_mirror_tb`` for the enable rule; ``make logic-power``.
   * - R25
     - clk_die2 is the IP's output, but the shortest phase was judged at line_out only. With the codes
       tied clk_die2 was 61.9% high at typical, so its low phase was 38.1%.
     - blocks min_phase at die 2
     - The line bench drives txdrv into 600 ps of channel and die 2's path and judges every case at
       both nodes; the row takes the smaller. The channel driver, die 2's receiver and refbuf were
       balanced (R36). The 47 to 53% aim at die 2 is not met: 56.2% high at typical and 72.5% at
       ss_n40C_1v71, through the interpolator (R20) and the cdl's input mux.
     - Line bench at every corner (``min_phase_line_pct``, ``min_phase_die2_pct``,
       ``die2_high_pct``); ``make bench-duty`` at three corners and four crossings.
   * - R26
     - The line bench swept only one weight step over eight update phases. Turn moves landed at one or
       two phases each, none at phases 0, 2 or 7, and the period move ran at typical only.
     - hides min_phase failures
     - Every carry moves its turn both ways at all eight update phases, checked when the plan is
       built. The carries at units 3 and 30 run in sign-off; the carry at unit 61 on the whole line,
       the carries at units 30 and 61 under mismatch and the period move are recorded make targets,
       because CI's time cannot hold them.
     - Line bench; ``make line-long``, ``make line-sample-carries``, ``make line-period`` at three
       corners, recorded in the runs folder. The carries under mismatch miss: sample 6, a carry at
       unit 61, gives 38.74% at clk_die2 (open, through R25's static duty).
   * - R27
     - The preset load, the channel driver's enable and the release of hold_low came on one clk8
       edge, while each select settled through its own unit's latch over the next reference cycle.
     - glitch on clk_die2 at start-up
     - A SETTLE state of two clk8 cycles after the preset and after a calibrated BOOT, before the
       channel is released. The logic bench's model gives the line one reference cycle of latch
       latency.
     - Logic bench: a check on every release and step; ``make line-preset`` on transistors (R39).
   * - R28
     - Locked near a maintain end, a step past it drops lock and the step back declares it again at
       once, 96 rises and falls in 1,200 controller cycles.
     - loss-of-lock rule
     - The reversal window and the run count are cleared on every loss of lock, in the logic and
       the model.
     - Logic bench ``maintain_low`` and ``maintain_high``: at most one fall and one rise.
   * - R29
     - A cal_fail from the period capture left the mirror at the decoded hold.
     - cal_fail rule
     - Every entry to FAIL loads the reset codes.
     - Logic bench ``period_one_edge``, ``period_uninverted`` and ``period_flops_low``.
   * - R30
     - settling_error_pct compared the model's phase step with the settling run, whose line and
       mirror are behavioural and whose search core is the model's, started from the error in codes
       that the settling run itself produced, so the row could not fail. The model's own calibration
       gave N = 27, 27 and 33 against the transistors' 29, 29 and 35.
     - the row shows nothing
     - In part. The loop bench prints the model's N, hold and fb against ref at the last probe
       code, from the parameters that its own block decks measured, beside the transistor
       calibration and probe of the same run, with their differences (``model_n_difference``,
       ``model_hold_difference``, ``model_probe_fb_difference_ps``). The model times the capture
       from the channel deck, with nothing from the compared calibration (R31). Where ``make loop-settle`` asks for it, the loop bench also
       settles the transistor loop from its own calibration and probes, beside the behavioural
       run: lean cdl and mirror, the product's search core co-simulated, a preset two to three
       fine steps below the lock, and one count along the walk to the lock point for both sides.
       With the model's mirror held on the line's code map it gives 5.0, 7.5 and 5.1% at typical,
       slow and fast (``transistor_settling_error_pct``). The deck takes 699 to 1,028 CPU s a
       corner, about 2,500 s at three corners, which the CI budget cannot carry yet, so the row
       still compares the model with the behavioural settling run (open row model-agreement).
     - Model bench ``model_calib_n_error`` at every corner; the loop bench's printed predictions
       and ``loop_predictions_test.tcl``; ``make loop-settle`` at every corner,
       ``runs/loop_settle_<corner>.txt`` (schematic), outside CI, and ``loop_settle_test.tcl`` and
       the model's settling tests.
   * - R31
     - line_jitter_ps was a constant 3.5 ps, the capture's N a floor formula without the capture's
       start and stop paths, and the odd units' fine steps were the even units'. Later, the line
       jitter and the capture offset were copied through the deck reuse from other benches' runs,
       the offset came from the same calibration that the model's N was compared with, and the
       detector's decision noise was left out, because its aperture came from a noiseless run
       (0.02 to 0.06 ps).
     - model parameters not from benches
     - In part. Every parameter comes from a deck of the model bench at the corner, and the loop
       bench runs the same decks for its own model, but a deck that another bench or corner has run
       unchanged is still copied through the deck store (open row deck-store, R56). The line jitter is the rms
       of fb against ref at the detector from .noise at the path's edges (0.93, 1.30 and 1.11 ps at
       typical, slow and fast). The detector's decision noise is an estimate from .noise of its port
       inverters and arbiter at the bias points of a decision 20 ps from its flip point (0.117,
       0.192 and 0.121 ps), added in quadrature to the line jitter. The capture offset read from
       one word at the loop's channel is gone. The taps cross in pairs, because each even tap rises
       through its minimum tap inverter's PMOS 65 ps late at typical, so one word fixes an offset
       in taps only to two taps (design failures, "Capture offset that held only at the loop's
       channel"). The model now times the capture from pg's pulse: start, tap, the even taps' lag
       and the stop tree, from the tap and clock crossings of the calibration's short capture in
       the model bench's ``channel`` deck (one segment out and back), with nothing from the compared
       calibration. The channel deck's time step is capped at 12.5 ps as the calibration's is,
       because 25 ps made die 2's turn 43 ps long at typical. The model's round trip at the loop's
       channel is then 3132.5, 4235.5 and 2775.7 ps against the transistors' 3132.0, 4234.9 and
       2777.5, and its N and hold are 29 and 59, 29 and 59, and 35 and 71 at typical, slow and fast,
       equal to the transistors'. The model puts the clock 58.7 ps after the last crossing and
       75.5 ps before the next at typical (transistors 56.5 and 77.2), 103.7 and 62.3 at slow
       (101.6 and 63.0) and 71.4 and 34.6 at fast (68.0 and 37.7). The flops' setup is left out,
       so the channel deck's own capture at typical, whose clock lands 9.1 ps after odd tap 15
       crosses, is N 15 in the model against 14 on transistors (a listed miss). The channel deck
       costs 46 to 56 CPU s and 1.9 GB a corner against 19 to 24 s and 0.9 GB, paid by no cut, and
       the loop bench, which runs the same decks, pays it again. The walk measures the fine steps at odd
       unit 1 too, and the model's description ("Phase-domain model", Equations) gives the hold as
       2N + 1, as its code does.
     - Row model_capture; the model tests of N and hold against the recorded calibrations and of
       the channel deck's own capture (a listed miss at typical); ``blocks_test.tcl`` (capture
       fit), ``jitter_line_test.tcl``,
       the model's tests of the decision noise; ``runs/model_capture_timed_*.txt``,
       ``runs/capture_probe_*.txt``, ``runs/line_jitter_corners.txt``,
       ``runs/model_odd_walk_ff_n40C_1v89.txt``.
   * - R32
     - The period capture on transistors (``make mirror-period``, 800 MHz at three corners and
       600 MHz at typical): the running reference leaves 3 to 5 bands in the word, one a high phase,
       and the logic's decode accepted one band, so cal_fail rose at every corner and the coarse
       preset was never loaded. Rounded to whole taps, the period would also put the preset 14 codes
       off at slow and a whole period low at fast.
     - high: no lock from reset
     - A period decoder of its own takes the leading edge at the top of each run below tap 63 and
       the period in quarter taps, 4 (last - first) / (edges - 1) rounded half up, over 14 clk8
       cycles. The sequencer holds the period in 8 bits and adds it as fine codes. The selects still
       change while the reference is high (the last stop pulse is 204 ps at fast), which moves a
       trailing tap and no leading edge.
     - Period bench in sign-off (row period_decoded): 72, 54 and 94 quarter taps, presets 3, 6 and
       4 codes above the loop bench's lock codes (``runs/mirror_period_bench_*.txt``); logic bench
       cases of two and five edges, one edge and two garbled words; ``period_capture_test.tcl``;
       the model's tests.
   * - R33
     - An outage while in FAIL cleared cal_fail and started a calibration.
     - cal_fail rule
     - The exit from FREEZE returns to FAIL while cal_fail is set.
     - Logic bench ``fail_outage``.
   * - R34
     - A recalibration request written while the reference was missing was lost.
     - lost request
     - The request waits until the reference returns.
     - Logic bench ``recalibrate_frozen``; ``recalibrate_clear`` and ``recalibrate_boot`` pass on
       the earlier RTL too.
   * - R35
     - One stray tap in a word with no return stopped the preamble retry.
     - calibration retry
     - The retry tests the filtered band.
     - Logic bench ``no_return_stray_tap``.
   * - R36
     - Typical corner: txdrv added 3.6 points of high time, refbuf 1.0 and rx2 0.4.
     - min_phase at die 2
     - Wider gate pull-ups in txdrv; rx2's and refbuf's first stages moved to mid-swing.
     - ``make bench-duty`` (``runs/duty_path.txt``).
   * - R37
     - txdrv passes the calibration pulse only while en is high, and the sequencer holds txdrv_en
       low in ARM and CAPTURE; the calibration decks drive en from dir and hide it.
     - blocks calibration on the chip
     - Not made. en during calibration must come from dir, or the driver must pass the pulse on
       its own with the pulse path as long as the line's.
     - None yet. A calibration driven by the logic's own txdrv_en at tt_025C_1v80 with four
       segments sends no pulse into the channel and ends in cal_fail. The preamble has no driver to
       the channel either.
   * - R38
     - The retiming flop that F1 and F2 call for is clocked by txdrv's input, which every calibration
       deck holds low, so it would never load, and its state after reset is undefined.
     - blocks F1 and F2
     - Not made. The flop needs a defined state after reset and a clock during calibration.
     - None yet.
   * - R39
     - Typical corner, preset of 80 with the channel held 16 reference cycles: a release inside a
       high phase of line_out gives a first high phase of 191 ps (15.28%) at clk_die2 (253 ps with
       the cells before the duty fix).
     - min_phase at start-up
     - Not made: the release must land in a low phase of the driver's input (F2, R38).
     - ``make line-preset`` (``runs/line_preset_tt_025C_1v80.txt``).
   * - R40
     - After calibration stop follows the channel's return, so the mirror's 64 capture flops and
       stop tree ran at 800 MHz in maintain; the loop decks tied stop low and never counted it.
     - power
     - The stop tree's first stage is a NAND with mode, and the loop decks drive stop from the
       channel driver's receiver.
     - Loop bench power table.
   * - R41
     - A unit whose forward enable is low loads its input less, so taps that drive a held-off spare
       came about 5 ps early at typical.
     - static_phase_error (calibration tap)
     - The pre-delay's spare keeps running and the short cells' spare takes its unit's enable.
     - Model bench parameters against the recorded ones; ``blocks_test``.
   * - R42
     - ss_n40C_1v71, 800 MHz: a detector decision 0.8 ps from the aperture settled late in sclk's
       low phase and moved early 305 ps ahead of the next clk8 rise.
     - controller samples a moving early
     - pd samples its decision on sclk's falling edge.
     - ``make bench-early-record`` at three corners and ss_n40C_1v71 (smallest margin 31.9%); the
       loop bench prints the margins from its transistor run.
   * - R43
     - A deck's printed CPU time was ngspice's analysis time alone, so the netlist's expansion and
       parsing (185 s of the 874 s whole-line transistor run at typical, 45 s of a capture deck) and
       every earlier analysis of a control section were left out. The benches printed about 18,000
       CPU s where sign-off used 19,945.
     - CI's time is misjudged
     - Each deck's figure adds the netlist's loading, expansion and parsing times. A control section
       with several analyses (the detector bench, the jitter bench's noise runs) still prints its
       last analysis alone, and the block measurement takes its children's time from the kernel.
       The budget is judged by the whole run's CPU, which ``.ci/run`` takes from the shell.
     - ``measure_usage.tcl``; the usage table of ``.ci/run``.
   * - R44
     - The mirror's capture deck held 5,094 MOSFETs and 4 GB, although the pulse's front reaches
       tap 31 at typical and tap 39 at fast with 600 ps of channel. The loop's calibration ran the
       same capture for 10 ns. At -40 C gmin stepping failed on it and its fallback took about 3,000
       Newton iterations.
     - may break CI's time
     - The capture keeps 40 taps at typical and slow and 48 at fast, with the cut flops as clock
       loads, returns and latches on the two turned units only and no interpolator. It fails if the
       band reaches its last four kept taps, if no kept tap holds the band, or if a flop reads
       differently 50 ps apart. The held deck puts the shared devices first, so both decks draw the
       same mismatch. Below 0 C the deck goes straight to source stepping. The mirror sweep keeps
       the whole line.
     - ``runs/mirror_short_capture.txt`` (every figure unchanged at three corners except tap_ps at
       slow, 93.00 against 92.99 ps), ``runs/mirror_calib_<corner>.txt``, ``mirror_lean_test.tcl``.
   * - R45
     - ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE device, so the
       watchdog deck stepped finer than any other deck and rejected about 15,000 steps a run.
     - may break CI's time
     - The watchdog deck sets xtrtol to 7. A 50 ps step cap was tried and not kept, because the
       ring then ran 1% slow against the ring-alone deck.
     - ``runs/watchdog_trtol.txt``: freeze moved by at most 2.3 ns, CPU fell 15 to 27%.
   * - R46
     - The block measurement ran 35 reference cycles of line deck and 59 detector runs a corner, and
       it runs nine times in CI (model bench, loop bench, and the predly_units fault). A walk of one
       cycle a code, tried for it, measured edges that the next change overtook and moved two fine
       steps by 0.85 and 0.71 ps at fast.
     - may break CI's time
     - Each code changes on the edge after the previous measured edge and is measured one edge later
       for a weight step, two for a turn move and three for code 0 (26 cycles). The detector's
       bisection starts from a 1 ps bracket around the flip point, and the channel deck stops at
       9 ns.
     - ``blocks_test.tcl`` (the walk's cycles and its checks); ``runs/model_blocks_cut.txt``, every
       parameter within its own noise at three corners.
   * - R47
     - The loop's transistor run kept both whole lines at every corner (710 to 790 CPU s, 9.6 GB),
       so only two corners fit in memory at once.
     - may break CI's time
     - At slow and fast the run cuts both lines four units past the furthest turn, as the probes
       do. Typical kept the whole lines for the power row until R67. At a cut corner the cdl,
       mirror and die-1 powers are printed with names ending in _cut.
     - ``runs/loop_cut_ss_125C_1v71.txt`` against ``runs/loop_whole_ss_125C_1v71.txt``: the same
       residual, die-2 error and static phase error (63.7 ps) in 267 s and 3.7 GB against 728 s and
       9.0 GB; ``loop_power_test.tcl``, ``loop_decks_test.tcl``.
   * - R48
     - The line bench kept four units past each furthest turn, waited for a 100 ps tap at every
       corner and ran three cycles after the last window.
     - may break CI's time
     - One unit past the furthest turn, the waits placed by the corner's tap bound (80, 100 and
       65 ps), two cycles for die 2. Fast keeps 100 steps a period: 50 stalled Newton and 70 moved
       clk_die2's edges by 12 to 17 ps.
     - ``line_measure_test.tcl``; ``runs/line_cut.txt`` (every figure within 0.25 points at
       typical and 0.04 at fast).
   * - R49
     - Typical corner: against a cap of a hundredth of a period, the line bench's cap of a fiftieth
       moves clk_die2's edges by 25 ps on average (32 ps at most) and its shortest phase by 1.8 ps.
     - low: min_phase is judged to about 0.15 points
     - Not made. Every bench that judges die 2 at 50 steps a period carries this error.
     - ``runs/line_cut.txt`` (the cap trials).
   * - R50
     - The settling comparison behind model_agreement moves on changes that should make no
       difference: at fast a probe one code lower moved the settling run's lock from cycle 338 to
       290 and the model's count from 288 to 360, so the row would read 21.6% against 16.3%.
     - model_agreement can fail at random
     - Not made in CI. The transistor settling run under R30 counts along the walk, so its count
       moves by 24 reference cycles a code of lock point, and the loop bench runs it where ``make
       loop-settle`` asks, outside CI for its cost. The behavioural comparison's count also moves
       with the dither's pattern (R66), and the model's count is the mean over eight fixed seeds.
     - ``runs/loop_settle_decks.txt``, ``runs/loop_settle_<corner>.txt``.
   * - R51
     - Mismatch sample 8 at typical: the short capture ended 0.78 ns after its estimated return, and
       flop 24, whose data moved with the stop, read 1.36 V and then 0.59 V in its last 62 ps, so
       the guard stopped the run (clean-clone CI run of commit 6d3e82e).
     - mirror_error_mismatch gives no value
     - The capture's tail grew by 0.5 ns at every process, so a flop caught moving resolves before
       the reads. The product reads the word clk8 cycles later.
     - ``runs/mirror_samples_tail.txt``: all eight samples and both supply ends at typical met
       (0.8 to 12.9 ps); ``mirror_figures_test.tcl``, ``mirror_lean_test.tcl``.
   * - R52
     - The block measurement ran nine times in CI: in the model bench and the loop bench at each
       corner, the same decks with the same figures, and again in the predly_units fault's copy
       (about 1,000 CPU s in the loop bench and 980 s in the fault, run of commit c5c0211).
     - may break CI's time
     - A block deck that has run before, unchanged together with every subcircuit that it
       reaches, the start-up file and ngspice, is copied from ``build/reuse`` instead of run again.
       Paths of the project and the run folder are left out of the key, so another bench and a
       fault's copy find the same run, and a lock makes a second bench wait for the first.
     - ``reuse_test.tcl``; ``runs/reuse_model_tt_025C_1v80.txt`` (a second run copied every deck
       with the same parameters, and the patched copy reran only the channel deck and gave the
       fault's 378 missed points); CI run of commit bf882f3, faults part 261 s against 713 s.
   * - R53
     - The line bench ran its two decks one after the other (27.8 minutes at fast) and the jitter
       bench its 56 noise cases in one deck (10 minutes), and sign-off starts the jitter bench
       last, so the two set the end of CI's spec part at minute 39 (run of commit c5c0211).
     - may break CI's time
     - Both benches run their decks side by side, the jitter bench in four noise decks. The memory
       queue holds the running decks to the machine's cores, and a small run passes a first waiter
       that fits only where it leaves that waiter a core and its memory. The line decks' cut
       netlists are named after their decks, where one shared file would have been rewritten under
       a running deck.
     - ``line_runs_test.tcl``, ``jitter_runs_test.tcl``, ``memory_test.tcl``;
       ``runs/line_ff_n40C_1v89.txt`` (12.8 minutes, every figure as before),
       ``runs/jitter_split_ss_125C_1v71.txt`` (209 s against 602 s, every figure as before).
   * - R54
     - CPU figures that left work out: the jitter bench printed 329 s for a noise deck of 518 s,
       because ngspice's analysis time covers only the last analysis of a control section, and
       CI's usage table took the watchdog bench's deck, printed under the bench's own name, for the
       bench's total and left out about 340 s a corner.
     - the CPU record is wrong
     - The jitter decks' CPU comes from GNU time, and the watchdog deck is printed as ``cosim``.
     - ``jitter_runs_test.tcl``; the usage table of ``runs/ci_bf882f3.txt``.
   * - R55
     - The landing CI of commit 296f768 failed its jitter row at ss_125C_1v71 with ``invalid command
       name "start"``: a change had deleted the procedures that start and finish the bench's noise
       decks outside the line jitter, and only the Tcl tests and the model bench at typical were run
       on it.
     - CI fails
     - The procedures are restored. Every bench script is loaded by a test that fails on a call of a
       command that does not exist.
     - ``scripts_calls_test.tcl``; the jitter bench at ss_125C_1v71 (``runs/ci_296f768.txt``).
   * - R58
     - The period word captured on transistors was never decoded: cal_fail rose at every corner and
       the preset was never loaded.
     - high: no start from reset
     - The decode by the spacing of the leading edges (R32), in the logic, in the period bench
       through the logic's own decoder, and in the model's cold start.
     - Period bench, row period_decoded, met at three corners.
   * - R59
     - tt with 8 and 9 segments, ss with 8, ff with 8 and 10: the calibration decodes N = 27 to 29
       with cal_fail low while the returned pulse never completes. The pulse's head reaches die 2's
       pad before the far repeater turns and its tail does not, so turn2 sees no falling edge, tx2
       stays off, the pad floats high and the reversed repeaters return that level as a step, whose
       rising edge clocks the capture.
     - high: wrong N with no flag
     - A stop held high clears every capture flop (an RC timer emptied whenever stop falls, an
       inverter and the flops' clear), after 1.9, 2.8 and 4.1 ns at ff, tt and ss. The all-zero
       word fails the decode, and the sequencer fails without a retry. Genuine returns last about
       W (287 to 530 ps), and the period capture's reference high phases are shorter than the hold
       time.
     - Sweep at 7 to 16 segments at three corners: 8 to 16 end in cal_fail, 7 still fits W + D and
       calibrates (``runs/mirror_sweep_long_*.txt``, with the runs before the clear in
       ``runs/mirror_sweep_long_before_fix.txt``); 1 and 4 segments at ss and ff
       (``runs/mirror_sweep_range_*.txt``); ``make mirror-clear``; the logic bench's case
       ``held_return``; the mirror bench at tt_025C_1v80 (``runs/mirror_bench_tt_025C_1v80.txt``);
       the period capture at ff_n40C_1v89 (``runs/mirror_period_clear_ff_n40C_1v89.txt``).
   * - R66
     - In the clean-clone CI run of commit 02fa713 the settling run reached lock at 354 reference
       cycles at typical and 362 at fast, past the start of its judging window at 352, so loop_lock
       failed there. A rerun of the deck had raised locked at 323 ns against the CI run's 443 ns,
       and the run was taken to be unrepeatable. Two reruns with the CI run's ngspice settings gave
       waveforms identical byte for byte with the CI run's, so the run repeats. At typical fb lay
       within a fraction of a picosecond of ref at code 84, so the detector's decisions there went
       either way and the dither spanned codes 83 to 85, reversing at every other decision. The
       search declares lock at 8 reversals within 16 decisions, which such a dither reaches only
       after 16 decisions, and the run's 400 cycles covered a two-code dither alone. The same deck
       with xtrtol 7 dithered over two codes and locked at 323 ns, which is the earlier rerun's
       figure, so that rerun probably ran at another truncation tolerance; its settings were not
       recorded.
     - high: a row that passes or fails with the dither's pattern
     - Made. The settling run covers the preset's steps, one more, 16 decisions for the reversals,
       a spare decision and the 48-cycle window, 552 reference cycles, and sets xtrtol 7 as the
       other co-simulated decks do. The behavioural comparison of model_agreement still uses
       this run, and its count moves with the dither's pattern in the same way (R30).
     - ``runs/settle_repeat_tt_025C_1v80.txt`` (the reruns); ``runs/loop_settle_<corner>.txt``
       (lock at 282, 266 and 290 reference cycles); the loop bench at every corner in CI.
   * - R67
     - The loop's transistor run kept both whole lines at typical for the power row alone, 10,000
       MOSFETs, 9 GB and 710 to 860 CPU s in CI, where the cut deck takes about 4.4 GB and 250 to
       350 s. The units past the forward enable add only their static draw (3 and 4 uW at
       ss_125C_1v71). The cut itself, four units past the furthest turn, can end inside an enabled
       forward group (code 96 keeps 18 units, the groups run to unit 19), so up to two switching
       units would be left out of the power.
     - may break CI's time
     - The transistor run cuts both lines at every corner and keeps every enabled forward group. A
       deck of one quiet pair of units of each line (292 MOSFETs, about 7 s and 256 MB) gives the
       static draw of the units past the cut, printed as its own figures and added to the cdl,
       mirror, die-1 and total power.
     - ``loop_power_test.tcl``; ``runs/loop_quiet_units.txt`` (ss_125C_1v71 cut plus quiet units
       against whole lines); ``runs/loop_quiet_tt_025C_1v80.txt`` against
       ``runs/loop_whole_tt_025C_1v80.txt`` at code 85 and hold 59: every power, the residual and
       the static phase error equal, 315 s and 3.5 GB against 797 s and 9.0 GB. Early's margins
       differ by 0.9 ps, because they are taken in the start from 0 V, where the whole lines'
       longer return chains settle later.
   * - R68
     - The capture taps cross in pairs. Each tap is the output of its unit's minimum tap inverter,
       loaded by a capture flop and two latch clocks, and the even taps rise through its PMOS 65,
       74 and 52 ps late at typical, slow and fast, against taps of 69.0, 92.2 and 53.7 ps. N then
       moves two taps at a time, so the calibration resolves the round trip to two taps (138 ps at
       typical, 184 ps at slow), and the mirror's hold can sit a whole tap from half the round trip,
       where the static error's budget allows a quarter tap for the capture's rounding.
     - medium: capture error up to a tap
     - Not made. The tap inverter must drive its load with equal rise and fall, which changes the
       line's unit and so comes with the line's next sizing. The model times the even taps' lag
       (R31), so its N and hold follow the transistors'.
     - ``runs/capture_probe_*.txt`` (tap crossings at one segment and at the loop's channel);
       the mirror bench's capture error rows at every corner, which still pass.
   * - R69
     - Held units never clock their select latches, which had no keeper. 30 ms after reset the
       selects sat at 0.825 V (tt) and 1.707 V (ss_125C_1v71): 19.33 mW at typical, one mirror
       edge in five cycles at slow.
     - high
     - Keeper on the latch output.
     - Hold bench; power row.

Review of the forward enable
----------------------------

The forward enable (R24) changes R12's fix, so it was reviewed before it was built, with the
specification and the changed plan as the only inputs. That reading worked the
override walks and release, the period move both ways from both ends, a die-1 reset while locked,
the preset load, recalibration, loss of reference, the mirror from calibration into maintain and
power-up, and found the line side sound in each. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A transparent-low latch on hold_low in txdrv, as planned, blocks the hold when the reference
       stops with the line output high, so the channel stays high past t_arm, turn2 arms and tx2
       fights txdrv when the clock returns.
     - high
     - Reset and loss of reference must force the hold at once; only its release is retimed. The
       retiming is not built (R38), so hold_low still acts at once in both directions.
     - None yet.
   * - F2
     - A latch closes on the very rising edge it passes, so a release in its closing window cuts the
       first high phase to 375 to 475 ps at the slow corner.
     - low
     - A flop on the falling edge of the driver's input in place of the latch. Not built (R38).
     - ``make line-preset`` shows the runt that it would remove (R39).
   * - F3
     - A recalibration from maintain: CLEAR moves the code to 0 with the channel live.
     - min_phase
     - The sequencer asserts the channel hold on entering CLEAR, a clk8 cycle before the code
       load, and releases it only after SETTLE.
     - Logic bench: the channel is never driven while the line takes more than one fine step.
   * - F4
     - The period move jumps up to 5 units at the fast corner and 600 MHz, the preset up to 35.
     - remark
     - Front plus four is kept. The enable grows on the edge that sends the new select, and the
       jumped branch carries no weight for at least three controller cycles.
     - ``enable_tb``: loads 0 to 300, 420 to 40 and 40 to 480, walks and fine search.
   * - F5
     - A period move inside the lock path would cost 144 to 240 controller cycles.
     - budget
     - The preset error stays below e = 4, so no period move happens before lock.
     - Model bench ``lock_time`` at every corner.
   * - F6
     - A mirror enable one clk8 behind the state leaves the chain quiet when the pulse fires in ARM.
     - lock
     - The mirror's enable is registered from the next state, all ones in every capture state.
     - ``enable_mirror_tb``; a version that takes the present state fails it.
