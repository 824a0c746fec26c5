# Phase-domain model

The model follows the loop one controller cycle at a time. It takes the block
parameters that the `model` bench measures at a corner, calibrates the mirror
for a channel, presets the coarse line, and runs the sequencer's search until
lock, with the detector's offset, aperture and noise and the line's jitter on
every decision. Every figure it gives is a model figure.

## Running it

You need Python 3 with NumPy and SciPy; `make venv` installs the pinned versions of
`model/requirements.txt` into `build/venv`, which the benches run the model from.
From the project root:

| Command | What it does |
|---|---|
| `python3 -m model figures PARAMETERS` | sweeps 600 to 800 MHz in 10 MHz steps by 150 to 600 ps in 10 ps steps and prints `spare_short_steps`, `spare_long_steps`, `missed_points` and `lock_ref_cycles` |
| `python3 -m model step PARAMETERS --step-ps S` | locks at 800 MHz and 600 ps, applies a phase step of S ps and prints the settling figures, `step_start_code` among them; `--trace FILE` writes the trace as CSV |
| `python3 -m model step PARAMETERS --error-codes E` | the same, with the step chosen so that the held code starts E codes from the new lock point (negative below it), as the loop bench's settling run starts |
| `python3 -m model calibrate PARAMETERS --channel X` | calibrates at a one-way channel of X ps and prints `model_calib_n`, `model_calib_hold`, `model_calib_cal_fail` and the round trip |
| `python3 -m model predict PARAMETERS --channel X --code C` | calibrates at X ps and prints `model_n`, `model_hold`, `model_cal_fail` and `model_fb_ps`, fb against ref at the detector with the cdl held at code C (800 MHz unless `--frequency` is given), as the loop bench compares them with its transistor calibration and probe |
| `make test-model` | runs the model's unit tests |

The parameter file holds one `name = value` a line, with `#` comments, in ps
unless the name says otherwise. A missing, repeated or non-numeric value is an
error. The bench writes it as `parameters.txt` in its run folder. Besides the
names shared with the logic bench, the model reads these:

| Name | Meaning |
|---|---|
| `refbuf_ps` | refbuf alone, which `insertion_ps` includes but the detector does not see |
| `driver_out_ps` | txdrv from its pulse input to the channel |
| `segment_fwd_ps`, `segment_rev_ps` | one channel segment each way, with die 1's and die 2's end loads |
| `pulse_width_ps`, `dir_delay_ps` | pg's pulse width W and its delay D from the pulse's end to dir |
| `dir_buffer_ps` | dir to a segment's reversed repeaters |
| `capture_start_ps` | pg's pulse to the crossing of odd capture tap 0 extrapolated from the odd taps: predly, the mirror's input select and the line's insertion |
| `capture_tap_ps` | capture tap, from the capture line's own crossings |
| `capture_skew_ps` | lag of an even capture tap behind the odd taps' line (see Calibration below) |
| `capture_stop_ps` | txdrv's receiver output to the capture flops' clock, through the stop tree |
| `pd_noise_ps` | rms timing noise of the detector's own decision (see Where the parameters come from) |
| `fine_odd_ps_1` to `fine_odd_ps_8` | interpolator steps at odd unit 1; a file without them uses the even ones for both parities |

The bench also writes the leading edge of the `channel` deck's own capture
and its round trip (`capture_deck_edge`, `capture_deck_trip_ps`), and the
transistor calibration that the model is compared with (`calib_channel_ps`,
`calib_round_trip_ps`, `calib_tap_ps`, `calib_n` and `calib_hold`). The model
reads none of them.

## Where the parameters come from

The `model` bench measures every parameter at its corner in decks of its own,
except `decision_cycles`, which is the logic's settle count. The loop bench
measures the same decks for its own model, beside its transistor runs. Note
that a block deck that another bench or corner has already run unchanged is
still copied from the deck store in `build/reuse` (the open row deck-store).

