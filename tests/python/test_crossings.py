import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

ROWS = {row["name"]: row for row in crossings.load(crossings.CONFIG)["spec"]}


def run(out, corner, bench, values=(), status=None, log="", printed="", exit_code=0, failed=()):
    """One signoff sim folder as signoff leaves it, with the stamp and output that the runner keeps.

    Each value gets its point's folder, and each (where, reason) of failed a
    folder whose log ends with the bench's failure.
    """
    folder = out / corner / bench
    (folder / "spec").mkdir(parents=True)
    if values is not None:
        (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
            f"{row},{where},{value},{ROWS[row].get('unit', '')},schematic\n" for row, where, value in values))
    for _, where, _ in values or ():
        (folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")).mkdir(parents=True, exist_ok=True)
    for where, reason in failed:
        point = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        point.mkdir(parents=True)
        (point / "command.log").write_text(f"bench: running\nbench failed: {reason}\n")
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for row, (limit, state) in (status or {}).items():
        lines.append(f"| {ROWS[row]['about']} | {limit} | 1 | x | {corner} | 1 | 1 | {state} |")
    (folder / "spec/table.md").write_text("\n".join(lines) + "\n")
    if printed:
        point = next((folder / "spec" / bench).iterdir())
        (point / "command.log").write_text(printed)
    folder.with_suffix(".log").write_text(log)
    folder.with_suffix(".json").write_text(json.dumps({"commit": "abc1234", "date": "2026-12-21 10:00 UTC",
                                                       "exit": exit_code}))


def row_cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][2:]


@pytest.fixture
def document(tmp_path):
    out = tmp_path / "crossings"
    run(out, "slow_hot", "trim", [("trim", "slow_hot sweep=1.0 temp=85.0", 5.051)],
        {"trim": ("at most 4.8", "missed on the schematic")}, printed="trim_code_40k = 0\ntrim_code_10k = 1\n",
        exit_code=1)
    run(out, "fast_cold", "trim", None, log="row trim, not measured: 1 of 1 runs gave no value: ngspice failed\n",
        exit_code=1)
    run(out, "slow_hot", "impulse", [("impulse", "slow_hot mode=1 temp=85.0", 7.25),
                                     ("impulse", "slow_hot mode=0 temp=85.0", 3.5)],
        {"impulse": ("at most 10", "met on the schematic")})
    run(out, "fast_cold", "impulse", [("impulse", "fast_cold mode=1 temp=0.0", "nan")],
        {"impulse": ("at most 10", "not measured")},
        failed=[("fast_cold mode=0 temp=0.0", "the baseline drifts 0.57 units from the ideal loop")])
    run(out, "fast_hot_low", "impulse", [("impulse", "fast_hot_low mode=1 temp=85.0", 12.2),
                                         ("impulse", "fast_hot_low mode=0 temp=85.0", 5.6)],
        {"impulse": ("at most 10", "missed on the schematic")})
    run(out / "mismatch", "", "offset", [("comparator_offset", "tt sample 1", 1.0),
                                         ("comparator_offset", "tt sample 2", -3.0),
                                         ("comparator_offset", "tt sample 3", 2.0)],
        {"comparator_offset": ("no limit", "printed (stretch)")})
    run(out / "mismatch", "", "dc_mismatch", [("dc_swing_mismatch", "tt vin=-0.5 sample 1", 0.30),
                                              ("dc_swing_mismatch", "tt vin=-0.5 sample 2", 0.28),
                                              ("dc_swing_mismatch", "tt vin=0.5 sample 1", 0.27)],
        {"dc_swing_mismatch": ("at most 0.3", "missed on the schematic")})
    doc = tmp_path / "crossings.md"
    crossings.document(out, doc)
    return doc.read_text()


def cells_by_corner(document, row):
    return dict(zip([corner["name"] for corner in crossings.crossing_corners()], row_cells(document, row)))


def test_a_met_and_a_missed_value_are_written_with_their_status(document):
    assert cells_by_corner(document, "trim")["slow_hot"] == "5.051 (missed on the schematic)"
    impulse = cells_by_corner(document, "impulse")
    assert impulse["slow_hot"] == "10 kHz mode: 3.5; 40 kHz mode: 7.25"
    assert impulse["fast_hot_low"] == "10 kHz mode: 5.6; 40 kHz mode: 12.2 (missed on the schematic)"


