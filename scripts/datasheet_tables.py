"""Performance table of the datasheet from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- performance table: begin -->"
END = "<!-- performance table: end -->"

# what each row's figure is simulated on
SOURCE = {
    "sndr_10k": "model", "sndr_40k": "model", "sndr_10k_stretch": "model",
    "agreement": "model and transistors, extracted core",
    "decimator": "RTL, Icarus", "reset": "RTL, Icarus",
    "route": "routed layout", "setup_slack": "routed layout", "hold_slack": "routed layout",
    "psrr": "schematic", "noise": "schematic, .noise estimate", "startup": "schematic",
    "quantizer": "extracted core", "decoder": "schematic",
}
TRANSISTORS = "schematic blocks, extracted core"
# rows whose bench simulates no corner of the table
WHERE = {
    "decimator": "RTL", "reset": "RTL", "route": "routed layout",
    "setup_slack": "slow Liberty, 1.08 V, 125 C", "hold_slack": "fast Liberty, 1.32 V, -40 C",
}


def read_rows(limits):
    rows = []
    for path in limits:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            rows.append(row)
    return rows


def read_values(path):
    if not path.is_file():
        sys.exit(f"datasheet_tables: {path} is missing; run the sign-off first")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                sys.exit(f"datasheet_tables: unparsed value in {path}: {entry}")
            values.setdefault(entry["row"], []).append((entry["where"], value))
    return values


def number(value):
    return f"{value:.4g}"


def table(rows, values):
    lines = ["| Row | Limit | tt corner | Worst | Where | Simulated on |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        unit = row.get("unit", "")
        if "max" in row:
            limit, pick = f"at most {number(row['max'])} {unit}", max
        else:
            limit, pick = f"at least {number(row['min'])} {unit}", min
        if row.get("stretch"):
            limit += " (stretch)"
        found = values.get(name)
        if not found:
            lines.append(f"| {name} | {limit} | not measured | not measured | | |")
            continue
        worst = pick(found, key=lambda item: item[1])
        typical = [value for where, value in found if re.match(r"tt\b", where)]
        if name in WHERE:
            typical_text, where = "no corner", WHERE[name]
        else:
            typical_text = f"{number(pick(typical))} {unit}" if typical else "not run at tt"
            where = worst[0]
        lines.append(f"| {name} | {limit} | {typical_text} | {number(worst[1])} {unit} | {where} | "
                     f"{SOURCE.get(name, TRANSISTORS)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/ocadel"), help="sign-off run folder")
    parser.add_argument("--doc", default=str(ROOT / "doc/datasheet.md"), help="document whose table is replaced")
    parser.add_argument("--label", required=True, help="the run, as the document names it")
    args = parser.parse_args(argv)

    rows = read_rows([ROOT / "signoff/ocadel.limits.toml", ROOT / "signoff/ocadel.toml"])
    values = read_values(Path(args.run) / "spec/values.csv")
    text = (f"{BEGIN}\n<!-- written by scripts/datasheet_tables.py from {args.label} -->\n"
            f"{table(rows, values)}\n{END}")
    doc = Path(args.doc)
    old = doc.read_text()
    if BEGIN not in old or END not in old:
        sys.exit(f"datasheet_tables: {doc} has no performance table markers")
    doc.write_text(old[:old.index(BEGIN)] + text + old[old.index(END) + len(END):])
    print(f"datasheet_tables: wrote the table of {len(rows)} rows into {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
