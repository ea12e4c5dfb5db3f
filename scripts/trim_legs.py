#!/usr/bin/env python3
"""Trim bank legs from the crossings."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from ocadel import placement  # noqa: E402
from ocadel.design import C2_F  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BANKS = {"first": ROOT / "circuits/int1.spice", "second": ROOT / "circuits/int2.spice"}
MODES = {1: "40 kHz", 0: "10 kHz"}
# Hold the Cff bank to 0.35%, which leaves margin under the 0.5% that Cff/C2 may move.
CFF_LIMIT = 0.0035


def log_text(path):
    """The trim bench's log: the file itself, or every command.log under a folder."""
    path = Path(path)
    files = sorted(path.rglob("command.log")) if path.is_dir() else [path]
    if not files or not all(f.is_file() for f in files):
        raise placement.PlacementError(f"{path} holds no trim bench log")
    return "\n".join(f.read_text() for f in files)


def merged(paths):
    """Ratios of every log given for one end; a code seen twice must agree."""
    found = {}
    for path in paths:
        for mode, codes in placement.read_ratios(log_text(path)).items():
            for code, pair in codes.items():
                seen = found.setdefault(mode, {}).setdefault(code, pair)
                if not np.allclose(seen, pair, rtol=1e-4):
                    raise placement.PlacementError(f"{path}: mode {mode} code {code} differs between logs")
    return found


def rewrite(path, totals):
    """Set the square sides of the bank's base and legs, both sides, in the netlist."""
    text = path.read_text()
    for name, farad in zip(placement.LEG_NAMES, placement.legs_of(totals)):
        side = placement.cmim_side_um(farad)
        for half in "PN":
            pattern = rf"^({name}{half}\s+\S+\s+\S+\s+cap_cmim\s+)w=\S+u\s+l=\S+u"
            text, count = re.subn(pattern, rf"\g<1>w={side:.2f}u l={side:.2f}u", text, flags=re.MULTILINE)
            if count != 1:
                raise placement.PlacementError(f"{path}: {name}{half} found {count} times")
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", nargs="+", required=True, help="trim bench logs at the slow end (slow_hot)")
    parser.add_argument("--fast", nargs="+", required=True, help="trim bench logs at the fast end (fast_cold)")
    parser.add_argument("--first", type=Path, default=BANKS["first"], help="netlist of the first integrator")
    parser.add_argument("--second", type=Path, default=BANKS["second"], help="netlist of the second integrator")
    parser.add_argument("--write", action="store_true", help="write the new sizes into the netlists")
    args = parser.parse_args(argv)
    banks = {"first": args.first, "second": args.second}
    try:
        ends = {"slow": merged(args.slow), "fast": merged(args.fast)}
        new = {}
        for index, (name, path) in enumerate(banks.items()):
            bank = placement.read_bank(path.read_text())
            laws = {}
            for end, modes in ends.items():
                for mode in MODES:
                    if mode not in modes:
                        raise placement.PlacementError(f"no ratios of the {MODES[mode]} mode at the {end} end")
                    ratios = {code: pair[index] for code, pair in modes[mode].items()}
                    laws[(end, mode)] = placement.fit_law(bank, ratios)
                    slope, offset = laws[(end, mode)]
                    print(f"trim_legs: {name} integrator, {end} end, {MODES[mode]} mode: "
                          f"unswitched share {offset / slope * 1e12:.3f} pF")
            totals = placement.place(laws)
            new[name] = totals
            for label, caps in (("present", bank), ("placed", totals)):
                worst, ends_left, steps = placement.residuals(caps, laws)
                print(f"trim_legs: {name} integrator, {label} bank: worst residual {100 * worst:.2f}% "
                      f"(ends {', '.join(f'{100 * e:+.2f}' for e in ends_left)}%, "
                      f"steps {', '.join(f'{100 * s:.2f}' for s in steps)}%)")
            print(f"trim_legs: {name} integrator, code 0 to 7: "
                  f"{' '.join(f'{c * 1e12:.3f}' for c in totals)} pF, steps "
                  f"{' '.join(f'{b / a:.4f}' for a, b in zip(totals[:-1], totals[1:]))}")
            for leg, farad in zip(placement.LEG_NAMES, placement.legs_of(totals)):
                side = placement.cmim_side_um(farad)
                print(f"{leg}P ... cap_cmim w={side:.2f}u l={side:.2f}u  ; {farad * 1e15:.1f} fF")
        # as drawn, with the sides rounded to 0.01 um
        drawn = [placement.cmim_farad(round(side, 2), round(side, 2))
                 for side in map(placement.cmim_side_um, placement.legs_of(new["second"]))]
        fractions = np.array(drawn) / C2_F
        print("trim_legs: Cff bank, multiples of cnom for the base and legs 1 to 7 (Cff/C2 fixed): "
              + " ".join(f"{f:.5f}" for f in fractions))
        counts, worst, unit = placement.unit_bank(fractions, CFF_LIMIT)
        print(f"trim_legs: Cff bank in equal units of cnom / {1 / unit:.3f}: {' '.join(map(str, counts))} "
              f"({sum(counts)} units), every code within {100 * worst:.2f}%")
        if args.write:
            for name, path in banks.items():
                rewrite(path, new[name])
                print(f"trim_legs: wrote {path}")
    except (placement.PlacementError, OSError) as error:
        print(f"trim_legs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
