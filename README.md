# nagskew

nagskew is an all-digital deskew DLL for the clock that die 1 of a stacked pair forwards to die 2.
It runs at 600 to 800 MHz in SKY130 at 1.71 to 1.89 V over -40 to 125 C. The clock crosses one
bidirectional channel of 150 to 600 ps, and die 2 receives it aligned with die 1's own clock.

At reset a pulse measures the channel's round trip. A 64-tap NAND lattice line with a capture flop on
every forward tap (the TDC-embedded mirror) records it, and the mirror is then held at half of it, so
it stands in for the channel inside the loop. A bang-bang detector compares the reference with the
line output after the mirror and steps a coarse NAND lattice line and an 8-step interpolator until
the two agree. Die 2 then sees die 1's edge.

```
 die 1                                                                | channel (bench) | die 2
 clk_ref -> refbuf -+-> cdl (line + interp) -+-> txdrv ==============|== chseg x1..4 ==|==> rx2 -> dly2 -> obuf -> clk_die2
                    |        ^ codes          |        ^ rx           |                 |            |
                    |     bbctl (clk8)        |                       |                 |   dly2r -> tx2 (oe: turn2)
                    |        ^ early          +-> mirror (held at N/2) -> fbbuf -> pd.fb
                    +--------------------------------------------------------> pd.ref
 div8 (TSPC) clocks the controller; wdring clocks the watchdog; pg fires the calibration pulse; predly delays the capture start.
```

## Results

The loop is built on transistors and locks at every corner. Every figure below is from schematics
(no block is drawn yet) and comes from `signoff run signoff/nagskew.toml` in a clean-clone CI run,
at 800 MHz with at least 600 ps of channel: four segments at typical and slow, six at fast, unless a
row says otherwise. The loop's table and the line and hold rows below are from the run of commit
522af08, and the other rows from the run of commit edd48f8 unless they say otherwise. The loop bench works in the specification's
two-run form, because a settle on transistors to lock would take hours (see
[design failures](doc/design_failures.rst)). A settle of 136 reference cycles on a lean transistor
deck, against the model, runs outside CI for its cost (`make loop-settle`, see the datasheet):

1. a transistor calibration (pg, txdrv, the channel segments, the die-2 path, turn2, predly and the
   mirror's capture) that gives N and the mirror's hold code;
2. one or more short runs of the whole loop on transistors (eight reference cycles each, at most
   three), with the cdl held at a code near the estimated lock, driving its real loads, and the
   mirror at its hold code, which give fb against ref at that code; both lines are cut four units
   past their furthest turn, where the product stops their forward chains;
3. a settling run with a behavioural line, interpolator and mirror whose loop delay equals the
   transistors' at the last of those codes, and transistors around the detector (refbuf, fbbuf, pd,
   div8), closed by the co-simulated search core of the product's sequencer and started three
   fine steps from lock;
4. sixteen reference cycles with every block on transistors, their forward enables set as the
   controller sets them, at the upper code of the settled dither, judged over the last ten: the
   divider's count, the detector's sign, die 2 against the reference pin, the margins with which
   clk8 samples the detector, and power by block. Both lines are cut four units past their
   furthest turn, as in the probes, or at the end of the last forward group that either line
   enables where that lies further. A small deck of one quiet pair of units of each line, followed
   for 30 ms from reset, gives the static draw of the units past the cut, which is added to the
   cdl, mirror and die-1 power, and the logic's estimate is added to the IP's total.

