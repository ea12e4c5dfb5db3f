#!/usr/bin/env python3
"""Crossing and mismatch runs."""
import argparse
import csv
import datetime
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
LOCKED = "signoff/ocadel.limits.toml"
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"

# each block's shortest bench, then the loop; the trim bench measures every code here
BENCHES = ["restart", "stability", "startup", "quantizer", "noise", "trim", "impulse"]
EXTRA = {"trim": ["--at", "sweep=1"]}
MISMATCH = [("dc_mismatch", 5), ("impulse_mismatch", 5), ("offset", 20)]
MODE_NAMES = {"1": "40 kHz", "0": "10 kHz"}
# what a row measures, where its name alone reads as more
TITLES = {"restart": "restart, common-mode recovery from a rail"}
SIMULATED = ["circuits", "benches", "python", "signoff"]


def log(message):
    print(f"crossings: {message}", flush=True)


def load(path, seen=()):
    """A signoff configuration with its includes, as lists of corners, benches and rows."""
    path = ROOT / path
    if path in seen:
        raise SystemExit(f"crossings: {path} includes itself")
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, values in load(include, seen + (path,)).items():
            merged[key] += values
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def crossing_corners():
    locked = {corner["name"] for corner in load(LOCKED)["corner"]}
    return [corner for corner in load(CONFIG)["corner"] if corner["name"] not in locked]


def stamp():
    """Commit and date of a run; uncommitted changes to what it simulates make the commit read as modified."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", *SIMULATED], cwd=ROOT,
                             capture_output=True, text=True)
    name = commit.stdout.strip() or "unknown"
    return {"commit": name + (" (modified)" if changes.stdout.strip() else ""),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def simulate(folder, arguments, jobs=2):
    """Run one signoff sim into its own folder, keeping its output and stamp beside it."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, *arguments, "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    log(" ".join(command))
    record = stamp() | {"command": " ".join(command)}
    with open(folder.with_suffix(".log"), "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    record["exit"] = done.returncode
    folder.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    log(f"exit {done.returncode}, output in {folder.with_suffix('.log').relative_to(ROOT)}")
    return done.returncode


def run_crossings(only=None, chosen=None, jobs=2):
    benches = {bench["name"] for bench in load(CONFIG)["bench"]}
    failed = 0
    for corner in crossing_corners():
        if only and corner["name"] not in only:
            continue
        for bench in BENCHES:
            if chosen and bench not in chosen:
                continue
            if bench not in benches:
                log(f"no bench {bench} in {CONFIG}; the document says so")
                continue
            folder = OUT / corner["name"] / bench
            arguments = [bench, "--corner", corner["name"], "--at", f"temp={corner['temp']}", *EXTRA.get(bench, [])]
            failed += simulate(folder, arguments, jobs) != 0
    return failed


def run_mismatch(only=None, jobs=2):
    failed = 0
    for bench, samples in MISMATCH:
        if only and bench not in only:
            continue
        failed += simulate(OUT / "mismatch" / bench, [bench, "--corner", "tt", "--samples", str(samples)], jobs) != 0
    return failed


# document

def read_values(folder):
    """Rows' values from a run's values.csv: {row: [(where, value, unit, netlist)]}."""
    path = folder / "spec/values.csv"
    found = {}
    if not path.is_file():
        return found
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if None in entry.values() or set(entry) != {"row", "where", "value", "unit", "netlist"}:
                raise ValueError(f"{path.name} has a line that is not row,where,value,unit,netlist")
            try:
                value = float(entry["value"])
            except ValueError:
                value = entry["value"]
            if isinstance(value, float) and not math.isfinite(value):
                value = entry["value"]
            found.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    return found


def read_status(folder):
    """Each row's limit and status as the run's table.md states them, by the row's description."""
    path = folder / "spec/table.md"
    found = {}
    if not path.is_file():
        return found
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) == 8:
            found[cells[0].replace("\\|", "|")] = {"limit": cells[1], "status": cells[7]}
    return found


