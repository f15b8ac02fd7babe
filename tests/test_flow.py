# ==============================================================================
# test_flow.py         Tests of the flow script's report reading
# ==============================================================================

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def log_folder(tmp_path, route="flow_route.json", report="flow_report.json"):
    for case, name in ((route, "5_2_route.json"), (report, "6_report.json")):
        if case:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def write_case(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_from_reports(tmp_path):
    figures = run_flow.read_figures(log_folder(tmp_path))
    assert figures["route_violations"] == 3
    assert isinstance(figures["route_violations"], int)
    assert figures["setup_slack_ns"] == pytest.approx(47.7942, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0421, abs=1e-6)


@pytest.mark.parametrize("route, report", [
    (None, "flow_report.json"),
    ("flow_route.json", None),
])
def test_missing_report_fails(tmp_path, route, report):
    with pytest.raises(FlowError, match="missing"):
        run_flow.read_figures(log_folder(tmp_path, route, report))


@pytest.mark.parametrize("report", [
    "flow_report_no_hold.json",
    "flow_report_text.json",
    "flow_report_garbled.json",
])
def test_bad_report_fails(tmp_path, report):
    with pytest.raises(FlowError):
        run_flow.read_figures(log_folder(tmp_path, report=report))


def test_fractional_violations_fail(tmp_path):
    with pytest.raises(FlowError, match="count"):
        run_flow.read_figures(log_folder(tmp_path, route="flow_route_fraction.json"))


# ------------------------------------------------------------------------------
# Hand-placed cells
# ------------------------------------------------------------------------------

def test_hand_cells_present():
    assert run_flow.check_hand_cells(CASES / "flow_final.v") == 35


def without_instance(text, name):
    pattern = re.compile(r"^ sg13g2_\w+ \\?" + re.escape(name) + r" +\(.*?\);\n",
                         re.MULTILINE | re.DOTALL)
    shorter, removed = pattern.subn("", text)
    assert removed == 1
    return shorter


@pytest.mark.parametrize("name", sorted(run_flow.HAND_CELLS))
def test_hand_cell_gone_fails(tmp_path, name):
    text = without_instance((CASES / "flow_final.v").read_text(), name)
    path = write_case(tmp_path, "6_final.v", text)
    with pytest.raises(FlowError, match=re.escape(f"{name} is gone")):
        run_flow.check_hand_cells(path)


def test_hand_cell_resized_fails(tmp_path):
    text = (CASES / "flow_final.v").read_text()
    old = "sg13g2_buf_16 \\drive_ph1.true_out "
    assert old in text
    path = write_case(tmp_path, "6_final.v",
                      text.replace(old, "sg13g2_buf_8 \\drive_ph1.true_out "))
    with pytest.raises(FlowError, match="drive_ph1.true_out is sg13g2_buf_8"):
        run_flow.check_hand_cells(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run_flow.check_hand_cells(tmp_path / "6_final.v")


# ------------------------------------------------------------------------------
# Flip-flop count
# ------------------------------------------------------------------------------

def test_flip_flops_counted():
    assert run_flow.count_flip_flops(CASES / "flow_synth_stat.txt") == 8
    assert run_flow.check_flip_flops(CASES / "flow_synth_stat.txt") == 8


def test_flip_flops_summed_over_types(tmp_path):
    text = (CASES / "flow_synth_stat.txt").read_text()
    old = "        8   391.91   sg13g2_dfrbpq_1\n"
    assert old in text
    new = "        5   244.94   sg13g2_dfrbpq_1\n        3   180.50   sg13g2_dfrbp_2\n"
    path = write_case(tmp_path, "synth_stat.txt", text.replace(old, new))
    assert run_flow.count_flip_flops(path) == 8


@pytest.mark.parametrize("count", [7, 16])
def test_flip_flop_difference_fails(tmp_path, count):
    text = (CASES / "flow_synth_stat.txt").read_text()
    old = "        8   391.91   sg13g2_dfrbpq_1"
    path = write_case(tmp_path, "synth_stat.txt",
                      text.replace(old, f"{count:>9}   391.91   sg13g2_dfrbpq_1"))
    with pytest.raises(FlowError, match=f"{count} flip-flops"):
        run_flow.check_flip_flops(path)


def test_statistics_without_cells_fail(tmp_path):
    path = write_case(tmp_path, "synth_stat.txt", "=== sh_ctrl ===\n\n   51   - wires\n")
    with pytest.raises(FlowError, match="no cell counts"):
        run_flow.count_flip_flops(path)


def test_missing_statistics_fail(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run_flow.count_flip_flops(tmp_path / "synth_stat.txt")


# ------------------------------------------------------------------------------
# Supply pins
# ------------------------------------------------------------------------------

def test_clean_supplies():
    assert run_flow.read_supply_report((CASES / "flow_supplies_clean.txt").read_text()) == 0


def test_open_supply_pin_fails():
    with pytest.raises(FlowError, match="1 supply pins .* delay_ph1/VDD"):
        run_flow.read_supply_report((CASES / "flow_supplies_open.txt").read_text())


def test_supply_report_without_count_fails():
    with pytest.raises(FlowError, match="no count"):
        run_flow.read_supply_report((CASES / "flow_supplies_garbled.txt").read_text())


def test_missing_database_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run_flow.check_supplies(tmp_path / "6_final.odb")
