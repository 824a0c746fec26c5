# Recorded runs

Results of runs that are too long for CI, or that CI repeats but does not keep. Each file names the
command that made it. All of them come from schematics.

| File | Made by | Contents |
|---|---|---|
| `calib_tt.txt` | `make calib` (`scripts/calib.tcl`) | transistor calibration at tt_025C_1v80 with 1 and 4 segments: W, D, round trip, pulse width at every repeater in both directions, dir at the far repeater against the returned edge, die-2 turn |
| `loop_tt_025C_1v80_trace.csv` | the `loop` bench (`scripts/loop.tcl`) in CI, copied from its run folder | the settling run at typical, once a reference cycle: fb against ref and the controller's code |
| `loop_signoff.txt` | the `loop` bench inside `signoff run signoff/nagskew.toml` in CI | every figure the bench printed at the three corners, with the CPU time and peak memory of each deck |
| `loop_make_loop.txt` | `make loop` at one corner at a time, before that CI run | the same figures from single-corner runs, one of them made before the last two changes to the bench |

`calib_tt.txt` was recorded before the line's supply port was renamed (see the design failures), so
its capture words are all zeros and its N is an estimate from the predly taps. Its pulse widths, dir
timing, round trips and turn margins stand. The loop bench repeats the calibration with a working
capture at every corner.
