"""Measurements on simulated waveforms of the modulator."""
import numpy as np

IMPULSE_SAMPLES = 8
DRIFT_LIMIT_UNITS = 0.5
START_WINDOW = 32
DC_WINDOW = 256
DECIMATION = 32
SINC_ORDER = 3
OUTPUT_MAX = 32767
OUTPUT_MIN = -32768
INVALID_OUTPUTS = 2


class MeasurementError(ValueError):
    """A waveform that cannot be measured."""


def _finite(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise MeasurementError(f"{name}: needs at least {minimum} samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: holds a sample that is not a number")
    return values


def bits_to_levels(bits):
    """Map bits 0/1 to DAC levels -1/+1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be a non-empty sequence of 0 and 1")
    return 2.0 * bits - 1.0


def sample_bits(voltages, supply):
    """Decide bits from logic voltages; a level near mid-supply is an error."""
    voltages = _finite("bit voltages", voltages)
    if supply <= 0:
        raise MeasurementError("supply must be positive")
    fraction = voltages / supply
    unsettled = np.flatnonzero((fraction > 0.2) & (fraction < 0.8))
    if unsettled.size:
        raise MeasurementError(f"bit {unsettled[0]} is at {fraction[unsettled[0]]:.2f} of the supply")
    return (fraction >= 0.5).astype(int)


# loop impulse response from a doublet

def doublet_impulse(baseline, swapped, bits, swap_at, scale_v, ideal_baseline=None):
    """Return l[1..8] from two open-loop copies of the loop filter.

    baseline and swapped are the quantizer inputs (volts, differential) sampled
    at the clock edges n = 0, 1, ... of the copy driven by `bits` and of the
    copy with bits swap_at and swap_at + 1 exchanged. The difference is the
    response to a doublet, which is summed into the impulse response.
    """
    baseline = _finite("baseline quantizer input", baseline)
    swapped = _finite("swapped quantizer input", swapped, baseline.size)
    levels = bits_to_levels(bits)
    if swapped.size != baseline.size:
        raise MeasurementError("the two copies have different sample counts")
    if not 0 <= swap_at < levels.size - 1 or swap_at + 1 + IMPULSE_SAMPLES >= baseline.size:
        raise MeasurementError("the swap leaves too few samples after it")
    step = levels[swap_at + 1] - levels[swap_at]
    if step == 0:
        raise MeasurementError("the swapped bits are equal, so there is no doublet")
    if ideal_baseline is not None:
        # Drift is the movement of the two-sample mean of (baseline - ideal) from
        # its first value: the circuit's own coefficients and later pulses give a
        # fixed offset from the ideal baseline, which is not drift.
        ideal_baseline = _finite("ideal baseline", ideal_baseline, baseline.size)
        offset = np.convolve(baseline / scale_v - ideal_baseline[:baseline.size], [0.5, 0.5], mode="valid")
        drift = np.max(np.abs(offset - offset[0]))
        if drift > DRIFT_LIMIT_UNITS:
            raise MeasurementError(f"the baseline drifts {drift:.2f} units from the ideal loop")
    difference = (swapped - baseline) / scale_v
    doublet = -difference[swap_at + 1:swap_at + 1 + IMPULSE_SAMPLES] / step
    return np.cumsum(doublet)


def impulse_error_pct(measured, ideal=None):
    """Return the largest error of samples 1..8 as % of the largest ideal sample."""
    measured = _finite("impulse samples", measured, IMPULSE_SAMPLES)[:IMPULSE_SAMPLES]
    if ideal is None:
        ideal = np.arange(2, IMPULSE_SAMPLES + 2, dtype=float)
    ideal = np.asarray(ideal, dtype=float)[:IMPULSE_SAMPLES]
    return 100.0 * np.max(np.abs(measured - ideal)) / np.max(np.abs(ideal))


def ideal_loop_bits(count, coefficients=(1.0, 2.0, 0.875), delay=0.5, dc_input=0.0,
                    tone=None, substeps=16, x2_start=0.0):
    """Return the bits and quantizer inputs (units) of the ideal loop with NRZ pulses after `delay`.

    The input is dc_input plus tone = (amplitude, cycles per clock, phase).
    x2_start sets the second integrator's first state, for example -a3 for a
    circuit whose quantizer input starts at zero with the DAC at -1.
    Each half period is cut into substeps with the input held at its midpoint
    value, which is exact for a DC input.
    """
    a1, a2, a3 = coefficients
    x1, x2 = 0.0, x2_start
    previous = -1.0
    bits, inputs = [], []

    def source(t):
        if tone is None:
            return dc_input
        amplitude, frequency, phase = tone
        return dc_input + amplitude * np.sin(2 * np.pi * frequency * t + phase)

    def advance(x1, x2, level, start, span):
        h = span / substeps
        for k in range(substeps):
            rate1 = source(start + (k + 0.5) * h) - a1 * level
            x2 += x1 * h + 0.5 * rate1 * h**2 - a2 * level * h
            x1 += rate1 * h
        return x1, x2

    for n in range(count):
        y = x2 - a3 * previous
        decision = 1.0 if y >= 0 else -1.0
        bits.append(int(decision > 0))
        inputs.append(y)
        # first part of the period still carries the previous decision
        x1, x2 = advance(x1, x2, previous, n, delay)
        x1, x2 = advance(x1, x2, decision, n + delay, 1.0 - delay)
        previous = decision
    return np.array(bits), np.array(inputs)


# DC response

def dc_mean_error(bits, dc_input, start, length=DC_WINDOW):
    """Return the bitstream mean over the window minus the DC input, in FS."""
    levels = bits_to_levels(bits)
    if start < 0 or start + length > levels.size:
        raise MeasurementError(f"the window {start}..{start + length} is outside {levels.size} bits")
    return float(np.mean(levels[start:start + length]) - dc_input)


def start_clocks(bits, dc_input, tolerance=0.02, window=START_WINDOW):
    """Return the first clock count after which the trailing window's mean is within tolerance."""
    levels = bits_to_levels(bits)
    for end in range(window, levels.size + 1):
        if abs(np.mean(levels[end - window:end]) - dc_input) <= tolerance:
            return end
    raise MeasurementError(f"the mean never came within {tolerance} FS of {dc_input}")


def swing(outputs, common_mode):
    """Return the largest distance of any output waveform from common mode."""
    worst = 0.0
    for name, wave in outputs.items():
        wave = _finite(name, wave)
        worst = max(worst, float(np.max(np.abs(wave - common_mode))))
    if not outputs:
        raise MeasurementError("no integrator outputs to measure")
    return worst


# sinc3 decimator reference

def sinc3(bits):
    """Return the decimator's outputs and valid flags, as the logic computes them.

    Three integrators at the bit rate and three combs at the output rate, in
    integers; the bit counts +1 or -1; +32768 saturates to +32767; the first
    two outputs after reset come from a filter that is not yet full.
    """
    levels = bits_to_levels(bits).astype(np.int64)
    integrators = np.zeros(SINC_ORDER, dtype=np.int64)
    delays = np.zeros(SINC_ORDER, dtype=np.int64)
    outputs, valid = [], []
    for index, level in enumerate(levels):
        integrators[0] += level
        integrators[1] += integrators[0]
        integrators[2] += integrators[1]
        if index % DECIMATION == DECIMATION - 1:
            value = integrators[2]
            for stage in range(SINC_ORDER):
                value, delays[stage] = value - delays[stage], value
            outputs.append(int(min(max(value, OUTPUT_MIN), OUTPUT_MAX)))
            valid.append(len(outputs) > INVALID_OUTPUTS)
    return np.array(outputs, dtype=np.int64), np.array(valid, dtype=bool)


def sine_window(settle, period):
    """Return (first output, clocks) that compare one tone period of `period` clocks.

    The first compared output is the first whose whole kernel lies at or after
    clock `settle`, so no compared output reads a bit of the settling, and the
    run ends with the last output of the period.
    """
    if settle < 0 or period <= 0 or period % DECIMATION:
        raise MeasurementError(f"a tone period of {period} clocks after {settle} clocks is not whole outputs")
    span = SINC_ORDER * (DECIMATION - 1) + 1
    first = max(INVALID_OUTPUTS, -(-(settle + span - DECIMATION) // DECIMATION))
    return first, first * DECIMATION + period


def sinc3_kernel():
    box = np.ones(DECIMATION)
    return np.convolve(np.convolve(box, box), box)


def filtered_tone(amplitude, cycles_per_clock, phase, delay, count):
    """Return the sinc3 outputs (FS) of a tone sampled at the clock edges, delayed by `delay` clocks."""
    kernel = sinc3_kernel() / DECIMATION**SINC_ORDER
    n = np.arange(count)
    tone = amplitude * np.sin(2 * np.pi * cycles_per_clock * (n - delay) + phase)
    full = np.convolve(tone, kernel)[:count]
    return full[DECIMATION - 1::DECIMATION]


def sine_error(bits, amplitude, cycles_per_clock, phase, first_output, max_delay=4.0):
    """Return (error in FS, fitted delay in clocks) of the decimated bitstream against the tone.

    Outputs from index first_output on are compared; the loop's delay is
    fitted on a grid of 0.01 clock, then refined, by the largest error.
    """
    outputs, valid = sinc3(bits)
    if first_output < INVALID_OUTPUTS or first_output >= outputs.size:
        raise MeasurementError(f"output {first_output} is outside the {outputs.size} valid outputs")
    measured = outputs[first_output:] / float(DECIMATION**SINC_ORDER)
    count = len(bits)

    def error(delay):
        reference = filtered_tone(amplitude, cycles_per_clock, phase, delay, count)[first_output:]
        return float(np.max(np.abs(measured - reference)))

    grid = np.arange(0.0, max_delay + 1e-9, 0.01)
    errors = [error(d) for d in grid]
    best = grid[int(np.argmin(errors))]
    fine = np.arange(max(0.0, best - 0.01), best + 0.01, 0.0005)
    errors = [error(d) for d in fine]
    best = fine[int(np.argmin(errors))]
    return min(errors), float(best)


# trim choice

TRIM_STEP = 1.104
TRIM_CODES = 8


def _trim_table(ratios):
    """Check a mapping of code to (first, second) RC ratios and return it sorted by code."""
    if not ratios:
        raise MeasurementError("no trim code was measured")
    table = {}
    for code, pair in sorted(ratios.items()):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < TRIM_CODES):
            raise MeasurementError(f"trim code {code!r} is outside 0..{TRIM_CODES - 1}")
        pair = _finite(f"RC ratios of code {code}", pair, 2)
        if pair.size != 2 or np.any(pair <= 0):
            raise MeasurementError(f"code {code} needs two positive RC ratios, got {pair}")
        table[int(code)] = pair
    values = np.array(list(table.values()))
    if np.any(np.diff(values, axis=0) <= 0):
        raise MeasurementError("RC must grow with the code; the bank or its decoder is broken")
    return table


def choose_trim(ratios):
    """Return (code, residual) of the measured code whose worse integrator is closest to nominal RC.

    ratios maps each measured code to the two integrators' effective RC over
    nominal. The residual is the worse integrator's |ratio - 1|.
    """
    table = _trim_table(ratios)
    code = min(table, key=lambda k: np.max(np.abs(np.log(table[k]))))
    return code, float(np.max(np.abs(table[code] - 1.0)))


def next_trim_code(ratios, step=TRIM_STEP):
    """Return the next code that the search must measure, or None once the best code is known.

    Both ratios grow with the code, so a neighbour of the best measured code
    is worse without being measured when the integrator that sets the best
    code's residual lies on that neighbour's side of nominal. Far from
    nominal, the search jumps by the number of steps that the ratios predict.
    """
    table = _trim_table(ratios)
    best, _ = choose_trim(table)
    logs = np.log(table[best])
    worst = np.max(np.abs(logs))
    wanted = []
    if best + 1 < TRIM_CODES and best + 1 not in table and logs.max() < worst:
        wanted.append(best + 1)
    if best > 0 and best - 1 not in table and -logs.min() < worst:
        wanted.append(best - 1)
    if not wanted:
        return None
    jump = int(np.clip(best - np.round(np.mean(logs) / np.log(step)), 0, TRIM_CODES - 1))
    if jump not in table and (jump > best) == (wanted[0] > best):
        return jump
    return wanted[0]


def step_rc(time, output, step_v, before, after):
    """Return the effective RC from the change of an integrator's ramp at an input step.

    The slopes are fitted over the windows before and after the step, so a
    constant current from an unbalanced DAC leg cancels.
    """
    time = _finite("time", time, 2)
    output = _finite("integrator output", output, time.size)
    slopes = []
    for window in (before, after):
        inside = (time >= window[0]) & (time <= window[1])
        if np.count_nonzero(inside) < 3:
            raise MeasurementError("too few samples in a slope window")
        slopes.append(np.polyfit(time[inside], output[inside], 1)[0])
    change = slopes[1] - slopes[0]
    if step_v == 0 or abs(change * (after[1] - after[0])) < 1e-4:
        raise MeasurementError("the integrator output does not respond to the step")
    return abs(step_v / change)


# comparator offset

def ramp_threshold(inputs, bits):
    """Return the input at which the decisions of a rising ramp turn from 0 to 1.

    inputs are the differential inputs at the decision instants, rising, and
    bits the decisions taken there. The threshold is the midpoint between the
    last 0 and the first 1; a decision that turns back fails.
    """
    inputs = _finite("ramp inputs", inputs, 2)
    levels = bits_to_levels(bits)
    if levels.size != inputs.size:
        raise MeasurementError("the ramp has a different number of inputs and decisions")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("the ramp inputs do not rise")
    turns = np.flatnonzero(np.diff(levels))
    if turns.size == 0:
        raise MeasurementError(f"every decision is {int(levels[0] > 0)}, so the threshold lies outside "
                               f"{inputs[0]:.4g} to {inputs[-1]:.4g}")
    if turns.size > 1 or levels[0] > 0:
        raise MeasurementError(f"the decisions turn {turns.size} times on a rising ramp")
    return 0.5 * (inputs[turns[0]] + inputs[turns[0] + 1])


# integrator settling

def first_order_lag(values, step, tau, linear=False):
    """Return samples of a first-order lag of time constant tau driven by `values`.

    The input is held at each sample over the step that ends there, or with
    linear, taken as straight between samples, which is exact for a sampled
    continuous wave.
    """
    values = _finite("lag input", values, 2)
    if tau <= 0 or step <= 0:
        raise MeasurementError("lag time constant and step must be positive")
    decay = np.exp(-step / tau)
    output = np.empty_like(values)
    state = values[0]
    output[0] = state
    for index in range(1, values.size):
        value = values[index]
        if linear:
            slope = (value - values[index - 1]) / step
            state = value - tau * slope + (state - values[index - 1] + tau * slope) * decay
        else:
            state = value + (state - value) * decay
        output[index] = state
    return output


def fit_lag(step, drives, response, taus, fixed=None, skip=0, linear=False):
    """Return (tau, gains) so that response is near sum(gain * lag(drive)) + lag(fixed).

    The gains are fitted by least squares at each tau of the grid, and the tau
    with the smallest residual is kept. An integrator with finite bandwidth acts
    on its input current as an ideal integrator followed by such a lag. The
    first `skip` samples are left out of the fit, so that a lag started from
    rest can settle onto a drive that was already moving.
    """
    response = _finite("lag response", response, 3)
    drives = [_finite("lag drive", drive, response.size) for drive in drives]
    if not drives:
        raise MeasurementError("no drive to fit")
    if not 0 <= skip <= response.size - 3:
        raise MeasurementError(f"skip of {skip} leaves too few samples to fit")
    best = None
    for tau in taus:
        columns = np.column_stack([first_order_lag(d, step, tau, linear) for d in drives])[skip:]
        target = (response - (first_order_lag(fixed, step, tau, linear) if fixed is not None else 0.0))[skip:]
        gains, *_ = np.linalg.lstsq(columns, target, rcond=None)
        residual = float(np.sum((columns @ gains - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau), gains)
    return best[1], best[2]
