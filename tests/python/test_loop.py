import numpy as np
import pytest

from ocadel.loop import Loop, closed_form_chain, compensate_chain, sampled_response, target_from_ntf
from ocadel.loop_cli import main as cli_main, read_pulses
from ocadel.pulse import Pulse
from ocadel.timesim import impulse_response

TARGET = np.arange(2, 14, dtype=float)


@pytest.fixture
def loop():
    return Loop.from_target(target_from_ntf([1, -2, 1], 12), (1.0, 1.0))


def exponential_pulse(delay, tau=0.04, tail=0.35, points=400):
    """NRZ pulse with exponential edges; its tail runs past one period."""
    time = np.linspace(delay, delay + 1.0 + tail, points)
    rise = 1.0 - np.exp(-(time - delay) / tau)
    fall = np.where(time > delay + 1.0, np.exp(-(time - delay - 1.0) / tau), 1.0)
    value = rise * fall
    value[0] = 0.0
    return Pulse(time, value)


def test_target_of_second_order_ntf():
    assert np.allclose(target_from_ntf([1, -2, 1], 12), TARGET)


def test_prototype_gains(loop):
    assert np.allclose(loop.ideal, (1.0, 1.5))


@pytest.mark.parametrize("delay, expected", [(0.0, (1.0, 1.5, 0.0)), (0.5, (1.0, 2.0, 0.875))])
def test_nrz_coefficients(loop, delay, expected):
    assert np.allclose(loop.coefficients([Pulse.rectangle(delay)] * 3), expected, atol=1e-12)


@pytest.mark.parametrize("delay", [0.25, 0.5, 0.75])
def test_time_domain_reproduces_target(loop, delay):
    pulses = [Pulse.rectangle(delay)] * 3
    response = impulse_response(loop.gains, loop.coefficients(pulses), pulses, 12)
    assert np.max(np.abs(response - TARGET)) < 1e-6


def test_time_domain_with_shaped_pulses(loop):
    pulses = [exponential_pulse(0.5), exponential_pulse(0.55, tau=0.06), exponential_pulse(0.5, tau=0.02)]
    coefficients = loop.coefficients(pulses)
    assert pulses[0].end > 1.5
    response = impulse_response(loop.gains, coefficients, pulses, 12)
    assert np.max(np.abs(response - TARGET)) < 1e-6
    # the shaped pulses really move the coefficients away from the NRZ values
    assert abs(coefficients[1] - 2.0) > 0.01


def test_time_domain_catches_wrong_coefficients(loop):
    pulses = [Pulse.rectangle(0.5)] * 3
    wrong = impulse_response(loop.gains, [1.0, 1.5, 0.0], pulses, 12)
    assert np.max(np.abs(wrong - TARGET)) > 0.4


def test_integral_of_rectangle():
    pulse = Pulse.rectangle(0.25)
    assert pulse.integral(1, 2.0) == pytest.approx(1.0)
    assert pulse.integral(2, 1.0) == pytest.approx(0.75**2 / 2)
    assert pulse.integral(3, 2.0) == pytest.approx(1.0 / 6 * ((1.75) ** 3 - 0.75**3))


# Table 1 and section 5 of the paper: k = 0.43, 0.91, 1.55, unit ideal feedback
PAPER_GAINS = (0.43, 0.91, 1.55)
PAPER_TABLE = {0.25: (1.107, 1.240, 0.433), 0.75: (1.323, 1.793, 1.602)}
PAPER_CHAINS_075 = {1: (1.0, 1.1625), 2: (1.0, 0.6825, 0.3967), 3: (1.0, 0.3225, 0.1101, 0.0426)}


@pytest.mark.parametrize("delay", sorted(PAPER_TABLE))
def test_paper_third_order_table(delay):
    loop = Loop(PAPER_GAINS, (1.0, 1.0, 1.0))
    coefficients = loop.coefficients([Pulse.rectangle(delay)] * 4)
    assert coefficients[0] == pytest.approx(1.0)
    assert np.allclose(coefficients[1:], PAPER_TABLE[delay], atol=6e-4)


