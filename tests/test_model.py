# ==============================================================================
# test_model.py       Tests of the model bench and the Icarus model
# ==============================================================================

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_script():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load_script()

FIRST_ORDER_CONSTANTS = math.log(1 / 5e-4)  # 7.60 time constants at 0.05 %


def two_steps(tau_up, tau_down, step=0.01e-9):
    """A settle-row wave: an up step and a down step, each in a 450 ns hold, first order."""
    time = np.arange(0.0, 1100e-9, step)
    clock = np.zeros_like(time)
    value = np.full_like(time, -0.5)
    up_edge, down_edge = 100e-9, 600e-9
    clock[(time >= up_edge) & (time < up_edge + 450e-9)] = 1.2
    clock[(time >= down_edge) & (time < down_edge + 450e-9)] = 1.2
    rising = (time >= up_edge) & (time < down_edge)
    value[rising] = 0.5 - np.exp(-(time[rising] - up_edge) / tau_up)
    falling = time >= down_edge
    value[falling] = -0.5 + np.exp(-(time[falling] - down_edge) / tau_down)
    return time, value, clock


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_first_order_settles_in_7_60_time_constants():
    time, value, clock = two_steps(2e-9, 2e-9)
    worst, up, down, edges = model.step_settling(time, value, clock, 1.2)
    assert FIRST_ORDER_CONSTANTS == pytest.approx(7.60, abs=0.005)
    assert up == pytest.approx(FIRST_ORDER_CONSTANTS * 2e-9, rel=2e-3)
    assert down == pytest.approx(FIRST_ORDER_CONSTANTS * 2e-9, rel=2e-3)
    assert edges[0] == pytest.approx(100e-9, abs=0.02e-9)


@pytest.mark.parametrize("tau_up, tau_down", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_worst_of_both_steps(tau_up, tau_down):
    time, value, clock = two_steps(tau_up, tau_down)
    worst, up, down, _ = model.step_settling(time, value, clock, 1.2)
    assert worst == pytest.approx(FIRST_ORDER_CONSTANTS * 3e-9, rel=2e-3)
    assert up < down if tau_up < tau_down else down < up


def test_steps_in_the_wrong_order_fail():
    time, value, clock = two_steps(2e-9, 2e-9)
    with pytest.raises(model.BenchError, match="not up then down"):
        model.step_settling(time, -value, clock, 1.2)


def test_wave_that_never_leaves_the_band_fails():
    time, value, clock = two_steps(2e-9, 2e-9)
    with pytest.raises(model.BenchError, match="starts inside the band"):
        model.step_settling(time, np.full_like(value, 0.1), clock, 1.2)


def test_short_wave_fails():
    time, value, clock = two_steps(2e-9, 2e-9)
    keep = time < 900e-9
    with pytest.raises(model.BenchError, match="long holds"):
        model.step_settling(time[keep], value[keep], clock[keep], 1.2)


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def test_slew_rate_of_a_ramp():
    time = np.arange(0.0, 40e-9, 0.01e-9)
    value = np.interp(time, [0, 5e-9, 15e-9, 20e-9, 26e-9, 40e-9], [-0.5, -0.5, 0.5, 0.5, -0.1, -0.1])
    rise, fall = model.slew_rates(time, value, 0.0, 40e-9)
    assert rise == pytest.approx(100e6, rel=1e-3)
    assert fall == pytest.approx(100e6, rel=1e-3)


def test_track_fit_returns_its_coefficients():
    held = np.array([0.0, -0.5, 0.25, -0.5, 0.5])
    jump = np.array([-0.5, 0.75, -0.75, 1.0, 0.0])
    kick = -0.08 * held - 0.2 * jump + 0.06 * jump ** 3
    coefficients = model.fit_track(np.column_stack([held, jump, kick]))
    assert coefficients == pytest.approx([-0.08, -0.2, 0.06], abs=1e-9)


def test_track_fit_needs_spread_samples():
    rows = np.array([[0.5, -1.0, 0.1]] * 5)
    with pytest.raises(model.BenchError, match="spread"):
        model.fit_track(rows)


# ------------------------------------------------------------------------------
# Closed-loop fit
# ------------------------------------------------------------------------------

POLES = np.array([-0.8, complex(-0.62, 1.04), complex(-0.62, -1.04)])
ZEROS = np.array([1.85, -3.0])


def known_response(frequency, poles=POLES, zeros=ZEROS):
    s = 2j * np.pi * frequency * 1e-9
    numerator = np.prod([1 - s / zero for zero in zeros], axis=0)
    denominator = np.prod([1 - s / pole for pole in poles], axis=0)
    return numerator / denominator


def test_fit_recovers_poles_and_zeros():
    frequency = np.logspace(3, 10, 281)
    poles, zeros, rms = model.fit_closed_loop(frequency, 0.9997 * known_response(frequency))
    assert rms < 1e-6
    assert np.sort_complex(np.array(poles)) == pytest.approx(np.sort_complex(POLES), rel=1e-4)
    assert np.sort_complex(np.array(zeros)) == pytest.approx(np.sort_complex(ZEROS), rel=1e-4)


def test_fit_catches_a_swapped_zero():
    frequency = np.logspace(3, 10, 281)
    _, zeros, _ = model.fit_closed_loop(frequency, known_response(frequency, zeros=-ZEROS))
    assert max(zero.real for zero in zeros) == pytest.approx(3.0, rel=1e-4)


def test_fit_of_a_higher_order_response_fails():
    frequency = np.logspace(3, 10, 281)
    extra = known_response(frequency, poles=np.append(POLES, [-0.3, complex(-0.2, 2.0), complex(-0.2, -2.0)]))
    with pytest.raises(model.BenchError, match="rms error|did not converge|right half-plane"):
        model.fit_closed_loop(frequency, extra)


# ------------------------------------------------------------------------------
# Files and decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [("model_garbled.txt", "not a number"),
                                           ("model_columns.txt", "columns"),
                                           ("model_absent.txt", "no such file")])
