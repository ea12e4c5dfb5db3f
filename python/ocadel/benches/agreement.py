"""Agreement of the model with the transistors."""
import numpy as np

from .. import measure, model
from ..harness import log
from ..loop_filter import SWAP_AT, impulse_patterns, transistor_impulse
from .model import block_parameters


def bench_agreement(sim):
    mode = int(sim.parameter("mode"))
    code, values = block_parameters(sim, mode, with_noise=False)
    bits, swapped, ideal_inputs = impulse_patterns()
    folder = sim.folder / f"model_mode{mode}"
    base = model.run_pattern(values, folder, bits)
    other = model.run_pattern(values, folder, swapped)
    predicted = measure.doublet_impulse(base, other, bits, SWAP_AT, 1.0)
    log(f"model impulse samples 1..8: {np.array2string(predicted, precision=3)}")
    measured = transistor_impulse(sim, mode, code, from_rest=True)
    error = 100.0 * np.max(np.abs(predicted - measured)) / np.max(np.abs(measured))
    rows = [f"{n},{a:.5f},{b:.5f},{n + 1}" for n, (a, b) in enumerate(zip(predicted, measured), start=1)]
    (sim.folder / f"agreement_mode{mode}.csv").write_text(
        f"# impulse samples, corner {sim.corner}, mode {mode}, trim code {code}\nsample,model,transistors,ideal\n"
        + "\n".join(rows) + "\n")
    log(f"against the ideal loop: model {measure.impulse_error_pct(predicted):.2f}%, "
        f"transistors {measure.impulse_error_pct(measured):.2f}%")
    print(f"trim_code = {code}")
    print(f"error_pct = {error:.3f}")
