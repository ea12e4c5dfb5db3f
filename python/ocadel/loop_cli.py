"""Command line of the loop coefficient calculator."""
import argparse
import sys

import numpy as np

from .design import EXCESS_DELAY, MODES, NTF, element_values
from .loop import Loop, target_from_ntf
from .pulse import Pulse
from .timesim import impulse_response

PATHS = ("slow", "fast_r", "fast_c")


def read_pulses(path):
    """Read a pulse CSV: a header of time_periods and the three paths, then rows."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise ValueError(f"{path} holds no pulse samples")
    header = [name.strip() for name in lines[0].split(",")]
    if header[:1] != ["time_periods"] or sorted(header[1:]) != sorted(PATHS):
        raise ValueError(f"{path}: expected columns time_periods,{','.join(PATHS)}, got {lines[0]}")
    try:
        table = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed row ({error})") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: needs at least two full rows")
    time = table[:, 0]
    return [Pulse(time, table[:, header.index(name)]) for name in PATHS]


def report(loop, pulses, mode):
    coefficients = loop.coefficients(pulses)
    check = impulse_response(loop.gains, coefficients, pulses, 12)
    target = np.arange(2, 14)
    print(f"mode {mode} ({MODES[mode].name}): a1 = {coefficients[0]:.5f}, "
          f"a2 = {coefficients[1]:.5f}, a3 = {coefficients[2]:.5f}")
    for name, value in element_values(coefficients, mode).items():
        unit = "pF" if name.endswith("_F") else "kOhm"
        scale = 1e12 if unit == "pF" else 1e-3
        print(f"  {name.rsplit('_', 1)[0]:6s} {value * scale:9.4f} {unit}")
    print(f"  time-domain check, largest error of l[1..12]: {np.max(np.abs(check - target)):.2e}")
    return coefficients


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ocadel-loop", description="Loop coefficients by the chain-of-integrators method")
    sub = parser.add_subparsers(dest="command", required=True)
    ideal = sub.add_parser("ideal", help="coefficients for ideal NRZ pulses after a delay")
    ideal.add_argument("--delay", type=float, default=EXCESS_DELAY, help="delay in clock periods")
    ideal.add_argument("--mode", type=int, choices=(0, 1), default=1)
    measured = sub.add_parser("measured", help="coefficients for pulses measured by a bench")
    measured.add_argument("csv", nargs="+", help="pulse CSV, as MODE=FILE")
    args = parser.parse_args(argv)

    loop = Loop.from_target(target_from_ntf(NTF, 12), (1.0, 1.0))
    try:
        if args.command == "ideal":
            report(loop, [Pulse.rectangle(args.delay)] * 3, args.mode)
        else:
            for item in args.csv:
                mode, _, path = item.partition("=")
                if mode not in ("0", "1") or not path:
                    raise ValueError(f"expected MODE=FILE with MODE 0 or 1, got {item}")
                report(loop, read_pulses(path), int(mode))
    except ValueError as error:
        print(f"ocadel-loop: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
