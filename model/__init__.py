"""Phase-domain model of the nagskew deskew loop."""

from .parameters import ParameterError, read_parameters, parse_parameters, write_parameters
from .line import Line
from .calibration import Calibration, calibrate
from .loop import Loop, LockResult, StepResponse, phase_step
from .sweep import Figures, sweep

__all__ = [
    "ParameterError", "read_parameters", "parse_parameters", "write_parameters",
    "Line", "Calibration", "calibrate", "Loop", "LockResult", "StepResponse",
    "phase_step", "Figures", "sweep",
]
