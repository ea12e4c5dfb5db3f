import types

import numpy as np
import pytest

from ocadel.harness import BenchError, clock_drive, deck_netlist, read_raw, seam_clock, seam_state

PERIOD = 97.65625e-9


def write_raw(path, names, values, flags="real", cut=0):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def clock_levels(folder, instants):
    text = (folder / "clock_drive.spice").read_text()
    numbers = [float(x) for x in text.split("pwl(")[1].rstrip(")\n").split()]
    times, levels = numbers[0::2], numbers[1::2]
    return np.interp(instants, times, levels)


def test_raw_file_is_read_by_name_and_point(tmp_path):
    names = ["time", "v(xdut.x1p)", "v(n.xdut.xm1.nsg13_lv_nmos#gp)"]
    values = [[0.0, 0.1, 0.2], [1e-9, 0.3, 0.4]]
    read, data = read_raw(write_raw(tmp_path / "seam.raw", names, values))
    assert read == names
    assert data.shape == (2, 3)
    assert data[1, 1] == 0.3 and data[0, 2] == 0.2


@pytest.mark.parametrize("flags, cut", [("real", 8), ("complex", 0)])
def test_short_or_complex_raw_file_fails(tmp_path, flags, cut):
    path = write_raw(tmp_path / "seam.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], flags, cut)
    with pytest.raises(BenchError):
        read_raw(path)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0.0\n")
    with pytest.raises(BenchError):
        read_raw(tmp_path / "text.raw")
    path = write_raw(tmp_path / "nan.raw", ["time", "v(a)"], [[0.0, np.nan]])
    with pytest.raises(BenchError):
        read_raw(path)


def test_seam_holds_the_modulator_nets_only():
    names = ["time", "v(xdut.x1p)", "v(vdda)", "v(n.xdut.xm1.nsg13_lv_nmos#gp)", "i(vdda)", "v(xdut.xcore.xff_s1)"]
    text = seam_state(names, [1e-6, 0.61, 1.2, 0.3, -4e-4, 1.19])
    held = text.split("\n", 1)[1].split()
    assert held == [".ic", "v(xdut.x1p)=0.61", "v(xdut.xcore.xff_s1)=1.19"]
    with pytest.raises(BenchError):
        seam_state(["time", "v(vdda)"], [0.0, 1.2])


def test_second_run_clock_starts_high_and_falls_a_quarter_period_in(tmp_path):
    sim = types.SimpleNamespace(vdd=1.2, folder=tmp_path)
    clock_drive(sim, PERIOD, 4, start_high=True, offset=-0.25 * PERIOD)
    levels = clock_levels(tmp_path, np.array([0.0, 0.2, 0.3, 0.7, 0.8, 1.2, 1.3]) * PERIOD)
    assert list(levels) == [1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]


def test_clock_rises_on_whole_periods(tmp_path):
    sim = types.SimpleNamespace(vdd=1.1, folder=tmp_path)
    clock_drive(sim, PERIOD, 3)
    levels = clock_levels(tmp_path, np.array([0.0, 0.1, 0.45, 0.55, 0.95, 1.05]) * PERIOD)
    assert list(levels) == [0.0, 1.1, 1.1, 0.0, 0.0, 1.1]


def test_seam_lies_after_the_supply_ramp_in_both_modes():
    assert seam_clock(PERIOD) == 14
    assert seam_clock(4 * PERIOD) == 4


def test_deck_netlist_stops_at_the_control_block_and_drops_one_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n.include guesses.spice\nC1 a 0 1p\n.control\nop\n.endc\n.end\n")
    assert deck_netlist(deck, ".include guesses.spice") == ["R1 a 0 1k", "C1 a 0 1p"]
    deck.write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(BenchError):
        deck_netlist(deck, ".include guesses.spice")
