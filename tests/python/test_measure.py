import numpy as np
import pytest

from ocadel import measure
from ocadel.measure import MeasurementError

TONE = (10 ** (-6 / 20), 1 / 256, 0.3)


def loop_copies(response, bits, swap_at, scale=0.075):
    """Quantizer inputs of two linear loop filters with impulse response `response`."""
    levels = measure.bits_to_levels(bits)
    swapped_levels = levels.copy()
    swapped_levels[[swap_at, swap_at + 1]] = swapped_levels[[swap_at + 1, swap_at]]
    kernel = np.concatenate(([0.0], response))

    def run(v):
        return -np.convolve(v, kernel)[:v.size] * scale

    return run(levels), run(swapped_levels)


def test_doublet_recovers_ideal_response():
    bits, _ = measure.ideal_loop_bits(40)
    ideal = np.arange(2, 42, dtype=float)
    base, swapped = loop_copies(ideal, bits, 10)
    samples = measure.doublet_impulse(base, swapped, bits, 10, 0.075)
    assert np.allclose(samples, np.arange(2, 10))
    assert measure.impulse_error_pct(samples) == pytest.approx(0.0, abs=1e-9)


def test_doublet_catches_factor_of_two_and_sign():
    bits, _ = measure.ideal_loop_bits(40)
    ideal = np.arange(2, 42, dtype=float)
    base, swapped = loop_copies(ideal, bits, 11)
    doubled = measure.doublet_impulse(base, swapped, bits, 11, 0.0375)
    assert measure.impulse_error_pct(doubled) == pytest.approx(100.0)
    flipped = measure.doublet_impulse(swapped, base, bits, 11, 0.075)
    assert measure.impulse_error_pct(flipped) > 100.0


def test_doublet_sees_a_gain_error_at_late_samples():
    bits, _ = measure.ideal_loop_bits(40)
    response = np.arange(2, 42, dtype=float)
    response[5:] *= 1.05
    base, swapped = loop_copies(response, bits, 10)
    error = measure.impulse_error_pct(measure.doublet_impulse(base, swapped, bits, 10, 0.075))
    assert error == pytest.approx(100 * 0.05 * 9 / 9)


def copies_around(baseline_units, bits, swap_at, scale=0.075):
    """A measured baseline and its swapped copy, with the doublet of the ideal loop."""
    base, swapped = loop_copies(np.arange(2, 42, dtype=float), bits, swap_at, scale)
    measured = baseline_units * scale
    return measured, measured + (swapped - base)


def test_doublet_fails_on_drifting_baseline():
    bits, inputs = measure.ideal_loop_bits(40)
    ramp = np.linspace(0, 0.7, inputs.size)
    base, swapped = copies_around(inputs + ramp, bits, 10)
    with pytest.raises(MeasurementError, match="drifts"):
        measure.doublet_impulse(base, swapped, bits, 10, 0.075, ideal_baseline=inputs)
    base, swapped = copies_around(inputs + ramp * 0.4, bits, 10)
    samples = measure.doublet_impulse(base, swapped, bits, 10, 0.075, ideal_baseline=inputs)
    assert np.allclose(samples, np.arange(2, 10))


def test_doublet_accepts_an_offset_within_range():
    bits, inputs = measure.ideal_loop_bits(40)
    base, swapped = copies_around(inputs - 0.4, bits, 10)
    samples = measure.doublet_impulse(base, swapped, bits, 10, 0.075, ideal_baseline=inputs)
    assert np.allclose(samples, np.arange(2, 10))
    base, swapped = copies_around(inputs - np.linspace(0.4, 1.0, inputs.size), bits, 10)
    with pytest.raises(MeasurementError, match="drifts"):
        measure.doublet_impulse(base, swapped, bits, 10, 0.075, ideal_baseline=inputs)


def test_doublet_rejects_equal_bits_and_garbled_input():
    bits = np.array([1, 1, 0, 1] * 10)
    base = np.zeros(40)
    with pytest.raises(MeasurementError, match="equal"):
        measure.doublet_impulse(base, base, bits, 0, 0.075)
    garbled = base.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        measure.doublet_impulse(garbled, base, bits, 1, 0.075)
    with pytest.raises(MeasurementError):
        measure.doublet_impulse(base[:5], base[:5], bits, 1, 0.075)


def test_ideal_loop_tracks_dc():
    bits, inputs = measure.ideal_loop_bits(320, dc_input=0.5)
    assert measure.dc_mean_error(bits, 0.5, 64) == pytest.approx(0.0, abs=1e-12)
    bits, _ = measure.ideal_loop_bits(320, dc_input=-0.25)
    assert abs(measure.dc_mean_error(bits, -0.25, 64)) < 0.01


