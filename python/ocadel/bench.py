"""Command benches: the trim search, then the trimmed deck of each RC-dependent bench."""
import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, parameters, spectrum
from .design import MODES, STATE1_V, STATE2_V, FULL_SCALE_V

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
ERROR_PATTERNS = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|"
                            r"doAnalyses: |run simulation\(s\) aborted", re.MULTILINE)


class BenchError(RuntimeError):
    """A simulation that failed or could not be read."""


def log(message):
    print(f"bench: {message}", flush=True)


class Simulation:
    """One corner of one command bench: its header, cells and run folder."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vddd = float(environ.get("SIGNOFF_VDDD", environ["SIGNOFF_VDD"]))
        self.corner = environ.get("SIGNOFF_CORNER", "unknown")
        self.environ = environ
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def parameter(self, name, default=None):
        value = self.environ.get(f"SIGNOFF_{name.upper()}")
        if value in (None, "", "none"):
            if default is None:
                raise BenchError(f"parameter {name} is not set")
            return default
        return float(value)

    def deck(self, bench, tag, params, extra=""):
        """Write the bench's deck with the corner's header and cells and the given parameters."""
        lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
        body = []
        for line in lines[1:]:
            if line.startswith(".param ") and "{" not in line:
                pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param "):])
                line = ".param " + " ".join(f"{name}={params.get(name, value)}" for name, value in pairs)
            body.append(line)
        text = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        if extra:
            text.append(f".include {extra}")
        path = self.folder / f"{tag}.sp"
        path.write_text(self.inner_nets("\n".join(text + body) + "\n", bench))
        return path

    def inner_nets(self, text, bench):
        """Name the inner nets of drawn cells in `text` as their extracted netlists do."""
        deck = (BENCHES / f"{bench}.sp").read_text()
        return flat_nodes(text, flat_cells(self.netlist.read_text()), deck)

    def run(self, bench, tag, params, extra="", retries=2):
        """Run a deck; after 'timestep too small', run it again with a finer step limit.

        ngspice occasionally stops at one point of a long switching transient
        with the step at the limit of double precision. The same circuit on a
        slightly different time grid passes, so the deck is run again with the
        step limit at T/51, then T/53. Each retry is logged.
        """
        params = dict(params)
        for attempt in range(retries + 1):
            deck = self.deck(bench, tag, params, extra)
            log(f"running {deck.name} at {self.corner}" + (f", step limit T/{params['stepdiv']}" if attempt else ""))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=dict(self.environ),
                                    capture_output=True, text=True)
            output = result.stdout + result.stderr
            (self.folder / f"{tag}.log").write_text(output)
            failure = ERROR_PATTERNS.search(output)
            if result.returncode == 0 and not failure:
                return output
            stuck = re.search(r"Timestep too small; time = (\S+)", output)
            if stuck and attempt < retries:
                log(f"ngspice stopped with 'timestep too small' at {float(stuck.group(1).rstrip(',')):.4g} s; retrying")
                params["stepdiv"] = 51 + 2 * attempt
                continue
            detail = failure.group(0) if failure else f"exit code {result.returncode}"
            if stuck:
                detail = f"timestep too small at {stuck.group(1).rstrip(',')} s"
            raise BenchError(f"ngspice failed on {deck.name} ({detail}); see {tag}.log")
        raise BenchError(f"ngspice failed on {tag}")

    def table(self, name):
        """Read a wrdata file: time then value pairs; returns time and the value columns."""
        path = self.folder / name
        if not path.is_file():
            raise BenchError(f"{name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[0] < 2 or not np.all(np.isfinite(data)):
            raise BenchError(f"{name} holds no usable samples")
        return data[:, 0], data[:, 1::2]


def flat_cells(netlist):
    """Names of the subcircuits that instantiate no other subcircuit of the netlist.

    An extracted cell is flat, and its inner nets are then named xff_s1, not xff.s1.
    """
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", netlist)
    names = {name.lower() for name, _ in blocks}
    flat = set()
    for name, body in blocks:
        used = {[token for token in line.split() if "=" not in token][-1].lower()
                for line in body.splitlines() if line[:1] in ("X", "x") and len(line.split()) > 1}
        if not used & names:
            flat.add(name.lower())
    return flat


def flat_nodes(text, flat, instances=None):
    """Write inner nets of flat cells as the extraction names them: xcore.xff.s1 becomes xcore.xff_s1.

    The instances are found in `instances` (the deck's body) or else in `text`.
    """
    for cell in flat:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", instances or text):
            text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), text)
    return text


def clock_drive(sim, period, count, start_high=False):
    """Write the clock as explicit PWL points: rising edges at n T, falling at n T + T/2.

    Every edge is listed so that its breakpoint is exact, not the pulse
    source's running sum of periods.
    """
    edge = EDGE_NS * 1e-9
    points = [(0.0, sim.vdd if start_high else 0.0)]
    for n in range(count + 1):
        if n > 0 or not start_high:
            points += [(n * period, 0.0), (n * period + edge, sim.vdd)]
        points += [(n * period + period / 2, sim.vdd), (n * period + period / 2 + edge, 0.0)]
    points = [p for p in points if p[0] > 0 or p is points[0]]
    text = " ".join(f"{t:.12e} {v:.4f}" for t, v in points)
    (sim.folder / "clock_drive.spice").write_text(f"* clock\nVCLK clk_src 0 pwl({text})\n")


def sample(time, wave, instants):
    """Return the waveform at the given instants, linearly interpolated."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise BenchError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, wave)


# trim search

@dataclass(frozen=True)
class TrimPlan:
    """Timing of one code's segment, in periods of the mode being trimmed."""
    settle: float
    segment: float
    step_at: float
    before: tuple
    after: tuple
    clock_at: float


# Each integrator settles with the same time constants in seconds in both modes, and
# the second one's slow tail (about 50 ns at ss, 1.08 V, 85 C) needs 380 ns after the
# DAC edge and 210 ns after the input step for 0.3%, so the 40 kHz segment is eight
# periods long and the 10 kHz one four.
TRIM_PLANS = {
    1: TrimPlan(settle=2, segment=8, step_at=4.75, before=(3.9, 4.7), after=(6.9, 7.8), clock_at=7.85),
    0: TrimPlan(settle=1, segment=4, step_at=2.25, before=(1.5, 2.2), after=(3.0, 3.85), clock_at=3.9),
}
TRIM_FIRST_CODE = 4
# differential waves that the model bench reads from the search's whole transient
CAPTURE_WAVES = {
    "x1": "v(x1p)-v(x1n)", "x2": "v(x2p)-v(x2n)",
    "in1": "v(in1p)-v(in1n)", "in2": "v(in2p)-v(in2n)",
    "slow": "v(xdac1.p{m}c)-v(s1p)-v(xdac1.n{m}c)+v(s1n)",
    "fast_r": "v(xcore.xdac.xp{m}.r3)-v(s2p)-v(xcore.xdac.xn{m}.r3)+v(s2n)",
    "fast_c": "v(xcore.xdac.xp{m}.ref)-v(s2p)-v(xcore.xdac.xn{m}.ref)+v(s2n)",
}


@dataclass(frozen=True)
class TrimResult:
    """The chosen code, its residual, every measured code's RC ratios and the start of its segment."""
    code: int
    residual: float
    ratios: dict
    starts: dict
    capture: object = None
TRIM_STEP_FS = 0.3
TRIM_STEP_DIVIDERS = (10, 10.2, 10.6)
TRIM_SENTINEL = "trim-search-ready"


def step_pwl(changes, edge):
    """PWL points of a level that steps to each (time, value) with the given edge."""
    points = [(0.0, changes[0][1])]
    for (time, value), (_, previous) in zip(changes[1:], changes[:-1]):
        points += [(time, previous), (time + edge, value)]
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


def trim_bounds(plan, period):
    """Start of every segment: one measured segment a code, and a settling one before each later code.

    The OTA's bias follows the trim code, and its load bias settles with about
    0.3 us, so a code measured in the segment right after its change reads the
    previous code's bandwidth in part (0.3% at fast, 0 C from code 4 to 7).
    """
    return [(plan.settle + k * plan.segment) * period for k in range(2 * measure.TRIM_CODES - 1)]


def trim_drive(sim, plan, period):
    """Write the clock, D and input waveforms of the trim deck for every segment.

    The DAC level is -1 while settling and changes sign at each segment
    boundary on the falling clock edge. Each input sits at that level times
    0.7 until step_at and at 1.3 after it. The clock rises shortly before each
    boundary, after the windows.
    """
    edge = EDGE_NS * 1e-9
    starts = [0.0] + trim_bounds(plan, period)
    steps = [0.5 * plan.settle * period] + [start + plan.step_at * period for start in starts[1:]]
    level = [1.0 if k % 2 else -1.0 for k in range(len(starts))]
    inputs, drive, clock = [], [(0.0, 0.0)], [(0.0, sim.vdd)]
    for k, (start, step) in enumerate(zip(starts, steps)):
        inputs += [(start, level[k] * (1 - TRIM_STEP_FS)), (step, level[k] * (1 + TRIM_STEP_FS))]
        length = plan.settle if k == 0 else plan.segment
        rise = length - (0.6 if k == 0 else plan.segment - plan.clock_at)
        clock += [(start + edge, 0.0), (start + rise * period, sim.vdd)]
        if k + 1 < len(starts):
            # D takes the next level at the input step, well before the falling edge
            drive.append((step, sim.vdd if level[k + 1] > 0 else 0.0))

    def scaled(offset, gain):
        return step_pwl([(t, offset + gain * u) for t, u in inputs], edge)

    lines = ["* trim search drive",
             f"VCLK clk_src 0 pwl({step_pwl(clock, edge)})",
             f"VD d_src 0 pwl({step_pwl(drive, edge)})",
             f"VIN1P in1p_src 0 pwl({scaled(0.6, 0.2)})",
             f"VIN1N in1n_src 0 pwl({scaled(0.6, -0.2)})",
             f"VIN2P in2p_src 0 pwl({scaled(0.6, 0.15)})",
             f"VIN2N in2n_src 0 pwl({scaled(0.6, -0.15)})",
             f".ic v(b)=0 v(bb)={sim.vdd}"]
    (sim.folder / "trim_drive.spice").write_text("\n".join(lines) + "\n")


class Session:
    """ngspice in pipe mode, answering one batch of commands at a time."""

    def __init__(self, sim, deck, tag):
        self.sim, self.tag, self.text = sim, tag, []
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=sim.folder, env=dict(sim.environ),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)

    def send(self, *commands):
        """Run the commands and return what ngspice printed; an error raises BenchError."""
        for command in commands + (f"echo {TRIM_SENTINEL}",):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise BenchError(f"ngspice ended during the trim search; see {self.tag}.log")
            if line.strip() == TRIM_SENTINEL:
                break
            answer.append(line)
        answer = "".join(answer)
        self.text.append(answer)
        # ngspice reports a stop with a doAnalyses line, which at the first stop can
        # name a convergence failure that did not happen
        checked = re.sub(r"condition met: stop .*\n(?:\s*\n)*(?:doAnalyses: .*\n)?", "", answer)
        failure = ERROR_PATTERNS.search(checked)
        if failure:
            stuck = re.search(r"Timestep too small; time = (\S+)", answer)
            self.close()
            raise BenchError(f"ngspice failed in the trim search ({failure.group(0)}); see {self.tag}.log",
                             float(stuck.group(1).rstrip(",")) if stuck else None)
        return answer

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
        self.process.wait()
        self.process.stdout.close()
        (self.sim.folder / f"{self.tag}.log").write_text("".join(self.text))


