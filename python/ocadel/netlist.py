"""Parallel devices of an extracted netlist, written as one instance each."""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAP_MODELS = ("cap_cmim",)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
DIFFUSION = ("ad", "pd", "as", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    """A netlist line that cannot be read."""


def value(text):
    """Read a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def split_instance(line):
    """Return the name, nodes, model and parameters of an X line."""
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 3:
        raise NetlistError(f"instance without nodes and model: {line!r}")
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, text = token.split("=", 1)
            if not key or not text:
                raise NetlistError(f"bad parameter {token!r} in {line!r}")
            parameters[key.lower()] = text
    return tokens[0], positional[:-1], positional[-1], parameters


def size(name, parameters, key):
    """Return a required size parameter of an instance."""
    if key not in parameters:
        raise NetlistError(f"{name} has no {key}")
    return value(parameters[key])


def merge(lines):
    """Merge parallel MOS fingers and equal MIM units into instances with m.

    MOS devices merge when drain and source (in either order), gate, bulk, model,
    width and length agree. The merged device takes the mean of their diffusion
    areas and perimeters, with drain and source exchanged for a reversed finger.
    MIM units merge when both plates, width and length agree. Returns the new
    lines and the device counts before and after.
    """
    kept, groups = [], {}
    end = None
    for line in lines:
        stripped = line.strip()
        if stripped.lower().startswith(".ends"):
            end = len(kept)
        if stripped[:1] in ("X", "x"):
            name, nodes, model, parameters = split_instance(stripped)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"{name}: a MOS needs four nodes")
                drain, gate, source, bulk = nodes
                ordered = tuple(sorted((drain, source)))
                key = (model, ordered, gate, bulk, size(name, parameters, "w"), size(name, parameters, "l"))
                groups.setdefault(key, []).append((parameters, (drain, source) != ordered))
                continue
            if model in CAP_MODELS:
                if len(nodes) != 2:
                    raise NetlistError(f"{name}: a capacitor needs two nodes")
                key = (model, tuple(nodes), None, None, size(name, parameters, "w"), size(name, parameters, "l"))
                groups.setdefault(key, []).append((parameters, False))
                continue
        kept.append(line)
    if end is None:
        raise NetlistError("the netlist has no .ends")

    merged = []
    for number, (key, members) in enumerate(groups.items()):
        model, pair, gate, bulk, width, length = key
        count = len(members)
        multiplier = f" m={count}" if count > 1 else ""
        if model in CAP_MODELS:
            merged.append(f"XM{number} {pair[0]} {pair[1]} {model} w={width:.6g} l={length:.6g}{multiplier}")
            continue
        means = {}
        for key_name in DIFFUSION:
            total = 0.0
            for parameters, reversed_finger in members:
                source_key = SWAPPED[key_name] if reversed_finger else key_name
                if source_key not in parameters:
                    raise NetlistError(f"a {model} finger lacks {source_key}")
                total += value(parameters[source_key])
            means[key_name] = total / count
        diffusion = " ".join(f"{key_name}={means[key_name]:.6g}" for key_name in DIFFUSION)
        merged.append(f"XM{number} {pair[0]} {gate} {pair[1]} {bulk} {model} {diffusion} "
                      f"w={width:.6g} l={length:.6g} pre_layout=0{multiplier}")
    before = sum(len(members) for members in groups.values())
    return kept[:end] + merged + kept[end:], before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        lines, before, after = merge(args.source.read_text().splitlines())
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* written by python/ocadel/netlist.py from {args.source}: parallel fingers and units as m"
    args.target.write_text("\n".join([header] + lines) + "\n")
    print(f"netlist: {before} devices into {after} instances, wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
