import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("cpu_table", ROOT / "scripts/cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)


def make_run(folder, seconds, log=""):
    """A run folder whose log is made now and whose last file is `seconds` later."""
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && bench\n")
    output = folder / "command.log"
    output.write_text(log)
    end = output.stat().st_mtime + seconds
    os.utime(output, (end, end))


def make_project(root, dc_seconds=(600, 420), core_seconds=30):
    spec = root / "build/signoff/ocadel/spec"
    log = ("bench: searching in mode 1 at slow\n"
           "bench: ngspice stopped with 'timestep too small' at 7e-07 s after 9.0 CPU seconds; retrying\n")
    make_run(spec / "dc/slow_vin_-0.5", dc_seconds[0], log)
    make_run(spec / "dc/tt_vin_0.5", dc_seconds[1], "bench: searching in mode 1 at tt\n")
    make_run(root / "build/signoff/core/spec/quantizer/tt_temp_0", core_seconds)
    make_run(root / "build/signoff/ocadel/faults/startup_left_on/run/spec/startup/tt", 12)
    return root


def test_runs_add_up_by_bench_with_searches_and_retries(tmp_path):
    rows = {row[0]: row for row in cpu_table.collect(make_project(tmp_path))}
    name, clocks, runs, searches, retries, seconds, longest = rows["dc"]
    assert (runs, searches, retries) == (2, 2, 1)
    assert seconds == pytest.approx(1020, abs=2) and longest == pytest.approx(600, abs=1)
    assert rows["core: quantizer"][5] == pytest.approx(30, abs=1)
    assert rows["fault startup_left_on: startup"][5] == pytest.approx(12, abs=1)


def test_table_gives_each_run_its_own_columns_in_order(tmp_path):
    two = cpu_table.collect(make_project(tmp_path / "two", dc_seconds=(600, 420)))
    eight = cpu_table.collect(make_project(tmp_path / "eight", dc_seconds=(900, 840)))
    text = cpu_table.table([("two cores", two), ("eight cores", eight)])
    dc = next(line for line in text.splitlines() if line.startswith("| dc |"))
    assert dc.rstrip(" |").split(" | ")[4:10] == ["17.0", "10.0", "1", "29.0", "15.0", "1"]
    assert text.splitlines()[-1] == "| all | | | | 17.7 | | | 29.7 | | |"


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
    spec = tmp_path / "build/signoff/ocadel/spec/dc/tt"
    spec.mkdir(parents=True)
    (spec / "command.log.cmd").write_text("queued, never started\n")
    (tmp_path / "build/signoff/core/spec").mkdir(parents=True)
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
    with pytest.raises(SystemExit):
        cpu_table.main(["no-separator"])
