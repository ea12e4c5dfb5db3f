import pytest

from ocadel import logic
from ocadel.logic import LogicError

FIGURES = ("failures", "unknown_outputs")

OUTPUT = """decimator_tb: sinc3 by 32 against a 96-tap direct convolution
ones: 320 clocks, 10 outputs checked, last 32767, 2 failures so far
failures = 2
unknown_outputs = 7
benches/decimator_tb.sv:183: $finish called at 464503953125 (1fs)
"""


def fake_root(folder, bench_text):
    """A project root whose decimator sources are `bench_text` and two empty modules."""
    for path, text in (("benches/decimator_tb.sv", bench_text),
                       ("rtl/sinc3.sv", "module sinc3; endmodule\n"),
                       ("model/sdm.sv", "module sdm; endmodule\n")):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(text)
    return folder


def test_parser_reads_each_figure():
    assert logic.parse_figures(OUTPUT, FIGURES) == {"failures": 2, "unknown_outputs": 7}


def test_parser_fails_on_a_missing_figure():
    text = OUTPUT.replace("unknown_outputs = 7\n", "")
    with pytest.raises(LogicError, match="no unknown_outputs"):
        logic.parse_figures(text, FIGURES)


def test_parser_fails_on_a_repeated_figure():
    with pytest.raises(LogicError, match="2 times"):
        logic.parse_figures(OUTPUT + "failures = 0\n", FIGURES)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures =",
                                  "failures: 0", "failures = 0 0", "failures = 1e3"])
def test_parser_fails_on_a_garbled_figure(line):
    with pytest.raises(LogicError, match="can't read"):
        logic.parse_figures(OUTPUT.replace("failures = 2", line), FIGURES)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog is not installed"):
        logic.run("decimator", tmp_path / "run")


def test_compile_error_fails(tmp_path):
    root = fake_root(tmp_path, "module decimator_tb; initial begin $finish endmodule\n")
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.run("decimator", tmp_path / "run", root)


def test_bench_without_figures_fails(tmp_path):
    root = fake_root(tmp_path, "module decimator_tb; initial $display(\"ones: 10 outputs checked\"); endmodule\n")
    with pytest.raises(LogicError, match="printed no failures"):
        logic.run("decimator", tmp_path / "run", root)


def test_decimator_bench_passes(tmp_path, capsys):
    status = logic.main(["decimator", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "vvp: tone after reset: 2048 clocks, 64 outputs checked" in printed
    own_lines = [line for line in printed.splitlines() if "=" in line and ":" not in line]
    assert own_lines == ["failures = 0", "unknown_outputs = 0"]