def test_dc_mean_error_known_answer_and_sign():
    bits = np.array([1, 1, 1, 0] * 80)
    assert measure.dc_mean_error(bits, 0.5, 64) == pytest.approx(0.0)
    assert measure.dc_mean_error(bits, -0.5, 64) == pytest.approx(1.0)
    assert measure.dc_mean_error(1 - bits, 0.5, 64) == pytest.approx(-1.0)


def test_dc_window_outside_record_fails():
    with pytest.raises(MeasurementError, match="outside"):
        measure.dc_mean_error(np.ones(100, dtype=int), 0.5, 0)
    with pytest.raises(MeasurementError):
        measure.dc_mean_error(np.array([0, 1, 2] * 100), 0.5, 0)


def test_start_clocks_known_answer():
    bits = np.concatenate((np.zeros(40, dtype=int), np.array([1, 1, 1, 0] * 40)))
    # bits 39..70 hold one leading zero and 31 pattern bits: 24 ones, 8 zeros
    assert measure.start_clocks(bits, 0.5) == 71
    with pytest.raises(MeasurementError, match="never"):
        measure.start_clocks(np.zeros(100, dtype=int), 0.5)


def test_swing_picks_worst_in_either_order():
    low = np.array([0.6, 0.55, 0.7])
    high = np.array([0.6, 0.3, 0.6])
    assert measure.swing({"a": low, "b": high}, 0.6) == pytest.approx(0.3)
    assert measure.swing({"b": high, "a": low}, 0.6) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        measure.swing({}, 0.6)
    with pytest.raises(MeasurementError):
        measure.swing({"a": np.array([0.6, np.nan])}, 0.6)


def test_sample_bits_thresholds():
    assert list(measure.sample_bits([0.01, 1.19, 1.0], 1.2)) == [0, 1, 1]
    with pytest.raises(MeasurementError, match="bit 1"):
        measure.sample_bits([0.0, 0.6], 1.2)


def test_sinc3_known_answers():
    outputs, valid = measure.sinc3(np.ones(32 * 6, dtype=int))
    assert list(outputs[:2]) == [5984, 27808]
    assert list(outputs[2:]) == [32767] * 4
    assert list(valid) == [False, False, True, True, True, True]
    outputs, _ = measure.sinc3(np.zeros(32 * 4, dtype=int))
    assert outputs[-1] == -32768
    outputs, _ = measure.sinc3(np.array([1, 0] * 64))
    assert outputs[-1] == 0


def test_sinc3_matches_convolution():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 32 * 10)
    outputs, _ = measure.sinc3(bits)
    direct = np.convolve(measure.bits_to_levels(bits), measure.sinc3_kernel())[:bits.size][31::32]
    assert np.array_equal(outputs, np.clip(direct, -32768, 32767).astype(np.int64))


def test_sine_error_of_ideal_loop_needs_the_delay():
    bits, _ = measure.ideal_loop_bits(416, tone=TONE)
    error, delay = measure.sine_error(bits, *TONE, first_output=5)
    assert error < 0.002
    assert 0.5 < delay < 2.0
    assert measure.sine_error(bits, *TONE, first_output=5, max_delay=0.0)[0] > 0.005


def test_sine_error_catches_gain_and_sign():
    bits, _ = measure.ideal_loop_bits(416, tone=TONE)
    assert measure.sine_error(bits, TONE[0] / 2, *TONE[1:], first_output=5)[0] > 0.1
    assert measure.sine_error(1 - bits, *TONE, first_output=5)[0] > 0.5


def test_sine_error_rejects_start_inside_fill():
    bits, _ = measure.ideal_loop_bits(416, tone=TONE)
    with pytest.raises(MeasurementError):
        measure.sine_error(bits, *TONE, first_output=1)


def test_sine_window_starts_after_the_settling():
    first, clocks = measure.sine_window(64, 256)
    assert (first, clocks) == (4, 384)
    bits, _ = measure.ideal_loop_bits(clocks, tone=TONE)
    outputs, _ = measure.sinc3(bits)
    assert outputs.size - first == 256 // measure.DECIMATION
    # the first compared output reads from clock 66 on, the one before it reads clock 63
    late, early = bits.copy(), bits.copy()
    late[66] ^= 1
    early[63] ^= 1
    assert measure.sinc3(late)[0][first] != outputs[first]
    assert measure.sinc3(early)[0][first - 1] != outputs[first - 1]
    assert np.array_equal(measure.sinc3(early)[0][first:], outputs[first:])


