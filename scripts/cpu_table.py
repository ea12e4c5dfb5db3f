#!/usr/bin/env python3
"""Cost table of sign-off runs, for the README."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

# clocks of one run; a trim search measures two or three codes, each later code after a
# settling segment, 26 to 42 periods in the 40 kHz mode and 13 to 21 in the 10 kHz mode
CLOCKS = {
    "trim": "2 searches",
    "impulse": "search, start point, 2 copies x 12",
    "dc": "search, ramp 14, then 306",
    "sine": "search, ramp 14 or 4, then 370 or 380",
    "quantizer": "9.5",
    "startup": "ramp",
    "stability": "ac",
    "psrr": "ac",
    "restart": "2 x 0.6 us, 3 x 2.5 us",
    "noise": ".noise",
    "decoder": "8 codes",
    "model": "2 searches, 2 .noise, 2 x (512 + 2^15) in the model",
    "agreement": "search, .noise, 2 copies x 12, model",
    "decimator": "Icarus",
    "flow": "OpenROAD on 4 threads",
}
SEARCH = re.compile(r"^bench: searching in mode", re.MULTILINE)
RETRY = re.compile(r"^bench: ngspice stopped with 'timestep too small'", re.MULTILINE)


class TableError(RuntimeError):
    """A run folder that is missing or can't be read."""


def born(path):
    """When the file was made, in seconds, from the file system's birth time."""
    result = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True)
    try:
        seconds = float(result.stdout)
    except ValueError:
        seconds = 0.0
    if result.returncode or seconds <= 0:
        raise TableError(f"the file system gives no birth time for {path}")
    return seconds


def run_seconds(folder):
    """Wall time of one run: from the birth of its log to the last file that it wrote.

    signoff writes a run's deck and command file when it queues the run, and
    opens its log (command.log or run.log) when a core takes it. One
    single-threaded ngspice runs a core, so this stands for its CPU time.
    """
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise TableError(f"{folder} has no log")
    start = born(logs[0])
    last = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return max(0.0, last - start)


def events(folder, pattern):
    """How many times the bench's own log says `pattern` in this run."""
    log = folder / "command.log"
    return len(pattern.findall(log.read_text(errors="replace"))) if log.is_file() else 0


def bench_runs(spec):
    """{bench: [run folder, ...]} under one configuration's spec folder."""
    if not spec.is_dir():
        raise TableError(f"{spec} is not a sign-off run's spec folder")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if runs:
            benches[bench.name] = runs
    if not benches:
        raise TableError(f"{spec} holds no runs")
    return benches


def collect(root):
    """Rows of one sign-off run: (name, clocks, runs, searches, retries, seconds, longest)."""
    parts = [("", root / "build/signoff/ocadel/spec"), ("core: ", root / "build/signoff/core/spec")]
    faults = root / "build/signoff/ocadel/faults"
    if faults.is_dir():
        parts += [(f"fault {fault.name}: ", fault / "run/spec") for fault in sorted(faults.iterdir()) if fault.is_dir()]
    rows = []
    for prefix, spec in parts:
        for bench, runs in bench_runs(spec).items():
            seconds = [run_seconds(run) for run in runs]
            rows.append((prefix + bench, CLOCKS.get(bench, ""), len(runs),
                         sum(events(run, SEARCH) for run in runs), sum(events(run, RETRY) for run in runs),
                         sum(seconds), max(seconds)))
    return rows


def table(labelled):
    """Markdown table of the runs [(label, rows)]: minutes, longest run and retries of each run."""
    names = []
    for _, rows in labelled:
        names += [row[0] for row in rows if row[0] not in names]
    header = ["Bench", "Runs", "Clocks a run", "Trim searches"]
    for label, _ in labelled:
        header += [f"CPU minutes, {label}", f"Longest run, {label}", f"Retries, {label}"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    totals = [0.0] * len(labelled)
    for name in names:
        found = [{row[0]: row for row in rows}.get(name) for _, rows in labelled]
        base = next(row for row in found if row)
        cells = [name, str(base[2]), base[1], str(base[3])]
        for k, row in enumerate(found):
            if row:
                totals[k] += row[5]
                cells += [f"{row[5] / 60:.1f}", f"{row[6] / 60:.1f}", str(row[4])]
            else:
                cells += ["not run"] * 3
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("| all | | | | " + " | ".join(f"{total / 60:.1f} | |" for total in totals) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=ROOT",
                        help="a label and the root of a project clone after its sign-off run")
    args = parser.parse_args(argv)
    labelled = []
    try:
        for item in args.runs:
            label, separator, root = item.partition("=")
            if not separator or not label or not root:
                raise TableError(f"{item} is not LABEL=ROOT")
            print(f"cpu_table: reading {root}", file=sys.stderr)
            labelled.append((label, collect(Path(root))))
    except (TableError, OSError) as error:
        sys.exit(f"cpu_table: {error}")
    print(table(labelled))


if __name__ == "__main__":
    main()
