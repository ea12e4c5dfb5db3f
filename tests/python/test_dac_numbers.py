"""Tests of the fast DAC numbers that the layout reads"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
from dac_numbers import read_dac  # noqa: E402

SOURCE = (ROOT / "circuits/dac_fast.spice").read_text()


def unit_side(capacitance):
    """Square cmim side in um for 1.5 fF/um2 and 40 aF/um of edge."""
    return (((0.0256 + 6e15 * capacitance) ** 0.5) - 0.16) / 3


def test_reads_every_leg():
    legs = read_dac(SOURCE)
    print("legs:", {name: (leg["segments"], leg["length"], leg["side"]) for name, leg in legs.items()})
    assert sorted(legs) == ["XN0", "XN1", "XP0", "XP1"]
    for name in ("XP1", "XN1"):
        assert legs[name]["segments"] == 4
        assert legs[name]["length"] == pytest.approx(941.7)
        assert legs[name]["cnom"] == pytest.approx(1.119e-12)
    for name in ("XP0", "XN0"):
        assert legs[name]["segments"] == 20
        assert legs[name]["length"] == pytest.approx(903.3)
        assert legs[name]["cnom"] == pytest.approx(0.977e-12)
    assert legs["XP1"]["units"] == [39, 4, 4, 5, 5, 6, 6, 7]


def test_unit_side_follows_cnom():
    legs = read_dac(SOURCE)
    assert legs["XP1"]["side"] == pytest.approx(unit_side(1.119e-12 / 55.886), abs=0.006)
    assert legs["XP0"]["side"] == pytest.approx(unit_side(0.977e-12 / 55.886), abs=0.006)
    assert legs["XP1"]["side"] > legs["XP0"]["side"]


def test_new_calculator_numbers_need_no_layout_edit():
    text = SOURCE.replace("cff1=1.119p cff0=0.977p", "cff1=0.977p cff0=1.119p")
    text = text.replace("seg=941.7u", "seg=700u")
    legs = read_dac(text)
    assert legs["XP1"]["length"] == pytest.approx(700.0)
    assert legs["XP0"]["side"] == pytest.approx(read_dac(SOURCE)["XP1"]["side"])
    assert legs["XP1"]["side"] == pytest.approx(read_dac(SOURCE)["XP0"]["side"])


def test_counts_segments_and_units():
    text = SOURCE.replace("XR5 M4 B VSS rsil w=0.5u l={seg}", "XR5 M4 M5 VSS rsil w=0.5u l={seg}\nXR6 M5 B VSS rsil w=0.5u l={seg}")
    text = text.replace("XC0 FB REF cap_cmim w={side} l={side} m=39", "XC0 FB REF cap_cmim w={side} l={side} m=41")
    legs = read_dac(text)
    assert legs["XN0"]["segments"] == 24
    assert legs["XN1"]["segments"] == 4
    assert legs["XN0"]["units"][0] == 41


@pytest.mark.parametrize("broken", [
    "",
    SOURCE.replace(".subckt dac_fast_bank", ".subckt dac_fast_bunk"),
    SOURCE.replace("seg=903.3u", "seg=abc"),
    SOURCE.replace("XL7 FB REF TH7", "* XL7 FB REF TH7"),
    SOURCE.replace("XN0 L0", "XQ0 L0"),
])
def test_garbled_input_fails(broken):
    with pytest.raises(ValueError):
        read_dac(broken)