def missing(result, row):
    """The cell of a row that has no value: not run, or failed with signoff's reason."""
    if result["error"]:
        return f"failed ({result['error']})"
    if not result["stamp"]:
        return "not run"
    return f"failed ({failure_reason(result['folder'], row['name'])})"


def failure_reason(folder, row):
    """Why a run gave no value, from signoff's own output."""
    path = folder.with_suffix(".log")
    if not path.is_file():
        return "not run"
    text = path.read_text(errors="replace")
    match = re.search(rf"^row {re.escape(row)}, ([^:]*): (.*)$", text, re.MULTILINE)
    if match:
        return f"{match.group(1)}: {match.group(2)[:160]}"
    lines = [line for line in text.splitlines() if line.strip()]
    return (lines[-1][:160] if lines else "no output") + " (no line for this row)"


def printed(folder, name):
    """Values that the bench printed as 'name = number', from every run under the folder."""
    found = []
    for path in sorted((folder / "spec").rglob("command.log")) + sorted((folder / "spec").rglob("run.log")):
        found += [(path.parent.name, match.group(1)) for match in
                  re.finditer(rf"^{re.escape(name)} = (\S+)$", path.read_text(errors="replace"), re.MULTILINE)]
    return found


def condition(point, corner):
    """The conditions of a run folder (CORNER_NAME_VALUE...) other than its pinned temperature."""
    words = point[len(corner) + 1:].split("_") if point.startswith(corner + "_") else []
    pairs, index = [], 0
    while index + 1 < len(words):
        # names hold underscores (ramp_us), values never do
        name, value = words[index], words[index + 1]
        while index + 2 < len(words) and not re.fullmatch(r"-?[\d.]+(e-?\d+)?", value):
            index += 1
            name, value = f"{name}_{value}", words[index + 1]
        index += 2
        if name == "mode":
            pairs.append(f"{MODE_NAMES.get(value.split('.')[0], value)} mode")
        elif name not in ("temp", "sweep"):
            pairs.append(f"{name} {value}")
    return ", ".join(pairs)


def point_failure(folder):
    """The bench's own reason for a point that gave no value, from its log."""
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            reasons = re.findall(r"^bench failed: (.*)$", path.read_text(errors="replace"), re.MULTILINE)
            if reasons:
                return reasons[-1][:160]
    return ""


def point_figure(folder, figure):
    """The figure that a point's bench printed as 'name = number', when signoff kept no value for the row."""
    name = figure.split(".")[-1]
    for log_name in ("command.log", "run.log"):
        path = folder / log_name
        if path.is_file():
            found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(errors="replace"), re.MULTILINE)
            if found:
                try:
                    value = float(found[-1])
                except ValueError:
                    return None
                return value if math.isfinite(value) else None
    return None


def cell(row, corner, result):
    """One row at one corner: each point's value or failure, and signoff's status when not met."""
    if result["error"] or not result["stamp"]:
        return missing(result, row)
    bench = row["figure"].split(".")[0]
    points = sorted((path for path in (result["folder"] / "spec" / bench).glob("*") if path.is_dir()),
                    key=lambda path: [(0, float(part), "") if re.fullmatch(r"-?\d+(\.\d*)?", part) else (1, 0.0, part)
                                      for part in path.name.split("_")])
    values = {re.sub(r"[ =]", "_", where): value for where, value, *_ in result["values"].get(row["name"], [])}
    parts = []
    for point in points or [None]:
        value = values.get(point.name) if point else None
        label = condition(point.name, corner) if point else ""
        printed_value = point_figure(point, row["figure"]) if point and value is None else None
        if isinstance(value, float):
            text = f"{value:.4g}"
        elif printed_value is not None:
            # signoff keeps no values of a row that one of its runs failed
            text = f"{printed_value:.4g} (the bench's print, the row not measured)"
        elif value is not None:
            text = f"failed (unreadable value {value!r})"
        else:
            text = f"failed ({(point_failure(point) if point else '') or failure_reason(result['folder'], row['name'])})"
        parts.append(f"{label}: {text}" if label and len(points) > 1 else text)
    status = result["status"].get(row.get("about", row["name"]), {}).get("status", "status not read")
    text = "; ".join(parts)
    if any(isinstance(value, float) for value in values.values()) and not status.startswith("met"):
        text += f" ({status})"
    return text


