"""Datasheet performance table from a run's values."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "scripts/datasheet_tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

ROWS = [{"name": "noise", "max": 15, "unit": "uVrms"}, {"name": "psrr", "min": 50, "unit": "dB"},
        {"name": "sndr_40k", "min": 72, "unit": "dB"}]


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_typical_in_either_order(tmp_path, order):
    print("the worst of a max row is its largest value, of a min row its smallest")
    lines = ["noise,tt temp=0,10.4,uVrms,schematic", "noise,slow temp=85,14.3,uVrms,schematic",
             "noise,tt temp=85,13.3,uVrms,schematic", "psrr,fast,61.0,dB,schematic",
             "psrr,slow,54.6,dB,schematic", "psrr,tt,58.0,dB,schematic"][::order]
    text = tables.table(ROWS, tables.read_values(write(tmp_path, lines)))
    noise = next(line for line in text.splitlines() if line.startswith("| noise"))
    psrr = next(line for line in text.splitlines() if line.startswith("| psrr"))
    assert "| 13.3 uVrms | 14.3 uVrms | slow temp=85 |" in noise
    assert "| 58 dB | 54.6 dB | slow |" in psrr
    assert "| sndr_40k | at least 72 dB | not measured |" in text


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        tables.read_values(write(tmp_path, ["noise,tt,ten,uVrms,schematic"]))
    with pytest.raises(SystemExit):
        tables.read_values(tmp_path / "absent.csv")