| Deck | Cells | Gives |
|---|---|---|
| `line` | refbuf, a six-unit cut of cdl and of mirror (their own netlists), txdrv, chseg, rx2, fbbuf, pd, div8 | tap, coarse steps, fine steps at units 1 and 2, mirror step, insertion, refbuf |
| `channel` | pg, txdrv, predly, two chseg, rx2, dly2, obuf, dly2r, turn2, tx2, the calibration's short capture | pulse timing, driver, segment each way, die-2 turn, predly (P), capture start, tap, skew and stop |
| `pd` | the detector bench | offset and aperture |
| `pd_tran`, `pd_noise` | pd with the detector bench's drive and load | detector noise |
| `wdring` | the watchdog ring bench | ring frequency |
| `calib` | the loop bench's calibration deck at its own channel | the transistor N and hold that the model is compared with |
| `jitter_tran`, `jitter_line_noise` | the jitter bench's path from clk_ref to clk_die2 at the longest code, and .noise at the rising edges of refbuf and the cdl | line jitter |

`line_jitter_ps` is the rms of fb against ref at the detector: refbuf on both
sides and again as fbbuf, the cdl at the longest code (495) and the mirror at
its longest hold (123).

`pd_noise_ps` is the detector's own timing noise, an estimate from .noise,
because the kit's devices are silent in a transient. Two transients put fb
20 ps ahead of and behind the detector's flip point (`source_offset_ps` of the
`pd` deck). At the crossing of each stage below, every node of pd is held at
its transient voltage and .noise gives the stage's noise current, which is
referred to time by the edge's slope as the jitter bench does for its stages.
The stages are the port inverters of both sides (refb, rin, fbb, fin) and the
arbiter node that falls in each run (ga with fb ahead, gb with ref ahead),
added in quadrature. Nearer the flip point, regeneration slows both the
arbiter's edge and the skew's effect on it, so a single-stage estimate there
overstates the noise (0.23 ps for each arbiter node at 2 ps against 0.05 ps at
20 ps, at tt_025C_1v80).

In the `line` deck the cdl walks codes 0 and 8 to 24 at 800 MHz, and the
mirror holds codes 0, 8 and 24 while the cdl is measured at 16, 20 and 24. Each
code is changed on the edge after the previous code's measured edge, and is
measured one edge later for a weight step, two for a turn move and three for
code 0, so that no change lands while a measured edge is still in the cdl. The
mirror has passed four edges at each code before it is measured.

In the `channel` deck the pulse runs through one segment, die 2's turn and
back through the same segment, reversed by dir, into txdrv's receiver, whose
output stops the same short capture that the calibration uses (24 taps here),
started by predly. The capture is timed from its waveforms, and no capture
word enters the model. The tap is the mean of the odd and the even taps'
spans from tap 2 on, the start is the odd taps' line at tap 0, and s is the
even taps' mean lag behind that line. Units 0 and 1 carry the calibration's
turns, so taps 0 and 1 are left out. The deck caps its time step
at 12.5 ps, as the calibration does, because a cap of 25 ps made die 2's turn
43 ps longer at typical.

The `calib` deck is the loop bench's calibration at its own channel (4 segments
at tt and ss, 6 at ff). The model bench prints the model's N and hold at that
channel beside the transistors' (`model_calib_n_error`,
`model_calib_hold_error`), and the model takes nothing from that deck. A
calibration that fails fails the bench.

## Equations

**Line.** A code k turns the line at unit c = k div 8 with weight f = k mod 8
on the branch one unit further. With t_c(j) the measured coarse step for the
parity of unit j and s_1 to s_8 the measured interpolator steps,

    line(k) = sum of t_c(j) for j < c  +  t_c(c) (s_1 + ... + s_f) / (s_1 + ... + s_8)

**Calibration.** For a one-way channel delay X, the round trip is

    R = driver + X + (X + segment_rev - segment_fwd) + die2_turn

and the capture's leading edge N is the last tap k that has crossed when the
returned edge reaches the capture flops' clock:

    c(k) = t_start + k t_cap + s [k even]
    N = max { k : c(k) <= R + t_stop }

where t_start is `capture_start_ps`, t_cap `capture_tap_ps`, s
`capture_skew_ps` and t_stop `capture_stop_ps`. Calibration fails when N is 62
or above, when no tap has crossed (no band), when dir reaches the far repeater
before the pulse's tail has passed it, or when the return reaches it before
dir does. The mirror is held at h = 2N + 1 quarter taps.