def row_lines(rows, corners, results):
    """Table lines of each row at each corner; a missing value is written as a failure."""
    lines = []
    for row in rows:
        cells = [cell(row, corner, results[corner]) for corner in corners]
        limit = next((results[c]["status"][row.get("about", row["name"])]["limit"] for c in corners
                      if row.get("about", row["name"]) in results[c]["status"]), limits_of(row))
        title = TITLES.get(row["name"], row["name"])
        lines.append(f"| {title} | {limit} {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return lines


def limits_of(row):
    parts = ([f"at least {row['min']}"] if "min" in row else []) + ([f"at most {row['max']}"] if "max" in row else [])
    return " and ".join(parts) or "printed only"


def gather(folder):
    """Everything that one run left; what cannot be read is kept as the run's error."""
    result = {"folder": folder, "values": {}, "status": {}, "stamp": {}, "error": ""}
    try:
        if folder.with_suffix(".json").is_file():
            result["stamp"] = json.loads(folder.with_suffix(".json").read_text())
        result["values"], result["status"] = read_values(folder), read_status(folder)
    except (ValueError, OSError) as error:
        result["error"] = str(error)
    return result


def netlist_of(result):
    """What the run simulated, as signoff's own last line says it (schematic, or extracted where drawn)."""
    path = result["folder"].with_suffix(".log")
    text = path.read_text(errors="replace") if path.is_file() else ""
    match = re.search(r"^Not a sign-off\. (Schematic of [^;]*|Configured netlists|Extracted netlists)", text, re.MULTILINE)
    if match:
        return match.group(1)
    kinds = {netlist for entries in result["values"].values() for *_, netlist in entries}
    return ", ".join(sorted(kinds)) or "not read"


def mismatch_line(row, result):
    """One mismatch row: per condition, the samples read, the worst by magnitude, the mean and the sigma."""
    entries = result["values"].get(row["name"], [])
    head = f"| {row['name']} | {limits_of(row)} {row.get('unit', '')} |"
    if not entries:
        return f"{head} 0 of {row['samples']} | {missing(result, row)} | | | |"
    if not all(isinstance(value, float) for _, value, *_ in entries):
        return f"{head} | failed (unreadable value) | | | |"
    groups = {}
    for where, value, *_ in entries:
        point = re.sub(r"[ =]", "_", re.sub(r" sample \d+$", "", where))
        groups.setdefault(condition(point, "tt"), []).append(value)
    columns = [[], [], [], []]
    for label, values in groups.items():
        prefix = f"{label}: " if label and len(groups) > 1 else ""
        columns[0].append(f"{prefix}{len(values)} of {row['samples']}")
        columns[1].append(f"{prefix}{max(values, key=abs):.4g}")
        columns[2].append(f"{prefix}{statistics.fmean(values):.4g}")
        columns[3].append(f"{prefix}{statistics.stdev(values):.3g}" if len(values) > 1 else f"{prefix}one sample")
    status = result["status"].get(row.get("about", row["name"]), {}).get("status", "status not read")
    if status.startswith("not measured"):
        status = failure_reason(result["folder"], row["name"])
    return f"{head} " + " | ".join("; ".join(column) for column in columns) + f" | {status} |"


def document(out=OUT, doc=DOC):
    config = load(CONFIG)
    benches = {bench["name"] for bench in config["bench"]}
    rows = config["spec"]
    corners = crossing_corners()
    names = [corner["name"] for corner in corners]
    lines = ["# Crossings", "",
             "The three locked corners do not reach every combination that the specification's ranges allow. "
             "This page holds each block's shortest bench and the loop's impulse bench at the corners where "
             "those ranges cross, and the mismatch runs at tt. Every figure is from the schematic unless its "
             "run says otherwise.", "",
             "The page is written by `scripts/crossings.py doc` from the runs of `make crossings` and "
             "`make mismatch`, which are too long for CI. Run both again on the final design and commit the "
             "page that they write. A bench that failed or printed nothing is listed as failed, with the reason "
             "that signoff gave. The trim bench runs with sweep = 1 here, measuring every code, and "
             "`scripts/trim_legs.py` places the bank from its ratios at slow_hot and fast_cold.", "",
             "## Corners", "",
             "| Corner | Transistors | Resistors and capacitors | Supply, V | Temperature, C |",
             "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typ')}, "
                     f"{corner.get('cap', 'typ')} | {corner['vdd']} | {corner['temp']} |")
    lines += ["", "## Figures", "",
              "Each cell holds the figure at that crossing, with signoff's status where the row is not met.", "",
              "| Row | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    runs = []
    for bench in BENCHES:
        bench_rows = [row for row in rows if row.get("figure", "").split(".")[0] == bench and not row.get("samples")]
        if bench not in benches:
            lines.append(f"| {bench} | | " + " | ".join(["no bench in the configuration yet"] * len(names)) + " |")
            continue
        results = {name: gather(out / name / bench) for name in names}
        lines += row_lines(bench_rows, names, results)
        if bench == "trim":
            for mode, label in (("40k", "40 kHz"), ("10k", "10 kHz")):
                cells = []
                for name in names:
                    codes = printed(results[name]["folder"], f"trim_code_{mode}")
                    cells.append(", ".join(code for _, code in codes) or "not printed")
                lines.append(f"| trim code, {label} mode | | " + " | ".join(cells) + " |")
        for name in names:
            runs.append((name, bench, results[name]))
    lines += ["", "## Mismatch at tt", "",
              "Each sample draws the kit's local mismatch with a fixed seed (seeds 1 to N): threshold, mobility, "
              "width and length of every MOS instance by its area, and sheet resistance, width and length of every "
              "rsil and area of every cmim. The dc and impulse benches run their own trim search in each sample.", "",
              "| Row | Limit | Samples read | Worst | Mean | Sigma | Status |", "|---|---|---|---|---|---|---|"]
    for bench, _ in MISMATCH:
        result = gather(out / "mismatch" / bench)
        runs.append(("tt, mismatch", bench, result))
        for row in [row for row in rows if row.get("figure", "").split(".")[0] == bench]:
            lines.append(mismatch_line(row, result))
    lines += ["", "## Runs", "", "| Corner | Bench | Netlist | Commit | Date | signoff exit |", "|---|---|---|---|---|---|"]
    order = {name: index for index, name in enumerate(names + ["tt, mismatch"])}
    for corner, bench, result in sorted(runs, key=lambda run: order[run[0]]):
        record = result["stamp"]
        lines.append(f"| {corner} | {bench} | {netlist_of(result)} | {record.get('commit', 'not run')} | "
                     f"{record.get('date', '')} | {record.get('exit', '')} |")
    doc.write_text("\n".join(lines) + "\n")
    log(f"wrote {doc}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["run", "mismatch", "doc"])
    parser.add_argument("--corner", action="append", help="only these crossing corners (run)")
    parser.add_argument("--bench", action="append", help="only these benches (run, mismatch)")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once in each signoff sim (run, mismatch)")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs (doc)")
    parser.add_argument("--doc", type=Path, default=DOC, help="document to write (doc)")
    args = parser.parse_args(argv)
    if args.step == "doc":
        document(args.out, args.doc)
        return 0
    failed = run_crossings(args.corner, args.bench, args.jobs) if args.step == "run" else run_mismatch(args.bench, args.jobs)
    if failed:
        log(f"{failed} signoff runs exited non-zero, for a missed row or a failed run; the document lists them")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
