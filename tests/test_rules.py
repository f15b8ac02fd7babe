# ==============================================================================
# test_rules.py       Tests of the LU.b and wide-metal spacing check
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def build(case, folder):
    """Write a case's box list to a GDS file with one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case)
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        layer = layout.layer(*rules.LAYERS[words[0]])
        top.shapes(layer).insert(db.DBox(*map(float, words[1:5])))
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_clean_case_passes(tmp_path):
    code, out = run(build("rules_clean", tmp_path))
    assert code == 0, out
    assert "rules_clean: PASS" in out


@pytest.mark.parametrize("case, rule", [
    ("rules_tie_far", "LU.b"),
    ("rules_tie_just_far", "LU.b"),
    ("rules_tie_none", "LU.b"),
    ("rules_metal1_close", "Metal1 space under 0.22 um"),
    ("rules_metal2_close", "Metal2 space under 0.24 um"),
    ("rules_metal3_plate", "Metal3 space under 0.6 um"),
    ("rules_topmetal2_close", "TopMetal2 space under 5 um"),
])
def test_violation_fails(tmp_path, case, rule):
    code, out = run(build(case, tmp_path))
    assert code == 1, out
    assert f"{case}: FAIL" in out
    assert rule in out


def test_tie_none_counts_both_areas(tmp_path):
    _, out = run(build("rules_tie_none", tmp_path))
    assert "LU.b: 2 N+ areas" in out


def test_one_bad_file_fails_in_either_order(tmp_path):
    clean, bad = build("rules_clean", tmp_path), build("rules_metal2_close", tmp_path)
    for paths in ((clean, bad), (bad, clean)):
        code, out = run(*paths)
        assert code == 1
        assert "rules_clean: PASS" in out
        assert "rules_metal2_close: FAIL" in out


def test_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "absent.gds")
    assert code == 1
    assert "no such file" in out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file" * 3)
    code, out = run(path)
    assert code == 1
    assert "FAIL" in out