def vt_commands(sim, code):
    """alter commands that set the trim pins to a code."""
    return [f"alter vt{bit} dc = {sim.vdd * ((code >> bit) & 1):.4f}" for bit in range(3)]


def segment_ratios(sim, plan, period, start):
    """Both integrators' effective RC over nominal, from the segment that starts at `start`."""
    time, waves = sim.table("trim.dat")
    if time[-1] < start + plan.after[1] * period:
        raise BenchError(f"the trim transient stopped at {time[-1]:.4g} s, before the segment at {start:.4g} s ended")
    before = (start + plan.before[0] * period, start + plan.before[1] * period)
    after = (start + plan.after[0] * period, start + plan.after[1] * period)
    first = measure.step_rc(time, waves[:, 0], 0.8 * TRIM_STEP_FS, before, after)
    second = measure.step_rc(time, waves[:, 1], 0.6 * TRIM_STEP_FS, before, after)
    return (first / (FULL_SCALE_V * period / STATE1_V), second / (period * STATE1_V / STATE2_V))


def trim_search(sim, mode, sweep=False, capture=False):
    """Measure the integrators' effective RC, one code a segment, and choose the code.

    The search runs in one transient. At the end of a measured segment it
    stops, measures that code, and sets the next code, which
    measure.next_trim_code picks; with sweep it measures every code in turn.
    Each new code runs one settling segment before its measured one.
    After 'timestep too small' the whole search runs again with a finer step
    limit, as Simulation.run does. With capture, the whole transient's
    CAPTURE_WAVES are read back as (time, {name: wave}).
    """
    plan, period = TRIM_PLANS[mode], MODES[mode].period_s
    bounds = trim_bounds(plan, period)
    trim_drive(sim, plan, period)
    tag = f"trim_mode{mode}"
    for attempt, divider in enumerate(TRIM_STEP_DIVIDERS):
        code = 0 if sweep else TRIM_FIRST_CODE
        deck = sim.deck("trim", tag, {"mode": mode, "trim_code": code})
        log(f"searching in mode {mode} at {sim.corner}" + (f", step limit T/{divider:.1f}" if attempt else ""))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        session = Session(sim, deck, tag)
        ratios, starts, waves = {}, {}, None
        try:
            tstep = period / divider
            session.send(f"stop when time > {bounds[1]:.9e}",
                         f"tran {tstep:.6e} {bounds[-1] + plan.segment * period:.9e} 0 {tstep:.6e}")
            for index, start in enumerate(bounds[::2]):
                session.send("wrdata trim.dat v(x1p)-v(x1n) v(x2p)-v(x2n)")
                ratios[code] = segment_ratios(sim, plan, period, start)
                starts[code] = start
                log(f"ratio mode={mode} code={code} first={ratios[code][0]:.5f} second={ratios[code][1]:.5f}")
                code = (index + 1 if index + 1 < measure.TRIM_CODES else None) if sweep else measure.next_trim_code(ratios)
                if code is None:
                    break

                # run the new code through a settling segment, then stop after its measured one
                following = 2 * index + 3
                ending = bounds[following] if following < len(bounds) else bounds[-1] + plan.segment * period
                session.send(*vt_commands(sim, code), "delete all", f"stop when time > {ending:.9e}", "resume")
            if capture:
                names = list(CAPTURE_WAVES)
                vectors = " ".join(CAPTURE_WAVES[name].format(m=mode) for name in names)
                session.send(sim.inner_nets(f"wrdata trim_capture.dat {vectors}", "trim"))
                time, columns = sim.table("trim_capture.dat")
                waves = (time, {name: columns[:, index] for index, name in enumerate(names)})
        except BenchError as error:
            stuck = error.args[1] if len(error.args) > 1 else None
            if stuck is not None and attempt + 1 < len(TRIM_STEP_DIVIDERS):
                log(f"ngspice stopped with 'timestep too small' at {stuck:.4g} s; retrying")
                continue
            raise BenchError(error.args[0]) from None
        finally:
            session.close()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
        chosen, residual = measure.choose_trim(ratios)
        log(f"mode {mode}: code {chosen}, residual {100 * residual:.2f}%, {len(ratios)} codes measured "
            f"in {seconds:.1f} CPU seconds")
        return TrimResult(chosen, residual, ratios, starts, waves)
    raise BenchError(f"the trim search failed in mode {mode}")


