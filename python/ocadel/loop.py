"""Loop coefficients by the chain-of-integrators method.

Kohandel and Yavari, "A systematic time-based approach for analysis and
compensation of excess loop delay in continuous-time sigma-delta modulators
exceeding one clock cycle", sections 2 and 3. The loop filter is split into
chains that start at each integrator's input. Each chain keeps its ideal input
gain, then one coefficient at each later integrator input cancels the constant
error that the delayed pulses leave there, and a direct path to the quantizer
corrects the first sample. The integrals run over each pulse's whole support,
so pulses may be late, slow and longer than one period. A pulse that lasts past
two periods leaves the samples between 2 and its end matched only as far as its
tail allows; the time-domain check shows how far.
"""
from dataclasses import dataclass
from math import factorial, prod

import numpy as np

from .pulse import Pulse

IDEAL_NRZ = Pulse.rectangle(0.0)


def target_from_ntf(ntf, count):
    """Return l[1..count] of the loop filter L = 1/NTF - 1, NTF given in powers of z^-1."""
    ntf = np.asarray(ntf, dtype=float)
    if ntf.size == 0 or ntf[0] == 0:
        raise ValueError("the NTF must start with a nonzero z^0 term")
    inverse = np.zeros(count + 1)
    for n in range(count + 1):
        acc = 1.0 if n == 0 else 0.0
        for k in range(1, min(n, ntf.size - 1) + 1):
            acc -= ntf[k] * inverse[n - k]
        inverse[n] = acc / ntf[0]
    return inverse[1:]


def _check_pulses(pulses, order):
    if len(pulses) != order + 1:
        raise ValueError(f"a loop of order {order} needs {order + 1} pulses "
                         f"(one per integrator input and one direct), got {len(pulses)}")
    for index, pulse in enumerate(pulses, start=1):
        if not isinstance(pulse, Pulse):
            raise TypeError(f"pulse {index} is not a Pulse")
        if pulse.start >= 1.0:
            raise ValueError(f"pulse {index} starts {pulse.start:.3f} periods late; "
                             "the delay must be under one period")


@dataclass(frozen=True)
class Loop:
    """A chain of integrators with feedback into each input (CIFB).

    gains are the integrator gains k_1..k_M, ideal the feedback gains of the
    prototype with ideal NRZ pulses and no delay.
    """

    gains: tuple
    ideal: tuple

    @property
    def order(self):
        return len(self.gains)

    @classmethod
    def from_target(cls, target, gains=None):
        """Return the prototype whose sampled impulse response is target[n-1] = l[n]."""
        target = np.asarray(target, dtype=float)
        order = len(gains) if gains is not None else None
        if order is None:
            raise ValueError("give the integrator gains")
        if target.size < 2 * order:
            raise ValueError(f"the target needs at least {2 * order} samples")
        gains = tuple(float(k) for k in gains)
        matrix = np.array([[prod(gains[s:]) * IDEAL_NRZ.integral(order - s, n)
                            for s in range(order)] for n in range(1, order + 1)])
        ideal = np.linalg.solve(matrix, target[:order])
        loop = cls(gains, tuple(float(g) for g in ideal))
        pulses = [IDEAL_NRZ] * order + [Pulse.rectangle(0.0)]
        check = sampled_response(loop.gains, list(ideal) + [0.0], pulses, target.size)
        if np.max(np.abs(check - target)) > 1e-9 * max(1.0, np.max(np.abs(target))):
            raise ValueError("the target is not the response of an ideal NRZ loop of this order")
        return loop

    def coefficients(self, pulses, ideal_pulse=IDEAL_NRZ):
        """Return the feedback coefficients a_1..a_M and the direct coefficient a_{M+1}."""
        _check_pulses(pulses, self.order)
        total = np.zeros(self.order + 1)
        for start in range(self.order):
            chain = compensate_chain(self.gains[start:], self.ideal[start],
                                     pulses[start:self.order] + [pulses[-1]], ideal_pulse)
            total[start:self.order] += chain[:-1]
            total[-1] += chain[-1]
        return total


def _stage_output(gains, coefficients, pulses, stage, n):
    """Return the output of integrator `stage` (1-based) of a chain at time n."""
    return sum(c * prod(gains[i:stage]) * pulses[i].integral(stage - i, n)
               for i, c in enumerate(coefficients[:stage]))


def compensate_chain(gains, ideal_gain, pulses, ideal_pulse=IDEAL_NRZ):
    """Return c_1..c_{m+1} of one chain of m integrators (the paper's eqs. 19 and 21).

    pulses holds the pulse at each integrator input of the chain, then the
    direct pulse at the chain output.
    """
    order = len(gains)
    inputs, direct = pulses[:order], pulses[order]
    settled = max(2, int(np.ceil(max(p.end for p in pulses))))

    def ideal(stage, n):
        return ideal_gain * prod(gains[:stage]) * ideal_pulse.integral(stage, n)

    coefficients = [ideal_gain * ideal_pulse.area() / inputs[0].area()]
    for stage in range(2, order + 1):
        error = ideal(stage, settled) - _stage_output(gains, coefficients, inputs, stage, settled)
        coefficients.append(error / (gains[stage - 1] * inputs[stage - 1].area()))

    first_error = ideal(order, 1.0) - _stage_output(gains, coefficients, inputs, order, 1.0)
    level = direct.at(1.0)
    if level == 0.0:
        if abs(first_error) > 1e-12:
            raise ValueError("the direct pulse is zero at the first sample and cannot correct it")
        coefficients.append(0.0)
    else:
        coefficients.append(first_error / level)
    return np.array(coefficients)


def sampled_response(gains, coefficients, pulses, count):
    """Return l[1..count], the negated quantizer input after a unit DAC impulse."""
    order = len(gains)
    response = np.zeros(count)
    for n in range(1, count + 1):
        value = sum(coefficients[i] * prod(gains[i:]) * pulses[i].integral(order - i, n)
                    for i in range(order))
        response[n - 1] = value + coefficients[order] * pulses[order].at(float(n))
    return response


def closed_form_chain(gains, ideal_gain, shapes, delay):
    """Return c_1..c_{M+1} by the paper's eqs. 20 and 22.

    shapes are undelayed time-limited pulses on [0, 1], one per integrator
    input; the direct pulse is a delayed rectangle. The ideal pulse is
    shapes[0] without delay. Only for checking the general method.
    """
    order = len(gains)

    def moment(pulse, power, upper=1.0):
        return pulse.integral(power, upper)

    c = [ideal_gain]
    for m in range(2, order + 1):
        ideal = c[0] * prod(gains[:m - 1]) * sum(
            moment(shapes[0], p) / factorial(m - p) for p in range(1, m + 1))
        late = sum(c[i - 1] * prod(gains[i - 1:m - 1]) * sum(
            moment(shapes[i - 1], p) * (1.0 - delay) ** (m - i - p + 1) / factorial(m - i - p + 1)
            for p in range(1, m - i + 2)) for i in range(1, m))
        c.append((ideal - late) / moment(shapes[m - 1], 1))
    first = c[0] * prod(gains) * moment(shapes[0], order) - sum(
        c[i - 1] * prod(gains[i - 1:]) * moment(shapes[i - 1], order + 1 - i, 1.0 - delay)
        for i in range(1, order + 1))
    c.append(first)
    return np.array(c)
