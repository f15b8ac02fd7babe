# ==============================================================================
# test_settle_worst.py Tests of the worst-offset sample choice
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import settle_worst  # noqa: E402
from settle_worst import RunError, read_figure, sample_figures, worst_sample  # noqa: E402


def write_sample(folder, corner, number, text):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


# ------------------------------------------------------------------------------
# Choice of the worst sample
# ------------------------------------------------------------------------------
def test_largest_magnitude_wins_in_either_order():
    assert worst_sample({1: 2.0, 2: -5.0, 3: 4.0}) == (2, -5.0)
    assert worst_sample({1: -5.0, 2: 2.0, 3: 4.0}) == (1, -5.0)
    assert worst_sample({1: 4.0, 2: 2.0, 3: -5.0}) == (3, -5.0)


def test_positive_offset_beats_smaller_negative():
    assert worst_sample({1: -3.0, 2: 3.5}) == (2, 3.5)
    assert worst_sample({1: 3.5, 2: -3.0}) == (1, 3.5)


def test_no_samples_fails():
    with pytest.raises(RunError):
        worst_sample({})


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
def test_figures_read_from_each_sample(tmp_path):
    write_sample(tmp_path, "tt", 1, "vos_mv = 1.5e+00\n")
    write_sample(tmp_path, "tt", 2, "noise\nvos_mv = -7.25e+00\n")
    write_sample(tmp_path, "ss_hot", 1, "vos_mv = 9.0\n")
    assert sample_figures(tmp_path, "tt", "vos_mv") == {1: 1.5, 2: -7.25}


def test_last_printed_value_counts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_settle_ns = 12.0\nt_settle_ns = 17.5\n")
    assert read_figure(log, "t_settle_ns") == 17.5


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError):
        read_figure(tmp_path / "run.log", "vos_mv")


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos = 1.0\nError: measure failed\n")
    with pytest.raises(RunError):
        read_figure(log, "vos_mv")


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv = 1.2.3\n")
    with pytest.raises(RunError):
        read_figure(log, "vos_mv")


def test_corner_without_samples_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "vos_mv = 1.0\n")
    with pytest.raises(RunError):
        sample_figures(tmp_path, "ss_cold", "vos_mv")
