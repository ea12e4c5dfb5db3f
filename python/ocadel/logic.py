"""Icarus benches of the decimator."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TIMEOUT_S = 600


@dataclass(frozen=True)
class LogicBench:
    top: str
    sources: tuple
    figures: tuple


# The testbench goes first so that its timescale also covers the files without one.
BENCHES = {
    "decimator": LogicBench(
        top="decimator_tb",
        sources=("benches/decimator_tb.sv", "rtl/sinc3.sv", "model/sdm.sv"),
        figures=("failures", "unknown_outputs"),
    ),
}


class LogicError(RuntimeError):
    """A bench that could not be compiled, run or read."""


def log(message):
    print(f"logic: {message}", flush=True)


def parse_figures(text, names):
    """Return {name: value} from the lines 'name = N'; a figure missing, repeated or garbled fails."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        stripped = line.strip()
        for name in names:
            if not re.match(rf"{name}\b", stripped):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", stripped)
            if not match:
                raise LogicError(f"can't read the figure line {line!r}")
            found[name].append(int(match[1]))

    for name, values in found.items():
        if not values:
            raise LogicError(f"the simulator printed no {name}")
        if len(values) > 1:
            raise LogicError(f"the simulator printed {name} {len(values)} times")
    return {name: values[0] for name, values in found.items()}


def echo(tag, text):
    # prefix each line so that the figures are read from the runner's own lines alone
    for line in text.splitlines():
        print(f"{tag}: {line}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run_tool(tag, command, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{tag} did not finish within {TIMEOUT_S} s") from None
    echo(tag, done.stdout)
    if done.returncode != 0:
        raise LogicError(f"{tag} exited with {done.returncode}")
    return done.stdout


def run(name, folder, root=ROOT):
    """Compile and simulate one bench in `folder`, and return its figures."""
    bench = BENCHES[name]
    iverilog, vvp = tool("iverilog"), tool("vvp")
    sources = [root / source for source in bench.sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise LogicError(f"missing sources: {', '.join(missing)}")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    # compile
    log(f"compiling {name} into {image}")
    run_tool("iverilog", [iverilog, "-g2012", "-o", str(image), "-s", bench.top, *map(str, sources)], root)

    # simulate
    log(f"running {name} in {folder}")
    output = run_tool("vvp", [vvp, "-n", str(image)], folder)
    (folder / f"{name}.log").write_text(output)
    return parse_figures(output, bench.figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run an Icarus bench, and print its figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path,
                        help="run folder (default: $SIGNOFF_DIR, else build/BENCH)")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when a figure is not zero")
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / args.bench)
    try:
        figures = run(args.bench, folder.resolve())
    except LogicError as error:
        log(f"failed: {error}")
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    if args.strict and any(figures.values()):
        log("a figure is not zero")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
