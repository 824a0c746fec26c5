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
(no block is drawn yet) and comes from the `loop` bench of `signoff run signoff/nagskew.toml` in a
clean-clone CI run of commit b0cc803, at 800 MHz with at least 600 ps of channel: four segments at
typical and slow, six at fast. The bench works in the specification's two-run form, because a settle
on transistors would take hours (see [design failures](doc/design_failures.rst)):

1. a transistor calibration (pg, txdrv, the channel segments, the die-2 path, turn2, predly and the
   mirror's capture) that gives N and the mirror's hold code;
2. one or more short runs of the whole loop on transistors (eight reference cycles each, at most
   three), with the cdl held at a code near the estimated lock, driving its real loads, and the
   mirror at its hold code, which give fb against ref at that code; both lines are cut four units
   past their furthest turn, because only the forward chain switches beyond it;
3. a settling run with a behavioural line, interpolator and mirror whose loop delay equals the
   transistors' at the last of those codes, and transistors around the detector (refbuf, fbbuf, pd,
   div8), closed by the co-simulated search core of the product's sequencer and started three
   fine steps from lock;
4. sixteen reference cycles with every block on transistors, at the upper code of the settled
   dither, judged over the last ten: the divider's count, the detector's sign, die 2 against the
   reference pin, and power.

| Figure | Unit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| channel segments, and the channel's delay | count, ps | 4, 648.2 | 4, 857.8 | 6, 694.2 | transistor calibration |
| capture leading edge N | taps | 29 | 29 | 35 | transistor calibration |
| round trip | ps | 3116.7 | 4213.8 | 2765.0 | transistor calibration |
| NAND tap | ps | 69.68 | 93.00 | 54.30 | transistor calibration |
| mirror hold code | quarter taps | 59 | 59 | 71 | capture decode |
| die-2 turn beyond W + D | ps | 71.8 | 69.2 | 34.3 | transistor calibration |
| probe codes (fb against ref, ps) | code | 86 (7.4) | 86 (82.5) | 135 (-47.8) | transistor probes, lines cut to 16, 16 and 22 units |
| lock from 3 fine steps off | reference cycles | 258 | 290 | 258 | settling run |
| settled dither | codes | 85, 86 | 82, 83 | 138, 139 | settling run |
| right count and right sign | 1 = yes | 1, 1 | 1, 1 | 1, 1 | transistor run |
| locked (both runs) | 1 = yes | 1 | 1 | 1 | both runs |
| fb against ref | ps | 7.6 | 8.1 | 9.3 | transistor run |
| die 2 against the reference pin, mean | ps | -16.6 | -45.4 | 22.4 | transistor run |
| static phase error | ps | 35.2 | 70.0 | 36.8 | transistor run |
| power of every transistor block | mW | 15.73 | 14.74 | 17.86 | transistor run |
| CPU time: calibration, first probe, settling, transistor run | s | 96, 148, 251, 612 | 88, 104, 229, 506 | 134, 163, 313, 714 | each run |
| peak memory of the calibration and the probe | MB | 3611, 3627 | 3611, 3627 | 3648, 4381 | calibration, probe |
| peak memory of the transistor run | MB | 9617 | 9617 | 9663 | transistor run |
| model against the settling run | % | 0.0 | 0.0 | 0.0 | settling run and model |
| whole bench, wall clock, memory queue included | s | 2982 | 1637 | 2266 | loop bench |

The limits are 150 ps for the static phase error at every corner and 16 mW for power at typical.
Power at the other corners is printed but not judged. CPU times differ by up to about 20% between
runs of the same deck, with the load on the machine, and the wall clock includes the waits in the
memory queue. That CI run took 73 minutes on 8 cores and ended in `SIGNOFF OPEN` (spec part
3,589 s, faults 718 s), over the 60 minutes that the project allows: the mirror bench's 14 runs of
4.2 GB joined it, and the line bench's whole-line decks started late behind them. The run of commit
8f243a9 before these changes took 63 minutes.

`locked` is 1 when the settling run reached lock and held it to its end, and the transistor run
showed the right count and a correction of the right sign. The static phase error is the largest
error of die 2 against the reference pin in the transistor run, plus one fine step for the other code
of the dither. Power covers every block of die 1 and die 2 on transistors, by block in the
[datasheet](doc/datasheet.rst), and leaves out the bench's channel and the logic.

![Lock transient](doc/lock_transient.png)

The plot is drawn by `scripts/plot_lock.py` (`make plots`) from the settling run's trace in `runs/`.

### Block benches, the model and the logic

These figures come from the clean-clone CI runs of commits 8f243a9 and b0cc803 on the schematics,
which gave the same model, watchdog and jitter figures, and the rows marked otherwise. The model's are model
figures from parameters that the same run measured.

| Figure | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench |
|---|---|---|---|---|---|
| coarse steps spare at the short end | 2 min | 6.0 | 6.25 | 7.25 | model |
| coarse steps spare at the long end | 2 min | 44.9 | 48.3 | 43.9 | model |
| missed points of the grid | 0 max | 0 | 0 | 0 | model |
| reference cycles from reset to lock at 600 MHz | 2000 max | 624 | 640 | 704 | model |
| shortest output phase through code steps | 40% min | 42.95% | 44.38% | 43.59% | line |
| shortest output phase through the period move | 40% min | 42.96% | not run | not run | line (`make line-period`) |
| freeze from the last reference edge | 400 ns max | 81.8 | 107.3 | 61.4 | watchdog |
| false flags, 600 to 800 MHz and ring multiples | 0 max | 0 | 0 | 0 | watchdog |
| watchdog ring | 100 to 300 MHz | 181.1 | 136.6 | 243.1 | watchdog |
| added random jitter, longest code (estimate) | 7 ps max at ss | 0.87 (single run) | 1.21 | not run | jitter |
| capture flop setup, rising and falling D | | 66.5, 70.7 | 89.8, 95.2 | 46.9, 53.9 | `make mirror-setup` |
| mirror capture error at vdd2 1.71 and 1.89 V | 150 ps max | 22.1, 13.3 | 41.5, 12.6 | 5.6, 23.4 | mirror |
| mirror capture error, eight mismatch samples | 150 ps max | 4.3 to 14.5 | | | mirror |

