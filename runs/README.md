# Recorded runs

Results of runs that are too long for CI, or that CI repeats but does not keep. Each file names the
command that made it. All of them come from schematics, except the logic's power, which is an
estimate from its synthesised cells.

| File | Made by | Contents |
|---|---|---|
| `calib_tt.txt` | `make calib` (`scripts/calib.tcl`) | transistor calibration at tt_025C_1v80 with 1 and 4 segments: W, D, round trip, pulse width at every repeater in both directions, dir at the far repeater against the returned edge, die-2 turn |
| `loop_tt_025C_1v80_trace.csv` | the `loop` bench (`scripts/loop.tcl`) in CI, copied from its run folder | the settling run at typical, once a reference cycle: fb against ref and the controller's code |
| `loop_signoff.txt`, `mirror_signoff.txt` | the `loop` and `mirror` benches inside `signoff run signoff/nagskew.toml` in the CI run of commit c5c0211 | every figure the benches printed at their corners, samples and supply-split runs, with the CPU time, peak memory and power by block of each deck |
| `model_parameters_<corner>.txt` | the `model` bench, copied from its run folder (typical from that CI run, slow and fast from `make model`) | every block parameter measured at the corner, the input of `make plots`' delay against code |
| `jitter_ss_125C_1v71.txt` | the `jitter` bench in that CI run, copied from its run folder | the estimate and its contributors by stage type, the input of `make plots`' jitter by source |
| `bench_tt.txt` | `make bench-record` | every block deck in `bench/` at tt_025C_1v80 |
| `capff_setup.txt` | `make mirror-setup` at each corner | capff's setup for a rising and a falling D at three corners |
| `mirror_ff_n40C_1v89.txt`, `mirror_ss_125C_1v71.txt` | `make mirror-record CORNER=...` | the mirror bench's one deck at that corner with vdd2 at 1.71 and 1.89 V: N, hold, capture error, channel delay, turn margin, dir against the pulse's tail |
| `mirror_lean_tt_025C_1v80.txt` | `make mirror-compare CORNER=tt_025C_1v80` | the lean capture deck against the whole mirror at typical: capture word, N, hold, round trip, capture error |
| `mirror_segments.txt` | `make mirror-segments` | delay of a short channel segment of 1 to 4 sections between two whole ones, at three corners |
| `mirror_sweep_ff_n40C_1v89.txt` | `make mirror-sweep CORNER=ff_n40C_1v89 MIRROR_POINTS="16 12"` | two channels too long for the window at the fast corner, one of which gave a false capture |
| `line_period_<corner>.txt`, `line_long_<corner>.txt`, `line_preset_tt_025C_1v80.txt` | `make line-period`, `make line-long`, `make line-preset` at that corner | the move by one period on 20 units, the carry at unit 61 on the whole line, and the channel's release after a preset of 80 at each update phase, judged at line_out and clk_die2, with every fine step |
| `line_sample_carries_tt_025C_1v80.txt` | `make line-sample-carries` | the carries at units 30 and 61 in eight mismatch samples at typical |
| `line_tt_025C_1v80.txt`, `line_ss_125C_1v71.txt` | `signoff sim` of the line bench when it first judged clk_die2, on the cells before the duty fix | every figure of the nominal runs and, at typical, two samples |
| `line_enable_tt_025C_1v80.txt`, `loop_enable_tt_025C_1v80.txt`, `loop_enable_ss_125C_1v71.txt` | `signoff sim` of the line and loop benches when the forward enable was added, before the later cell changes | every figure, power by block with the logic counted |
| `watchdog_sweep_ss_125C_1v71.txt` | `make watchdog-sweep CORNER=ss_125C_1v71` | 600 to 800 MHz in 10 MHz steps, clk8 at 1x and 1/2x of the ring, 1 us stops and 50 us divider holds at each level |
| `logic_power_tt.txt` | `make logic-power` | the logic's cells, flops and power at typical, an OpenSTA estimate from the synthesised netlist with the activity of a gate-level run in maintain at 800 MHz |
| `logic_bench_corners.txt` | `make logic-bench-corners` | the logic bench with the typical, slow and fast parameter files |
| `duty_path.txt`, `duty_checks_tt.txt` | `make bench-duty CORNER=...` at three corners and four crossings, and the checks beside it | the high share after every stage from refbuf to clk_die2 before and after the driver fix, the interpolator's steps and the mirror bench at typical |
| `early_timing.txt`, `pd_sampled_decision.txt` | `make bench-early-record`, and the detector bench at three corners and ss_n40C_1v71 | the margins on either side of clk8's rising edge, and the detector's offset, hysteresis and aperture with the sampled decision |
| `mirror_split_<corner>.txt`, `mirror_split_bench.txt` | `make mirror-split CORNER=...`, and `signoff sim` of the mirror bench on the split decks | the single deck against the capture and held decks on the same channel, and every figure of six runs on the split decks |
| `watchdog_cut.txt` | `signoff sim` of the watchdog bench before and after its cut | every figure, CPU and memory of each deck |
| `crossings_<crossing>.txt` | `make crossings` (`scripts/crossings.tcl`) | the shortest block benches, capff's setup and a calibration at a range crossing, judged, with misses and notes |
| `loop_make_loop.txt` | `make loop` at one corner at a time | the loop bench's figures at each corner with the channel of at least 600 ps, the power table by block included |
| `hold_<corner>.txt`, `hold_ff_n40C_1v89_temp125.txt`, `hold_ss_125C_1v71_temp-40.txt` | `make hold-record CORNER=...`, with `HOLD_AT=temp=125` or `HOLD_AT=temp=-40` for the crossings ff_125C_1v89 and ss_n40C_1v71 | a held pair of each line's units followed for 30 ms from reset (selects at 10 us to 30 ms, a unit's draw), then the cdl at its lock code and the mirror at its hold with the held selects at that level: edges and shortest phases, CPU and memory |
| `hold_before_keeper_<corner>.txt` | the same on commit 334065b, whose select latch has no keeper | the selects lost to leakage and the lines' output phases with them |
| `loop_before_keeper_tt_025C_1v80.txt` | `signoff sim` of the loop bench at typical on commit 334065b | every figure, with the quiet units' draw taken at the 30 ms level of selects that have no keeper |
| `bench_latch.txt` | `make bench-latch CORNER=...` at three corners and two crossings, and at three corners on the latch without its keeper | the time to write a 1 and a 0 from the tap's rise, and the loss of a held 1 and 0 over 30 ms |