def bench_trim(sim):
    sweep = bool(sim.parameter("sweep", 0))
    results = {mode: trim_search(sim, mode, sweep) for mode in (1, 0)}
    for mode, name in ((1, "40k"), (0, "10k")):
        print(f"trim_code_{name} = {results[mode].code}")
        print(f"residual_{name}_pct = {100 * results[mode].residual:.3f}")
    print(f"residual_pct = {100 * max(result.residual for result in results.values()):.3f}")


# loop impulse response

IMPULSE_CLOCKS = 12
SWAP_AT = 2
EDGE_NS = 0.2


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
            sim.run("loop_filter", "loop_filter_op", dict(params, settle=1), extra="loop_filter_drive.spice", retries=0)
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
    sim.run("loop_filter", f"impulse_mode{mode}", params, extra=drive)
    time, waves = sim.table("impulse.dat")
    instants = np.arange(IMPULSE_CLOCKS) * period
    base = sample(time, waves[:, 0], instants)
    other = sample(time, waves[:, 1], instants)
    samples = measure.doublet_impulse(base, other, bits, SWAP_AT, STATE2_V,
                                      ideal_baseline=None if from_rest else ideal_inputs)
    log(f"transistor impulse samples 1..8: {np.array2string(samples, precision=3)}")
    return samples


