"""Round-trip capture, mirror hold, period capture and preset."""

import math
from dataclasses import dataclass

# Capture decode and sequencer constants, as the logic holds them
CAPTURE_TAPS = 64
CAPTURE_TOP = 62          # a leading edge here or above raises cal_fail
ODD_TAPS = 0xAAAA_AAAA_AAAA_AAAA   # the flops on odd taps hold the pulse inverted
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


def capture_decode(word):
    """Leading edge and cal_fail of a 64-bit capture word, as the logic's decoder gives them."""
    raw = word ^ ODD_TAPS

    # Take the majority of each tap and its two neighbours
    bits = [(raw >> tap) & 1 for tap in range(CAPTURE_TAPS)]
    padded = [0, *bits, 0]
    band = [int(padded[tap] + padded[tap + 1] + padded[tap + 2] >= 2) for tap in range(CAPTURE_TAPS)]

    # Count the runs and find the top of the highest
    runs = sum(1 for tap in range(CAPTURE_TAPS) if band[tap] and (tap == 0 or not band[tap - 1]))
    tops = [tap for tap in range(CAPTURE_TAPS) if band[tap]]
    edge = tops[-1] if tops else 0
    return edge, runs != 1 or edge >= CAPTURE_TOP


def captured_word(values, frequency_mhz):
    """Period word captured on transistors at this frequency, or None where there is none."""
    if "period_word_mhz" not in values or abs(values["period_word_mhz"] - frequency_mhz) > 0.5:
        return None
    word = 0
    for index in range(4):
        name = f"period_word_{index}"
        if name not in values:
            raise ValueError(f"the period word lacks {name}")
        part = values[name]
        if part != int(part) or not 0 <= part <= 0xFFFF:
            raise ValueError(f"{name} = {part:g} is not a 16-bit part of the word")
        word |= int(part) << (16 * index)
    return word


def period_taps(values, frequency_mhz):
    """Period capture with predly bypassed: start on one reference edge, stop on the next.

    A word captured on transistors at this frequency is decoded as the logic
    decodes it. A word that the logic rejects gives a period past the capture's
    top, so that no preset is made, as the sequencer fails.
    """
    word = captured_word(values, frequency_mhz)
    if word is None:
        return leading_edge(1e6 / frequency_mhz, values["tap_ps"])
    edge, failed = capture_decode(word)
    return CAPTURE_TOP + 1 if failed else edge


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
