"""Time-domain simulation of the loop filter after one DAC bit.

Independent of the integral formulas in loop.py: the state equations are
stepped with fourth-order Runge-Kutta on a fine grid that has a node at every
pulse sample and every clock edge, so each step sees a linear input.
"""
import numpy as np


def _pulse_grid_value(pulse, t0, t1, fraction):
    """Value of a piecewise-linear pulse inside (t0, t1), at t0 + fraction * (t1 - t0)."""
    time, value = pulse.time, pulse.value
    if t1 <= time[0] or t0 >= time[-1]:
        return 0.0
    # locate the segment that holds (t0, t1): breakpoints include every sample time
    index = np.searchsorted(time, t0, side="right") - 1
    while index + 1 < time.size and time[index + 1] <= t0:
        index += 1
    ta, tb = time[index], time[index + 1]
    va, vb = value[index], value[index + 1]
    t = t0 + fraction * (t1 - t0)
    return va + (vb - va) * (t - ta) / (tb - ta)


def impulse_response(gains, coefficients, pulses, count, step=1e-3):
    """Return l[1..count] from the state equations.

    dx_1/dt = -k_1 a_1 p_1(t)
    dx_j/dt = k_j (x_{j-1} - a_j p_j(t))
    y = x_M - a_{M+1} p_{M+1}(t), and l[n] = -y(n) sampled just before t = n.
    """
    order = len(gains)
    gains = np.asarray(gains, dtype=float)
    feedback = np.asarray(coefficients[:order], dtype=float)
    direct = float(coefficients[order])

    edges = {float(n) for n in range(count + 1)}
    for pulse in pulses:
        edges.update(float(t) for t in pulse.time if 0.0 <= t <= count)
    edges = sorted(edges)

    def derivative(state, drive):
        shifted = np.concatenate(([0.0], state[:-1]))
        return gains * (shifted - feedback * drive)

    state = np.zeros(order)
    response = np.zeros(count)
    for t0, t1 in zip(edges[:-1], edges[1:]):
        if t1 <= t0:
            continue
        steps = max(1, int(np.ceil((t1 - t0) / step)))
        h = (t1 - t0) / steps
        for k in range(steps):
            a, b = t0 + k * h, t0 + (k + 1) * h
            # pulses are linear inside (t0, t1), so evaluate them at the substep's points
            def drive(fraction_in_step):
                f = (a - t0 + fraction_in_step * h) / (t1 - t0)
                return np.array([_pulse_grid_value(p, t0, t1, f) for p in pulses[:order]])
            d0, dm, d1 = drive(0.0), drive(0.5), drive(1.0)
            k1 = derivative(state, d0)
            k2 = derivative(state + 0.5 * h * k1, dm)
            k3 = derivative(state + 0.5 * h * k2, dm)
            k4 = derivative(state + h * k3, d1)
            state = state + h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        if abs(t1 - round(t1)) < 1e-12 and 1 <= round(t1) <= count:
            n = int(round(t1))
            level = _pulse_grid_value(pulses[order], t0, t1, 1.0)
            response[n - 1] = -(state[-1] - direct * level)
    return response
