"""Restart deck balance levels."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def leg_um(path, name):
    """Total length of a four-segment leg whose first segment is `name`."""
    text = (ROOT / path).read_text()
    found = re.search(rf"^{name}\s.*\bl=([0-9.]+)u", text, re.MULTILINE)
    assert found, f"{name} not found in {path}"
    return 4 * float(found.group(1))


def seg_um(path, index):
    """The `seg=` length of a fast DAC leg, 40 kHz first."""
    values = re.findall(r"seg=([0-9.]+)u", (ROOT / path).read_text().split(".ends dac_fast")[0])
    return 4 * float(values[index])


def balance(name):
    text = (ROOT / "benches/restart.sp").read_text()
    found = re.search(rf"^\.param {name}=\{{0\.2 \* ([0-9.]+) / ([0-9.]+)\}}", text, re.MULTILINE)
    assert found, f"{name} is not written as 0.2 * input / dac"
    return float(found.group(1)), float(found.group(2))


def test_first_integrator_balances_the_slow_dac():
    print("restart: first integrator's balance against Rin and Rdac1, 40 kHz legs")
    assert balance("balance1") == (leg_um("circuits/int1.spice", "XRFASTP1"),
                                   leg_um("circuits/dac_slow.spice", "XRP1A"))


def test_second_integrator_balances_the_fast_dac():
    print("restart: second integrator's balance against Rint2 and Rfast, 40 kHz legs")
    assert balance("balance2") == (leg_um("circuits/int2.spice", "XRFASTP1"),
                                   seg_um("circuits/dac_fast.spice", 0))
