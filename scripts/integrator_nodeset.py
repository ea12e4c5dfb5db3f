#!/usr/bin/env python3
"""Integrator nodeset generator."""
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ocadel.harness import BenchError, deck_netlist, flat_cells, flat_nodes  # noqa: E402

# Each deck's settings, solved once each, and the choice among them that the written
# guesses make from the deck's own parameters.
DECKS = {
    "stability": {
        "title": "stability deck's operating points",
        "analysis": "op",
        "cases": [{"mode": 1, "code": 0}, {"mode": 1, "code": 7}, {"mode": 0, "code": 0}, {"mode": 0, "code": 7}],
        "choice": "mode > 0.5 ? (code < 3.5 ? g0 : g1) : (code < 3.5 ? g2 : g3)",
        "about": "each mode at trim codes 0 and 7",
        "check": True,
    },
    "restart": {
        "title": "restart deck's operating points",
        "analysis": "tran 1p 1p",
        "cases": [{"start": 0.6}, {"start": 0.0}, {"start": "vdd"}],
        "choice": "start < vdd / 4 ? g1 : (start > 3 * vdd / 4 ? g2 : g0)",
        "about": "outputs held at common mode, at 0 V and at VDDA",
        "check": False,
    },
}
NEWTON_FAILED = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping")
FAILURES = re.compile(r"^(Error|ERROR)\b|Transient op|source stepping failed|simulation\(s\) aborted|out of memory|FAIL",
                      re.MULTILINE)


def fail(message):
    print(f"nodeset: {message}", flush=True)
    sys.exit(1)


def deck_body(source, include, netlist):
    """The deck's netlist without its control block and without its own nodeset file."""
    try:
        body = deck_netlist(source, include)
    except BenchError as error:
        fail(str(error))
    return flat_nodes("\n".join(body), flat_cells(netlist))


def control(spec, vdd, analysis_only):
    """Solve each case after a reset and write its solution, or only solve it."""
    lines = [".control", "set num_threads=1", "set filetype=ascii", "set broken = 0"]
    for number, case in enumerate(spec["cases"]):
        for name, value in case.items():
            lines.append(f"alterparam {name} = {vdd if value == 'vdd' else value}")
        lines += ["reset", spec["analysis"], f"echo \"nodeset: case {number} solved\""]
        if spec["check"] and not analysis_only:
            lines += ["source benches/common_mode.ctl", "if v(b) < 0.9 * v(vdda)", "  set broken = 1", "end"]
        if not analysis_only:
            lines.append(f"write case{number}.raw")
    lines += ["if $broken = 1", "  echo \"nodeset: FAIL, an output common mode is over 10 mV from VCM or B is low\"",
              "end"]
    if not analysis_only:
        lines.append("listing e")
    return "\n".join(lines + [".endc", ".end", ""])


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"nodeset: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failure = FAILURES.search(output)
    if result.returncode != 0 or failure:
        fail(f"{deck.name} failed ({failure.group(0) if failure else f'exit code {result.returncode}'}); "
             f"see {folder / (name + '.log')}")
    return output


def first_point(path):
    """Node voltages of a raw file's first point, without the devices' inner nodes."""
    text = path.read_text()
    head, values = text.split("\nValues:")
    names = re.findall(r"^\t\d+\t(\S+)\t\S+$", head.split("\nVariables:")[1], re.MULTILINE)
    numbers = values.split()[1:1 + len(names)]
    if not names or len(numbers) != len(names):
        fail(f"{path.name} holds no complete first point")
    return {name[2:-1]: float(number) for name, number in zip(names, numbers)
            if name.startswith("v(") and "#" not in name}


