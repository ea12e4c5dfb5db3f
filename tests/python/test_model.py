import numpy as np
import pytest

from ocadel import measure, model, spectrum, timesim
from ocadel.model import ModelError, ModelParameters
from ocadel.pulse import Pulse

PERIOD_40K = 97.65625e-9
SWAP_AT = 2
GRID = 0.002
PULSE_END = 7.5


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def model_impulse(parameters, folder):
    """Samples 1..8 of the model's loop impulse, from two open-loop runs around a swapped pair."""
    bits, _ = measure.ideal_loop_bits(12, x2_start=-0.875)
    swapped = bits.copy()
    swapped[[SWAP_AT, SWAP_AT + 1]] = swapped[[SWAP_AT + 1, SWAP_AT]]
    baseline = model.run_pattern(parameters, folder, bits)
    other = model.run_pattern(parameters, folder, swapped)
    return measure.doublet_impulse(baseline, other, bits, SWAP_AT, 1.0)


def edge_on_grid(table, step):
    """An edge table on the fine grid from 0 to PULSE_END: 0 before, linear, 1 after its end."""
    times = np.arange(0.0, PULSE_END + GRID / 2, GRID)
    table = np.asarray(table, dtype=float)
    end = (table.size - 1) * step
    values = np.interp(times, np.arange(table.size) * step, table)
    values[times > end + 1e-12] = 1.0
    return values


def lag(values, tau):
    """Exact first-order lag of a piecewise-linear input that starts from zero at t = 0."""
    if tau == 0.0:
        return values
    decay = np.exp(-GRID / tau)
    ramp = tau * (1.0 - decay) / GRID
    output = np.empty_like(values)
    state, previous = 0.0, 0.0
    for index, value in enumerate(values):
        if index:
            state = value + (state - previous) * decay - (value - previous) * ramp
        output[index] = state
        previous = value
    return output


def bit_pulse(edge):
    """The pulse of one +1 bit decided at t = 0: the edge at 1/2 minus the edge at 3/2."""
    period = int(round(1.0 / GRID))
    times = np.arange(edge.size) * GRID
    rising = slice(0, period + 1)
    falling = slice(0, edge.size - period)
    return Pulse(np.concatenate(([0.5], 0.5 + times[rising], 1.5 + times[falling])),
                 np.concatenate(([0.0], edge[rising], edge[period:] - edge[falling])))


def expected_impulse(parameters):
    """Samples 1..8 from the state equations in timesim.

    The lags are linear and commute with the integrators, so x1's lag acts on
    the slow pulse and y's lag on every pulse.
    """
    edges = {}
    for name, taus in (("edge_slow", (parameters.tau1, parameters.tau2)),
                       ("edge_fast_r", (parameters.tau2,)), ("edge_fast_c", (parameters.tau2,))):
        edge = edge_on_grid(getattr(parameters, name), parameters.edge_step)
        for tau in taus:
            edge = lag(edge, tau)
        edges[name] = bit_pulse(edge)
    pulses = [edges["edge_slow"], edges["edge_fast_r"], edges["edge_fast_c"]]
    return timesim.impulse_response((1.0 / parameters.r1, 1.0 / parameters.r2),
                                    (parameters.a1, parameters.a2, parameters.a3), pulses, 8)


def ramp_edge(rise, step=0.01):
    return np.clip(np.arange(0.0, rise + step / 2, step) / rise, 0.0, 1.0)


def settling_edge(tau, overshoot, end=2.5, step=0.01):
    t = np.arange(0.0, end + step / 2, step)
    return 1.0 - np.exp(-t / tau) * (np.cos(t / tau) - overshoot * np.sin(t / tau))


CASES = {
    "lags": dict(tau1=0.16, tau2=0.24),
    "slow_lags": dict(tau1=0.45, tau2=0.35),
    "a3": dict(a3=1.4),
    "r2": dict(r2=1.3),
    "r1_a1_a2": dict(r1=0.85, a1=1.2, a2=1.7),
    "edges": dict(edge_step=0.01, edge_slow=ramp_edge(0.3), edge_fast_r=settling_edge(0.08, 0.5),
                  edge_fast_c=settling_edge(0.05, -0.3)),
    "all": dict(r1=1.1, r2=0.9, tau1=0.12, tau2=0.2, a1=0.95, a2=2.4, a3=1.6, edge_step=0.01,
                edge_slow=ramp_edge(0.2), edge_fast_r=settling_edge(0.1, 0.2), edge_fast_c=ramp_edge(0.05)),
}


def test_ideal_impulse_is_n_plus_one(folder):
    samples = model_impulse(ModelParameters.ideal(PERIOD_40K), folder)
    print(f"ideal model impulse: {np.array2string(samples, precision=4)}")
    assert np.max(np.abs(samples - np.arange(2, 10))) < 0.01


@pytest.mark.parametrize("case", sorted(CASES))
def test_impulse_follows_the_state_equations(folder, case):
    parameters = ModelParameters.ideal(PERIOD_40K).replace(**CASES[case])
    expected = expected_impulse(parameters)
    samples = model_impulse(parameters, folder)
    print(f"{case}: model {np.array2string(samples, precision=4)}, expected {np.array2string(expected, precision=4)}")
    assert np.max(np.abs(samples - expected)) < 0.01