| Figure | Unit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| channel segments, and the channel's delay | count, ps | 4, 647.7 | 4, 857.3 | 6, 693.5 | transistor calibration |
| capture leading edge N, mirror hold code | taps, quarter taps | 29, 59 | 29, 59 | 35, 71 | transistor calibration |
| probe codes (fb against ref, ps) | code | 86 (35.9) | 86 (128.9), 80 (-16.1) | 135 (-27.5) | transistor probes |
| lock from 3 fine steps off | reference cycles | 282 | 266 | 290 | settling run |
| settled dither | codes | 84, 85 | 80, 81 | 137, 138 | settling run |
| locked (both runs) | 1 = yes | 1 | 1 | 1 | both runs |
| fb against ref | ps | 19.4 | 4.4 | 12.8 | transistor run |
| static phase error | ps | 24.7 | 62.6 | 53.0 | transistor run |
| power: die 1, die 2, logic, the IP | mW | 7.74, 1.24, 0.683, 9.66 | 7.26, 1.20, 0.530, 8.99 | 9.84, 1.28, 0.983, 12.11 | transistor run, quiet units and logic estimate |
| smallest sampling margin of early at clk8 | % of the period | 33.5 | 31.0 | 36.1 | transistor run |
| model against the settling run | % | 11.5 | 2.9 | 6.4 | settling run and model (mean of eight seeds) |
| CPU time of the whole bench | s | 1031 | 1154 | 1639 | every deck of the bench, netlist setup included; in this run the model bench ran the block decks that both need |
| peak memory of the transistor run | MB | 3756 (16 units) | 3756 (16 units) | 4789 (24 units) | transistor run |
| whole bench, wall clock, memory queue included | s | 1116 | 1433 | 1475 | loop bench |

The limits are 150 ps for the static phase error at every corner and 16 mW for power at typical.
Power at the other corners is printed but not judged. The logic's power is an estimate from its
synthesised netlist on the kit's cell library, with the activity of a gate-level run in maintain at
800 MHz and no clock tree or wires. `locked` is 1 when the settling run reached lock and held it to
its end, and the transistor run showed the right count and a correction of the right sign. The
static phase error is the largest error of die 2 against the reference pin in the transistor run,
plus one fine step for the other code of the dither. The table by block is in the
[datasheet](doc/datasheet.rst). CPU times differ by up to about 20% between runs of the same deck.

![Lock transient](doc/lock_transient.png)

The plot is drawn by `scripts/plot_lock.py` (`make plots`) from the settling run's trace in `runs/`.

### Block benches, the model and the logic

From the CI runs named above, unless the bench column says otherwise. The model's figures come from
parameters that the same run measured.

