"""Fast DAC numbers for the layout"""

import math
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
LEGS = ("XP1", "XN1", "XP0", "XN0")


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"dac_fast: {text!r} is no number")
    return float(match[1]) * SCALE[match[2]]


def found(match, what):
    if not match:
        raise ValueError(f"dac_fast: no {what}")
    return match


def read_dac(text):
    """{leg: length and count of its Rfast segments, cnom, unit side in um, units of each bank group}."""
    text = re.sub(r"\n\+", " ", text)
    parts = {m[1]: (m[2], m[3]) for m in re.finditer(r"(?ms)^\.subckt (\w+)([^\n]*)\n(.*?)^\.ends", text)}
    for name in ("dac_fast", "dac_fast_bank"):
        found(name in parts, f".subckt {name}")
    top = dict(re.findall(r"(\w+)=(\S+)", parts["dac_fast"][0]))

    # each leg's segments, through its quarters
    legs = {}
    for name, model, seg, cnom in re.findall(r"(?m)^(X[PN][01]) .* (dac_fast_leg\d)\s+seg=(\S+)\s+cnom=\{(\w+)\}", parts["dac_fast"][1]):
        found(model in parts and cnom in top, f"{model} or {cnom} for {name}")
        quarters = re.findall(r"(?m)^XR\d .* (dac_fast_quarter\d)\b", parts[model][1])
        found(len(quarters) == 4 and all(q in parts for q in quarters), f"four quarters in {model}")
        pieces = sum(len(re.findall(r"(?m)^XR\d .* rsil ", parts[q][1])) for q in quarters)
        legs[name] = {"length": value(seg) * 1e6, "segments": pieces, "cnom": value(top[cnom])}
    found(sorted(legs) == sorted(LEGS), f"legs {', '.join(LEGS)}")

    # the bank's unit and its groups
    bank = parts["dac_fast_bank"][1]
    side = found(re.search(r"\.param side = \{(.*)\}", bank), "unit side")[1]
    base = int(found(re.search(r"(?m)^XC0 .* m=(\d+)", bank), "base unit count")[1])
    trims = [int(n) for n in re.findall(r"(?m)^XL\d .* units=(\d+)", bank)]
    found(len(trims) == 7, "seven thermometer legs")
    for leg in legs.values():
        expression = re.sub(r"\b1u\b", "1e-6", side.replace("cnom", repr(leg["cnom"])))
        leg["side"] = round(eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}) * 1e6, 2)
        leg["units"] = [base] + trims
    return legs
