"""Sampled feedback pulses and their repeated integrals."""
from dataclasses import dataclass
from math import factorial

import numpy as np


@dataclass(frozen=True)
class Pulse:
    """A feedback pulse, linear between samples and zero outside them.

    Time is in clock periods. Two samples at the same time make a step.
    """

    time: np.ndarray
    value: np.ndarray

    def __init__(self, time, value):
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        if time.ndim != 1 or time.shape != value.shape:
            raise ValueError("pulse time and value must be 1-D arrays of equal length")
        if time.size < 2:
            raise ValueError("a pulse needs at least two samples")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
            raise ValueError("pulse samples must be finite")
        if np.any(np.diff(time) < 0):
            raise ValueError("pulse times must not decrease")
        if time[0] < 0:
            raise ValueError("a pulse cannot start before the clock edge that decides it")
        if not np.any(value):
            raise ValueError("a pulse must not be zero everywhere")
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "value", value)

    @classmethod
    def rectangle(cls, start, width=1.0, height=1.0):
        """Return an ideal NRZ pulse of the given start, width and height."""
        if start < 0:
            raise ValueError("delay must not be negative")
        return cls([start, start, start + width, start + width], [0.0, height, height, 0.0])

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    def segments(self):
        """Yield (t0, t1, slope, offset) for each segment, value = offset + slope * t."""
        for t0, t1, v0, v1 in zip(self.time[:-1], self.time[1:], self.value[:-1], self.value[1:]):
            if t1 == t0:
                continue
            slope = (v1 - v0) / (t1 - t0)
            yield t0, t1, slope, v0 - slope * t0

    def at(self, t):
        """Return the value just before time t, as the quantizer samples it."""
        if t <= self.time[0] or t > self.time[-1]:
            return 0.0
        index = np.searchsorted(self.time, t, side="left")
        t0, t1 = self.time[index - 1], self.time[index]
        v0, v1 = self.value[index - 1], self.value[index]
        return float(v0 + (v1 - v0) * (t - t0) / (t1 - t0)) if t1 > t0 else float(v0)

    def integral(self, order, t):
        """Return the order-fold integral of the pulse from 0 to time t.

        This is the paper's I^n_{0,t}, evaluated exactly segment by segment as
        the integral of (t - s)^(n-1) / (n-1)! times the pulse.
        """
        if order < 0:
            raise ValueError("integral order must not be negative")
        if order == 0:
            return self.at(t)
        total = 0.0
        for t0, t1, slope, offset in self.segments():
            if t0 >= t:
                break
            upper = min(t1, t)
            # substitute u = t - s: the pulse is (offset + slope t) - slope u
            u_low, u_high = t - upper, t - t0
            level = offset + slope * t
            total += level * (u_high**order - u_low**order) / order
            total -= slope * (u_high ** (order + 1) - u_low ** (order + 1)) / (order + 1)
        return total / factorial(order - 1)

    def area(self):
        """Return the integral over the whole support."""
        return self.integral(1, self.end)
