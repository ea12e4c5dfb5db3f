#!/usr/bin/env python3
"""CPU table of a sign-off run, for the README."""
import argparse
import sys
from pathlib import Path

# clocks of one run; a trim search measures 2 or 3 codes, each later code after a
# settling segment, 26 to 42 periods in the 40 kHz mode and 13 to 21 in the 10 kHz mode
CLOCKS = {
    "trim": "2 searches",
    "impulse": "search, start point, 2 copies x 12",
    "dc": "search + 320",
    "sine": "search + 384",
    "quantizer": "16",
    "startup": "ramp",
    "stability": "ac",
    "psrr": "ac",
    "restart": "2.5 us",
    "noise": ".noise",
    "decoder": "8 codes",
    "model": "2 searches, 2 .noise, 2 x (512 + 2^15) in the model",
    "agreement": "search, .noise, 2 copies x 12, model",
    "decimator": "Icarus",
    "flow": "OpenROAD on 4 threads, wall time",
}


def run_seconds(folder):
    """Wall time of one run: from its command file to the last file it wrote.

    signoff runs one single-threaded ngspice a core, so this is its CPU time.
    """
    starts = sorted(folder.glob("*.log.cmd"))
    if not starts:
        raise SystemExit(f"cpu_table: {folder} has no command file")
    first = min(p.stat().st_mtime for p in starts)
    last = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    return last - first


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/ocadel/spec", type=Path)
    args = parser.parse_args()
    if not args.spec.is_dir():
        sys.exit(f"cpu_table: {args.spec} is not a sign-off run")
    print("| Bench | Runs | Clocks a run | CPU minutes | Longest run, minutes |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench in sorted(p for p in args.spec.iterdir() if p.is_dir()):
        runs = [run_seconds(r) for r in sorted(bench.iterdir()) if r.is_dir()]
        if not runs:
            continue
        total += sum(runs)
        print(f"| {bench.name} | {len(runs)} | {CLOCKS.get(bench.name, '')} | "
              f"{sum(runs) / 60:.1f} | {max(runs) / 60:.1f} |")
    print(f"| all | | | {total / 60:.1f} | |")


if __name__ == "__main__":
    main()