def test_finite_gains_follow_the_leaky_integrators(folder):
    parameters = ModelParameters.ideal(PERIOD_40K).replace(r1=1.2, r2=0.9, gain1=3.0, gain2=4.0, a3=1.1)
    clocks = 9
    samples = model.run_pattern(parameters, folder, np.zeros(clocks, dtype=int))

    # integrate the two leaky integrators with the DAC held at -1
    def rates(state):
        z1, z2 = state
        return np.array([(parameters.a1 - z1 / parameters.gain1) / parameters.r1,
                         (z1 + parameters.a2 - z2 / parameters.gain2) / parameters.r2])

    step = 1e-3
    state = np.array([0.0, -parameters.a3])
    expected = [state[1] + parameters.a3]
    for _ in range(clocks - 1):
        for _ in range(int(round(1.0 / step))):
            k1 = rates(state)
            k2 = rates(state + 0.5 * step * k1)
            k3 = rates(state + 0.5 * step * k2)
            k4 = rates(state + step * k3)
            state = state + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        expected.append(state[1] + parameters.a3)
    print(f"leaky model y: {np.array2string(samples, precision=4)}")
    assert np.max(np.abs(samples - np.array(expected))) < 1e-3


def test_noise_has_its_density(folder):
    # The second difference of a double integral of white noise of one-sided density N0
    # has variance N0 / (3 T) at the clock samples, in units with time in periods.
    density = 1e-3
    bits, _ = measure.ideal_loop_bits(1024)
    quiet = model.run_pattern(ModelParameters.ideal(PERIOD_40K), folder, bits)
    noisy = model.run_pattern(ModelParameters.ideal(PERIOD_40K).replace(noise_density=density, seed=11),
                              folder, bits)
    other = model.run_pattern(ModelParameters.ideal(PERIOD_40K).replace(noise_density=density, seed=12),
                              folder, bits)
    variance = np.var(np.diff(noisy - quiet, 2))
    expected = density**2 / (3 * PERIOD_40K)
    print(f"noise variance {variance:.4g} against {expected:.4g}")
    assert variance == pytest.approx(expected, rel=0.15)
    assert not np.allclose(noisy, other)


def test_dc_input_sets_the_bitstream_mean(folder):
    bits = model.run_tone(ModelParameters.ideal(PERIOD_40K), folder, 0.0, 0, 1024, 32, dc=0.3)
    mean = np.mean(2.0 * bits - 1.0)
    print(f"bitstream mean at 0.3 FS: {mean:.5f}")
    assert abs(mean - 0.3) < 0.005


def test_ideal_sndr_in_the_40k_mode(folder):
    clocks = 2**15
    band_edge = clocks // 256
    tone = spectrum.prime_bin(band_edge, 1 / 3)
    bits = model.run_tone(ModelParameters.ideal(PERIOD_40K), folder, 10 ** (-6 / 20), tone, clocks, 512)
    sndr = spectrum.sndr_db(bits, tone, band_edge)
    print(f"ideal model, -6 dBFS at bin {tone}: SNDR {sndr:.2f} dB")
    assert sndr > 80.0


# failures

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="not on PATH"):
        model.run_pattern(ModelParameters.ideal(PERIOD_40K), tmp_path / "run", [1, 0, 1])


GARBLED = {
    "missing": ("seed", None, "is missing"),
    "no number": ("r1", "r1 abc", "has no number"),
    "twice": ("r2", "r2 1\nr2 1", "given twice"),
    "unknown": ("a1", "a1 1\nresistance 1", "unknown parameter"),
    "short table": ("edge_slow", "edge_slow 3 0.5 1", "ends after 2 of 3"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_parameter_file_fails(folder, monkeypatch, case):
    name, replacement, message = GARBLED[case]
    original = ModelParameters.write

    def write(self, path):
        original(self, path)
        lines = [line if line.split()[0] != name else replacement for line in path.read_text().splitlines()]
        path.write_text("\n".join(line for line in lines if line is not None) + "\n")

    monkeypatch.setattr(ModelParameters, "write", write)
    with pytest.raises(ModelError, match=message):
        model.run_pattern(ModelParameters.ideal(PERIOD_40K), folder, [1, 0, 1])


@pytest.mark.parametrize("change", [dict(tau1=-0.1), dict(gain2=0.0), dict(edge_fast_c=np.array([0.5, np.nan])),
                                    dict(edge_step=0.01, edge_slow=np.ones(800)), dict(period_s=float("inf"))])
def test_invalid_parameters_fail(tmp_path, change):
    with pytest.raises(ModelError):
        ModelParameters.ideal(PERIOD_40K).replace(**change).write(tmp_path / "bad.params")


@pytest.mark.parametrize("text, message", [("0\n1\n", "holds 2 values"), ("0\n1\nx\n", "not a float"),
                                           ("0\nnan\n1\n", "not a number")])
def test_short_or_garbled_output_fails(tmp_path, text, message):
    out = tmp_path / "pattern_y.txt"
    out.write_text(text)
    with pytest.raises(ModelError, match=message):
        model._read_column(out, 3, float)


def test_missing_output_fails(tmp_path):
    with pytest.raises(ModelError, match="wrote no"):
        model._read_column(tmp_path / "pattern_y.txt", 3, float)


def test_bad_pattern_fails(folder):
    with pytest.raises(ModelError):
        model.run_pattern(ModelParameters.ideal(PERIOD_40K), folder, [1, 2, 0])