def searched_segment(sim, mode):
    """Run the trim search and fit the DAC edges and lags of its segment at the chosen code."""
    plan, period = TRIM_PLANS[mode], MODES[mode].period_s
    search = trim_search(sim, mode, capture=True)
    time, waves = search.capture
    fit = parameters.segment_fit(time, waves, search.starts[search.code], period, plan.step_at, plan.after[1])
    return search, fit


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


# real-number model

TONE_CLOCKS = 2 ** 15
TONE_SETTLE = 512
TONE_AMPLITUDE = 10 ** (-6 / 20)
# the tone's bin, prime and near a third of the band, so that its third harmonic is in band
TONE_BIN = 41
BAND_EDGE_BIN = TONE_CLOCKS // 256
NOISE_SEEDS = {1: 4001, 0: 4002}


def figure(output, name):
    """Return the number that a deck printed as `name = value`."""
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the deck printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the deck printed {name} as {found[0]}") from None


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


# feedback pulses for the loop coefficient calculator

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
        sim.run("loop_filter", f"pulses_mode{mode}", params, extra=drive)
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


# DC and start-up

DC_SETTLE = 64


def closed_loop_bits(sim, time, bs, vddd, period, count):
    """Bits from BS three quarters into each period, counted from the supply ramp."""
    instants = (np.arange(count) + 0.75) * period
    supply = sample(time, vddd, instants)
    ready = int(np.argmax(supply > 0.9 * sim.vddd))
    if supply[ready] <= 0.9 * sim.vddd:
        raise BenchError("the digital supply never came up")
    return ready, measure.sample_bits(sample(time, bs, instants[ready:]), sim.vddd)


