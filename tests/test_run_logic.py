# ==============================================================================
# test_run_logic.py    Tests of the logic bench runner
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "verify" / "run_logic.py"
CASES = ROOT / "tests" / "cases"


def load_runner():
    spec = importlib.util.spec_from_file_location("run_logic", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_runner()

# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------


def test_figure_is_read():
    text = "fail at 10.000 ns, runt ph2: pulse of 3.000 ns\nfailures = 12\n"
    assert runner.read_figure(text, "failures", 0) == 12


def test_garbled_figure_fails():
    with pytest.raises(runner.RunError):
        runner.read_figure("failures = twelve\n", "failures", 0)


def test_other_figure_is_not_taken():
    with pytest.raises(runner.RunError):
        runner.read_figure("unknown_outputs = 0\n", "failures", 0)


def test_bad_exit_fails_with_figure():
    with pytest.raises(runner.RunError):
        runner.read_figure("failures = 0\n", "failures", 1)


def test_annotation_error_fails():
    text = "SDF ERROR: delays.sdf:6: Unable to find gate_ck1\nfailures = 0\n"
    with pytest.raises(runner.RunError):
        runner.read_figure(text, "failures", 0)


def test_known_compile_lines_are_dropped():
    text = ("cells.v:42: sorry: ifnone with an edge-sensitive path is not supported.\n"
            "bench.sv:3: warning: implicit definition of wire 'x'.\n")
    assert runner.quiet(text) == "bench.sv:3: warning: implicit definition of wire 'x'."


# ------------------------------------------------------------------------------
# Whole runs on small benches
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("case", ["logic_silent", "logic_broken", "logic_endless",
                                  "logic_fatal", "logic_twice"])
def test_bad_bench_fails(case, tmp_path):
    with pytest.raises(runner.RunError):
        runner.run("bench", tmp_path, bench=CASES / f"{case}.sv", time_limit_ns=2000)


def test_bad_bench_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runner.main(["bench", "--bench", str(CASES / "logic_silent.sv")]) == 1


def test_unknown_outputs_are_counted(tmp_path):
    assert runner.run("reset", tmp_path, rtl=CASES / "logic_undriven.sv") == 3


def test_design_leaves_no_unknown_output(tmp_path):
    assert runner.run("reset", tmp_path) == 0


def test_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "work").mkdir()
    assert runner.run("reset", "work", rtl=CASES / "logic_undriven.sv") == 3
