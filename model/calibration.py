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
PERIOD_MIN = 16           # quarter taps: a shorter period word raises cal_fail
# First leading edge of a period word that no transistor run gives, as the
# transistor words at tt and ss hold it
PERIOD_PHASE_TAPS = 1.0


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


def tap_crossing(values, tap):
    """Time from the pulse at txdrv to the crossing of one capture tap.

    An even tap rises through its tap inverter's small PMOS, so it lags the
    line by the skew, and the taps cross in pairs.
    """
    lag = values["capture_skew_ps"] if tap % 2 == 0 else 0.0
    return values["capture_start_ps"] + tap * values["capture_tap_ps"] + lag


def leading_edge(values, trip_ps):
    """Last capture tap that has crossed when the returned edge clocks the flops, or -1."""
    clock = trip_ps + values["capture_stop_ps"]
    edge = -1
    for tap in range(CAPTURE_TAPS):
        if tap_crossing(values, tap) <= clock:
            edge = tap
    return edge


def calibrate(values, channel_ps, hold_offset=HOLD_OFFSET):
    trip = round_trip(values, channel_ps)

    # Capture: the start runs through predly into the line, the stop through the clock tree
    edge = leading_edge(values, trip)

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


def band_bits(word):
    """Bits of a capture word after the logic's filter, tap 0 first.

    The odd taps are inverted back, and each tap takes the majority of itself
    and its two neighbours, with zeros beyond both ends.
    """
    raw = word ^ ODD_TAPS
    bits = [(raw >> tap) & 1 for tap in range(CAPTURE_TAPS)]
    padded = [0, *bits, 0]
    return [int(padded[tap] + padded[tap + 1] + padded[tap + 2] >= 2) for tap in range(CAPTURE_TAPS)]


def capture_decode(word):
    """Leading edge and cal_fail of a 64-bit capture word, as the logic's decoder gives them."""
    band = band_bits(word)

    # Count the runs and find the top of the highest
    runs = sum(1 for tap in range(CAPTURE_TAPS) if band[tap] and (tap == 0 or not band[tap - 1]))
    tops = [tap for tap in range(CAPTURE_TAPS) if band[tap]]
    edge = tops[-1] if tops else 0
    return edge, runs != 1 or edge >= CAPTURE_TOP


def period_edges(word):
    """Leading edges of a running reference: the top tap of each run that ends below tap 63."""
    band = band_bits(word)
    return [tap for tap in range(CAPTURE_TAPS - 1) if band[tap] and not band[tap + 1]]


def period_decode(word):
    """Period in quarter taps and cal_fail of a period word, as the logic's period decoder gives them.

    The period is four times the span from the first leading edge to the
    last, over the number of gaps between them, rounded half up.
    """
    edges = period_edges(word)
    if len(edges) < 2:
        return 0, True
    span, gaps = edges[-1] - edges[0], len(edges) - 1
    quarters = (8 * span + gaps) // (2 * gaps)
    return quarters, quarters < PERIOD_MIN


def running_word(period_taps, phase_taps=PERIOD_PHASE_TAPS):
    """Period word of a running reference with a high phase of half the period.

    Each high phase leaves a band of ones topped by its rising edge, which lie
    period_taps apart from phase_taps on. Odd taps are inverted as the flops hold them.
    """
    raw = 0
    rise = phase_taps
    while rise - period_taps / 2 < CAPTURE_TAPS - 1:
        bottom = max(math.floor(rise - period_taps / 2) + 1, 0)
        for tap in range(bottom, min(math.floor(rise), CAPTURE_TAPS - 1) + 1):
            raw |= 1 << tap
        rise += period_taps
    return raw ^ ODD_TAPS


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


def period_quarters(values, frequency_mhz):
    """Period capture with predly bypassed, in quarter taps, or None where the logic raises cal_fail.

    A word captured on transistors at this frequency is decoded as the logic
    decodes it. Without one, the model decodes the word of a running reference
    at its own tap, with the first leading edge at PERIOD_PHASE_TAPS.
    """
    word = captured_word(values, frequency_mhz)
    if word is None:
        word = running_word(1e6 / frequency_mhz / values["tap_ps"])
    quarters, failed = period_decode(word)
    return None if failed else quarters


def preset(hold, period, insertion_quarters=INSERTION_QUARTERS):
    """Preset code and the periods added, or None where no code fits the window.

    The sequencer starts from minus the insertion and the hold, in quarter
    taps, and adds one period in quarter taps a cycle until the sum enters
    the window. A period that the decode rejects (None) gives no preset.
    """
    if period is None or period < PERIOD_MIN:
        return None, 0
    total = -insertion_quarters - hold
    added = 0
    while total < PRESET_LOW:
        total += period
        added += 1
    if total > PRESET_HIGH:
        return None, added
    return total, added