def bench_dc(sim):
    vin = sim.parameter("vin")
    mode = int(sim.parameter("mode", 1))
    period = MODES[mode].period_s
    code = trim_search(sim, mode).code
    count = DC_SETTLE + measure.DC_WINDOW
    clock_drive(sim, period, count)
    sim.run("dc", f"dc_vin{vin:+.2f}", {"mode": mode, "vin": vin, "trim_code": code, "clocks": count})
    time, waves = sim.table("dc.dat")
    bs, vddd, x1p, x1n, x2p, x2n, vcm = (waves[:, i] for i in range(7))
    ready, bits = closed_loop_bits(sim, time, bs, vddd, period, count)
    start = measure.start_clocks(bits, vin) + ready
    mean_error = measure.dc_mean_error(bits, vin, DC_SETTLE - ready)
    window = time >= DC_SETTLE * period
    outputs = {"x1p": x1p[window], "x1n": x1n[window], "x2p": x2p[window], "x2n": x2n[window]}
    common = float(np.mean(vcm[window]))
    swing = measure.swing(outputs, common)

    power_time, power_waves = sim.table("dc_power.dat")
    inside = power_time >= DC_SETTLE * period
    power = np.trapezoid(power_waves[inside, 0], power_time[inside]) / (power_time[inside][-1] - power_time[inside][0])
    print(f"trim_code = {code}")
    print(f"mean_error_fs = {abs(mean_error):.5f}")
    print(f"swing_v = {swing:.4f}")
    print(f"start_clocks = {start}")
    print(f"analog_uw = {power * 1e6:.2f}")