def test_failed_unread_and_missing_runs_are_listed(document):
    trim = cells_by_corner(document, "trim")
    assert trim["fast_cold"] == "failed (not measured: 1 of 1 runs gave no value: ngspice failed)"
    assert trim["fast_hot_low"] == "not run"
    impulse = cells_by_corner(document, "impulse")
    assert impulse["fast_cold"] == ("10 kHz mode: failed (the baseline drifts 0.57 units from the ideal loop); "
                                    "40 kHz mode: failed (unreadable value 'nan')")
    if "restart" not in {bench["name"] for bench in crossings.load(crossings.CONFIG)["bench"]}:
        assert set(row_cells(document, "restart")) == {"no bench in the configuration yet"}


def test_trim_codes_come_from_the_bench_output(document):
    assert cells_by_corner(document, "trim code, 40 kHz mode")["slow_hot"] == "0"
    assert cells_by_corner(document, "trim code, 10 kHz mode")["slow_hot"] == "1"
    assert cells_by_corner(document, "trim code, 10 kHz mode")["fast_cold"] == "not printed"


def test_mismatch_statistics(document):
    cells = row_cells(document, "comparator_offset")
    # samples read, worst by magnitude, mean, sample standard deviation
    assert cells[:4] == ["3 of 20", "-3", "0", "2.65"]
    assert row_cells(document, "impulse_mismatch")[1] == "not run"
    assert row_cells(document, "dc_swing_mismatch") == ["vin -0.5: 2 of 5; vin 0.5: 1 of 5", "vin -0.5: 0.3; vin 0.5: 0.27",
                                                        "vin -0.5: 0.29; vin 0.5: 0.27", "vin -0.5: 0.0141; vin 0.5: one sample",
                                                        "missed on the schematic"]


def test_a_malformed_values_file_is_a_failure(tmp_path):
    out = tmp_path / "crossings"
    run(out, "slow_hot", "noise", [("noise", "slow_hot temp=85.0", 60.0)])
    with open(out / "slow_hot/noise/spec/values.csv", "a") as stream:
        stream.write("noise,slow_hot\n")
    doc = tmp_path / "crossings.md"
    crossings.document(out, doc)
    assert cells_by_corner(doc.read_text(), "noise")["slow_hot"].startswith("failed (values.csv has a line")


def test_a_run_beside_a_failed_one_keeps_its_printed_figure(tmp_path):
    print("crossings: a passing impulse run whose row signoff left unmeasured")
    out = tmp_path / "crossings"
    run(out, "ss_bcs_cold", "impulse", [], {"impulse": ("at most 10", "not measured")},
        failed=[("ss_bcs_cold mode=1 temp=0.0", "the baseline drifts 0.61 units from the ideal loop")])
    passing = out / "ss_bcs_cold/impulse/spec/impulse/ss_bcs_cold_mode_0_temp_0.0"
    passing.mkdir(parents=True)
    (passing / "command.log").write_text("bench: running\nerror_pct = 2.125\n")
    doc = tmp_path / "crossings.md"
    crossings.document(out, doc)
    assert cells_by_corner(doc.read_text(), "impulse")["ss_bcs_cold"] == (
        "10 kHz mode: 2.125 (the bench's print, the row not measured); "
        "40 kHz mode: failed (the baseline drifts 0.61 units from the ideal loop)")


def test_a_garbled_print_is_not_a_figure(tmp_path):
    print("crossings: a printed figure that is not a number")
    point = tmp_path / "point"
    point.mkdir()
    (point / "command.log").write_text("error_pct = nan\n")
    assert crossings.point_figure(point, "impulse.error_pct") is None
    (point / "command.log").write_text("error_pct = 4.2x\n")
    assert crossings.point_figure(point, "impulse.error_pct") is None
    assert crossings.point_figure(tmp_path / "missing", "impulse.error_pct") is None


def test_the_restart_row_is_written_as_common_mode_recovery(tmp_path):
    print("crossings: the restart row under the title that says what it measures")
    out = tmp_path / "crossings"
    run(out, "slow_hot", "restart", [("restart", "slow_hot temp=85.0", 0.12)],
        {"restart": ("at most 2", "met")})
    doc = tmp_path / "crossings.md"
    crossings.document(out, doc)
    text = doc.read_text()
    assert not any(line.startswith("| restart |") for line in text.splitlines())
    assert row_cells(text, "restart, common-mode recovery from a rail")[0] == "0.12"