| Figure | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench |
|---|---|---|---|---|---|
| coarse steps spare at the short end | 2 min | 5.750 | 5.500 | 6.375 | model |
| coarse steps spare at the long end | 2 min | 45.625 | 49.125 | 44.375 | model |
| missed points of the grid | 0 max | 0 | 0 | 0 | model |
| reference cycles from reset to lock at 600 MHz | 2000 max | 536 | 640 | 680 | model |
| capture N of the model and of the transistor calibration (their difference is the row) | 0 max | 29, 29 | 29, 29 | 35, 35 | model |
| line jitter at the detector, a model parameter (estimate) |  | 0.932 ps | 1.302 ps | 1.114 ps | model (jitter bench's decks) |
| period capture on transistors: cal_fail from the logic's decode | 0 max | 0 | 0 | 0 | period (`make mirror-period-bench`) |
| the same: period in quarter taps, and the preset against the loop's lock code |  | 72, 87 / 84 | 54, 87 / 81 | 94, 141 / 137 | period (`make mirror-period-bench`) |
| shortest phase through code steps, worst of line_out and clk_die2 | 40% min | 42.28% (44.50, 42.28) | 45.82% (45.82, 46.33) | 42.29% (44.90, 42.29) | line |
| the same, eight mismatch samples | 40% min | 40.94% to 44.36% |  |  | line |
| clk_die2 high with no step | 47 to 53% aim | 56.03% | 50.84% | 56.82% | line |
| held selects 30 ms after reset, largest distance from the written 0 | 0.1 V max | 0.0000 V | 0.0000 V | 0.0000 V | hold |
| shortest phase of the cdl and the mirror at their lock codes, held selects at that level | 40% min | 43.52% | 46.76% | 43.51% | hold |
| shortest phase, carry at unit 61 on the whole line | 40% min | 42.07% | 48.01% | 42.21% | `make line-long` |
| shortest phase, carries at units 30 and 61 in eight mismatch samples | 40% min | 38.74% to 46.13% (missed) |  |  | `make line-sample-carries` |
| shortest phase through the period move | 40% min | 42.33% | 47.76% | 42.25% | `make line-period` |
| freeze from the last reference edge | 400 ns max | 79.9 | 107.0 | 61.9 | watchdog |
| false flags, 600 to 800 MHz and ring multiples | 0 max | 0 | 0 | 0 | watchdog |
| watchdog ring | 100 to 300 MHz | 180.96 | 136.57 | 242.49 | watchdog |
| added random jitter, longest code (estimate) | 7 ps max at ss |  | 1.205 |  | jitter |
| mirror capture error at vdd2 1.71 and 1.89 V | 150 ps max | 11.7, 23.2 | 26.0, 28.4 | 5.7, 33.5 | mirror |
| mirror capture error, eight mismatch samples | 150 ps max | 0.8 to 12.9 |  |  | mirror |

The mirror bench's capture error is its magnitude. The line and mirror benches' mismatch samples
are new draws since the decks were cut (mismatch is drawn device by device in netlist order), so
they differ from earlier runs. The carries at units 30 and 61 under mismatch were recorded before
the line's cut.

The period rows come from `signoff sim` of the period bench on the logic's period decoder, after
that CI run (``runs/mirror_period_bench_*.txt``). The preset uses the hold and lock code of the
loop bench in the CI run of commit bf882f3. With the period decoded in quarter taps and the
decoder's 14 controller cycles counted, the model bench gives 560, 640 and 656 reference cycles to
lock at typical, slow and fast, with at least 5.25 coarse steps spare and no missed point
(``runs/model_period_decode_*.txt``).

The logic bench (Icarus, against a model of the analog path) makes 39,185 checks with no failure,
and the reset test finds no unknown output after reset. The planted faults are the swapped
interpolator inputs (caught by the line bench's step table in one deck of the samples' cases,
`make line-steps`), twice the pre-delay's units (the model's missed points) and the period move
that carries with weight (logic bench). All three were caught in that run.

The jitter figure is an estimate from .noise at the bias points of every edge and the edge slopes,
because ngspice's devices are silent in a transient.

Outside the specification's three corners, `make crossings` runs the shortest block benches, capff's
setup and a calibration at ss_n40C_1v71, ff_125C_1v71, ss_125C_1v71 with low passives and
ff_n40C_1v89 with high passives (records in `runs/`), and `make bench-duty` measures the high share
after every stage at each of them. At slow and cold the interpolator's output is 64 to 68% high and
clk_die2 arrives 72.5% high, and capff's setup differs by 80 ps between the two polarities. Both are
open design failures (R20 and R21 in the design review), with the attempts made on each in the
design failures. At ss_n40C_1v71 the loop cannot lock, because the mirror, fed from the cdl's
distorted output, gives no output edges and the detector sees no feedback. The loop has not run at
the other crossings, and the line and mirror benches have not run at any.

### CI time

