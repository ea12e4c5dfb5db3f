"""Sine bench."""
import numpy as np

from .. import measure
from ..design import MODES
from ..harness import BenchError, closed_loop, closed_loop_bits, log
from ..trim_search import trim_search


SINE_SETTLE = 64
SINE_PERIOD = 256
SINE_AMPLITUDE = 10 ** (-6 / 20)


def bench_sine(sim):
    mode = int(sim.parameter("mode"))
    period = MODES[mode].period_s
    code = trim_search(sim, mode).code
    first, count = measure.sine_window(SINE_SETTLE, SINE_PERIOD)
    frequency = MODES[mode].bandwidth_hz
    params = {"mode": mode, "trim_code": code, "frequency": frequency, "amplitude": SINE_AMPLITUDE}
    ((time, waves),) = closed_loop(sim, "sine", f"sine_mode{mode}", params, period, count, ("sine.dat",))
    ready, bits = closed_loop_bits(sim, time, waves[:, 0], waves[:, 1], period, count)
    if ready >= measure.DECIMATION:
        raise BenchError("the supply took longer than one decimator output to come up")
    # pad the ramp's first clocks with the settled pattern's start, outside the compared outputs
    bits = np.concatenate((np.zeros(ready, dtype=int), bits))
    cycles_per_clock = frequency * period
    # the tone is sampled at the rising edges, which lie 0.1 ns after n T
    error, delay = measure.sine_error(bits, SINE_AMPLITUDE, cycles_per_clock, 0.0, first)
    log(f"fitted loop delay {delay:.3f} clocks")
    print(f"trim_code = {code}")
    print(f"error_fs = {error:.5f}")
