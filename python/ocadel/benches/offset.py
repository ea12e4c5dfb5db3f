"""Comparator offset."""
import numpy as np

from .. import measure
from ..design import MODES
from ..harness import clock_drive, log, sample


OFFSET_CLOCKS = 100
OFFSET_START_V = -0.05
OFFSET_RATE_V = 0.001
OFFSET_SKIP = 2


def bench_offset(sim):
    """Input offset of the core's comparator: where its decisions on a slow ramp turn from 0 to 1.

    The first decisions are left out while the clock buffer and latch start.
    """
    period = MODES[1].period_s
    clock_drive(sim, period, OFFSET_CLOCKS)
    sim.run("offset", "offset", {"clocks": OFFSET_CLOCKS, "vstart": OFFSET_START_V, "rate": OFFSET_RATE_V})
    time, waves = sim.table("offset.dat")
    edges = np.arange(OFFSET_SKIP, OFFSET_CLOCKS - 1) * period
    bits = measure.sample_bits(sample(time, waves[:, 0], edges + 0.9 * period), sim.vdd)
    inputs = sample(time, waves[:, 1], edges)
    offset = measure.ramp_threshold(inputs, bits)
    first = int(np.argmax(bits))
    log(f"last 0 at {1e3 * inputs[first - 1]:.2f} mV, first 1 at {1e3 * inputs[first]:.2f} mV")
    print(f"offset_mv = {1e3 * offset:.3f}")
