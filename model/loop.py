"""Bang-bang loop: detector, sequencer and the lock from reset."""

from dataclasses import dataclass, field

import numpy as np
from scipy.stats import norm

from . import calibration as cal
from .line import Line

# Sequencer timing in controller cycles, as the logic holds it
REFERENCE_PER_CONTROLLER = 8
STARTUP_CYCLES = {
    "boot": 1, "clear": 1, "quiet": 8, "arm": 1, "capture": 3, "decode": 1,
    "measure_period": 3, "decode_period": 14, "load": 1, "settle": 2,
}
SEARCH_LOW, SEARCH_HIGH = 16, 488
MAINTAIN_LOW, MAINTAIN_HIGH = 16, 495
WINDOW = 16
LOCK_REVERSALS = 8
UNLOCK_RUN = 16


@dataclass
class LockResult:
    locked: bool
    reason: str = ""
    lock_cycle: int = 0          # controller cycles from reset release
    preset_code: int = 0
    lock_code: float = 0.0       # where the loop delay is a whole number of periods
    low_code: int = 0            # dither after lock
    high_code: int = 0
    moves: int = 0
    leading_edge: int = 0
    hold: int = 0
    period: int = 0              # quarter taps, 0 where the decode failed

    @property
    def lock_ref_cycles(self):
        return self.lock_cycle * REFERENCE_PER_CONTROLLER


@dataclass
class StepResponse:
    """Settling of a phase step, one row a controller cycle."""
    step_ps: float
    reference_cycles: np.ndarray
    codes: np.ndarray
    phase_error_ps: np.ndarray
    lock_ref_cycles: int            # first lock after the step, or -1
    settle_ref_cycles: int          # first time within one fine step of zero, or -1
    fine_step_ps: float = 0.0
    states: list = field(default_factory=list)
    start_code: int = 0


def decision_sigma(values):
    """Rms of the detector's decision in ps: line jitter, detector noise and half the aperture."""
    return float(np.sqrt(values["line_jitter_ps"] ** 2 + values["pd_noise_ps"] ** 2
                         + (values["pd_aperture_ps"] / 2) ** 2))