The logic bench (Icarus, against a model of the analog path at typical) makes 16,649 checks with no
failure, and the reset test finds no unknown output after reset. The line bench's mismatch samples
run the low-end case set on a line cut to ten units, and the eight gave 40.18% to 43.89% at typical
in the CI run of commit b0cc803. Each group of cases now runs on a line cut a few units past its
furthest turn (see the datasheet): the nominal runs took 623, 571 and 1031 s of CPU and a sample 57
to 90 s at 931 MB. With the patch `tests/faults/line_swapped_mix.patch` the samples fall to 14.95%
and 34.98% (a `signoff sim` run on a patched copy), and sign-off's fault entry on the mismatch row
caught it in that CI run.

The loop bench compares the model with its settling run on the settling from the preset
(`settling_error_pct`, limit 20%). In the CI run of commit b0cc803 the two agreed exactly at every
corner: 264, 296 and 264 reference cycles to lock at typical, slow and fast (model figures from
parameters that the same run measured, loop figures from the settling run with behavioural lines
fitted to the transistor probes).

The jitter figure is an estimate from .noise at the bias points of every edge and the edge slopes,
because ngspice's devices are silent in a transient. Power of the logic, estimated from its
synthesised cells with OpenSTA, is 1.59 mW at typical (`make logic-power`), which the power row
does not count yet.

Outside the specification's three corners, `make crossings` runs the shortest block benches, capff's
setup and a calibration at ss_n40C_1v71, ff_125C_1v71, ss_125C_1v71 with low passives and
ff_n40C_1v89 with high passives (records in `runs/`). Every block works at the last three. At slow
and cold the interpolator's output is 64 to 68% high, so its low phase is under the 40% that the
shortest-phase row asks, and capff's setup differs by 80 ps between the two polarities. Both are
open design failures (R20 and R21 in the design review).

The mirror bench now holds the calibration capture and the held mirror in one lean deck (4.2 GB,
about 5 CPU minutes at typical) and is in the sign-off configuration. Its figures in the table come
from the CI run of commit b0cc803, and the capture error is the magnitude. At high vdd2 die 2 turns sooner than
W + D at the slow and typical corners, and a channel longer than W + D gives a false capture at the
fast corner; both are open design failures (R22 and R23 in the design review).

## Running it

You need ngspice 45 with XSPICE and its `ivlng` co-simulation library, Icarus Verilog 13, Yosys
with `read_slang`, OpenSTA (`sta`), Tcl 8.6 with tcllib, GNU time, Python 3 with NumPy and SciPy,
the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands on the list of open items in `signoff/pending`.

Every bench runs at one corner with `CORNER=` (default `tt_025C_1v80`), one ngspice thread a run.
Runs that need more than about a gigabyte queue for memory through `scripts/memory.tcl`, so you can
start several at once.

| Command | What it does |
|---|---|
| `make test` | the Tcl measurement procs, the logic testbenches (enable rule included), synthesis of the logic, the watchdog testbench and the model's unit tests |
| `make loop` | calibration, probes, settling run and transistor run of the whole loop, with power by block |
| `make model` | every block measured at the corner, then the phase-domain model over the grid |
| `make line` | the transistor cdl through code steps, carries, overrides and resets (nominal run) |
| `make line-period`, `make line-long`, `make line-preset` | the move by one period, the carry at unit 61 on the whole line, and the release of the channel after a preset, on the transistor line judged at line_out and clk_die2, recorded in `runs/` |
| `make line-sample-carries` | the carries at units 30 and 61 in eight mismatch samples at typical, recorded in `runs/` |
| `make watchdog` | loss of reference on transistors with the watchdog logic co-simulated |
| `make watchdog-sweep` | the same over 600 to 800 MHz in 10 MHz steps, recorded in `runs/` |
| `make jitter` | added random jitter, an estimate from .noise and edge slopes |
| `make mirror`, `make mirror-record`, `make mirror-setup`, `make mirror-sweep`, `make mirror-split` | the calibration capture and the held mirror against the channel, its record, capff's setup by polarity, the channel sweep, and the split decks against the single deck |
| `make logic-bench` | the logic's testbench around the analog model and the reset test, as sign-off runs them |
| `make logic-power` | power of the logic from its synthesised netlist with the activity of a gate-level run in maintain (OpenSTA estimate), recorded in `runs/` |
| `make logic-bench-corners` | the logic bench with each corner's parameter file, recorded in `runs/` |
| `make crossings [CROSSING=...]` | the shortest block benches at the range crossings, recorded in `runs/` |
| `make bench-<deck>`, `make bench-record` | the block decks in `bench/` (div8, interp_steps, line_steps, pd, refbuf, wdring) |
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
| `rtl/`, `tb/` | SystemVerilog logic (sequencer, watchdog, registers, code map, capture decode) and its testbenches |
| `model/` | the phase-domain model in Python, with its own guide |
| `scripts/` | Tcl: measurement procs, the benches, block measurements and the memory queue |
| `mk/` | make targets of each block and bench |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `runs/` | recorded results of runs too long for CI |
| `doc/` | the datasheet, the design review table and notes on design failures |
| `tests/` | test inputs written here (`cases/`), taken from elsewhere (`fixtures/`), and planted faults (`faults/`) |
