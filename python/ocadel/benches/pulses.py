"""Feedback pulses for the loop coefficient calculator."""
import numpy as np

from .. import measure
from ..design import MODES, STATE1_V, STATE2_V
from ..harness import BODY_STEPS, BenchError, clock_drive, log
from ..loop_filter import IMPULSE_CLOCKS, drive_copies
from ..trim_search import trim_search


FLIP_AT = 6
PULSE_END = 2.8
LAG_TAUS = np.arange(0.01, 0.8, 0.005)


def bench_pulses(sim):
    """Write each path's pulse, as the integrators see it, for both modes.

    One bit of copy b is flipped. Each pulse is the DAC-side current or step of
    its path, normalised to its level, and delayed by the settling of the
    integrators that it passes: a first-order lag fitted to the states' own
    response (int1 to the slow pulse, int2 to its three inputs).
    """
    bits, _ = measure.ideal_loop_bits(IMPULSE_CLOCKS, x2_start=-0.875)
    flipped = bits.copy()
    flipped[FLIP_AT] = 1 - flipped[FLIP_AT]
    codes = {}
    for mode in (1, 0):
        period = MODES[mode].period_s
        code = trim_search(sim, mode).code
        codes[mode] = code
        params = {"mode": mode, "trim_code": code, "clocks": FLIP_AT + 4}
        clock_drive(sim, period, FLIP_AT + 4, start_high=True)
        drive = drive_copies(sim, bits, flipped, period, params)
        sim.run("loop_filter", f"pulses_mode{mode}", params, extra=drive, steps=BODY_STEPS)
        time, waves = sim.table("pulses.dat")
        phase = time / period - FLIP_AT
        grid = np.linspace(0.0, PULSE_END, 561)
        step = grid[1] - grid[0]
        shapes = {}
        for index, name in enumerate(("slow", "fast_r", "fast_c")):
            wave = np.interp(grid, phase, waves[:, index])
            plateau = np.mean(wave[(grid > 1.2) & (grid < 1.45)])
            if abs(plateau) < 1e-6:
                raise BenchError(f"the {name} path shows no pulse")
            shapes[name] = wave / plateau
        state1 = np.interp(grid, phase, waves[:, 3]) / STATE1_V
        state2 = np.interp(grid, phase, waves[:, 4]) / STATE2_V
        slow_charge = np.cumsum(shapes["slow"]) * step
        tau1, gain1 = measure.fit_lag(step, [slow_charge], state1, LAG_TAUS)
        fast_charge = np.cumsum(shapes["fast_r"]) * step
        tau2, gain2 = measure.fit_lag(step, [fast_charge, shapes["fast_c"]], state2, LAG_TAUS,
                                      fixed=np.cumsum(state1) * step)
        log(f"mode {mode}: int1 lag {tau1:.3f} T (slow level {gain1[0]:+.3f}), int2 lag {tau2:.3f} T "
            f"(fast levels {gain2[0]:+.3f}, {gain2[1]:+.3f})")
        pulses = {"slow": measure.first_order_lag(measure.first_order_lag(shapes["slow"], step, tau1), step, tau2),
                  "fast_r": measure.first_order_lag(shapes["fast_r"], step, tau2),
                  "fast_c": measure.first_order_lag(shapes["fast_c"], step, tau2)}
        for name, pulse in pulses.items():
            log(f"mode {mode} {name}: 50% at {grid[np.argmax(pulse > 0.5)]:.3f} periods, "
                f"{pulse[-1]:.4f} left at {PULSE_END} periods")
        rows = ["# pulses of each path after one flipped bit, from benches/loop_filter.sp",
                f"# corner {sim.corner}, mode {mode}, trim code {code}, lags {tau1:.3f} and {tau2:.3f} T",
                "time_periods,slow,fast_r,fast_c"]
        rows += [f"{t:.4f},{a:.6f},{b:.6f},{c:.6f}"
                 for t, a, b, c in zip(grid, pulses["slow"], pulses["fast_r"], pulses["fast_c"])]
        (sim.folder / f"pulses_mode{mode}.csv").write_text("\n".join(rows) + "\n")
    print(f"trim_code_40k = {codes[1]}")
    print(f"trim_code_10k = {codes[0]}")
