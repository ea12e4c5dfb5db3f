"""Trim search of the integrators' effective RC."""
import re
import resource
import subprocess
from dataclasses import dataclass

from . import measure, parameters
from .design import MODES, STATE1_V, STATE2_V, FULL_SCALE_V
from .harness import EDGE_NS, ERROR_PATTERNS, BenchError, log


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


def searched_segment(sim, mode):
    """Run the trim search and fit the DAC edges and lags of its segment at the chosen code."""
    plan, period = TRIM_PLANS[mode], MODES[mode].period_s
    search = trim_search(sim, mode, capture=True)
    time, waves = search.capture
    fit = parameters.segment_fit(time, waves, search.starts[search.code], period, plan.step_at, plan.after[1])
    return search, fit
