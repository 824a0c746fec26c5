"""Alignment figures over the frequency and channel grid."""

from dataclasses import dataclass, field

import numpy as np

from .line import UNITS, Line
from .loop import REFERENCE_PER_CONTROLLER, Loop

FREQUENCIES_MHZ = tuple(np.arange(600.0, 800.0 + 1e-9, 10.0))
CHANNELS_PS = tuple(np.arange(150.0, 600.0 + 1e-9, 10.0))
LOCK_FREQUENCY_MHZ = 600.0
MAX_CYCLES = 2000


@dataclass
class Figures:
    spare_short_steps: float
    spare_long_steps: float
    missed_points: int
    lock_ref_cycles: int
    points: int
    missed: list = field(default_factory=list)     # (MHz, ps, reason)
    worst_short: tuple = ()
    worst_long: tuple = ()
    worst_lock: tuple = ()
    period_moves: int = 0
    tail_margin_ps: float = 0.0
    return_margin_ps: float = 0.0
    highest_edge: int = 0

    def lines(self):
        yield f"spare_short_steps = {self.spare_short_steps:.3f}"
        yield f"spare_long_steps = {self.spare_long_steps:.3f}"
        yield f"missed_points = {self.missed_points}"
        yield f"lock_ref_cycles = {self.lock_ref_cycles}"
        yield f"grid_points = {self.points}"
        yield f"period_moves = {self.period_moves}"
        yield f"cal_tail_margin_ps = {self.tail_margin_ps:.1f}"
        yield f"cal_return_margin_ps = {self.return_margin_ps:.1f}"
        yield f"cal_highest_edge = {self.highest_edge}"
        for name, where in (("short", self.worst_short), ("long", self.worst_long), ("lock", self.worst_lock)):
            if where:
                yield f"worst_{name}_mhz = {where[0]:g}"
                yield f"worst_{name}_channel_ps = {where[1]:g}"


def sweep(values, frequencies=FREQUENCIES_MHZ, channels=CHANNELS_PS, seed=1):
    """Calibrate and lock at every grid point, and take the worst of each figure."""
    line = Line.from_parameters(values)
    failed_lock = (MAX_CYCLES + 100) * REFERENCE_PER_CONTROLLER
    short, long_, lock = float("inf"), float("inf"), -1
    worst_short = worst_long = worst_lock = ()
    missed = []
    moves = 0
    tail, back, highest = float("inf"), float("inf"), -1
    for frequency in frequencies:
        for channel in channels:
            # Seed each point by its place on the grid, so the order of the sweep changes nothing
            here = (frequency, channel)
            point_seed = (seed, int(round(frequency * 10)), int(round(channel * 10)))
            loop = Loop(values, frequency, channel, seed=point_seed, line=line)
            result = loop.lock_from_reset(max_cycles=MAX_CYCLES)
            tail = min(tail, loop.calibration.tail_margin_ps)
            back = min(back, loop.calibration.return_margin_ps)
            highest = max(highest, loop.calibration.leading_edge)

            # Keep the worst of each figure, and the lowest point of a tie
            cycles = result.lock_ref_cycles if result.locked else failed_lock
            if frequency == LOCK_FREQUENCY_MHZ and (-cycles, here) < (-lock, worst_lock or here):
                lock, worst_lock = cycles, here
            if not result.locked:
                missed.append((frequency, channel, result.reason))
                continue
            moves += result.moves
            spare = result.low_code / 8
            if (spare, here) < (short, worst_short or here):
                short, worst_short = spare, here
            spare = (UNITS - 1) - result.high_code / 8
            if (spare, here) < (long_, worst_long or here):
                long_, worst_long = spare, here

    # A grid with no locked point shows no spare step at all
    if short == float("inf"):
        short = long_ = 0.0
    if lock < 0:
        lock = failed_lock
    return Figures(short, long_, len(missed), lock, len(frequencies) * len(channels), missed,
                   worst_short, worst_long, worst_lock, moves, tail, back, highest)
