"""Round-trip capture, mirror hold, period capture and preset."""

import math
from dataclasses import dataclass

# Capture decode and sequencer constants, as the logic holds them
CAPTURE_TOP = 62          # a leading edge here or above raises cal_fail
HOLD_OFFSET = 1           # quarter taps from the leading edge to the hold code
HOLD_MIN, HOLD_MAX = 8, 503
INSERTION_QUARTERS = 70   # the sequencer's loop delay outside both codes
PRESET_LOW, PRESET_HIGH = 48, 456
PERIOD_MIN = 4


@dataclass
class Calibration:
    channel_ps: float
    round_trip_ps: float
    leading_edge: int
    hold: int
    cal_fail: bool
    reason: str
    tail_margin_ps: float
    return_margin_ps: float


def round_trip(values, channel_ps):
    """Round trip from the pulse at txdrv to the returned edge at its receiver."""
    # The channel's end loads differ by direction, so the return differs by one end segment
    back = channel_ps + values["segment_rev_ps"] - values["segment_fwd_ps"]
    return values["driver_ps"] + channel_ps + back + values["die2_turn_ps"]


def leading_edge(interval_ps, tap_ps):
    """Last capture tap that the start edge has passed when stop arrives."""
    return math.floor(interval_ps / tap_ps)


def calibrate(values, channel_ps, hold_offset=HOLD_OFFSET):
    tap = values["tap_ps"]
    trip = round_trip(values, channel_ps)

    # Capture behind predly's 2P taps, with the start and stop paths measured in taps
    edge = leading_edge(trip + (values["capture_offset_taps"] - 2 * values["predly_units"]) * tap, tap)

    # Reverse the repeaters after the pulse's tail and before its return
    dir_at_far = values["pulse_width_ps"] + values["dir_delay_ps"] + values["dir_buffer_ps"]
    tail_margin = values["dir_delay_ps"] + values["dir_buffer_ps"] - values["driver_out_ps"] - channel_ps
    return_margin = values["driver_out_ps"] + channel_ps + values["die2_turn_ps"] - dir_at_far

    reason = ""
    if tail_margin <= 0:
        reason = "dir reverses the far repeater before the pulse has passed"
    elif return_margin <= 0:
        reason = "the return reaches the far repeater before dir reverses it"
    elif edge >= CAPTURE_TOP:
        reason = f"leading edge at tap {edge}"
    elif edge < 0:
        reason = "no band: the return arrives before the capture starts"
    hold = min(max(2 * max(edge, 0) + hold_offset, HOLD_MIN), HOLD_MAX)
    return Calibration(channel_ps, trip, edge, hold, bool(reason), reason, tail_margin, return_margin)


def period_taps(values, frequency_mhz):
    """Period capture with predly bypassed: start on one reference edge, stop on the next."""
    return leading_edge(1e6 / frequency_mhz, values["tap_ps"])


def preset(hold, period, insertion_quarters=INSERTION_QUARTERS):
    """Preset code and the periods added, or None where no code fits the window.

    The sequencer starts from minus the insertion and the hold, in quarter
    taps, and adds one period (four quarter taps a tap) a cycle until the sum
    enters the window.
    """
    if period >= CAPTURE_TOP or period < PERIOD_MIN:
        return None, 0
    total = -insertion_quarters - hold
    added = 0
    while total < PRESET_LOW:
        total += 4 * period
        added += 1
    if total > PRESET_HIGH:
        return None, added
    return total, added
