"""Runner of the real-number loop model in Icarus."""
import dataclasses
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parents[2] / "model"
MODEL_SOURCE = "sdm.sv"
BENCHES = {"tone": "tone_tb.sv", "pattern": "pattern_tb.sv"}
IDEAL_GAIN = 1e30
IDEAL_EDGE = np.array([1.0])
TABLE_MAX = 4096
SPAN_MAX_PERIODS = 7.0
SCALARS = ("period_s", "r1", "r2", "gain1", "gain2", "tau1", "tau2", "a1", "a2", "a3",
           "noise_density", "seed", "edge_step")
EDGES = ("edge_slow", "edge_fast_r", "edge_fast_c")


class ModelError(RuntimeError):
    """A model run that could not be made or read."""


def log(message):
    print(f"model: {message}", flush=True)


def _ideal_edge():
    return IDEAL_EDGE.copy()


@dataclass
class ModelParameters:
    """Block parameters of the loop model; time in clock periods, levels in units."""

    period_s: float
    r1: float = 1.0
    r2: float = 1.0
    gain1: float = IDEAL_GAIN
    gain2: float = IDEAL_GAIN
    tau1: float = 0.0
    tau2: float = 0.0
    a1: float = 1.0
    a2: float = 2.0
    a3: float = 0.875
    noise_density: float = 0.0
    seed: int = 1
    edge_step: float = 0.01
    edge_slow: np.ndarray = field(default_factory=_ideal_edge)
    edge_fast_r: np.ndarray = field(default_factory=_ideal_edge)
    edge_fast_c: np.ndarray = field(default_factory=_ideal_edge)

    @classmethod
    def ideal(cls, period_s):
        """Return the ideal loop: exact RC, infinite gain, no lag, step edges, no noise."""
        return cls(period_s=period_s)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def check(self):
        """Raise ModelError on a value that the model would refuse."""
        values = {name: getattr(self, name) for name in SCALARS}
        for name, value in values.items():
            if not np.isfinite(value):
                raise ModelError(f"{name} is {value}, not a finite number")
        if self.period_s <= 0 or self.r1 <= 0 or self.r2 <= 0 or self.edge_step <= 0:
            raise ModelError("period_s, r1, r2 and edge_step must be positive")
        if self.gain1 <= 0 or self.gain2 <= 0:
            raise ModelError("gain1 and gain2 must be positive")
        if self.tau1 < 0 or self.tau2 < 0 or self.noise_density < 0:
            raise ModelError("tau1, tau2 and noise_density must not be negative")
        if int(self.seed) != self.seed or not -2**31 <= self.seed < 2**31:
            raise ModelError(f"seed {self.seed} is not a 32-bit integer")
        for name in EDGES:
            table = np.asarray(getattr(self, name), dtype=float)
            if table.ndim != 1 or not 1 <= table.size <= TABLE_MAX:
                raise ModelError(f"{name} needs 1 to {TABLE_MAX} values, got shape {table.shape}")
            if not np.all(np.isfinite(table)):
                raise ModelError(f"{name} holds a value that is not a number")
            if (table.size - 1) * self.edge_step > SPAN_MAX_PERIODS:
                raise ModelError(f"{name} lasts {(table.size - 1) * self.edge_step:.2f} periods, "
                                 f"over {SPAN_MAX_PERIODS}")

    def write(self, path):
        """Write the parameter file that the model reads through +params=."""
        self.check()
        lines = ["# Ocadel loop model parameters, written by ocadel.model"]
        for name in SCALARS:
            value = getattr(self, name)
            lines.append(f"{name} {int(value)}" if name == "seed" else f"{name} {float(value):.17g}")
        for name in EDGES:
            table = np.asarray(getattr(self, name), dtype=float)
            lines.append(f"{name} {table.size} " + " ".join(f"{v:.17g}" for v in table))
        Path(path).write_text("\n".join(lines) + "\n")


# build and run

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH; the model needs Icarus Verilog")
    return path


def _compile(folder, bench):
    """Compile the model with one testbench, once per folder and again when a source changes."""
    sources = [MODEL_DIR / MODEL_SOURCE, MODEL_DIR / BENCHES[bench]]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source} is missing")
    image = folder / f"{bench}.vvp"
    if image.is_file() and image.stat().st_mtime >= max(s.stat().st_mtime for s in sources):
        return image
    log(f"compiling {BENCHES[bench]} in {folder}")
    result = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed on {BENCHES[bench]}:\n{result.stdout}{result.stderr}")
    return image


def _run(folder, bench, parameters, arguments):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = _compile(folder, bench)
    params = folder / f"{bench}.params"
    parameters.write(params)
    command = [_tool("vvp"), "-n", str(image), f"+params={params}"] + arguments
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"the {bench} run failed (exit {result.returncode}):\n{output}")
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench}_tb:"):
            log(line)


def _read_column(path, count, kind):
    if not path.is_file():
        raise ModelError(f"the model wrote no {path.name}")
    lines = path.read_text().split()
    if len(lines) != count:
        raise ModelError(f"{path.name} holds {len(lines)} values, expected {count}")
    try:
        values = np.array([kind(line) for line in lines])
    except ValueError as error:
        raise ModelError(f"{path.name} holds a line that is not a {kind.__name__}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path.name} holds a value that is not a number")
    return values


def run_tone(parameters, folder, amplitude, cycles, clocks, settle, dc=0.0):
    """Return the bits (0 or 1) of `clocks` clocks after `settle` clocks of a closed-loop tone run.

    The input is dc + amplitude sin(2 pi cycles t / clocks), t in clock periods
    from the first rising edge, in FS.
    """
    if clocks < 1 or settle < 0:
        raise ModelError(f"a tone run needs clocks >= 1 and settle >= 0, got {clocks} and {settle}")
    folder = Path(folder)
    out = folder / "tone_bits.txt"
    out.unlink(missing_ok=True)
    log(f"tone run, {settle} + {clocks} clocks, amplitude {amplitude:g} FS, dc {dc:g} FS, {cycles:g} cycles")
    _run(folder, "tone", parameters, [f"+amplitude={amplitude:.17g}", f"+dc={dc:.17g}", f"+cycles={cycles:.17g}",
                                       f"+clocks={int(clocks)}", f"+settle={int(settle)}", f"+out={out}"])
    bits = _read_column(out, clocks, int)
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{out.name} holds a value other than 0 and 1")
    return bits


def run_pattern(parameters, folder, bits):
    """Return y (units) just before the rising edges n = 0..len(bits)-1 of an open-loop run.

    Bit n drives d shortly after rising edge n, so the flip-flop takes it at
    the falling edge n + 1/2.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("the pattern must be a non-empty sequence of 0 and 1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pattern = folder / "pattern_bits.txt"
    pattern.write_text("".join(f"{int(b)}\n" for b in bits))
    out = folder / "pattern_y.txt"
    out.unlink(missing_ok=True)
    log(f"pattern run, {bits.size} clocks")
    _run(folder, "pattern", parameters, [f"+bits={pattern}", f"+out={out}"])
    return _read_column(out, bits.size, float)