class Loop:
    """The loop at one frequency and channel, after calibration."""

    def __init__(self, values, frequency_mhz, channel_ps, seed=1, line=None):
        self.values = values
        self.period_ps = 1e6 / frequency_mhz
        self.channel_ps = channel_ps
        self.line = line if line is not None else Line.from_parameters(values)
        self.rng = np.random.default_rng(seed)
        self.sigma = decision_sigma(values)
        self.settle_cycles = int(values["decision_cycles"])
        if self.settle_cycles < 1:
            raise ValueError("decision_cycles must be at least 1")
        self.calibration = cal.calibrate(values, channel_ps)
        self.period = cal.period_quarters(values, frequency_mhz)
        self.extra_ps = 0.0

    # Loop delay seen by the detector, from ref to fb
    def loop_delay(self, code):
        values = self.values
        fixed = values["insertion_ps"] - values["refbuf_ps"]
        return fixed + self.line.delay(code) + self.mirror_delay(self.calibration.hold)

    def mirror_delay(self, hold):
        """Delay of the mirror held at a code, beyond its code 0.

        The mirror is built on the cdl's line, so its held delay follows the
        line's map of coarse parity and fine steps. The map is scaled to the
        mirror's own walk over one odd and one even coarse step, which
        mirror_quarter_ps gives as a sixteenth.
        """
        values = self.values
        pair = values["coarse_even_ps"] + values["coarse_odd_ps"]
        return float(self.line.delay(hold)) * 16 * values["mirror_quarter_ps"] / pair

    def phase_error(self, code):
        """fb against ref at the detector, folded into one period, fb late positive."""
        delay = self.loop_delay(code) + self.extra_ps - self.values["pd_offset_ps"]
        half = self.period_ps / 2
        return (delay + half) % self.period_ps - half

    def early(self, code):
        error = self.phase_error(code)
        if self.sigma == 0:
            return error < 0
        return self.rng.random() < norm.cdf(-error / self.sigma)

    def lock_code(self, near):
        """Fractional code nearest to near where the folded phase error crosses zero upwards."""
        codes = np.arange(cal.HOLD_MIN, cal.HOLD_MAX + 1)
        errors = np.array([self.phase_error(code) for code in codes])
        rising = np.nonzero((errors[:-1] < 0) & (errors[1:] >= 0))[0]
        if rising.size == 0:
            return float("nan")
        best = rising[np.argmin(np.abs(codes[rising] - near))]
        return codes[best] + (-errors[best]) / (errors[best + 1] - errors[best])

    def search(self, code, cycles, state="search", stop_at_lock=True, after_lock=0, trace=None):
        """Run the sequencer's search and maintain from a loaded code.

        Returns the cycle of the first lock (or None), the codes held from
        then on, the number of period moves and the final code.
        """
        idle_up = True
        settle = 0
        pending = False
        pending_up = False
        last_up = False
        have_last = False
        reversals = [False] * WINDOW
        run = 0
        target = code
        moves = 0
        lock_cycle = None
        held = []

        for cycle in range(1, cycles + 1):
            walk = False
            walk_up = False
            next_state = state

            if state in ("search", "maintain"):
                if pending:
                    walk, walk_up = True, pending_up
                    settle = 0
                    pending = False
                elif settle != self.settle_cycles - 1:
                    settle += 1
                else:
                    up = bool(self.early(code))
                    step = code + 1 if up else code - 1
                    reversals = reversals[1:] + [have_last and up != last_up]
                    run = (min(run + 1, UNLOCK_RUN) if have_last and up == last_up else 1)
                    last_up, have_last = up, True
                    settle = 0
                    if state == "search" and (step > SEARCH_HIGH or step < SEARCH_LOW):
                        # Move one period instead of leaving the search window
                        target = code - self.period if up else code + self.period
                        have_last = False
                        reversals = [False] * WINDOW
                        run = 0
                        moves += 1
                        next_state = "move"
                    else:
                        walk, walk_up = True, up
                        if state == "search" and sum(reversals) >= LOCK_REVERSALS and run != UNLOCK_RUN:
                            next_state = "maintain"
                        if state == "maintain" and (run == UNLOCK_RUN or step < MAINTAIN_LOW
                                                    or step > MAINTAIN_HIGH):
                            # Forget the history on a loss of lock, as the controller does
                            next_state = "search"
                            have_last = False
                            reversals = [False] * WINDOW
                            run = 0
            elif state == "move":
                if code != target:
                    walk, walk_up = True, target > code
                else:
                    settle = 0
                    next_state = "search"

            # Step the code, moving an idle branch on the wrong side first
            turn_move = walk and code % 8 == 0 and idle_up != walk_up
            if turn_move:
                idle_up = walk_up
                if state in ("search", "maintain") and next_state in ("search", "maintain"):
                    pending, pending_up = True, walk_up
            elif walk:
                code = code + 1 if walk_up else code - 1
                if code % 8 == 0:
                    idle_up = not walk_up

            if next_state == "maintain" and state != "maintain" and lock_cycle is None:
                lock_cycle = cycle
            state = next_state
            if trace is not None:
                trace.append((cycle, code, self.phase_error(code), state))
            if lock_cycle is not None:
                held.append(code)
                if stop_at_lock and cycle >= lock_cycle + after_lock:
                    break
        return lock_cycle, held, moves, code

    def lock_from_reset(self, max_cycles=2000, after_lock=96):
        """Cycles from reset release to lock, and the dither after it."""
        calibration = self.calibration
        result = LockResult(False, leading_edge=calibration.leading_edge,
                            hold=calibration.hold, period=self.period or 0)
        if calibration.cal_fail:
            result.reason = "calibration: " + calibration.reason
            return result
        code, added = cal.preset(calibration.hold, self.period)
        if code is None:
            result.reason = f"preset: no code in the window (period {self.period} quarter taps)"
            return result
        startup = sum(STARTUP_CYCLES.values()) + added
        result.preset_code = code
        lock_cycle, held, moves, _ = self.search(code, max_cycles, after_lock=after_lock)
        result.moves = moves
        if lock_cycle is None:
            result.reason = f"no lock within {max_cycles} controller cycles"
            return result
        result.locked = True
        result.lock_cycle = startup + lock_cycle
        result.low_code = min(held)
        result.high_code = max(held)
        result.lock_code = self.lock_code((result.low_code + result.high_code) / 2)
        return result