def test_sine_window_known_answers_and_bad_periods():
    assert measure.sine_window(96, 256) == (5, 416)
    assert measure.sine_window(0, 256) == (measure.INVALID_OUTPUTS, 320)
    for settle, period in ((64, 250), (64, 0), (-1, 256)):
        with pytest.raises(MeasurementError):
            measure.sine_window(settle, period)


def bank(multiplier, spread=1.0, step=measure.TRIM_STEP):
    """Both integrators' ratios at every code for a corner whose RC is `multiplier` times code 0's."""
    return {k: (multiplier * step**k, multiplier * spread * step**k) for k in range(8)}


def test_choose_trim_known_answer():
    ratios = {k: (1.03 * measure.TRIM_STEP ** (k - 3),) * 2 for k in range(8)}
    code, residual = measure.choose_trim(ratios)
    assert code == 3 and residual == pytest.approx(0.03)


def test_choose_trim_takes_the_worse_integrator_in_either_order():
    steps = measure.TRIM_STEP ** (np.arange(8) - 4)
    first = {k: (0.99 * steps[k], 1.08 * steps[k]) for k in range(8)}
    second = {k: (1.08 * steps[k], 0.99 * steps[k]) for k in range(8)}
    assert measure.choose_trim(first) == measure.choose_trim(second)
    code, residual = measure.choose_trim(first)
    # code 4 leaves 8% on the second, code 3 leaves 9.7% on the first
    assert code == 4
    assert residual == pytest.approx(0.08)


def test_choose_trim_among_some_codes():
    ratios = {k: v for k, v in bank(0.75).items() if k in (2, 7)}
    assert measure.choose_trim(ratios)[0] == 2
    ratios = {k: v for k, v in bank(0.75).items() if k in (2, 3)}
    assert measure.choose_trim(ratios)[0] == 3


def test_choose_trim_rejects_bad_banks():
    steps = measure.TRIM_STEP ** np.arange(8)
    with pytest.raises(MeasurementError, match="grow"):
        measure.choose_trim({k: (steps[7 - k], steps[k]) for k in range(8)})
    with pytest.raises(MeasurementError, match="outside"):
        measure.choose_trim({8: (1.0, 1.0)})
    with pytest.raises(MeasurementError):
        measure.choose_trim({})
    with pytest.raises(MeasurementError):
        measure.choose_trim({0: (1.0,)})
    with pytest.raises(MeasurementError):
        measure.choose_trim({0: (1.0, np.nan)})
    with pytest.raises(MeasurementError):
        measure.choose_trim({0: (1.0, -1.0)})


def adaptive(table, step=measure.TRIM_STEP, first=4):
    """Run the search's choice of codes on a known table; return the measured codes in order."""
    measured, code = {}, first
    while code is not None:
        assert code not in measured and len(measured) < 8
        measured[code] = table[code]
        code = measure.next_trim_code(measured, step)
    return list(measured)


@pytest.mark.parametrize("multiplier", np.exp(np.linspace(np.log(0.5), np.log(1.2), 37)))
@pytest.mark.parametrize("spread", [0.99, 1.0, 1.012])
def test_next_trim_code_finds_the_sweep_choice(multiplier, spread):
    table = bank(multiplier, spread)
    visited = adaptive(table)
    chosen = measure.choose_trim({k: table[k] for k in visited})
    assert chosen == measure.choose_trim(table)
    assert len(visited) <= 4


def test_next_trim_code_survives_a_wrong_step():
    table = bank(0.62)
    for step in (1.096 / 2 + 0.5, 1.2, 1.02):
        visited = adaptive(table, step)
        assert measure.choose_trim({k: table[k] for k in visited}) == measure.choose_trim(table)


def test_next_trim_code_skips_only_provably_worse_neighbours():
    # both above nominal: the code above is worse, the one below must be measured
    assert measure.next_trim_code({4: (1.03, 1.02)}) == 3
    assert measure.next_trim_code({3: (0.97, 0.98)}) == 4
    # the second integrator sets the residual above nominal, so code 5 is worse
    assert measure.next_trim_code({3: (0.99, 1.02), 4: (1.08, 1.12)}) == 2
    assert measure.next_trim_code({2: (0.90, 0.93), 3: (0.99, 1.02)}) is None
    # far below nominal the search jumps by the predicted steps
    assert measure.next_trim_code({4: (0.73, 0.73)}) == 7
    assert measure.next_trim_code({4: (1.53, 1.53)}) == 0
    assert measure.next_trim_code({0: (1.09, 1.10), 4: (1.53, 1.53)}) is None
    with pytest.raises(MeasurementError):
        measure.next_trim_code({4: (1.0, np.nan)})