`calib_tt.txt` was recorded before the line's supply port was renamed (see the design failures), so
its capture words are all zeros and its N is an estimate from the predly taps. Its pulse widths, dir
timing, round trips and turn margins stand. The loop bench repeats the calibration with a working
capture at every corner.
| `model_blocks_cut.txt` | `signoff sim` of the model bench at three corners before and after the cut of the block measurement | every parameter and model figure, the CPU time and Newton iterations of each deck |
| `fault_predly_units_tt_025C_1v80.txt` | the model bench at typical in a copy patched with the planted predly_units fault | the parameters and figures with predly built at twice its units |
| `mirror_short_capture.txt` | `signoff sim` of the mirror bench before and after the short capture, at three corners and two samples | every figure, the capture deck's MOSFETs, memory, CPU time and Newton iterations |
| `mirror_calib_<corner>.txt` | `make mirror-calib CORNER=...` | the loop bench's calibration on the short capture: N, hold, tap, round trip, W, D, turn margin |
| `watchdog_trtol.txt` | `signoff sim` of the watchdog bench before and after its trtol is set back to 7 | every figure, CPU time and iterations of each deck at three corners |
| `loop_cut_ss_125C_1v71.txt`, `loop_cut_ff_n40C_1v89.txt`, `loop_cut_ff_n40C_1v89_first.txt`, `loop_cost_tt_025C_1v80.txt` | `signoff sim` of the loop bench at that corner | every figure and each deck's CPU and memory, with the transistor run on cut lines at ss and ff |
| `loop_quiet_units.txt` | the quiet units' deck alone at three corners (command in its header) | the static draw of the units past the cut of each line, with CPU and memory |
| `loop_quiet_tt_025C_1v80.txt` | `signoff sim` of the loop bench at typical with the transistor run on cut lines and the quiet units' deck | every figure against the whole-line run at the same code |
| `loop_whole_ss_125C_1v71.txt`, `loop_whole_tt_025C_1v80.txt` | the transistor deck with whole lines at the cut run's code and hold (command in its header) | the figures and power by block to set against the cut run |
| `loop_settle_decks.txt` | ngspice on settling decks from one preset and fit, at three corners | iterations, CPU, memory and settle figures with and without the bridges and saved nodes |
| `line_cut.txt` | `signoff sim` of the line bench before and after its cut at tt and ff, after at ss, and `scripts/line.tcl` alone for eight samples and the swapped-mix fault | every figure, with the MOSFETs, Newton iterations and CPU of each deck, and the time-step cap trials |
| `mirror_samples_tail.txt` | `signoff sim` of the mirror bench at typical with its eight samples, after the short capture's tail grew | every figure of the ten runs, CPU and memory |
| `reuse_model_tt_025C_1v80.txt` | `signoff sim` of the model bench at typical twice, and once in a copy patched with the predly_units fault, on one store of kept deck runs | every figure and parameter, and the CPU of each deck (0 where the run was copied) |
| `line_ff_n40C_1v89.txt` | `signoff sim` of the nominal line bench at fast with its two decks side by side | every figure against the one-after-the-other run of CI, each deck's CPU and memory, the wall time |
| `jitter_split_ss_125C_1v71.txt` | the jitter bench in the CI run of commit c5c0211, and `signoff sim` of it with four noise decks side by side | every figure with one noise deck and with four, each deck's CPU seconds, peak memory and wall time |
| `loop_settle_<corner>.txt` | `make loop-settle CORNER=...` (the loop bench with `scripts/settle.tcl`'s settling deck) | every figure of the loop bench at the corner, and beside them the lean transistor settling deck with the controller co-simulated from two to three fine steps below the lock: the walk, the lock point, the reference cycles to it and each stage's phase at every code, against the model's prediction from its own parameters (`transistor_settling_error_pct`), with each deck's CPU seconds, peak memory and iterations |
| `settle_repeat_tt_025C_1v80.txt` | `ngspice -b settle.sp` on copies of a CI run's settling deck | whether the behavioural settling run repeats, and its lock with trtol 1 and xtrtol 7 |
| `loop_settle_trials.txt` | ngspice on settling decks written by `scripts/settle.tcl` at typical (command in its header) | iterations, time points, CPU and fb at one code with trtol 1 and 7, a time step of a fiftieth of a period, and one or four spare units |
| `ci_bf882f3.txt` | `bash .ci/run` in a clean clone of commit bf882f3 with shared/ beside it | sign-off's verdict, every bench run's CPU and peak memory, the runs' start and end, the whole run's CPU and wall time |
| `model_capture_<corner>.txt`, `model_bench_cost.txt` | `signoff sim` of the model bench at each corner with the capture offset | the loop's calibration deck in the model bench, the capture offset, the model's N and hold against the transistors', each deck's CPU and memory |
| `capture_probe_<corner>.txt` | `tclsh scripts/capture_probe.tcl --corner ...` (the loop's calibration deck on calib.tcl's hand header, at one segment and at the loop's channel) | the crossing of every capture tap, each flop's clock and slack and its bit, the start and stop paths, N and the word, each deck's CPU and memory |
| `model_capture_timed_<corner>.txt` | `signoff sim signoff/nagskew.toml model --corner ...` with the capture timed in the channel deck | every block parameter with the capture's start, tap, pair skew and stop, the channel deck's own leading edge, the model's N and hold against the transistors' at the loop's channel, each deck's CPU and memory |
| `model_odd_walk_ff_n40C_1v89.txt` | the model bench's line deck at fast with one and two edges of settling after each odd-unit change | the fine steps at units 1 and 2 both ways |
| `line_jitter_corners.txt` | `signoff sim signoff/nagskew.toml jitter --corner ...` at three corners | the line jitter at the detector by block, each deck's CPU and memory, the copy into a model-bench folder, shorter codes, and the whole-path check at typical |
| `mirror_period_<corner>.txt`, `mirror_period_bench_<corner>.txt` | `make mirror-period CORNER=...` (typical with `PERIOD_MHZ="800 600"`), `make mirror-period-bench CORNER=...` | the period capture on the running reference: its words, the leading edges, the period from the logic's period decoder in quarter taps and by the Tcl decode in taps and quarter taps, each preset from the loop bench's hold, and its error against the loop bench's lock code from the CI run of commit bf882f3; the bench's CPU time and peak memory |
| `model_period_decode_<corner>.txt` | `signoff sim signoff/nagskew.toml model --corner ...` at three corners with the period decoded in quarter taps | every block parameter and model figure, each deck's CPU time and memory, and the whole run's CPU time |
| `mirror_sweep_<corner>_vdd2_<v>.txt`, `..._more.txt` | `make mirror-sweep CORNER=... MIRROR_VDD2=... MIRROR_POINTS=...` | every point's channel delay, N, cal_fail, capture word, turn margin and capture error, with the long channels of 10 to 16 segments at 1.89 V |
| `mirror_slope_<corner>_vdd2_<v>.txt` | `make mirror-sweep-slope CORNER=... MIRROR_VDD2=...` | the capture error's fitted slope against channel delay over 150 to 600 ps |
| `mirror_turn_repair_ss_125C_1v71_vdd2_1.89.txt` | the sweep at that corner in a copy with four more FO1 stages in dly2 and dly2r (command in its header) | turn margin, N and capture error at 105 to 295 ps before and after |
| `ci_edd48f8.txt` | `bash .ci/run` in a clean clone of commit edd48f8 with shared/ beside it | sign-off's verdict, every bench run's CPU and peak memory, the runs' start and end, the whole run's CPU and wall time |
| `ci_064bcc1.txt` | `bash .ci/run` in a clean clone of commit 064bcc1 with shared/ beside it, nothing else on the machine | sign-off's verdict, every bench run's CPU and peak memory, the runs' start and end, the whole run's CPU and wall time |
| `ci_02fa713.txt` | `bash .ci/run` in a clean clone of commit 02fa713 with shared/ beside it, nothing else on the machine | sign-off's verdict, the loop's figures at every corner, every bench run's CPU and peak memory, the whole run's CPU and wall time |
| `ci_68ac58f.txt` | `bash .ci/run` in a clean clone of commit 68ac58f with shared/ beside it, nothing else on the machine | sign-off's verdict, the loop's and the line's figures at every corner, every bench run's CPU and peak memory, the whole run's CPU and wall time |
| `ci_522af08.txt` | `bash .ci/run` in a clean clone of commit 522af08 with shared/ beside it, nothing else on the machine | sign-off's verdict, the loop's, hold and line figures at every corner, every bench run's CPU and peak memory, the whole run's CPU and wall time |
| `ci_0cd0f00.txt` | `bash .ci/run` in a clean clone of commit 0cd0f00 with shared/ beside it and an empty HOME, nothing else on the machine | sign-off's verdict, the loop's, hold and line figures at every corner, every bench run's CPU and peak memory, the whole run's CPU and wall time |