The whole CI must fit 15,000 CPU seconds and 45 minutes on 8 cores. The latest clean-clone run, of
commit 0cd0f00 with nothing else on the machine, took 37.1 minutes and 13,561 CPU seconds in all,
and ended in `SIGNOFF OPEN` with every row met that is not on the open list (``runs/ci_0cd0f00.txt``),
every figure of the tables above as in the run of commit 522af08 (38.9 minutes, 14,048 CPU seconds,
``runs/ci_522af08.txt``). Sign-off's spec part took 1,768 s and its faults 332 s, all three caught.
Against the run of commit 68ac58f (33.7 minutes, 12,527 CPU seconds, ``runs/ci_68ac58f.txt``), the
hold bench adds about 490 s, the select latch's keeper adds three transistors to each of the lines'
136 latches, and the loop bench runs the model's phase step with eight seeds. The two runs of this
code differ by about 500 CPU seconds, so the budget keeps about 950 to 1,450 s, which a machine 7 to
11% slower than this one would use up. Sign-off's spec part took 1,655 s and its faults
270 s in the run of commit 68ac58f. Against the run of commit
02fa713 (35.4 minutes, 13,131 CPU seconds, ``runs/ci_02fa713.txt``), the loop's transistor run cuts
its lines at typical too and adds the quiet units' draw from a small deck (R67), the model bench's
channel deck times the capture (R31), and the settling run is longer but takes xtrtol 7 (R66).
The run of commit 02fa713 ended in `SIGNOFF FAIL`, because its settling runs at typical and fast
reached lock past the judging window. The clean-clone run of commit
064bcc1, with nothing else on the machine, took 37.3 minutes and 12,837 CPU seconds in all, and
ended in `SIGNOFF OPEN` with every row met that is not on the open list (``runs/ci_064bcc1.txt``).
Sign-off's spec part took 1,860 s and its faults 258 s, all three caught. The bench runs printed
11,838 CPU seconds in the spec part: loop 4,034, line 3,379, model 1,504, mirror 1,335, watchdog
834, jitter 413, period 312 and logic 27. The block decks are counted in whichever of the model and
loop benches ran them first. The run of commit edd48f8, the same benches with a
mirror sweep sharing the machine in its first 15 minutes, took 41.0 minutes and 14,764 CPU seconds
(``runs/ci_edd48f8.txt``), so a loaded machine leaves only about 240 s of the CPU budget. Against
the run of commit bf882f3 (35.8 minutes, 11,658 CPU seconds, ``runs/ci_bf882f3.txt``), the model
bench gained the capture offset, the odd units' fine steps and the line jitter at every corner,
the period capture came into sign-off, and the predly_units fault reruns the calibration deck that
its patch changes.

Against the run of commit c5c0211 (53.1 minutes, 15,230 CPU seconds), three changes brought it within
the budget (R52 to R54 in the design review). A block measurement deck that has run before, unchanged
together with every subcircuit that it reaches, is copied from `build/reuse` instead of run again, so
the model and loop benches measure the blocks once a corner, and a fault reruns only the decks that
its patch changes. The line bench runs its decks side by side and the jitter bench its noise cases in
four decks side by side, through a memory queue that also holds the running decks to the machine's
cores. The loop bench sets the spec part's end: at fast it ended at minute 31 and at typical at
minute 25, where its whole-line transistor run of 9.0 GB waits for memory while the line decks run. `.ci/run` prints
every bench run's CPU and peak memory after sign-off, and the whole run's CPU and wall time at the
end.

## Running it

You need ngspice 45 with XSPICE and its `ivlng` co-simulation library, Icarus Verilog 13, Yosys
with `read_slang`, OpenSTA (`sta`), Tcl 8.6 with tcllib, GNU time, Python 3 with its venv module,
the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `make venv` (part
of `make all`) installs NumPy and SciPy into `build/venv`, and the benches run the model from there.
Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands on the list of open items in `signoff/pending`.

Every bench runs at one corner with `CORNER=` (default `tt_025C_1v80`), one ngspice thread a run.
Runs that need more than about a gigabyte queue for memory through `scripts/memory.tcl`, so you can
start several at once. No more runs than the machine has cores (or `NAGSKEW_CORES`) run at once,
because a bench may start its decks side by side. A block measurement deck that has run before,
unchanged with every subcircuit that it reaches, is copied from `build/reuse` instead of run again.