# sine

SINE_SETTLE = 64
SINE_PERIOD = 256
SINE_AMPLITUDE = 10 ** (-6 / 20)


def bench_sine(sim):
    mode = int(sim.parameter("mode"))
    period = MODES[mode].period_s
    code = trim_search(sim, mode).code
    first, count = measure.sine_window(SINE_SETTLE, SINE_PERIOD)
    frequency = MODES[mode].bandwidth_hz
    clock_drive(sim, period, count)
    sim.run("sine", f"sine_mode{mode}", {"mode": mode, "trim_code": code, "clocks": count,
                                         "frequency": frequency, "amplitude": SINE_AMPLITUDE})
    time, waves = sim.table("sine.dat")
    ready, bits = closed_loop_bits(sim, time, waves[:, 0], waves[:, 1], period, count)
    if ready >= measure.DECIMATION:
        raise BenchError("the supply took longer than one decimator output to come up")
    # pad the ramp's first clocks with the settled pattern's start, outside the compared outputs
    bits = np.concatenate((np.zeros(ready, dtype=int), bits))
    cycles_per_clock = frequency * period
    # the tone is sampled at the rising edges, which lie 0.1 ns after n T
    error, delay = measure.sine_error(bits, SINE_AMPLITUDE, cycles_per_clock, 0.0, first)
    log(f"fitted loop delay {delay:.3f} clocks")
    print(f"trim_code = {code}")
    print(f"error_fs = {error:.5f}")


# comparator offset

OFFSET_CLOCKS = 100
OFFSET_START_V = -0.05
OFFSET_RATE_V = 0.001
OFFSET_SKIP = 2


def bench_offset(sim):
    """Input offset of the core's comparator: where its decisions on a slow ramp turn from 0 to 1.

    The first decisions are left out while the clock buffer and latch start.
    """
    period = MODES[1].period_s
    clock_drive(sim, period, OFFSET_CLOCKS)
    sim.run("offset", "offset", {"clocks": OFFSET_CLOCKS, "vstart": OFFSET_START_V, "rate": OFFSET_RATE_V})
    time, waves = sim.table("offset.dat")
    edges = np.arange(OFFSET_SKIP, OFFSET_CLOCKS - 1) * period
    bits = measure.sample_bits(sample(time, waves[:, 0], edges + 0.9 * period), sim.vdd)
    inputs = sample(time, waves[:, 1], edges)
    offset = measure.ramp_threshold(inputs, bits)
    first = int(np.argmax(bits))
    log(f"last 0 at {1e3 * inputs[first - 1]:.2f} mV, first 1 at {1e3 * inputs[first]:.2f} mV")
    print(f"offset_mv = {1e3 * offset:.3f}")


BENCH = {"trim": bench_trim, "offset": bench_offset, "impulse": bench_impulse, "pulses": bench_pulses, "dc": bench_dc,
         "sine": bench_sine, "model": bench_model, "agreement": bench_agreement}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCH))
    args = parser.parse_args(argv)
    try:
        BENCH[args.bench](Simulation())
    except (BenchError, measure.MeasurementError, model.ModelError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
