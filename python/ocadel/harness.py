"""ngspice runner and helpers of the command benches."""
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import measure


ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
ERROR_PATTERNS = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|"
                            r"doAnalyses: |run simulation\(s\) aborted", re.MULTILINE)
EDGE_NS = 0.2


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

    def run(self, bench, tag, params, extra="", steps=(50, 51, 53)):
        """Run a deck; after 'timestep too small', run it again with the next, finer step limit.

        ngspice occasionally stops at one point of a long switching transient
        with the step at the limit of double precision. The same circuit on a
        slightly different time grid passes, so the deck is run again with the
        step limit at the next of `steps` (periods over the limit, T/51 and
        T/53 after T/50). Each retry and each run's CPU time is logged.
        """
        params = dict(params)
        for attempt, divider in enumerate(steps):
            params["stepdiv"] = divider
            deck = self.deck(bench, tag, params, extra)
            log(f"running {deck.name} at {self.corner}" + (f", step limit T/{divider}" if attempt else ""))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=dict(self.environ),
                                    capture_output=True, text=True)
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            seconds = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
            output = result.stdout + result.stderr
            (self.folder / f"{tag}.log").write_text(output)
            failure = ERROR_PATTERNS.search(output)
            if result.returncode == 0 and not failure:
                log(f"{deck.name} took {seconds:.1f} CPU seconds")
                return output
            stuck = re.search(r"Timestep too small; time = (\S+)", output)
            if stuck and attempt + 1 < len(steps):
                log(f"ngspice stopped with 'timestep too small' at {float(stuck.group(1).rstrip(',')):.4g} s "
                    f"after {seconds:.1f} CPU seconds; retrying")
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


def deck_netlist(source, leave_out):
    """The lines of a deck between its title and its control block, without the line `leave_out`."""
    lines = Path(source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".control"):
            return body
        if line.strip() != leave_out:
            body.append(line)
    raise BenchError(f"{Path(source).name} has no control block")


def clock_drive(sim, period, count, start_high=False, offset=0.0):
    """Write the clock as explicit PWL points: rising edges at n T + offset, falling at n T + T/2 + offset.

    Every edge is listed so that its breakpoint is exact, not the pulse
    source's running sum of periods. Edges before time zero are left out.
    """
    edge = EDGE_NS * 1e-9
    points = [(0.0, sim.vdd if start_high else 0.0)]
    for n in range(-1, count + 1):
        rise, fall = n * period + offset, n * period + period / 2 + offset
        if rise > 0 or (rise == 0 and not start_high):
            points += [(rise, 0.0), (rise + edge, sim.vdd)]
        if fall >= 0:
            points += [(fall, sim.vdd), (fall + edge, 0.0)]
    points = [p for p in points if p[0] > 0 or p is points[0]]
    text = " ".join(f"{t:.12e} {v:.4f}" for t, v in points)
    (sim.folder / "clock_drive.spice").write_text(f"* clock\nVCLK clk_src 0 pwl({text})\n")


def sample(time, wave, instants):
    """Return the waveform at the given instants, linearly interpolated."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise BenchError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def figure(output, name):
    """Return the number that a deck printed as `name = value`."""
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the deck printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the deck printed {name} as {found[0]}") from None


def closed_loop_bits(sim, time, bs, vddd, period, count):
    """Bits from BS three quarters into each period, counted from the supply ramp."""
    instants = (np.arange(count) + 0.75) * period
    supply = sample(time, vddd, instants)
    ready = int(np.argmax(supply > 0.9 * sim.vddd))
    if supply[ready] <= 0.9 * sim.vddd:
        raise BenchError("the digital supply never came up")
    return ready, measure.sample_bits(sample(time, bs, instants[ready:]), sim.vddd)


# closed loop in two runs

SEAM_US = 1.3
RAMP_STEPS = (50, 51, 53)
BODY_STEPS = (25, 26, 50, 51)


def read_raw(path):
    """Return the vector names and the values (points by vectors) of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path.name} is not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)[1])
        listed = header.split("Variables:\n", 1)[1].splitlines()[:count]
        names = [line.split()[1] for line in listed]
    except (TypeError, IndexError) as error:
        raise BenchError(f"{path.name} has an unreadable header ({error})") from None
    if "complex" in header.lower().split("flags:", 1)[-1].splitlines()[0]:
        raise BenchError(f"{path.name} holds a complex plot")
    body = blob[marker + len(b"Binary:\n"):]
    if len(names) != count or points < 1 or len(body) != 8 * count * points:
        raise BenchError(f"{path.name} holds {len(body)} bytes, not {points} points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path.name} holds values that are not finite")
    return names, values


def seam_state(names, values, prefix="xdut."):
    """.ic lines that hold every net of the instance `prefix` at the given values.

    Nets inside a device model (named with #) are left to the operating point.
    """
    held = [(name, value) for name, value in zip(names, values)
            if name.lower().startswith(f"v({prefix}") and "#" not in name]
    if not held:
        raise BenchError(f"no net of {prefix.rstrip('.')} to hold")
    lines = [".ic " + " ".join(f"{name}={value:.9g}" for name, value in held[k:k + 6]) for k in range(0, len(held), 6)]
    return "* state at the end of the supply ramp's run\n" + "\n".join(lines) + "\n"


def seam_clock(period):
    """The rising edge a quarter period before the second run starts: the first edge after SEAM_US."""
    return math.ceil(SEAM_US * 1e-6 / period)


def closed_loop(sim, bench, tag, params, period, count, tables):
    """Run a closed-loop deck over `count` clocks as two runs, and return each table's (time, waves) joined.

    ngspice stops with 'timestep too small' where a latch resolves at low
    supply, more often at larger steps, so the supply ramp runs at the step
    limits of RAMP_STEPS. Its last point, a quarter period after a rising
    edge, holds every net of the modulator, and the second run starts from
    that state at BODY_STEPS. Each run keeps its own retries, and the second
    one falls back to T/50 after two stops.
    """
    seam = seam_clock(period)
    start = (seam + 0.25) * period
    (sim.folder / "seam.spice").write_text("* no state: the run starts at the supply ramp\n")
    clock_drive(sim, period, seam + 1)
    sim.run(bench, f"{tag}_ramp", dict(params, phase=1, start=0, clocks=seam + 0.25), steps=RAMP_STEPS)
    first = []
    for name in tables:
        first.append(sim.table(name))
        (sim.folder / name).rename(sim.folder / f"{name}.ramp")
    names, values = read_raw(sim.folder / "seam.raw")
    if abs(values[-1, 0] - start) > 1e-3 * period:
        raise BenchError(f"the ramp's run ended at {values[-1, 0]:.4g} s, not at {start:.4g} s")
    (sim.folder / "seam.spice").write_text(seam_state(names, values[-1]))
    (sim.folder / "seam.raw").unlink()
    log(f"second run from the state at {start * 1e6:.3f} us, clock {seam} and a quarter")

    clock_drive(sim, period, count - seam, start_high=True, offset=-0.25 * period)
    sim.run(bench, tag, dict(params, phase=2, start=start, clocks=count), steps=BODY_STEPS)
    joined = []
    for name, (ramp_time, ramp_waves) in zip(tables, first):
        time, waves = sim.table(name)
        if ramp_waves.shape[1] != waves.shape[1]:
            raise BenchError(f"the two runs wrote {name} with different columns")
        kept = ramp_time < start
        joined.append((np.concatenate((ramp_time[kept], time + start)), np.vstack((ramp_waves[kept], waves))))
    return joined
