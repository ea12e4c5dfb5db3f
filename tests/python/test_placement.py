import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocadel import placement
from ocadel.placement import PlacementError

ROOT = Path(__file__).resolve().parents[2]


def test_cmim_known_value_and_inverse():
    # 19.10 um square: 547.2 fF of area and 3.1 fF of edge
    assert placement.cmim_farad(19.10, 19.10) == pytest.approx(550.27e-15, rel=1e-4)
    assert placement.cmim_side_um(550.27e-15) == pytest.approx(19.10, rel=1e-4)
    assert placement.cmim_side_um(2 * 550.27e-15) == pytest.approx(27.0, abs=0.05)
    with pytest.raises(PlacementError):
        placement.cmim_side_um(-1e-15)


def test_read_ratios_keeps_the_last_attempt():
    text = ("bench: searching in mode 1 at tt\n"
            "bench: ratio mode=1 code=4 first=0.90000 second=0.91000\n"
            "bench: ngspice stopped with 'timestep too small'; retrying\n"
            "bench: ratio mode=1 code=4 first=0.94800 second=0.94700\n"
            "bench: ratio mode=0 code=5 first=1.03900 second=1.03800\n")
    assert placement.read_ratios(text) == {1: {4: (0.948, 0.947)}, 0: {5: (1.039, 1.038)}}


@pytest.mark.parametrize("line", ["bench: ratio mode=1 code=4 first=0.9x second=0.9",
                                  "bench: ratio mode=1 code=4 first=0.9",
                                  "bench: ratio mode=1 code=9 first=0.9 second=0.9",
                                  "bench: ratio mode=1 code=4 first=nan second=0.9"])
def test_read_ratios_rejects_garbled_lines(line):
    with pytest.raises(PlacementError):
        placement.read_ratios(line + "\n")


def test_read_ratios_needs_a_line():
    with pytest.raises(PlacementError, match="no ratio"):
        placement.read_ratios("bench: searching in mode 1 at tt\n")


NETLIST = "".join(f"{name}P SUMP LEG cap_cmim w={side}u l={side}u\n"
                  for name, side in zip(placement.LEG_NAMES, [60, 20, 20, 20, 20, 20, 20, 20]))


def test_read_bank_sums_the_legs():
    bank = placement.read_bank(NETLIST)
    base, leg = placement.cmim_farad(60, 60), placement.cmim_farad(20, 20)
    assert bank == pytest.approx(base + leg * np.arange(8))
    with pytest.raises(PlacementError, match="XC7P"):
        placement.read_bank(NETLIST.replace("XC7P", "XC8P"))


def test_fit_law_known_answer():
    bank = np.linspace(5e-12, 10e-12, 8)
    ratios = {k: 1e11 * bank[k] + 0.05 for k in (0, 3, 7)}
    slope, offset = placement.fit_law(bank, ratios)
    assert slope == pytest.approx(1e11) and offset == pytest.approx(0.05)
    with pytest.raises(PlacementError, match="two codes"):
        placement.fit_law(bank, {3: 1.0})
    with pytest.raises(PlacementError, match="grow"):
        placement.fit_law(bank, {0: 1.2, 7: 0.9})


def multiplicative_laws(span, offset=0.0, modes=(1, 0)):
    """Laws of a bank whose ratio is m * C / 1 pF, m running over `span` from the fast to the slow end."""
    fast = 1 / np.sqrt(span) * 1e12
    return {**{("fast", mode): (fast, offset) for mode in modes},
            **{("slow", mode): (fast * span, offset) for mode in modes}}


def test_place_reaches_the_geometric_bound():
    for span in (2.09, 1.8):
        laws = multiplicative_laws(span)
        totals = placement.place(laws)
        step = span ** (1 / 8)
        worst = placement.residuals(totals, laws)[0]
        assert worst == pytest.approx((step - 1) / (step + 1), abs=2e-4)
        assert totals[1:] / totals[:-1] == pytest.approx(step, abs=1e-3)


def test_place_sees_a_doubled_span():
    narrow = placement.residuals(placement.place(multiplicative_laws(2.0)), multiplicative_laws(2.0))[0]
    wide = placement.residuals(placement.place(multiplicative_laws(4.0)), multiplicative_laws(4.0))[0]
    assert wide > 1.7 * narrow


def test_place_rejects_swapped_or_missing_ends():
    laws = multiplicative_laws(2.0)
    swapped = {("slow" if end == "fast" else "fast", mode): law for (end, mode), law in laws.items()}
    with pytest.raises(PlacementError, match="swapped"):
        placement.place(swapped)
    with pytest.raises(PlacementError, match="both ends"):
        placement.place({key: law for key, law in laws.items() if key[0] == "slow"})


def test_legs_of_known_answer():
    assert placement.legs_of(np.array([5.0, 6.0, 7.5])) == pytest.approx([5.0, 1.0, 1.5])


