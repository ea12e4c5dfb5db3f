import pytest

from ocadel import netlist
from ocadel.netlist import NetlistError

HEADER = [".subckt cell A B G VDD VSS"]
FOOTER = [".ends cell"]


def merged(body):
    lines, before, after = netlist.merge(HEADER + body + FOOTER)
    return [line for line in lines if line.startswith("XM")], before, after


def test_two_fingers_become_one_instance_with_mean_diffusion():
    body = ["X1 A G B VSS sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u pre_layout=0",
            "X2 A G B VSS sg13_lv_nmos ad=0.6p pd=3u as=1.2p ps=6u w=2u l=0.13u pre_layout=0"]
    devices, before, after = merged(body)
    assert (before, after) == (2, 1)
    assert devices == ["XM0 A G B VSS sg13_lv_nmos ad=5e-13 pd=2.5e-06 as=1e-12 ps=5e-06 w=2e-06 l=1.3e-07 "
                       "pre_layout=0 m=2"]


def test_reversed_finger_swaps_drain_and_source():
    body = ["X1 A G B VSS sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u",
            "X2 B G A VSS sg13_lv_nmos ad=0.8p pd=4u as=0.4p ps=2u w=2u l=0.13u"]
    devices, _, after = merged(body)
    assert after == 1
    assert "ad=4e-13 pd=2e-06 as=8e-13 ps=4e-06" in devices[0]


def test_reversed_finger_written_first_keeps_the_pair_order():
    body = ["X2 B G A VSS sg13_lv_nmos ad=0.8p pd=4u as=0.4p ps=2u w=2u l=0.13u",
            "X1 A G B VSS sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u"]
    devices, _, _ = merged(body)
    assert devices[0].startswith("XM0 A G B VSS")
    assert "ad=4e-13 pd=2e-06 as=8e-13 ps=4e-06" in devices[0]


def test_devices_that_differ_stay_apart():
    body = ["X1 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
            "X2 A B G VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
            "X3 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",
            "X4 A G B VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
            "X5 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.26u"]
    devices, before, after = merged(body)
    assert (before, after) == (5, 5)
    assert not any(" m=" in line for line in devices)


def test_mim_units_merge_and_other_lines_stay():
    body = ["X1 A B cap_cmim l=3.97u w=3.97u",
            "X2 A B cap_cmim l=3.97u w=3.97u",
            "X3 B A cap_cmim l=3.97u w=3.97u",
            "X4 A B VSS rsil l=0.9m w=0.5u",
            "Cw0 A B 1.5e-16"]
    lines, before, after = netlist.merge(HEADER + body + FOOTER)
    assert (before, after) == (3, 2)
    assert "XM0 A B cap_cmim w=3.97e-06 l=3.97e-06 m=2" in lines
    assert "X4 A B VSS rsil l=0.9m w=0.5u" in lines
    assert "Cw0 A B 1.5e-16" in lines
    assert lines[-1] == ".ends cell"


def test_scale_suffixes():
    assert netlist.value("0.8932m") == pytest.approx(8.932e-4)
    assert netlist.value("2meg") == pytest.approx(2e6)
    assert netlist.value("1.5e-16") == pytest.approx(1.5e-16)
    with pytest.raises(NetlistError):
        netlist.value("4uu")


def test_garbled_inputs_fail():
    with pytest.raises(NetlistError):
        netlist.merge(HEADER + ["X1 A G sg13_lv_nmos w=2u l=0.13u"] + FOOTER)
    with pytest.raises(NetlistError):
        netlist.merge(HEADER + ["X1 A G B VSS sg13_lv_nmos w= l=0.13u"] + FOOTER)
    with pytest.raises(NetlistError):
        netlist.merge(HEADER + ["X1 A G B VSS sg13_lv_nmos l=0.13u"] + FOOTER)
    with pytest.raises(NetlistError):
        netlist.merge(HEADER + ["X1 A G B VSS sg13_lv_nmos w=2u l=0.13u",
                                "X2 A G B VSS sg13_lv_nmos w=2u l=0.13u"] + FOOTER)
    with pytest.raises(NetlistError):
        netlist.merge(HEADER + ["X1 A B cap_cmim w=2u l=2u"])


def test_missing_file_fails(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "netlist:" in capsys.readouterr().err
