"""DC and start-up."""
import numpy as np

from .. import measure
from ..design import MODES
from ..harness import closed_loop, closed_loop_bits
from ..trim_search import trim_search


DC_SETTLE = 64


def bench_dc(sim):
    vin = sim.parameter("vin")
    mode = int(sim.parameter("mode", 1))
    period = MODES[mode].period_s
    code = trim_search(sim, mode).code
    count = DC_SETTLE + measure.DC_WINDOW
    (time, waves), (power_time, power_waves) = closed_loop(
        sim, "dc", f"dc_vin{vin:+.2f}", {"mode": mode, "vin": vin, "trim_code": code}, period, count,
        ("dc.dat", "dc_power.dat"))
    bs, vddd, x1p, x1n, x2p, x2n, vcm = (waves[:, i] for i in range(7))
    ready, bits = closed_loop_bits(sim, time, bs, vddd, period, count)
    start = measure.start_clocks(bits, vin) + ready
    mean_error = measure.dc_mean_error(bits, vin, DC_SETTLE - ready)
    window = time >= DC_SETTLE * period
    outputs = {"x1p": x1p[window], "x1n": x1n[window], "x2p": x2p[window], "x2n": x2n[window]}
    common = float(np.mean(vcm[window]))
    swing = measure.swing(outputs, common)

    inside = power_time >= DC_SETTLE * period
    power = np.trapezoid(power_waves[inside, 0], power_time[inside]) / (power_time[inside][-1] - power_time[inside][0])
    print(f"trim_code = {code}")
    print(f"mean_error_fs = {abs(mean_error):.5f}")
    print(f"swing_v = {swing:.4f}")
    print(f"start_clocks = {start}")
    print(f"analog_uw = {power * 1e6:.2f}")