def test_unit_error_known_answer():
    # codes at 10, 11 and 13 units against a law of 10, 11 and 12.5
    worst, unit = placement.unit_error([10, 1, 2], [10.0, 1.0, 1.5])
    assert worst == pytest.approx(0.04 / 2.04)
    assert unit == pytest.approx(2 / 2.04)
    assert placement.unit_error([5, 1, 1], [1.0, 0.2, 0.2]) == pytest.approx((0.0, 0.2))
    with pytest.raises(PlacementError):
        placement.unit_error([10, 0, 2], [10.0, 1.0, 1.5])
    with pytest.raises(PlacementError):
        placement.unit_error([10, 1], [10.0, 1.0, 1.5])


def test_unit_bank_finds_an_exact_bank():
    counts, worst, unit = placement.unit_bank(np.array([29, 3, 3, 4, 4, 5]) * 0.01, 1e-6)
    assert counts == [29, 3, 3, 4, 4, 5] and worst == pytest.approx(0.0, abs=1e-12)
    assert unit == pytest.approx(0.01)


def test_unit_bank_fewest_units_within_the_limit():
    fractions = 0.7 * 1.1 ** np.arange(8)
    fractions = np.diff(np.concatenate(([0.0], fractions)))
    loose, _, _ = placement.unit_bank(fractions, 0.01)
    tight, worst, unit = placement.unit_bank(fractions, 0.003)
    assert worst <= 0.003 and sum(tight) > sum(loose)
    # no bank with a smaller base holds the tight limit
    with pytest.raises(PlacementError):
        placement.unit_bank(fractions, 0.003, most=tight[0] - 1)
    assert placement.unit_error(tight, fractions) == pytest.approx((worst, unit))


@pytest.mark.parametrize("fractions, limit", [([0.7, -0.1, 0.1], 0.005), ([0.7], 0.005), ([0.7, 0.1], 0.0)])
def test_unit_bank_rejects_garbled_input(fractions, limit):
    with pytest.raises(PlacementError):
        placement.unit_bank(fractions, limit)


REFERENCE = {"int1.spice": 8.1e-12, "int2.spice": 4.0e-12}


def write_case(folder, span=2.09, banks=True):
    """Two bank netlists (the first cut's) and the trim bench logs of a multiplicative law over `span`.

    The ratio is m C / C_nominal, with m running from 1/sqrt(span) at the fast
    end to sqrt(span) at the slow one; banks=False keeps the netlists there.
    """
    sides = {"int1.spice": [61.77, 19.10, 20.00, 20.94, 21.92, 22.95, 24.03, 25.16],
             "int2.spice": [43.39, 13.41, 14.04, 14.70, 15.39, 16.12, 16.87, 17.67]}
    if banks:
        for name, values in sides.items():
            (folder / name).write_text("".join(f"{leg}{half} SUM{half} LEG{half} cap_cmim w={side:.2f}u l={side:.2f}u\n"
                                               for leg, side in zip(placement.LEG_NAMES, values) for half in "PN"))
    caps = {name: placement.read_bank((folder / name).read_text()) / REFERENCE[name] for name in sides}
    for end, multiplier in (("slow_hot", np.sqrt(span)), ("fast_cold", 1 / np.sqrt(span))):
        lines = [f"bench: ratio mode={mode} code={code} first={multiplier * caps['int1.spice'][code]:.6f} "
                 f"second={multiplier * caps['int2.spice'][code]:.6f}" for mode in (1, 0) for code in range(8)]
        (folder / f"{end}.log").write_text("\n".join(lines) + "\n")


def trim_legs(folder, *extra):
    command = [sys.executable, str(ROOT / "scripts/trim_legs.py"), "--slow", str(folder / "slow_hot.log"),
               "--fast", str(folder / "fast_cold.log"), "--first", str(folder / "int1.spice"),
               "--second", str(folder / "int2.spice"), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def test_trim_legs_script_places_and_writes(tmp_path):
    write_case(tmp_path)
    before = (tmp_path / "int1.spice").read_text()
    done = trim_legs(tmp_path, "--write")
    assert done.returncode == 0, done.stderr
    # eight equal steps over 2.09 leave (2.09^(1/8) - 1) / (2.09^(1/8) + 1)
    assert "first integrator, placed bank: worst residual 4.60%" in done.stdout
    assert "second integrator, placed bank: worst residual 4.60%" in done.stdout
    after = (tmp_path / "int1.spice").read_text()
    assert after != before and after.count("cap_cmim") == before.count("cap_cmim") == 16
    # the trim bench on the placed bank
    write_case(tmp_path, banks=False)
    again = trim_legs(tmp_path)
    assert again.returncode == 0
    # the sides are written to 0.01 um
    left = re.search(r"first integrator, present bank: worst residual (\S+)%", again.stdout)
    assert float(left.group(1)) == pytest.approx(4.60, abs=0.015)


def test_trim_legs_script_fails_on_a_log_without_ratios(tmp_path):
    write_case(tmp_path)
    (tmp_path / "slow_hot.log").write_text("bench: searching in mode 1 at tt\n")
    done = trim_legs(tmp_path)
    assert done.returncode == 1 and "no ratio" in done.stderr
    write_case(tmp_path)
    (tmp_path / "fast_cold.log").unlink()
    assert trim_legs(tmp_path).returncode == 1
