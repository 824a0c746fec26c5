"""Delay of the coarse line and interpolator against code."""

import numpy as np

UNITS = 64
FINE = 8
CODES = UNITS * FINE


class Line:
    """Delay in ps of one line (cdl or mirror) at each 9-bit code, from code 0.

    A code k turns the line at unit c = k // 8 with weight f = k % 8 on the
    branch one unit further. The coarse step from a turn at unit j to j + 1
    is t_c(j), the measured step for the parity of j, and the fine steps at
    unit c are the measured interpolator steps scaled to sum to t_c(c).
    """

    def __init__(self, coarse_even, coarse_odd, fine_even, fine_odd=None):
        fine_even = np.asarray(fine_even, dtype=float)
        fine_odd = fine_even if fine_odd is None else np.asarray(fine_odd, dtype=float)
        if fine_even.shape != (FINE,) or fine_odd.shape != (FINE,):
            raise ValueError("the interpolator has exactly 8 steps")
        if np.any(fine_even <= 0) or np.any(fine_odd <= 0):
            raise ValueError("every fine step must be positive")
        self.coarse = np.where(np.arange(UNITS) % 2 == 0, coarse_even, coarse_odd).astype(float)

        # Accumulate coarse steps, then the scaled fine steps inside each unit
        whole = np.concatenate(([0.0], np.cumsum(self.coarse)[:-1]))
        delays = np.empty(CODES)
        for unit in range(UNITS):
            fine = fine_even if unit % 2 == 0 else fine_odd
            partial = np.concatenate(([0.0], np.cumsum(fine)[:-1])) / fine.sum()
            delays[unit * FINE:(unit + 1) * FINE] = whole[unit] + self.coarse[unit] * partial
        self.delays = delays

    @classmethod
    def from_parameters(cls, values):
        fine = [values[f"fine_ps_{index}"] for index in range(1, FINE + 1)]
        odd = None
        if all(f"fine_odd_ps_{index}" in values for index in range(1, FINE + 1)):
            odd = [values[f"fine_odd_ps_{index}"] for index in range(1, FINE + 1)]
        return cls(values["coarse_even_ps"], values["coarse_odd_ps"], fine, odd)

    def delay(self, code):
        return self.delays[np.clip(np.asarray(code), 0, CODES - 1)]

    def step(self, code):
        """Largest move of the output between code and its neighbours."""
        code = int(code)
        below = self.delays[code] - self.delays[code - 1] if code > 0 else 0.0
        above = self.delays[code + 1] - self.delays[code] if code < CODES - 1 else 0.0
        return max(below, above)