def test_step_rc_cancels_a_constant_ramp():
    time = np.linspace(0, 2e-6, 201)
    rc = 195e-9
    output = 0.6 + 0.02 / rc * time - np.where(time > 1e-6, 0.05 / rc * (time - 1e-6), 0.0)
    assert measure.step_rc(time, output, 0.05, (0.2e-6, 0.9e-6), (1.1e-6, 1.9e-6)) == pytest.approx(rc)
    with pytest.raises(MeasurementError, match="does not respond"):
        measure.step_rc(time, 0.6 + 0.02 / rc * time, 0.05, (0.2e-6, 0.9e-6), (1.1e-6, 1.9e-6))
    with pytest.raises(MeasurementError, match="too few"):
        measure.step_rc(time, output, 0.05, (0.2e-6, 0.201e-6), (1.1e-6, 1.9e-6))


def test_first_order_lag_known_answer():
    step = 0.01
    out = measure.first_order_lag(np.ones(301), step, 0.5)
    assert out[-1] == pytest.approx(1.0 - 0.0, abs=0.01)
    assert out[50] == pytest.approx(1.0, abs=1e-12)
    ramp = np.concatenate((np.zeros(10), np.ones(291)))
    out = measure.first_order_lag(ramp, step, 0.5)
    assert out[10 + 50] == pytest.approx(1 - np.exp(-51 * step / 0.5), rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.first_order_lag(ramp, step, 0.0)


def test_linear_lag_of_a_ramp_trails_by_tau():
    step = 0.01
    ramp = np.arange(301) * step
    out = measure.first_order_lag(ramp, step, 0.2, linear=True)
    assert out[-1] == pytest.approx(ramp[-1] - 0.2, abs=1e-6)
    held = measure.first_order_lag(ramp, step, 0.2)
    assert held[-1] == pytest.approx(ramp[-1] - 0.2 + step / 2, abs=1e-4)


def test_fit_lag_recovers_time_constant_and_gains():
    step = 0.005
    time = np.arange(0, 3, step)
    pulse = ((time > 0.5) & (time < 1.5)).astype(float)
    ramp = np.cumsum(pulse) * step
    response = -2.0 * measure.first_order_lag(ramp, step, 0.25) + 0.9 * measure.first_order_lag(pulse, step, 0.25)
    tau, gains = measure.fit_lag(step, [ramp, pulse], response, np.arange(0.05, 0.6, 0.01))
    assert tau == pytest.approx(0.25, abs=0.006)
    assert gains == pytest.approx([-2.0, 0.9], abs=0.02)
    # a twice longer lag is told apart
    response = measure.first_order_lag(ramp, step, 0.5)
    assert measure.fit_lag(step, [ramp], response, np.arange(0.05, 0.6, 0.01))[0] == pytest.approx(0.5, abs=0.006)


def test_fit_lag_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        measure.fit_lag(0.01, [np.array([0.0, np.nan, 1.0])], np.zeros(3), [0.1])
    with pytest.raises(MeasurementError):
        measure.fit_lag(0.01, [], np.zeros(3), [0.1])


def test_ramp_threshold_known_answer_and_sign():
    inputs = np.arange(-0.05, 0.05, 0.001)
    bits = (inputs > 0.0124).astype(int)
    assert measure.ramp_threshold(inputs, bits) == pytest.approx(0.0125)
    bits = (inputs > -0.0236).astype(int)
    assert measure.ramp_threshold(inputs, bits) == pytest.approx(-0.0235)
    # a comparator with its outputs swapped turns from 1 to 0
    with pytest.raises(MeasurementError, match="turn"):
        measure.ramp_threshold(inputs, 1 - bits)


def test_ramp_threshold_rejects_no_turn_chatter_and_garbled_input():
    inputs = np.arange(-0.05, 0.05, 0.001)
    with pytest.raises(MeasurementError, match="outside"):
        measure.ramp_threshold(inputs, np.zeros(inputs.size, dtype=int))
    bits = (inputs > 0.01).astype(int)
    bits[70] = 0
    with pytest.raises(MeasurementError, match="3 times"):
        measure.ramp_threshold(inputs, bits)
    with pytest.raises(MeasurementError, match="rise"):
        measure.ramp_threshold(inputs[::-1], bits)
    with pytest.raises(MeasurementError):
        measure.ramp_threshold(inputs[:-1], bits)
    garbled = inputs.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.ramp_threshold(garbled, bits)
