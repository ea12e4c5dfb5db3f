"""Real-number model bench."""
import numpy as np

from .. import model, parameters, spectrum
from ..design import MODES, FULL_SCALE_V
from ..harness import BenchError, figure, log
from ..trim_search import searched_segment


TONE_CLOCKS = 2 ** 15
TONE_SETTLE = 512
TONE_AMPLITUDE = 10 ** (-6 / 20)
# the tone's bin, prime and near a third of the band, so that its third harmonic is in band
TONE_BIN = 41
BAND_EDGE_BIN = TONE_CLOCKS // 256
NOISE_SEEDS = {1: 4001, 0: 4002}


def block_parameters(sim, mode, with_noise):
    """Simulate the blocks at this corner and return the model's parameters for one mode.

    The trim search gives the code and both integrators' effective RC; its
    measured segment at that code gives each DAC path's edge and each
    integrator's lag, from which the calculator gives a1 to a3. The noise deck
    at that code gives the OTAs' open-loop gains and the input-referred noise.
    """
    period = MODES[mode].period_s
    search, fit = searched_segment(sim, mode)
    code = search.code
    r1, r2 = search.ratios[code]
    a1, a2, a3 = parameters.loop_coefficients(fit.edges, fit.tau1, fit.tau2)
    log(f"mode {mode}, code {code}: RC over nominal {r1:.4f} and {r2:.4f}, lags {fit.tau1:.3f} and "
        f"{fit.tau2:.3f} T, calculator a = {a1:.3f} {a2:.3f} {a3:.3f}")

    band = MODES[mode].bandwidth_hz
    output = sim.run("noise", f"noise_mode{mode}", {"mode": mode, "trim_code": code, "band": band})
    ota1, ota2 = (10 ** (figure(output, f"ota{k}_gain_db") / 20) for k in (1, 2))
    gain1, gain2 = parameters.integrator_gains(ota1, ota2, a1, a2)
    noise_v = figure(output, "inoise_uvrms") * 1e-6
    if "FAIL" in output:
        raise BenchError(f"the noise deck failed at code {code}; see noise_mode{mode}.log")
    # white noise of the same power in the band as the .noise estimate
    density = noise_v / np.sqrt(band) / FULL_SCALE_V if with_noise else 0.0
    log(f"mode {mode}: OTA gains {ota1:.0f} and {ota2:.0f}, integrator DC gains {gain1:.0f} and {gain2:.0f} units, "
        f".noise estimate {noise_v * 1e6:.2f} uVrms to {band / 1e3:.0f} kHz")
    values = model.ModelParameters(
        period_s=period, r1=r1, r2=r2, gain1=gain1, gain2=gain2, tau1=fit.tau1, tau2=fit.tau2,
        a1=a1, a2=a2, a3=a3, noise_density=density, seed=NOISE_SEEDS[mode], edge_step=parameters.EDGE_STEP,
        edge_slow=fit.edges["slow"], edge_fast_r=fit.edges["fast_r"], edge_fast_c=fit.edges["fast_c"])
    return code, values


def bench_model(sim):
    for mode, name in ((1, "40k"), (0, "10k")):
        code, values = block_parameters(sim, mode, with_noise=True)
        bits = model.run_tone(values, sim.folder / f"model_mode{mode}", TONE_AMPLITUDE, TONE_BIN,
                              TONE_CLOCKS, TONE_SETTLE)
        np.savetxt(sim.folder / f"model_bits_mode{mode}.txt", bits, fmt="%d",
                   header=f"model bitstream, corner {sim.corner}, mode {mode}, tone in bin {TONE_BIN}")
        sndr = spectrum.sndr_db(bits, TONE_BIN, BAND_EDGE_BIN)
        log(f"mode {mode}: SNDR {sndr:.2f} dB over {TONE_CLOCKS} clocks, tone in bin {TONE_BIN}")
        print(f"trim_code_{name} = {code}")
        print(f"sndr_{name}_db = {sndr:.3f}")