Every tap is the output of its unit's minimum inverter, loaded by the
capture flop's input and two select latch clocks. An even tap rises through
the inverter's PMOS, which is far weaker than its NMOS, so it lags the odd
tap's falling edge by s, close to a whole tap (65.2, 73.8 and 52.2 ps at
typical, slow and fast against capture taps of 69.0, 92.2 and 53.7 ps, in
`runs/model_capture_timed_*.txt`). The taps therefore cross in
pairs, and N moves two taps at a time (every 138 ps of round trip at typical),
with an even N only in the few picoseconds between the two crossings of a
pair. A single offset in taps cannot follow this, so the model takes the
start, tap, skew and stop as times.

The capture flops' setup is left out, so the model puts the boundary between
two edges at the tap's crossing. In the calibration deck at one segment and
typical, a rising tap 11.9 ps ahead of the clock was taken and a falling tap
8.2 ps ahead was not (`runs/capture_probe_tt_025C_1v80.txt`), so the model
errs by a tap where the clock lands within about 12 ps of a crossing.

**Preset.** The period capture holds one band of ones for each high phase of
the running reference, topped by its rising edge. The model decodes the word as
the logic's period decoder does: the odd taps inverted back, the majority of
three neighbours, a leading edge at the last tap of each run that ends below
tap 63, and the period in quarter taps

    T_q = round(4 (e_last - e_first) / (n - 1)),  rounded half up,

over the n leading edges. Fewer than two edges, or T_q under 16, raise
cal_fail. A parameter file can carry a word captured on transistors
(`period_word_mhz` and `period_word_0` to `period_word_3`, 16 bits each, bit 0
first). The `model` bench writes none, so the model decodes the word of a
running reference at its own tap with the first leading edge at tap 1, as the
transistor words at typical and slow hold it. As the sequencer does, the preset
starts from minus 70 quarter taps of insertion and minus h, and adds T_q a
cycle until it reaches code 48. A sum above 456 fails.

**Loop.** The detector sees

    e(k) = fold(insertion - refbuf + line(k) + h q - pd_offset)

folded into one period, fb late positive. It asks for more delay with the
probability Phi(-e / sigma), where sigma is the root sum of squares of the line
jitter, the detector noise and half the aperture. The search steps one code per decision, one
decision each `decision_cycles` controller cycles, with a turn move costing one
more cycle. A step that would leave codes 16 to 488 moves one period by single
fine steps, one a cycle. Lock is declared after 8 reversals in 16 decisions.
Lock time counts the sequencer's 35 controller cycles of start-up (14 of
them in the period decode) and the preset's cycles, 8 reference cycles each.

## Figures

| Figure | Meaning |
|---|---|
| `spare_short_steps` | coarse steps from the lowest code held after lock to the line's short end, worst over the grid |
| `spare_long_steps` | coarse steps from the highest code held after lock to unit 63, worst over the grid |
| `missed_points` | grid points where calibration or the preset fails, or the loop does not lock in 2,000 controller cycles |
| `lock_ref_cycles` | reference cycles from reset to lock at 600 MHz, worst over the channel range |
| `period_moves` | period moves made by the search over the whole grid |
| `cal_tail_margin_ps` | least time from the pulse's tail passing the far repeater to dir reversing it |
| `cal_return_margin_ps` | least time from dir reversing the far repeater to the return reaching it |
| `cal_highest_edge` | highest capture leading edge over the grid, against the window's 62 |

## Settling of a phase step

`model.phase_step(values, step_ps, frequency_mhz=800.0, channel_ps=600.0,
cycles=400, seed=1, error_codes=None)` is the entry point for the loop bench's
comparison (`settling_error_pct`). It locks the loop from reset, makes fb later
by `step_ps` (earlier for a negative step) and runs the search from the held
code. With `error_codes` in place of `step_ps`, the step leaves the held code
that many codes from the new lock point. It returns a
`StepResponse` with one row per controller cycle:

| Field | Meaning |
|---|---|
| `reference_cycles` | reference cycles after the step |
| `codes` | the cdl code |
| `phase_error_ps` | fb against ref at the detector |
| `lock_ref_cycles` | reference cycles to the first lock after the step, or -1 |
| `settle_ref_cycles` | reference cycles until the error is first within one fine step, or -1 |
| `fine_step_ps` | the mean fine step around the lock code |

The sequencer constants (start-up cycles, search and maintain windows, the
insertion of 70 quarter taps and the hold offset of +1) are the logic's. If
the logic changes them, `model/calibration.py` and `model/loop.py` must follow.
