# ==============================================================================
# test_compare_netlists.py  Tests of the routed against SPICE comparison
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import compare_netlists  # noqa: E402
from compare_netlists import CompareError  # noqa: E402

KIT_PINS = {
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1":    ["Y", "A", "VDD", "VSS"],
    "sg13g2_buf_1":    ["X", "A", "VDD", "VSS"],
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the comparison tests"
    return Path(root)


# ------------------------------------------------------------------------------
# Names and conversion
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, shared", [
    ("mode[0]$_DFF_PN0_",       "q_mode_0"),
    ("mode0",                   "q_mode_0"),
    ("tm_sync[1]$_DFF_PN0_",    "q_tm_sync_1"),
    ("tm_sync1",                "q_tm_sync_1"),
    ("reset_pipe[1]$_DFF_PN0_", "q_reset_pipe_1"),
    ("reset_sync_n",            "q_reset_pipe_1"),
])
def test_register_names(name, shared):
    assert compare_netlists.register_name(name) == shared


def test_small_netlist_as_verilog():
    text = compare_netlists.spice_to_verilog((CASES / "compare_small.spice").read_text(), KIT_PINS)
    lines = text.splitlines()
    assert lines[0] == "module sh_ctrl (ck1, rst_n, q, qb, tm);"
    assert "  input [1:0] tm;" in lines
    assert "  output qb;" in lines
    assert ("  sg13g2_dfrbpq_1 reg_state0 (.Q(q_state_0), .CLK(ck1), .D(tm[0]), .RESET_B(rst_n));"
            in lines)
    assert "  sg13g2_inv_1 invert (.Y(qb), .A(q_state_0));" in lines
    assert "  sg13g2_inv_1 invert_tm (.Y(n1), .A(tm[1]));" in lines
    assert "vdd" not in text


def test_unknown_cell_fails():
    text = (CASES / "compare_small.spice").read_text().replace("sg13g2_buf_1", "sg13g2_buf_3")
    with pytest.raises(CompareError, match="not a kit cell"):
        compare_netlists.spice_to_verilog(text, KIT_PINS)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(CompareError, match="no .subckt"):
        compare_netlists.spice_to_verilog("* empty\n", KIT_PINS)


def test_routed_register_renames():
    commands = compare_netlists.routed_renames((CASES / "flow_final.v").read_text())
    assert len(commands) == 8
    assert "rename \\drive_tmo.a q_mode_0" in commands
    assert "rename \\reset_pipe[1] q_reset_pipe_1" in commands


def test_routed_netlist_without_flip_flops_fails():
    with pytest.raises(CompareError, match="no flip-flops"):
        compare_netlists.routed_renames("module empty ();\nendmodule\n")


# ------------------------------------------------------------------------------
# Equivalence in Yosys
# ------------------------------------------------------------------------------

def test_routed_case_is_equivalent():
    spice = (CASES / "compare_sh_ctrl.spice").read_text()
    proven, registers = compare_netlists.compare(spice, CASES / "flow_final.v", pdk_root())
    assert registers == 8
    assert proven >= 30


@pytest.mark.parametrize("old, new", [
    ("Xlogic_n1            n1 mode0",              "Xlogic_n1            n1 mode1"),
    ("mode1 ck1 tm_sync1",                         "mode1 ck1 tm_meta1"),
    ("ph1 drive_ph1_a_buffered vddd",              "ph1 drive_ph1_a_inverted vddd"),
])
def test_planted_difference_fails(old, new):
    spice = (CASES / "compare_sh_ctrl.spice").read_text()
    assert old in spice
    with pytest.raises(CompareError, match="not proven equivalent"):
        compare_netlists.compare(spice.replace(old, new), CASES / "flow_final.v", pdk_root())


def test_missing_routed_netlist_fails(tmp_path):
    spice = (CASES / "compare_sh_ctrl.spice").read_text()
    with pytest.raises(CompareError, match="missing"):
        compare_netlists.compare(spice, tmp_path / "6_final.v", pdk_root())


def test_dropped_flip_flop_fails():
    spice = (CASES / "compare_sh_ctrl.spice").read_text()
    lines = [line for line in spice.splitlines() if not line.startswith("Xreg_tm_meta1 ")]
    with pytest.raises(CompareError, match="different numbers of flip-flops"):
        compare_netlists.compare("\n".join(lines), CASES / "flow_final.v", pdk_root())