def phase_step(values, step_ps=None, frequency_mhz=800.0, channel_ps=600.0, cycles=400, seed=1,
               error_codes=None):
    """Settling of a phase step applied to a locked loop.

    The loop is brought to lock from reset, then the delay from ref to fb
    jumps by step_ps (fb later for a positive step) and the sequencer's
    search runs for cycles controller cycles from the held code. Returns a
    StepResponse whose times are reference cycles after the step.

    With error_codes in place of step_ps, the step is the one that leaves the
    held code error_codes away from the new lock point, counted in codes of
    the line as the start code less the lock point (negative when fb is early).
    """
    if (step_ps is None) == (error_codes is None):
        raise ValueError("give either step_ps or error_codes")
    loop = Loop(values, frequency_mhz, channel_ps, seed=seed)
    locked = loop.lock_from_reset()
    if not locked.locked:
        raise RuntimeError(f"the loop does not lock at {frequency_mhz} MHz, {channel_ps} ps: {locked.reason}")
    start = locked.low_code
    fine = float(np.mean(np.diff(loop.line.delays[start - 8:start + 8])))
    if error_codes is not None:
        step_ps = step_for_error(loop, start, error_codes)
    loop.extra_ps = step_ps
    trace = []
    lock_cycle, _, _, _ = loop.search(start, cycles, stop_at_lock=False, trace=trace)
    rows = np.array([(cycle, code, error) for cycle, code, error, _ in trace])
    errors = rows[:, 2]
    inside = np.nonzero(np.abs(errors) <= fine)[0]
    return StepResponse(
        step_ps=step_ps,
        reference_cycles=rows[:, 0].astype(int) * REFERENCE_PER_CONTROLLER,
        codes=rows[:, 1].astype(int),
        phase_error_ps=errors,
        lock_ref_cycles=-1 if lock_cycle is None else lock_cycle * REFERENCE_PER_CONTROLLER,
        settle_ref_cycles=-1 if inside.size == 0 else int(rows[inside[0], 0]) * REFERENCE_PER_CONTROLLER,
        fine_step_ps=fine,
        states=[state for _, _, _, state in trace],
        start_code=start,
    )


def step_for_error(loop, start, error_codes):
    """Phase step that puts the lock point error_codes away from start, on a loop with no step yet.

    The lock point is where the detector's error crosses zero, interpolated
    between the two codes around it, so a fractional error keeps its fraction.
    """
    point = start - error_codes
    below = int(np.floor(point))
    if below < 0 or below + 1 >= len(loop.line.delays):
        raise RuntimeError(f"a lock point at code {point:g} lies outside the line")

    # Unfold the error from the start code, since a fold between the codes would break it
    base = loop.phase_error(start)
    errors = [base + loop.loop_delay(code) - loop.loop_delay(start) for code in (below, below + 1)]
    crossing = errors[0] + (point - below) * (errors[1] - errors[0])
    return float((-crossing + loop.period_ps / 2) % loop.period_ps - loop.period_ps / 2)


def held_phase(values, code, frequency_mhz=800.0, channel_ps=600.0):
    """Calibration and fb against ref at the detector with the cdl held at a code.

    The phase is folded into one period, fb late positive, and takes no
    detector offset, as a transistor probe of the held loop measures it.
    """
    loop = Loop(values, frequency_mhz, channel_ps)
    if not 0 <= code < len(loop.line.delays):
        raise ValueError(f"code {code} lies outside the line")
    half = loop.period_ps / 2
    return loop.calibration, float((loop.loop_delay(code) + half) % loop.period_ps - half)
