"""Model parameters from a trim segment: edges, lags, coefficients and DC gains."""
import numpy as np
import pytest

from ocadel import measure, parameters
from ocadel.design import NTF
from ocadel.loop import Loop, target_from_ntf
from ocadel.pulse import Pulse

PERIOD = 1e-7
EDGE_AT = 3.0
STEP_AT = 4.75
END = 7.8


def segment(tau1, tau2, rc1=1.0, rc2=1.0, edge_tau=0.02, direction=-1.0):
    """Waves of an ideal integrator pair with first-order lags, around one DAC edge.

    The input and the DAC change sign at the edge, and the input steps again
    at STEP_AT, as in the trim deck.
    """
    step = 0.001
    t = np.arange(0.0, EDGE_AT + END + 0.5, step)
    after = t >= EDGE_AT
    level = np.where(after, direction, -direction)
    scale = np.where(t >= EDGE_AT + STEP_AT, 1.3, np.where(after, 0.7, 1.3))
    since = np.clip(t - EDGE_AT, 0.0, None)
    shape = np.where(after, 1.0 - np.exp(-since / edge_tau), 0.0)
    dac = -direction + 2.0 * direction * shape
    in1 = 0.4 * level * scale
    in2 = 0.3 * level * scale
    slow = 0.1 * dac
    fast_r = 0.1 * dac
    fast_c = 0.4 * dac
    # slopes in volts a period: x1 = 0.375 / rc1 of the input; x2 = 0.5 / rc2 of the input in x1 units
    x1 = np.cumsum(0.375 / rc1 * (in1 - 4 * slow)) * step
    x2 = np.cumsum(0.5 / rc2 * (in2 - 0.3 * 4 * fast_r)) * step - 0.08 * fast_c
    x1 = measure.first_order_lag(x1, step, tau1, linear=True)
    x2 = measure.first_order_lag(x2, step, tau2, linear=True)
    waves = {"x1": x1, "x2": x2, "in1": in1, "in2": in2, "slow": slow, "fast_r": fast_r, "fast_c": fast_c}
    return t * PERIOD, waves


@pytest.mark.parametrize("direction", [-1.0, 1.0])
def test_fit_finds_lags_and_rc(direction):
    print("fitting a synthetic segment with lags 0.12 and 0.2 T")
    time, waves = segment(0.12, 0.2, rc1=1.05, rc2=0.93, direction=direction)
    fit = parameters.segment_fit(time, waves, EDGE_AT * PERIOD, PERIOD, STEP_AT, END)
    assert fit.tau1 == pytest.approx(0.12, abs=0.006)
    assert fit.tau2 == pytest.approx(0.2, abs=0.006)
    assert fit.rc[0] == pytest.approx(1.05, rel=0.01)
    assert fit.rc[1] == pytest.approx(0.93, rel=0.01)
    for name in parameters.PATHS:
        edge = fit.edges[name]
        assert edge[0] == pytest.approx(0.0, abs=1e-3)
        assert edge[-1] == pytest.approx(1.0, abs=1e-3)
        # the synthetic edge reaches 1 - 1/e at 0.02 periods
        assert edge[2] == pytest.approx(1.0 - np.exp(-1.0), abs=0.02)


def test_lags_are_told_apart():
    print("fitting two segments whose lags are swapped")
    time, waves = segment(0.2, 0.1)
    fit = parameters.segment_fit(time, waves, EDGE_AT * PERIOD, PERIOD, STEP_AT, END)
    assert fit.tau1 == pytest.approx(0.2, abs=0.006)
    assert fit.tau2 == pytest.approx(0.1, abs=0.006)


def test_edge_that_does_not_move_fails():
    print("a DAC path without an edge must fail")
    time, waves = segment(0.1, 0.1)
    waves["fast_c"] = np.full(time.size, 0.3)
    with pytest.raises(measure.MeasurementError):
        parameters.segment_fit(time, waves, EDGE_AT * PERIOD, PERIOD, STEP_AT, END)


def test_segment_outside_the_run_fails():
    time, waves = segment(0.1, 0.1)
    with pytest.raises(measure.MeasurementError):
        parameters.segment_fit(time, waves, EDGE_AT * PERIOD, PERIOD, STEP_AT, END + 5)


def test_garbled_wave_fails():
    time, waves = segment(0.1, 0.1)
    waves["slow"][len(time) // 2] = np.nan
    with pytest.raises(measure.MeasurementError):
        parameters.segment_fit(time, waves, EDGE_AT * PERIOD, PERIOD, STEP_AT, END)


def test_ideal_edges_give_the_half_period_coefficients():
    print("edges that rise within one grid step, without lag, give about 1, 2 and 0.875")
    edges = {name: np.ones(300) for name in parameters.PATHS}
    for edge in edges.values():
        edge[0] = 0.0
    a1, a2, a3 = parameters.loop_coefficients(edges, 1e-6, 1e-6)
    # the edge rises linearly over one step, so the pulse is half a step late
    expected = Loop.from_target(target_from_ntf(NTF, 12), (1.0, 1.0)).coefficients(
        [Pulse.rectangle(0.5 + parameters.EDGE_STEP / 2)] * 3)
    assert (a1, a2, a3) == pytest.approx(tuple(expected), abs=0.002)
    assert a3 == pytest.approx(0.875, abs=0.02)


def test_lag_on_the_second_integrator_raises_the_direct_term():
    edges = {name: np.ones(300) for name in parameters.PATHS}
    for edge in edges.values():
        edge[0] = 0.0
    _, a2_fast, a3_fast = parameters.loop_coefficients(edges, 1e-6, 1e-6)
    _, a2_slow, a3_slow = parameters.loop_coefficients(edges, 1e-6, 0.2)
    assert a3_slow > a3_fast + 0.1
    assert a2_slow > a2_fast


def test_integrator_gains():
    gain1, gain2 = parameters.integrator_gains(1000.0, 2000.0, 1.0, 2.0)
    assert gain1 == pytest.approx(1000 * 0.4 / 0.15 * 0.5)
    assert gain2 == pytest.approx(2000 * 2.0 * (4 / 3) / (1 + 4 / 3))


def test_charge_delay_of_a_ramp_edge_is_half_its_rise():
    print("an edge that ramps over 0.1 T delivers its charge 0.05 T late")
    grid = np.arange(0.0, 1.0 + 1e-9, parameters.EDGE_STEP)
    edge = np.clip(grid / 0.1, 0.0, 1.0)
    assert parameters.charge_delay(edge) == pytest.approx(0.05, abs=1e-6)
    slower = np.clip(grid / 0.2, 0.0, 1.0)
    assert parameters.charge_delay(slower) == pytest.approx(0.1, abs=1e-6)


def test_charge_delay_of_an_unsettled_or_garbled_edge_fails():
    grid = np.arange(0.0, 1.0 + 1e-9, parameters.EDGE_STEP)
    with pytest.raises(measure.MeasurementError):
        parameters.charge_delay(np.clip(grid / 2.0, 0.0, 1.0))
    edge = np.clip(grid / 0.1, 0.0, 1.0)
    edge[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        parameters.charge_delay(edge)
