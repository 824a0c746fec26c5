"""Block parameter file."""

import math
import re

# Names every model run needs
REQUIRED = (
    "tap_ps", "predly_units", "coarse_even_ps", "coarse_odd_ps",
    *(f"fine_ps_{index}" for index in range(1, 9)),
    "mirror_quarter_ps", "insertion_ps", "driver_ps", "die2_turn_ps",
    "pd_offset_ps", "pd_aperture_ps", "decision_cycles", "ring_mhz", "line_jitter_ps",
    "capture_start_ps", "capture_tap_ps", "capture_skew_ps", "capture_stop_ps",
    # Names beyond the shared set, written by the model bench
    "refbuf_ps", "driver_out_ps", "segment_fwd_ps", "segment_rev_ps",
    "pulse_width_ps", "dir_delay_ps", "dir_buffer_ps", "pd_noise_ps",
)

COUNTS = ("predly_units", "decision_cycles")

# Names that may be zero or negative
SIGNED = ("pd_offset_ps", "pd_aperture_ps", "line_jitter_ps", "pd_noise_ps", "capture_skew_ps")

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


class ParameterError(ValueError):
    """A parameter file that cannot be used."""


def parse_parameters(text, required=REQUIRED):
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise ParameterError(f"line {number}: expected 'name = value', got {raw.strip()!r}")
        name, word = match.groups()
        if name in values:
            raise ParameterError(f"line {number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise ParameterError(f"line {number}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"line {number}: {name} = {word!r} is not finite")
        values[name] = value

    missing = [name for name in required if name not in values]
    if missing:
        raise ParameterError("missing " + ", ".join(missing))

    # Check counts and signs
    for name in COUNTS:
        if name in values and (values[name] != int(values[name]) or values[name] < 0):
            raise ParameterError(f"{name} = {values[name]} is not a count")
    for name in required:
        if name in SIGNED or not name.endswith("_ps"):
            continue
        if values[name] <= 0:
            raise ParameterError(f"{name} = {values[name]:g} must be positive")
    for name in ("pd_aperture_ps", "line_jitter_ps", "pd_noise_ps"):
        if values.get(name, 0) < 0:
            raise ParameterError(f"{name} = {values[name]:g} must not be negative")
    return values


def read_parameters(path, required=REQUIRED):
    with open(path, encoding="utf-8") as handle:
        return parse_parameters(handle.read(), required)


def write_parameters(path, values, title="nagskew block parameters"):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"# {title}\n")
        for name, value in values.items():
            handle.write(f"{name} = {value:g}\n")
