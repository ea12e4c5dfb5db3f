"""Trim bank placement."""
import re

import numpy as np

from .measure import TRIM_CODES

CMIM_AREA_F = 1.5e-15      # per um2
CMIM_EDGE_F = 40e-18       # per um of perimeter
LEG_NAMES = ["XCB"] + [f"XC{k}" for k in range(1, TRIM_CODES)]
RATIO_LINE = re.compile(r"ratio mode=(\d) code=(\d) first=(\S+) second=(\S+)")


class PlacementError(ValueError):
    """Input that the placement cannot use."""


def cmim_farad(width_um, length_um):
    return CMIM_AREA_F * width_um * length_um + CMIM_EDGE_F * 2 * (width_um + length_um)


def cmim_side_um(farad):
    """Side of the square cmim of this capacitance."""
    if not farad > 0:
        raise PlacementError(f"a capacitor of {farad} F cannot be drawn")
    area, edge = CMIM_AREA_F, 4 * CMIM_EDGE_F
    return (-edge + np.sqrt(edge**2 + 4 * area * farad)) / (2 * area)


def read_ratios(text):
    """Return {mode: {code: (first, second)}} from a trim bench log; a later line of a code wins.

    A search that runs again after 'timestep too small' prints its codes
    again, and its last attempt is the one that counts.
    """
    found = {}
    for line in text.splitlines():
        if "ratio mode=" not in line:
            continue
        match = RATIO_LINE.search(line)
        if not match:
            raise PlacementError(f"unreadable ratio line: {line.strip()}")
        mode, code = int(match.group(1)), int(match.group(2))
        try:
            pair = (float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise PlacementError(f"unreadable ratio line: {line.strip()}") from None
        if not all(np.isfinite(pair)) or min(pair) <= 0 or mode not in (0, 1) or code >= TRIM_CODES:
            raise PlacementError(f"ratio line out of range: {line.strip()}")
        found.setdefault(mode, {})[code] = pair
    if not found:
        raise PlacementError("the log holds no ratio lines")
    return found


def read_bank(text, side="P"):
    """Return the bank's capacitance at every code, from its base and leg lines (side P)."""
    legs = []
    for name in LEG_NAMES:
        match = re.search(rf"^{name}{side}\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)u\s+l=(\S+)u", text, re.MULTILINE)
        if not match:
            raise PlacementError(f"no line {name}{side} with cap_cmim w=...u l=...u")
        legs.append(cmim_farad(float(match.group(1)), float(match.group(2))))
    return np.cumsum(legs)


def fit_law(bank, ratios):
    """Return (slope, offset) of ratio = slope * C + offset over the measured codes.

    offset / slope is the capacitance that the code does not switch: the
    summing node's share and the OTA's bandwidth stretch.
    """
    codes = sorted(ratios)
    if len(codes) < 2:
        raise PlacementError("the law needs the ratios of two codes or more; run the trim bench with sweep = 1")
    slope, offset = np.polyfit(bank[codes], [ratios[code] for code in codes], 1)
    if slope <= 0:
        raise PlacementError("the RC ratio does not grow with the capacitance")
    return float(slope), float(offset)


def residuals(totals, laws):
    """Worst |ratio - 1| at the ends (code 0 at the slow end, the top code at the fast end) and between codes.

    laws maps (end, mode) to (slope, offset), end being "slow" or "fast". Between
    two codes, the worst corner sits where both are equally far from nominal.
    """
    ends, steps = [], []
    for (end, _), (slope, offset) in laws.items():
        ratio = slope * totals + offset
        ends.append(ratio[0] - 1 if end == "slow" else 1 - ratio[-1])
        steps.append(np.max((ratio[1:] - ratio[:-1]) / (ratio[1:] + ratio[:-1])))
    return max(max(ends), max(steps)), ends, steps


def place(laws, points=121):
    """Return the bank's capacitance at every code for the smallest worst residual.

    The codes are equal ratio steps of the effective capacitance, the bank's
    own plus the mean unswitched share of the laws.
    """
    if {end for end, _ in laws} != {"slow", "fast"}:
        raise PlacementError("the placement needs laws at both ends of the span")
    for (end, mode), (slope, _) in laws.items():
        if end == "slow" and ("fast", mode) in laws and slope <= laws[("fast", mode)][0]:
            raise PlacementError(f"mode {mode}: the slow end has the smaller RC, so the ends seem swapped")
    share = np.mean([offset / slope for slope, offset in laws.values()])
    nominal = np.mean([1 / slope for slope, _ in laws.values()])
    steps, starts = np.linspace(1.04, 1.18, points), np.linspace(0.4, 1.1, points) * nominal
    best = None
    # a coarse grid, then two finer ones around its best point
    for _ in range(3):
        for step in steps:
            totals = starts[:, None] * step ** np.arange(TRIM_CODES) - share
            worst = np.zeros(points)
            for (end, _), (slope, offset) in laws.items():
                ratio = slope * totals + offset
                worst = np.maximum(worst, ratio[:, 0] - 1 if end == "slow" else 1 - ratio[:, -1])
                worst = np.maximum(worst, np.max((ratio[:, 1:] - ratio[:, :-1]) / (ratio[:, 1:] + ratio[:, :-1]),
                                                 axis=1))
            worst[totals[:, 0] <= 0] = np.inf
            index = int(np.argmin(worst))
            if np.isfinite(worst[index]) and (best is None or worst[index] < best[0]):
                best = (worst[index], step, starts[index], totals[index])
        if best is None:
            raise PlacementError("no placement keeps every capacitance positive")
        step_cell, start_cell = steps[1] - steps[0], starts[1] - starts[0]
        steps = np.linspace(best[1] - 3 * step_cell, best[1] + 3 * step_cell, points)
        starts = np.linspace(best[2] - 3 * start_cell, best[2] + 3 * start_cell, points)
    return best[3]


def legs_of(totals):
    """Base and leg capacitances of a bank whose code k connects legs 1 to k."""
    return np.diff(np.concatenate(([0.0], totals)))


def unit_error(counts, fractions):
    """Worst relative error of an equal-unit bank against the law at every code, with the best unit.

    Returns (worst, unit), the unit in the fractions' own scale.
    """
    counts, fractions = np.asarray(counts, float), np.asarray(fractions, float)
    if counts.shape != fractions.shape or np.any(counts < 1) or np.any(fractions <= 0):
        raise PlacementError("unit counts and fractions must be positive and of one length")
    ratio = np.cumsum(counts) / np.cumsum(fractions)
    unit = 2 / (ratio.max() + ratio.min())
    return float((ratio.max() - ratio.min()) / (ratio.max() + ratio.min())), float(unit)


def unit_bank(fractions, limit, most=400, tries=400):
    """Fewest equal units for a base and legs whose every code follows `fractions` within `limit`.

    Returns (counts, worst, unit). For each base count the unit is scanned over
    the half-unit either side, and the totals are rounded at every code.
    """
    fractions = np.asarray(fractions, float)
    if len(fractions) < 2 or np.any(fractions <= 0) or not 0 < limit < 0.5:
        raise PlacementError("the unit bank needs positive fractions and a limit between 0 and 0.5")
    totals = np.cumsum(fractions)
    best = None
    for base in range(1, most + 1):
        for unit in np.linspace(totals[0] / (base + 0.5), totals[0] / (base - 0.5), tries)[1:-1]:
            codes = np.round(totals / unit)
            counts = np.diff(np.concatenate(([0.0], codes)))
            if codes[0] != base or np.any(counts < 1):
                continue
            worst, _ = unit_error(counts, fractions)
            if best is None or worst < best[1]:
                best = (counts.astype(int).tolist(), worst)
        if best is not None and best[1] <= limit:
            return best[0], best[1], unit_error(best[0], fractions)[1]
        best = None
    raise PlacementError(f"no bank of up to {most} base units holds every code within {100 * limit:.2f}%")
