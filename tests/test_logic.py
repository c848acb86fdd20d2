# Logic bench runner

import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "logic" / "run.py"
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

SEARCH_OUTPUT = """targets from -0.5 to 31.5 codes, decision after 24.0 ns
target 15.5 held code 15, done after 59 periods
52084 checks run
failures = 3
soutra_cal_tb.sv:519: $finish called at 329260001 (1ps)
"""


def test_figure_reads_the_count():
    assert run.figure(SEARCH_OUTPUT, "failures") == 3
    assert run.figure("unknowns = 0\n", "unknowns") == 0


def test_progress_lines_are_not_figures():
    assert not run.is_figure("target 15.5 held code 15, done after 59 periods", "failures")
    assert run.is_figure("failures = 0", "failures")


def test_missing_figure_fails():
    with pytest.raises(run.BenchError, match="no 'unknowns = N' line"):
        run.figure(SEARCH_OUTPUT, "unknowns")


def test_empty_output_fails():
    with pytest.raises(run.BenchError):
        run.figure("", "failures")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", "", "3 failures"])
def test_garbled_figure_fails(value):
    with pytest.raises(run.BenchError, match="not a count"):
        run.figure(f"failures = {value}\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(run.BenchError, match="printed 2 times"):
        run.figure("failures = 0\nfailures = 0\n", "failures")


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setattr(run.shutil, "which", lambda tool: None)
    assert run.main([]) == 1
    assert "missing tool: iverilog" in capsys.readouterr().out


def test_bench_that_cannot_compile_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(run, "RTL", tmp_path / "missing.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.main([]) == 1
    output = capsys.readouterr().out
    assert "failures =" not in output and "unknowns =" not in output