def test_bad_wave_files_fail(name, message):
    with pytest.raises(model.BenchError, match=message):
        model.read_columns(CASES / name, 3)


def test_bench_without_control_fails():
    with pytest.raises(model.BenchError, match="control"):
        model.bench_parts(CASES / "model_no_control.sp", set())


def test_listed_cells_and_kit_cells_are_dropped(tmp_path):
    (tmp_path / "block.spice").write_text(".param size=2u\n.subckt sh_ota a b\nr1 a b 1k\n.ends\n"
                                          ".subckt glue a b\nr2 a b 2k\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include block.spice\n.include sg13g2_stdcell.spice\nv1 a 0 1\n")
    lines = model.flatten(tmp_path / "deck.sp", {"sh_ota"})
    assert ".param size=2u" in lines
    assert ".subckt glue a b" in lines
    assert not any("sh_ota" in line or "stdcell" in line for line in lines)


def test_block_deck_reads_the_benches():
    supplies = model.corner_supplies(1.08, 1.08)
    text = model.block_deck(Path("header.spice"), Path("cells.spice"), set(model.CELLS), supplies)
    assert text.count("\nrun\n") == 1
    assert "wrdata model_loop_gain.txt gain" in text
    assert "noise v(outp,outn)" in text
    assert "meas ac gain_db" in text


def test_corner_supplies_follow_the_benches_own():
    # the benches set vdd=1.2 themselves, and the last .param wins in ngspice
    supplies = model.corner_supplies(1.08, 1.32)
    for deck in (model.block_deck, model.settle_deck):
        lines = deck(Path("header.spice"), Path("cells.spice"), set(model.CELLS), supplies).splitlines()
        own = max(i for i, line in enumerate(lines) if line.startswith(".param vdd=1.2"))
        assert lines.index(".param vdd=1.08") > own
        assert lines.index(".param vddd=1.32") > own


def test_supply_off_the_corner_fails():
    model.check_supply(1.0801, 1.08, "deck")
    with pytest.raises(model.BenchError):
        model.check_supply(1.2, 1.08, "deck")


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

FIRST_ORDER = {"pole1_re": -0.5, "pole2_re": -500.0, "pole3_re": -1000.0,
               "zero1_re": -1.0e6, "zero2_re": -2.0e6, "slew_rise": 100.0, "slew_fall": 100.0}


def icarus_settling(tmp_path, **changes):
    assert shutil.which("iverilog") and shutil.which("vvp"), "the model tests need iverilog and vvp"
    parameters = dict(FIRST_ORDER, **changes)
    model.run_model(tmp_path, parameters)
    wave = model.read_columns(tmp_path / model.SETTLE_WAVE, 3)
    return model.step_settling(wave[:, 0] * 1e-9, wave[:, 1], wave[:, 2], 1.0), wave


def test_icarus_first_order_settles_in_7_60_time_constants(tmp_path):
    (worst, up, down, _), _ = icarus_settling(tmp_path)
    assert up == pytest.approx(FIRST_ORDER_CONSTANTS * 2e-9, abs=0.03e-9)
    assert down == pytest.approx(FIRST_ORDER_CONSTANTS * 2e-9, abs=0.03e-9)


def test_icarus_slewing_then_first_order(tmp_path):
    # A 1 V step at 0.1 V/ns ramps for 10 ns. A first-order loop follows the ramp
    # tau behind, and its error after the ramp is (tau / T) (1 - exp(-T / tau))
    # exp(-(t - T) / tau) of the step.
    (worst, up, down, _), _ = icarus_settling(tmp_path, slew_rise=0.1, slew_fall=0.1)
    ramp, tau = 10e-9, 2e-9
    expected = ramp + tau * math.log(tau / ramp * (1 - math.exp(-ramp / tau)) / 5e-4)
    assert up == pytest.approx(expected, abs=0.03e-9)
    assert down == pytest.approx(expected, abs=0.03e-9)


def test_icarus_gain_error_and_offset(tmp_path):
    _, wave = icarus_settling(tmp_path, gain_error=0.01, offset=0.002)
    held = wave[:, 1][np.searchsorted(wave[:, 0], 990.0)]
    assert held == pytest.approx(0.99 * 0.5 + 0.002, abs=1e-6)


def test_icarus_record_noise_sets_the_floor(tmp_path):
    assert shutil.which("iverilog"), "the model tests need iverilog"
    parameters = dict(FIRST_ORDER, noise_rms=0.001)
    model.run_model(tmp_path, parameters, record=model.RECORD, step=0.5)
    sfdr_db, sndr_db, floor_db, _, _ = model.record_figures(tmp_path / model.SAMPLES_FILE)

    # 0.45 V of sine against 1 mV rms: 10 log10(0.45^2 / 2 / 1e-6) = 50.06 dB
    assert sndr_db == pytest.approx(50.06, abs=0.3)
    assert floor_db == pytest.approx(-50.06 - 10 * math.log10(2048), abs=0.3)
    # The largest of 2047 noise bins lies about 9 dB over their mean
    assert 20 < sfdr_db - sndr_db < 30


def test_icarus_override_that_is_not_read_fails(tmp_path):
    assert shutil.which("iverilog"), "the model tests need iverilog"
    with pytest.raises(model.BenchError, match="received slew_rise"):
        model.check_received("parameter slew_rise = 2.000000000000000e-01\n", {"slew_rise": 0.1})