| Command | What it does |
|---|---|
| `make test` | the Tcl measurement procs, the logic testbenches (enable rule included), synthesis of the logic, the watchdog testbench and the model's unit tests |
| `make loop` | calibration, probes, settling run and transistor run of the whole loop, with power by block |
| `make model` | every block measured at the corner, then the phase-domain model over the grid |
| `make loop-settle` | the loop bench at one corner with a settle of the transistor loop beside its behavioural one (lean cdl and mirror, the controller co-simulated) from two to three fine steps below the lock, against the model's prediction from its own parameters, recorded in `runs/` |
| `make capture-probe` | the crossing times of every capture tap and flop clock inside the calibration decks at one process (`PROCESS=tt`, `SEGMENTS="1 4"`), outside CI |
| `make line` | the transistor cdl through code steps, carries, overrides and resets (nominal run) |
| `make line-period`, `make line-long`, `make line-preset` | the move by one period, the carry at unit 61 on the whole line, and the release of the channel after a preset, on the transistor line judged at line_out and clk_die2, recorded in `runs/` |
| `make line-sample-carries` | the carries at units 30 and 61 in eight mismatch samples at typical, recorded in `runs/` |
| `make hold`, `make hold-record [HOLD_AT=temp=125]` | a held pair of units followed for 30 ms from reset, then the cdl at its lock code and the mirror at its hold with the held selects at that level; `HOLD_AT` moves the corner's temperature or supply to reach a crossing; the record goes to `runs/` |
| `make watchdog` | loss of reference on transistors with the watchdog logic co-simulated |
| `make watchdog-sweep` | the same over 600 to 800 MHz in 10 MHz steps, recorded in `runs/` |
| `make jitter` | added random jitter, an estimate from .noise and edge slopes |
| `make mirror`, `make mirror-record`, `make mirror-setup`, `make mirror-sweep`, `make mirror-split`, `make mirror-clear` | the calibration capture and the held mirror against the channel, its record, capff's setup by polarity, the channel sweep, the split decks against the single deck, and the clear of the capture by a held stop |
| `make mirror-period [PERIOD_MHZ=...]`, `make mirror-period-bench` | the period capture on the running reference, decoded by the logic's period decoder, with its preset against the loop bench's lock code, and the period bench as sign-off runs it, both recorded in `runs/` |
| `make logic-bench` | the logic's testbench around the analog model and the reset test, as sign-off runs them |
| `make logic-power` | power of the logic from its synthesised netlist with the activity of a gate-level run in maintain (OpenSTA estimate), recorded in `runs/` |
| `make logic-bench-corners` | the logic bench with each corner's parameter file, recorded in `runs/` |
| `make crossings [CROSSING=...]` | the shortest block benches at the range crossings, recorded in `runs/` |
| `make bench-<deck>`, `make bench-record` | the block decks in `bench/` (div8, interp_steps, latch, line_steps, pd, refbuf, wdring) |
| `make bench-duty`, `make bench-early`, `make bench-early-record` | the high share after every stage from refbuf to clk_die2, and the margins with which clk8 samples the detector, at a corner or crossing |
| `make calib` | the transistor calibration with 1 and 4 segments, recorded in `runs/` |
| `make signoff` | `signoff run signoff/nagskew.toml`, every bench at every corner |

CI (`.ci/run`) installs its packages, builds everything, runs `make test` and then `signoff run` on
each configuration in `signoff/`, and prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, on kit devices |
| `bench/` | ngspice decks of the block benches |
| `rtl/`, `tb/` | SystemVerilog logic (sequencer, watchdog, registers, code map, capture and period decode) and its testbenches |
| `model/` | the phase-domain model in Python, with its own guide |
| `scripts/` | Tcl: measurement procs, the benches, block measurements and the memory queue |
| `mk/` | make targets of each block and bench |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `runs/` | recorded results of runs too long for CI |
| `doc/` | the datasheet, the design review table and notes on design failures |
| `tests/` | test inputs written here (`cases/`), taken from elsewhere (`fixtures/`), and planted faults (`faults/`) |