def test_paper_chains_at_three_quarters():
    for length, expected in PAPER_CHAINS_075.items():
        gains = PAPER_GAINS[-length:]
        chain = compensate_chain(gains, 1.0, [Pulse.rectangle(0.75)] * (length + 1))
        assert np.allclose(chain, expected, atol=6e-5)


def test_general_method_equals_closed_forms_for_time_limited_pulses():
    trapezoid = Pulse([0.0, 0.1, 0.8, 1.0], [0.0, 1.0, 1.0, 0.0])
    triangle = Pulse([0.0, 0.5, 1.0], [0.0, 1.6, 0.0])
    for delay in (0.2, 0.6):
        shapes = [trapezoid, triangle, trapezoid]
        late = [Pulse(s.time + delay, s.value) for s in shapes] + [Pulse.rectangle(delay)]
        general = compensate_chain(PAPER_GAINS, 1.0, late, ideal_pulse=trapezoid)
        closed = closed_form_chain(PAPER_GAINS, 1.0, shapes, delay)
        assert np.allclose(general, closed, atol=1e-12)


def test_sampled_response_of_prototype(loop):
    pulses = [Pulse.rectangle(0.0)] * 3
    assert np.allclose(sampled_response(loop.gains, [1.0, 1.5, 0.0], pulses, 12), TARGET)


@pytest.mark.parametrize("delay", [1.0, 1.3])
def test_delay_of_one_period_or_more_fails(loop, delay):
    with pytest.raises(ValueError, match="under one period"):
        loop.coefficients([Pulse.rectangle(delay)] * 3)


def test_negative_delay_fails():
    with pytest.raises(ValueError, match="negative"):
        Pulse.rectangle(-0.1)
    with pytest.raises(ValueError, match="before the clock edge"):
        Pulse([-0.1, 0.5], [1.0, 1.0])


@pytest.mark.parametrize("time, value", [([], []), ([0.5], [1.0]), ([0.5, 1.5], [0.0, 0.0]),
                                         ([0.5, np.nan], [1.0, 1.0]), ([0.5, 1.5], [1.0, np.inf])])
def test_empty_or_non_finite_pulse_fails(time, value):
    with pytest.raises(ValueError):
        Pulse(time, value)


def test_wrong_pulse_count_fails(loop):
    with pytest.raises(ValueError, match="needs 3 pulses"):
        loop.coefficients([Pulse.rectangle(0.5)] * 2)


def test_pulse_past_two_periods_matches_first_and_settled_samples(loop):
    pulses = [Pulse.rectangle(0.5, width=1.7)] * 3
    response = impulse_response(loop.gains, loop.coefficients(pulses), pulses, 12)
    error = np.abs(response - TARGET)
    # sample 1 and every sample after the pulses end are exact, sample 2 is not
    assert error[0] < 1e-6 and np.max(error[2:]) < 1e-6
    assert error[1] > 0.01


def write_pulses(path, delay):
    time = np.linspace(0.0, 1.9, 191)
    level = ((time > delay) & (time <= delay + 1.0)).astype(float)
    rows = ["# pulses of a test case", "time_periods,slow,fast_r,fast_c"]
    rows += [f"{t:.4f},{v:.1f},{v:.1f},{v:.1f}" for t, v in zip(time, level)]
    path.write_text("\n".join(rows) + "\n")


def test_cli_reads_measured_pulses(tmp_path, capsys):
    path = tmp_path / "mode1.csv"
    write_pulses(path, 0.5)
    assert cli_main(["measured", f"1={path}"]) == 0
    out = capsys.readouterr().out
    assert "a2 = 2.0" in out and "Rfast" in out and "Cff" in out


def test_cli_rejects_garbled_csv(tmp_path, capsys):
    path = tmp_path / "bad.csv"
    path.write_text("time_periods,slow,fast_r,fast_c\n0.1,1,x,1\n0.2,1,1,1\n")
    assert cli_main(["measured", f"1={path}"]) == 2
    assert "unparsed" in capsys.readouterr().err


def test_cli_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_pulses(tmp_path / "absent.csv")


def test_cli_rejects_wrong_columns(tmp_path):
    path = tmp_path / "columns.csv"
    path.write_text("time_periods,slow,fast_r\n0.1,1,1\n0.2,1,1\n")
    with pytest.raises(ValueError, match="expected columns"):
        read_pulses(path)