def resistor_joints(listing):
    """Nodes that join rsil segments and nothing else.

    The r3_cmc model puts no diagonal entry on its ends, so KLU can't place a nodeset
    there (ngspice reports 'out of memory'). Newton needs no guess on these nodes.
    """
    lines = [re.sub(r"^\s*\d+\s*:\s*", "", line) for line in listing.splitlines()]
    models = {found[1].lower() for line in lines if (found := re.match(r"\.model\s+(\S+)\s+r3_cmc\b", line, re.I))}
    ends, others = set(), set()
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith((".", "*")) or "=" in tokens[0]:
            continue
        if len(tokens) > 5 and tokens[5].lower() in models:
            ends |= {tokens[1], tokens[3]}
            others |= {tokens[2], tokens[4]}
        else:
            others |= {token for token in tokens[1:] if "=" not in token}
    return {node.lower() for node in ends - others}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        fail(f"usage: integrator_nodeset.py {'|'.join(DECKS)}")
    deck_name = sys.argv[1]
    spec = DECKS[deck_name]
    source = ROOT / f"benches/{deck_name}.sp"
    target = ROOT / f"benches/{deck_name}_nodeset.spice"
    include = f".include benches/{target.name}"
    try:
        header, netlist, folder = (Path(os.environ[name])
                                   for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        fail(f"not run by signoff: {missing} unset")
    if include not in source.read_text().splitlines():
        fail(f"{source.name} does not include {target.name}")
    body = deck_body(source, include, netlist.read_text())
    circuit = [f"{deck_name} operating points", f".include {header}", f".include {netlist}", body]

    # solve every case with the deck's own options
    output = run(folder, f"{deck_name}_op", "\n".join(circuit + [control(spec, vdd, False)]))
    solutions = [first_point(folder / f"case{number}.raw") for number in range(len(spec["cases"]))]
    joints = resistor_joints(output)
    held = {name.lower() for name in re.findall(r"v\((\S+?)\)\s*=", "\n".join(
        line for line in body.splitlines() if line.lower().startswith(".ic")))}

    # Skip the inner nodes of the extracted core's devices, which signoff renumbers.
    flat = flat_cells(netlist.read_text())
    renamed = {node for node in solutions[0] if flat_nodes(f"v({node})", flat, body) != f"v({node})"}

    # one guess for each node, or a choice where the cases differ by over 1 mV
    cards = []
    for node in solutions[0]:
        if node.lower() in held | joints or node in renamed or any(node not in solution for solution in solutions):
            continue
        values = [solution[node] for solution in solutions]
        if max(values) - min(values) < 1e-3:
            cards.append(f"v({node})={values[0]:.4g}")
        else:
            cards.append(f"v({node})={{{deck_name}_guess({', '.join(f'{value:.4g}' for value in values)})}}")
    if not cards:
        fail("no node voltages found")
    arguments = ", ".join(f"g{number}" for number in range(len(spec["cases"])))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    about = (f"Generated by scripts/integrator_nodeset.py {deck_name} (make nodeset), do not edit. "
             f"It holds the {corner} solution ({vdd:g} V, {temp:g} C) of every node but the held outputs "
             f"and the joints between resistor segments, {spec['about']}. Run the target again after "
             "a change to any block of the deck, the core's layout included.")
    lines = [f"* {spec['title']}", *(f"* {line}" for line in textwrap.wrap(about, 86)), "",
             f".func {deck_name}_guess({arguments}) {{{spec['choice']}}}"]

    # Write one card. ngspice skips a node that is missing, after a layout change, but
    # stops on a card that names no node that it knows.
    line = ".nodeset"
    for card in cards:
        if len(line) + len(card) > 100 and line not in (".nodeset", "+"):
            lines.append(line)
            line = "+"
        line += " " + card
    lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    print(f"nodeset: wrote {len(cards)} nodes to {target.relative_to(ROOT)}, "
          f"{sum('_guess(' in card for card in cards)} of them a choice", flush=True)

    # check that Newton alone converges from the written guesses at every case
    check = circuit[:-1] + [body + f"\n.include {target}", control(spec, vdd, True)]
    output = run(folder, f"{deck_name}_check", "\n".join(check))
    stepped = NEWTON_FAILED.findall(output)
    if stepped:
        fail(f"Newton failed from the written guesses ({len(stepped)} times); see {folder / (deck_name + '_check.log')}")
    print(f"nodeset: Newton converged from the guesses in all {len(spec['cases'])} cases", flush=True)
    print(f"nodes = {len(cards)}")


if __name__ == "__main__":
    main()
