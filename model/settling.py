"""Settling of a phase step: the count shared by the model and the transistor run."""

import csv
import math
from dataclasses import dataclass

from .loop import REFERENCE_PER_CONTROLLER, Loop


class TraceError(ValueError):
    """A walk that cannot be counted."""


def settle_count(rows, lock_point):
    """Reference cycles until the code walk first reaches the lock point.

    rows holds (reference cycle, code) once a controller cycle, the code held
    after that cycle's update. The walk is the line through the points where
    the code changes, so a lock point between two codes is reached between
    the two changes. The walk must start at least one code from the point.
    """
    if not math.isfinite(lock_point):
        raise TraceError(f"the lock point {lock_point!r} is not a number")
    if len(rows) < 2:
        raise TraceError("the walk has fewer than two rows")
    cycles = [row[0] for row in rows]
    codes = [row[1] for row in rows]
    for cycle, code in rows:
        if not (isinstance(cycle, (int, float)) and isinstance(code, (int, float))
                and math.isfinite(cycle) and math.isfinite(code) and code == int(code)):
            raise TraceError(f"row ({cycle!r}, {code!r}) is not a cycle and a whole code")
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise TraceError("the walk's cycles do not increase")

    # Check the start and its direction
    start = codes[0]
    distance = lock_point - start
    if abs(distance) < 1:
        raise TraceError(f"the walk starts {distance:+.2f} codes from the lock point, less than one fine step")
    direction = 1 if distance > 0 else -1

    # Follow the changes, one fine step each
    previous_cycle, previous_code = None, start
    for cycle, code in zip(cycles[1:], codes[1:]):
        if code == previous_code:
            continue
        if abs(code - previous_code) != 1:
            raise TraceError(f"the code jumps from {previous_code} to {code} at cycle {cycle}")
        if direction * (code - lock_point) >= 0:
            if previous_cycle is None:
                return float(cycle)
            fraction = (lock_point - previous_code) / (code - previous_code)
            return previous_cycle + fraction * (cycle - previous_cycle)
        previous_cycle, previous_code = cycle, code
    raise TraceError(f"the walk never reaches the lock point {lock_point:.2f}")


def read_walk(path):
    """Rows of (reference cycle, code) from a CSV file with that header."""
    rows = []
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [name.strip() for name in header[:2]] != ["reference_cycle", "code"]:
            raise TraceError(f"{path}: the first line is not the header reference_cycle,code")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 2:
                raise TraceError(f"{path} line {number}: expected two fields, got {len(fields)}")
            try:
                cycle, code = float(fields[0]), float(fields[1])
            except ValueError:
                raise TraceError(f"{path} line {number}: {','.join(fields)!r} is not two numbers") from None
            rows.append((cycle, code))
    if not rows:
        raise TraceError(f"{path}: no rows")
    return rows


@dataclass
class Prediction:
    hold: int
    lock_point: float
    settle_ref_cycles: float
    rows: list


def predict(values, preset, frequency_mhz=800.0, channel_ps=600.0, cycles=40, seed=1):
    """Settling from a preset code, from the model's own calibration and loop delay.

    The loop starts at the preset with the decision history cleared, as the
    co-simulated controller does after its reset, and the count runs to the
    lock point nearest the preset.
    """
    loop = Loop(values, frequency_mhz, channel_ps, seed=seed)
    if loop.calibration.cal_fail:
        raise RuntimeError(f"the model's calibration fails: {loop.calibration.reason}")
    point = loop.lock_code(preset)
    if not math.isfinite(point):
        raise RuntimeError("the model's phase error never crosses zero")
    trace = []
    loop.search(preset, cycles, stop_at_lock=False, trace=trace)
    rows = [(cycle * REFERENCE_PER_CONTROLLER, code) for cycle, code, _, _ in trace]
    return Prediction(hold=loop.calibration.hold, lock_point=float(point),
                      settle_ref_cycles=settle_count(rows, point), rows=rows)
