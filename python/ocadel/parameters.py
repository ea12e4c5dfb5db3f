"""Loop model parameters from one segment of the trim search."""
from dataclasses import dataclass

import numpy as np

from . import measure
from .design import FULL_SCALE_V, NTF, STATE1_V, STATE2_V
from .loop import Loop, target_from_ntf
from .pulse import Pulse

EDGE_STEP = 0.01            # periods
EDGE_LENGTH = 3.0           # periods, or up to the input step
LAG_TAUS = np.arange(0.005, 0.8, 0.005)
BEFORE = (-0.4, -0.05)      # periods from the edge
PLATEAU_FROM = 1.2
LEAD = 1.5                  # periods of the segment before the edge that the fits see
FIT_FROM = -0.5
MIN_STEP_V = 0.05
PATHS = ("slow", "fast_r", "fast_c")


@dataclass(frozen=True)
class SegmentFit:
    """What one segment with a DAC edge tells of both integrators."""
    edges: dict             # path: response to one edge, 0 to 1, from the flip-flop's falling edge
    tau1: float             # periods
    tau2: float
    rc: tuple               # both integrators' RC over nominal, as the fits see them


def resample(time, waves, start, stop, period, step=EDGE_STEP):
    """Return the grid in periods from `start` and every wave on it."""
    if start < time[0] or stop > time[-1]:
        raise measure.MeasurementError("the segment lies outside the simulated time")
    grid = np.arange(0.0, (stop - start) / period + step / 2, step)
    return grid, {name: np.interp(start + grid * period, time, wave) for name, wave in waves.items()}


def edge_response(grid, wave, length, plateau_end):
    """Return the normalised response of a DAC path to the edge at grid time 0, up to `length`."""
    wave = measure._finite("DAC path", wave, grid.size)
    before = np.mean(wave[(grid >= BEFORE[0]) & (grid <= BEFORE[1])])
    level = np.mean(wave[(grid >= PLATEAU_FROM) & (grid <= plateau_end)])
    if abs(level - before) < MIN_STEP_V:
        raise measure.MeasurementError(f"the DAC path moves {1e3 * abs(level - before):.1f} mV at its edge")
    inside = (grid >= -1e-9) & (grid <= length + 1e-9)
    return (wave[inside] - before) / (level - before)


def segment_fit(time, waves, edge_s, period, step_at, end):
    """Fit the edges and lags of the segment whose DAC edge is at edge_s.

    The input steps with the edge and again at step_at periods after it, so
    the edges are read up to just before the second step, and the fits run to
    `end`, where the second step separates the input from the DAC. Each
    integrator is fitted as an ideal integrator of its input and DAC currents
    followed by a first-order lag.
    """
    length = min(step_at - 0.1, EDGE_LENGTH)
    plateau_end = step_at - 0.2
    if plateau_end - PLATEAU_FROM < 0.3:
        raise measure.MeasurementError("the segment leaves no plateau before the input step")
    lead = min(LEAD, edge_s / period - 0.05)
    if lead < -FIT_FROM + 0.3:
        raise measure.MeasurementError("the segment starts too early for its lags to be fitted")
    grid, local = resample(time, waves, edge_s - lead * period, edge_s + end * period, period)
    grid -= lead
    edges = {name: edge_response(grid, local[name], length, plateau_end) for name in PATHS}

    skip = int(np.argmax(grid >= FIT_FROM))
    ones = np.ones(grid.size)

    def integral(wave):
        return np.concatenate(([0.0], np.cumsum(wave[1:] + wave[:-1]) * EDGE_STEP / 2))

    tau1, gains1 = measure.fit_lag(EDGE_STEP, [integral(local["in1"]), integral(local["slow"]), ones],
                                   local["x1"], LAG_TAUS, skip=skip, linear=True)
    tau2, gains2 = measure.fit_lag(EDGE_STEP, [integral(local["in2"]), integral(local["fast_r"]), local["fast_c"], ones],
                                   local["x2"], LAG_TAUS, skip=skip, linear=True)
    # nominal slopes: x1 moves 0.4 / (0.4 / 0.15) of the input a period, x2 half of its input
    rc1 = STATE1_V / FULL_SCALE_V / abs(gains1[0])
    rc2 = STATE2_V / STATE1_V / abs(gains2[0])
    return SegmentFit(edges, tau1, tau2, (float(rc1), float(rc2)))


def charge_delay(edge, step=EDGE_STEP):
    """Return how late an edge delivers its charge against an ideal step, in periods."""
    edge = measure._finite("edge", edge, 2)
    if abs(edge[-1] - 1.0) > 0.02:
        raise measure.MeasurementError(f"the edge ends at {edge[-1]:.3f}, not settled at 1")
    return float(np.trapezoid(1.0 - edge, dx=step))


def bit_pulses(edges, tau1, tau2, delay=0.5, step=EDGE_STEP):
    """Return the calculator's pulses of one bit decided at time 0, through the integrators' lags.

    The bit's edge comes `delay` after its decision and the next bit's edge one
    period later. The slow pulse passes both integrators' lags, the fast ones
    the second's.
    """
    length = max(edge.size for edge in edges.values()) * step
    grid = np.arange(0.0, delay + 1.0 + length + 2.0 + step / 2, step)

    def edge_at(edge, shift):
        local = np.round((grid - shift) / step).astype(int)
        return np.where(local < 0, 0.0, edge[np.clip(local, 0, edge.size - 1)])

    shapes = {name: edge_at(edge, delay) - edge_at(edge, delay + 1.0) for name, edge in edges.items()}
    def lag(wave, tau):
        return measure.first_order_lag(wave, step, tau, linear=True)

    lagged = {"slow": lag(lag(shapes["slow"], tau1), tau2), "fast_r": lag(shapes["fast_r"], tau2),
              "fast_c": lag(shapes["fast_c"], tau2)}
    return grid, lagged


def loop_coefficients(edges, tau1, tau2):
    """Return a1, a2, a3 from the chain-of-integrators calculator for these pulses."""
    grid, lagged = bit_pulses(edges, tau1, tau2)
    loop = Loop.from_target(target_from_ntf(NTF, 12), (1.0, 1.0))
    return tuple(float(a) for a in loop.coefficients([Pulse(grid, lagged[name]) for name in PATHS]))


def integrator_gains(ota1, ota2, a1, a2):
    """Return each integrator's DC gain in state units from its OTA's open-loop gain.

    The leak of an integrator is its output over A across the parallel
    resistors at its summing node: Rin with Rdac1, and Rint2 with Rfast.
    """
    rdac1_over_rin = 1.0 / a1
    rfast_over_rint2 = FULL_SCALE_V / (a2 * STATE1_V)
    gain1 = ota1 * FULL_SCALE_V / STATE1_V * rdac1_over_rin / (1.0 + rdac1_over_rin)
    gain2 = ota2 * STATE1_V / STATE2_V * rfast_over_rint2 / (1.0 + rfast_over_rint2)
    return gain1, gain2
