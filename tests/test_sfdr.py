# ==============================================================================
# test_sfdr.py        Tests of the SFDR measurement
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sfdr.py"
CASES = ROOT / "tests" / "cases"

PERIOD = 100e-9
HOLD_START = 50.5e-9
HOLD_END = 99.5e-9
SKIP = 8
COUNT = 64
AMPLITUDE = 0.45


def load_script():
    spec = importlib.util.spec_from_file_location("sfdr", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tone(bin_number, level_dbc, phase=0.3):
    n = np.arange(COUNT)
    return AMPLITUDE * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * bin_number * n / COUNT + phase)


def write_wave(path, held, track=None, periods=SKIP + COUNT, step=0.1e-9, end=None):
    """A sample-and-hold output: track values in ck1, held values in ck2, start-up garbage first."""
    held = np.concatenate([0.3 * (-1.0) ** np.arange(SKIP) + 0.1, held])
    track = np.zeros(len(held)) if track is None else np.concatenate([np.full(SKIP, -0.2), track])
    time = np.arange(0.0, end if end is not None else periods * PERIOD + 50e-9, step)
    index = np.minimum((time // PERIOD).astype(int), len(held) - 1)
    phase = time - index * PERIOD
    in_hold = (phase >= HOLD_START) & (phase < HOLD_END)
    value = np.where(in_hold, held[index], track[index])
    with open(path, "w") as file:
        file.write(" time            v(outp)-v(outn)\n")
        np.savetxt(file, np.column_stack([time, value]), fmt=" %.8e")
    return path


def run(*arguments, env=None):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return done, figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_spur_at_minus_70_dbc(tmp_path):
    wave = write_wave(tmp_path / "wave.txt", tone(5, 0) + tone(15, -70, 1.1))
    done, figures = run("--wave", wave)
    assert done.returncode == 0, done.stderr
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert figures["spur_bin"] == 15
    assert figures["samples"] == 64


def test_spur_at_nyquist(tmp_path):
    # The Nyquist bin has no mirror, so its one-sided power is |X|^2 / N^2 alone.
    nyquist = AMPLITUDE / np.sqrt(2) * 10 ** (-70 / 20) * (-1.0) ** np.arange(COUNT)
    wave = write_wave(tmp_path / "wave.txt", tone(5, 0) + nyquist)
    done, figures = run("--wave", wave)
    assert done.returncode == 0, done.stderr
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert figures["spur_bin"] == 32


@pytest.mark.parametrize("spurs, expected_bin", [
    (((7, -65), (20, -72)), 7),
    (((7, -72), (20, -65)), 20),
])
def test_larger_of_two_spurs(tmp_path, spurs, expected_bin):
    held = tone(5, 0) + sum(tone(bin_number, level, 0.7) for bin_number, level in spurs)
    done, figures = run("--wave", write_wave(tmp_path / "wave.txt", held))
    assert done.returncode == 0, done.stderr
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.1)
    assert figures["spur_bin"] == expected_bin


def test_half_period_early_reads_the_track_phase(tmp_path):
    # Track and hold carry different spurs, so a sample taken in the wrong phase
    # gives 40 dB at bin 9 instead of 70 dB at bin 15.
    wave = write_wave(tmp_path / "wave.txt", tone(5, 0) + tone(15, -70), track=tone(5, 0) + tone(9, -40))
    done, figures = run("--wave", wave)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1) and figures["spur_bin"] == 15
    done, figures = run("--wave", wave, "--first", 48.5e-9)
    assert done.returncode == 0, done.stderr
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["spur_bin"] == 9


def test_interpolation_between_points():
    sfdr = load_script()
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 1.0, 3.0, -1.0])
    sampled = sfdr.sample_wave(time, value, np.array([0.5e-9, 1.25e-9, 2.75e-9]), max_gap=1e-9)
    assert sampled == pytest.approx([0.5, 1.5, 0.0], abs=1e-12)


def test_run_folder_from_the_environment(tmp_path):
    write_wave(tmp_path / "sfdr_wave.txt", tone(5, 0) + tone(15, -70))
    done, figures = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    done, figures = run("--wave", tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "not found" in done.stderr
    assert "sfdr_db" not in figures


@pytest.mark.parametrize("case, message", [
    ("sfdr_garbled.txt", "line 5: not a number"),
    ("sfdr_columns.txt", "line 2: 3 columns"),
    ("sfdr_backwards.txt", "time does not increase"),
    ("sfdr_no_header.txt", "header"),
])
def test_garbled_file_fails(case, message):
    done, figures = run("--wave", CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert "sfdr_db" not in figures


def test_wave_too_short_fails(tmp_path):
    wave = write_wave(tmp_path / "wave.txt", tone(5, 0) + tone(15, -70), end=7.15e-6)
    done, figures = run("--wave", wave)
    assert done.returncode != 0
    assert "too short" in done.stderr


def test_coarse_wave_fails(tmp_path):
    wave = write_wave(tmp_path / "wave.txt", tone(5, 0) + tone(15, -70), step=2e-9)
    done, figures = run("--wave", wave)
    assert done.returncode != 0
    assert "more than" in done.stderr


def test_fundamental_below_a_spur_fails(tmp_path):
    wave = write_wave(tmp_path / "wave.txt", tone(5, -10) + tone(15, 0))
    done, figures = run("--wave", wave)
    assert done.returncode != 0
    assert "not the largest bin" in done.stderr
    assert "sfdr_db" not in figures


# ------------------------------------------------------------------------------
# SNDR and noise floor of a long record
# ------------------------------------------------------------------------------

def long_tone(bin_number, level_dbc, count=4096, phase=0.3):
    n = np.arange(count)
    return AMPLITUDE * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * bin_number * n / count + phase)


def test_sndr_of_one_spur():
    script = load_script()
    samples = long_tone(321, 0) + long_tone(1000, -70, phase=1.1)
    assert script.sndr(samples, 321) == pytest.approx(70.0, abs=0.01)


def test_sndr_adds_the_spurs():
    # Two equal spurs hold twice the power of one, 3.01 dB more
    script = load_script()
    samples = long_tone(321, 0) + long_tone(1000, -70, phase=1.1) + long_tone(1500, -70, phase=0.2)
    assert script.sndr(samples, 321) == pytest.approx(70.0 - 3.010, abs=0.01)


def test_noise_floor_per_bin():
    # One -70 dBc spur spread over the 2043 bins that are neither DC, the
    # fundamental nor its harmonics 2 to 5
    script = load_script()
    samples = long_tone(321, 0) + long_tone(1000, -70, phase=1.1)
    assert script.noise_floor(samples, 321) == pytest.approx(-70.0 - 10 * np.log10(2043), abs=0.01)


def test_noise_floor_leaves_out_harmonics():
    script = load_script()
    samples = long_tone(321, 0) + long_tone(3 * 321, -40) + long_tone(1000, -70, phase=1.1)
    assert script.noise_floor(samples, 321) == pytest.approx(-70.0 - 10 * np.log10(2043), abs=0.01)


def test_spectrum_is_relative_to_the_fundamental():
    script = load_script()
    levels = script.spectrum_dbc(long_tone(321, 0) + long_tone(1000, -70, phase=1.1), 321)
    assert len(levels) == 2049
    assert levels[321] == pytest.approx(0.0, abs=1e-9)
    assert levels[1000] == pytest.approx(-70.0, abs=0.01)


def test_silent_record_fails():
    script = load_script()
    with pytest.raises(script.WaveError):
        script.sndr(np.zeros(4096), 321)
