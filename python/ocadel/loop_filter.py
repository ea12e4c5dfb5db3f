"""Two-copy runs of the loop filter."""
import numpy as np

from . import measure
from .design import MODES, STATE1_V, STATE2_V
from .harness import BODY_STEPS, EDGE_NS, BenchError, clock_drive, log, sample


IMPULSE_CLOCKS = 12
SWAP_AT = 2


def drive_pwl(bits, period, vdd, lag):
    """PWL points of a logic level that takes bit n shortly after clock edge n."""
    points = [(0.0, bits[0] * vdd)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = n * period + lag
            points += [(t, bits[n - 1] * vdd), (t + EDGE_NS * 1e-9, bits[n] * vdd)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


START_NODES = ("x1p", "x1n", "x2p", "x2n", "s1p", "s1n", "s2p", "s2n")
# comparator outputs and SR latch at a decided 1, high nodes first
LATCH_HIGH = ("outp", "xlat.s", "xlat.qi")
LATCH_LOW = ("outn", "xlat.r", "xlat.qb")


def drive_copies(sim, bits, other, period, params, at_common_mode=False, x1_shift=0.0):
    """Write the D patterns of the two copies and their starting state.

    The flip-flops start at B = 0 with their slave latches set to match, or
    B fights its own driver until released. A first operating point, with
    each integrator closed by a bench inductor, gives the states' start. It
    holds the comparator and SR latch of each copy at a decided 1 as well,
    because their clock is high at the start and a free latch leaves the
    solver a metastable point.
    """
    flops = [f".ic v(b_{copy})=0 v(bb_{copy})={sim.vdd} v(xcore{copy}.xff.s1)={sim.vdd} "
             f"v(xcore{copy}.xff.s2)=0 v(xcore{copy}.xff.s3)={sim.vdd}" for copy in "ab"]
    latches = [".ic " + " ".join([f"v(xcore{copy}.{node})={sim.vdd}" for node in LATCH_HIGH]
                                 + [f"v(xcore{copy}.{node})=0" for node in LATCH_LOW]
                                 + [f"v(q_{copy})={sim.vdd}"]) for copy in "ab"]
    (sim.folder / "loop_filter_drive.spice").write_text("\n".join([
        "* drive patterns of the two copies",
        f"VDA da_src 0 pwl({drive_pwl(bits, period, sim.vdd, 2e-9)})",
        f"VDB db_src 0 pwl({drive_pwl(other, period, sim.vdd, 2e-9)})",
    ]) + "\n")
    start = sim.folder / "loop_filter_start.spice"
    flops = [sim.inner_nets(line, "loop_filter") for line in flops]
    latches = [sim.inner_nets(line, "loop_filter") for line in latches]
    start.write_text("\n".join(["* flip-flops at B = 0, comparators and latches at 1"] + flops + latches) + "\n")
    names = [f"{node}_{copy}" for copy in "ab" for node in START_NODES]
    values = np.full(len(names), 0.6)
    if at_common_mode:
        log("starting both copies at VCM")
    else:
        try:
            sim.run("loop_filter", "loop_filter_op", dict(params, settle=1), extra="loop_filter_drive.spice", steps=BODY_STEPS[:1])
            values = np.loadtxt(sim.folder / "loop_filter_start.dat", ndmin=2)[0, 1::2]
            if values.size != len(names) or not np.all(np.isfinite(values)):
                raise BenchError("the operating point of the copies is incomplete")
        except (BenchError, OSError, ValueError) as error:
            # the drift measure allows a start offset, so VCM serves when the point is not found
            log(f"no operating point for the start ({error}); starting both copies at VCM")
            values = np.full(len(names), 0.6)
    if x1_shift:
        # x1 in units is (x1n - x1p) / STATE1_V, as the second integrator takes it
        for copy in "ab":
            values[names.index(f"x1p_{copy}")] -= x1_shift * STATE1_V / 2
            values[names.index(f"x1n_{copy}")] += x1_shift * STATE1_V / 2
        log(f"x1 of both copies starts {x1_shift:+.4f} units from its point")
    states = " ".join(f"v({name})={value:.6f}" for name, value in zip(names, values))
    start.write_text("\n".join(["* integrators and flip-flops at their start"] + flops + [f".ic {states}"]) + "\n")
    return "loop_filter_drive.spice"


def impulse_patterns():
    """Bits of the ideal loop at zero input, and the same with one adjacent pair swapped.

    The copies start with empty integrators and the DAC at -1, so y starts at zero.
    """
    bits, ideal_inputs = measure.ideal_loop_bits(IMPULSE_CLOCKS, x2_start=-0.875)
    swapped = bits.copy()
    swapped[[SWAP_AT, SWAP_AT + 1]] = swapped[[SWAP_AT + 1, SWAP_AT]]
    return bits, swapped, ideal_inputs


def transistor_impulse(sim, mode, code, from_rest=False, x1_shift=0.0):
    """Run the two copies of the loop filter and return samples 1..8 of the impulse response.

    The copies start from their own operating point, with x1 shifted by
    x1_shift units, and the baseline's drift is checked, or with from_rest,
    they start at VCM as the model does and the drift is not checked.
    """
    period = MODES[mode].period_s
    bits, swapped, ideal_inputs = impulse_patterns()
    params = {"mode": mode, "trim_code": code, "clocks": IMPULSE_CLOCKS}
    clock_drive(sim, period, IMPULSE_CLOCKS, start_high=True)
    drive = drive_copies(sim, bits, swapped, period, params, at_common_mode=from_rest, x1_shift=x1_shift)
    sim.run("loop_filter", f"impulse_mode{mode}", params, extra=drive, steps=BODY_STEPS)
    time, waves = sim.table("impulse.dat")
    instants = np.arange(IMPULSE_CLOCKS) * period
    base = sample(time, waves[:, 0], instants)
    other = sample(time, waves[:, 1], instants)
    samples = measure.doublet_impulse(base, other, bits, SWAP_AT, STATE2_V,
                                      ideal_baseline=None if from_rest else ideal_inputs)
    log(f"transistor impulse samples 1..8: {np.array2string(samples, precision=3)}")
    return samples
