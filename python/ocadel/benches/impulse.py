"""Loop impulse response."""
from .. import measure, parameters
from ..harness import log
from ..loop_filter import transistor_impulse
from ..trim_search import searched_segment


def bench_impulse(sim):
    """The doublet response of the loop filter at the searched code.

    The slow DAC's current reaches the first summing node later than an ideal
    edge (0.06 T at slow in the 10 kHz mode, through the distributed 128 kOhm
    leg), so the first half period's charge leaves x1 that much above the
    ideal loop's x1 for the whole run, and x2 ramps with it. Both copies
    therefore start with x1 lowered by that delay, measured on the slow path's
    edge in the search's own segment.
    """
    mode = int(sim.parameter("mode"))
    search, fit = searched_segment(sim, mode)
    code = search.code
    delay = parameters.charge_delay(fit.edges["slow"])
    log(f"slow path's charge delay {delay:.4f} T")
    samples = transistor_impulse(sim, mode, code, x1_shift=-delay)
    print(f"trim_code = {code}")
    print(f"error_pct = {measure.impulse_error_pct(samples):.3f}")
