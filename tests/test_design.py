# ==============================================================================
# test_design.py       Tests of the OTA design script
# ==============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import devices  # noqa: E402
import nmc  # noqa: E402
import size_ota  # noqa: E402

# 90 nm example of the reference paper, Section 4
PAPER = dict(alpha=1.03, zeta=0.80, z1=2.67, z2=-2.03, wn=2.78e9)


@pytest.fixture(scope="module")
def lib():
    return devices.Library()


@pytest.fixture(scope="module")
def scale(lib):
    return size_ota.bias_scale(lib)


# a design point inside the search bounds; its sizes go through the same
# rounding, writing and reading as the output of `make sizes`
POINT = size_ota.Choice(1.5, 0.7, 3.5, -1.5, 6e8, 10.0, 7.0, 12.0, 9.0, 0.5, 0.5, 0.3, 0.5, 0.025, 4.0,
                        1.0)


@pytest.fixture(scope="module")
def written(lib, scale, tmp_path_factory):
    sizes = size_ota.design(lib, POINT, scale).snapped()
    path = tmp_path_factory.mktemp("sizes") / "ota_sizes.spice"
    size_ota.write_sizes(path, sizes, POINT, size_ota.figures(lib, sizes, scale))
    return path


@pytest.fixture(scope="module")
def chosen(lib, scale, written):
    sizes, point = size_ota.read_sizes(written)
    return sizes, point, size_ota.figures(lib, sizes, scale)


# ------------------------------------------------------------------------------
# Settling, GBW and the paper's mapping
# ------------------------------------------------------------------------------
def test_first_order_limit_at_005_percent():
    assert nmc.first_order_time_constants(5e-4) == pytest.approx(7.60, rel=5e-4)
    assert nmc.first_order_time_constants(1e-3) == pytest.approx(6.91, rel=5e-4)


def test_first_order_settling_time_from_the_step():
    tau = 3e-9
    far = 1e-3 * tau
    # a third-order form with two far poles behaves as first order
    den = np.polymul([far, 1.0], np.polymul([far, 1.0], [tau, 1.0]))[::-1]
    assert nmc.settling_time_of(np.array([1.0]), den, 5e-4) == pytest.approx(7.6009 * tau,
                                                                              rel=2e-3)
    assert nmc.settling_time_of(np.array([1.0]), den, 1e-3) == pytest.approx(6.9078 * tau,
                                                                              rel=2e-3)


def test_gbw_of_the_paper_design():
    assert nmc.gbw_hz(1.78e-3, 1.4e-12) / 1e6 == pytest.approx(202, rel=2e-3)


def test_mapping_returns_the_paper_design():
    m = nmc.map_ideal(**PAPER, cl=2e-12, beta=1.0)
    assert m["gm1"] == pytest.approx(1.3e-3, rel=0.03)
    assert m["gm2"] == pytest.approx(2.0e-3, rel=0.03)
    assert m["gm3"] == pytest.approx(16.8e-3, rel=0.03)
    assert m["cm1"] == pytest.approx(1.4e-12, rel=0.03)
    assert m["cm2"] == pytest.approx(0.9e-12, rel=0.03)


def test_corrected_eq1_matches_the_nodal_model():
    m = nmc.map_ideal(**PAPER, cl=1.4e-12, beta=0.9)
    num, den = nmc.closed_loop_ideal(**m, cl=1.4e-12, beta=0.9)
    model_num, model_den = nmc.Amplifier(**m, cl=1.4e-12, beta=0.9).polynomials()
    assert np.allclose(model_num / model_den[0], num, rtol=1e-9)
    assert np.allclose(model_den / model_den[0], den, rtol=1e-9)
    poles = np.sort_complex(np.roots(den[::-1]))
    expected = np.sort_complex(nmc.standard_poles(PAPER["alpha"], PAPER["zeta"], PAPER["wn"]))
    assert np.allclose(poles, expected, rtol=1e-9)


@pytest.mark.parametrize("alpha, zeta, z1, z2", [(1.03, 0.8, 2.67, -2.03), (2.5, 0.6, 4.0, -1.2)])
def test_eq6_error_matches_the_step_response(alpha, zeta, z1, z2):
    wn = 1e9
    num, den = nmc.standard_polynomials(alpha, zeta, z1, z2, wn)
    t = np.linspace(0, 12e-9, 25)
    poles = np.roots(den[::-1])
    residues = np.polyval(num[::-1], poles) / (poles * np.polyval(np.polyder(den[::-1]), poles))
    numeric = np.real(np.exp(np.outer(t, poles)) @ -residues)
    assert np.allclose(nmc.settling_error(t, alpha, zeta, z1, z2, wn), numeric, atol=1e-12)
    assert nmc.settling_error([0.0], alpha, zeta, z1, z2, wn)[0] == pytest.approx(1.0)


def test_settling_time_is_the_last_exit():
    # underdamped: the last exit comes after earlier crossings of the band
    alpha, zeta, z1, z2, wn = 1.0, 0.45, 3.0, -2.0, 1e9
    t_s = nmc.standard_settling_time(alpha, zeta, z1, z2, wn, 5e-4)
    t = np.linspace(0, 3 * t_s, 300001)
    error = np.abs(nmc.settling_error(t, alpha, zeta, z1, z2, wn))
    assert t[np.nonzero(error > 5e-4)[0][-1]] == pytest.approx(t_s, rel=1e-4)


# ------------------------------------------------------------------------------
# Noise terms against the nodal model
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("alpha, zeta, z1, z2, beta",
                         [(1.03, 0.8, 2.67, -2.03, 1.0), (1.5, 0.7, 3.5, -1.5, 0.9)])
def test_noise_terms_match_the_nodal_model(alpha, zeta, z1, z2, beta):
    cl, kelvin = 1.4e-12, 398.15
    m = nmc.map_ideal(alpha, zeta, z1, z2, 8e8, cl, beta)
    amp = nmc.Amplifier(**m, cl=cl, beta=beta)
    four_kt = 4 * nmc.BOLTZMANN * kelvin
    terms = nmc.noise_terms(alpha, zeta, z1, z2, cl, beta, kelvin, gamma=(0.8, 0.8, 1.4),
                            load_ratio=(0.5, 1.2, 0.3))
    psd = [four_kt * 0.8 * m["gm1"] * 1.5, four_kt * 0.8 * m["gm2"] * 2.2,
           four_kt * 1.4 * m["gm3"] * 1.3]
    for stage in range(3):
        alone = [psd[i] if i == stage else 0.0 for i in range(3)]
        assert terms[stage] == pytest.approx(amp.output_noise(alone), rel=1e-9)


def test_printed_eq20_denominator_is_wrong():
    alpha, zeta, z1, z2 = 1.5, 0.7, 3.5, -1.5
    f_right = 1 + 2 * alpha * zeta ** 2 + alpha ** 2 * zeta ** 2
    f_printed = 1 + 2 * alpha * zeta ** 2 + alpha ** 2 * zeta ** 4
    s1 = nmc.noise_terms(alpha, zeta, z1, z2, 1e-12, 1.0, 300)[0]
    m = nmc.map_ideal(alpha, zeta, z1, z2, 1e9, 1e-12, 1.0)
    numeric = nmc.Amplifier(**m, cl=1e-12, beta=1.0).output_noise(
        [4 * nmc.BOLTZMANN * 300 * m["gm1"], 0, 0])
    assert s1 == pytest.approx(numeric, rel=1e-9)
    assert s1 * f_right / f_printed != pytest.approx(numeric, rel=0.05)


# ------------------------------------------------------------------------------
# Slew rates
# ------------------------------------------------------------------------------
def test_slew_rates_per_side():
    sr1, sr2, sr3 = nmc.slew_rates(i5=200e-6, i9=100e-6, i8=300e-6, cm1=1e-12, cm2=0.5e-12,
                                   cl=1.5e-12)
    assert sr1 == pytest.approx(100e6)
    assert sr2 == pytest.approx(100e6)
    assert sr3 == pytest.approx(100e6)
    # the binding stage is found in either order
    assert min(nmc.slew_rates(200e-6, 100e-6, 150e-6, 1e-12, 0.5e-12, 1.5e-12)) == pytest.approx(50e6)
    assert min(nmc.slew_rates(100e-6, 100e-6, 300e-6, 1e-12, 0.5e-12, 1.5e-12)) == pytest.approx(50e6)


@pytest.mark.parametrize("slew", [20e6, 60e6, 1e9])
def test_two_regime_settling_matches_a_slewing_first_order_loop(slew):
    tau, step, psi = 3e-9, 0.5, 5e-4
    dt = 1e-12
    v, time_s, last_out = 0.0, 0.0, 0.0
    while time_s < 120e-9:
        v += max(-slew, min(slew, (step - v) / tau)) * dt
        time_s += dt
        if abs(step - v) > psi * step:
            last_out = time_s
    t_lin = tau * math.log(1 / psi)
    expected = size_ota.T_EDGE + last_out
    assert size_ota.two_regime_settling(slew, step, 1 / (2 * math.pi * tau), t_lin) == \
        pytest.approx(expected, abs=0.05e-9)


# ------------------------------------------------------------------------------
# Pole placement with C1 and C2
# ------------------------------------------------------------------------------
def test_placement_with_node_capacitances_returns_the_poles():
    alpha, zeta, z1, z2, wn = 1.3, 0.75, 3.0, -1.8, 6e8
    base = nmc.Amplifier(gm1=0, gm2=0, gm3=0, cm1=0, cm2=0, cl=1.35e-12, beta=0.9,
                         g1=4e-6, g2=3e-6, g3=60e-6, c1=0.2e-12, c2=0.35e-12, c12=8e-15)
    placed = nmc.place(alpha, zeta, z1, z2, wn, base)
    assert np.allclose(placed.poles(), np.sort_complex(nmc.standard_poles(alpha, zeta, wn)),
                       rtol=1e-6)
    assert np.allclose(placed.zeros(), np.sort_complex(nmc.standard_zeros(z1, z2, zeta, wn)),
                       rtol=1e-6)
    # ignoring C1 and C2 (R9) moves the poles
    ideal = nmc.map_ideal(alpha, zeta, z1, z2, wn, 1.35e-12, 0.9)
    moved = nmc.Amplifier(**ideal, cl=1.35e-12, beta=0.9, c1=0.2e-12, c2=0.35e-12).poles()
    assert not np.allclose(moved, placed.poles(), rtol=0.02)


def test_sized_design_returns_the_chosen_poles(lib, scale, chosen):
    sizes, (alpha, zeta, z1, z2, wn), _ = chosen
    model = size_ota.corner_model(lib, sizes, size_ota.DESIGN_CORNER, scale).amplifier
    assert np.allclose(model.poles(), np.sort_complex(nmc.standard_poles(alpha, zeta, wn)),
                       rtol=0.01)
    assert np.allclose(model.zeros(), np.sort_complex(nmc.standard_zeros(z1, z2, zeta, wn)),
                       rtol=0.01)


def test_unrounded_design_returns_the_chosen_poles(lib, scale, chosen):
    _, (alpha, zeta, z1, z2, wn), _ = chosen
    choice = replace(POINT, alpha=alpha, zeta=zeta, z1=z1, z2=z2, wn=wn)
    sizes = size_ota.design(lib, choice, scale)
    model = size_ota.corner_model(lib, sizes, size_ota.DESIGN_CORNER, scale).amplifier
    assert np.allclose(model.poles(), np.sort_complex(nmc.standard_poles(alpha, zeta, wn)),
                       rtol=1e-4)


# ------------------------------------------------------------------------------
# Constraints on the chosen design
# ------------------------------------------------------------------------------
def test_cold_corner_slew_binds(chosen):
    _, _, fig = chosen
    assert fig["ss_cold"]["t_slew"] > fig["ss_hot"]["t_slew"]
    assert fig["ss_cold"]["t_slew"] > fig["tt"]["t_slew"]


def test_bias_current_falls_cold_and_rises_hot(scale):
    assert scale["tt"] == pytest.approx(1.0, abs=0.03)
    assert scale["ss_cold"] < 0.9 < 1.1 < scale["ss_hot"]


# ------------------------------------------------------------------------------
# Common-mode levels
# ------------------------------------------------------------------------------
def test_vcmi_of_the_simulated_replica_is_the_table_value(lib):
    for corner in devices.CORNER_NAMES:
        bias = lib.bias[corner]
        same = size_ota.Device("nmos", bias["cmi_l"], bias["cmi_w"])
        assert size_ota.vcmi_level(lib, corner, same) == pytest.approx(bias["vcmi"], abs=1e-12)
        # four times the density lifts vcmi by more than a quarter of it lowers
        # it, as it must above weak inversion
        narrow = size_ota.Device("nmos", bias["cmi_l"], bias["cmi_w"] / 4)
        wide = size_ota.Device("nmos", bias["cmi_l"], bias["cmi_w"] * 4)
        lift = size_ota.vcmi_level(lib, corner, narrow) - bias["vcmi"]
        fall = bias["vcmi"] - size_ota.vcmi_level(lib, corner, wide)
        assert 0.05 < fall < lift < 0.4


def test_stage1_level_follows_the_load_bias_density(lib, scale, chosen):
    sizes, _, _ = chosen
    i5 = 100e-6 * scale["tt"]
    # a bias diode at the loads' density puts o1 at vcmi, a wider one below it
    total = size_ota.loads(sizes)
    matched = replace(sizes, pcm=replace(total, w_um=total.w_um * size_ota.I_REF * 2 / i5
                                         * scale["tt"]))
    level = size_ota.common_modes(lib, matched, "tt", scale, i5, 300e-6)
    assert level["o1"] == pytest.approx(level["vcmi"], abs=1e-9)
    wider = replace(matched, pcm=replace(matched.pcm, w_um=matched.pcm.w_um * 4))
    lower = size_ota.common_modes(lib, wider, "tt", scale, i5, 300e-6)
    assert 0.02 < level["o1"] - lower["o1"] < 0.25


def test_noise_violating_point_is_rejected(lib, scale):
    # a fast, lightly compensated shape puts most of the noise of stage 2 out
    noisy = size_ota.Choice(0.8, 0.6, 1.6, -1.2, 8e8, 12.0, 9.0, 11.0, 8.0, 0.3, 0.5, 0.2, 0.5,
                            0.05, 3.0)
    sizes = size_ota.design(lib, noisy, scale)
    fig = size_ota.figures(lib, sizes, scale)
    assert fig["noise"] > size_ota.NOISE_MAX
    assert "noise" in size_ota.misses(fig)
    power, margins = size_ota.Problem(lib).evaluate(size_ota.vector_of(noisy))
    assert margins[size_ota.CONSTRAINT_NAMES.index("noise")] > 0


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    path = tmp_path_factory.mktemp("searched") / "ota_sizes.spice"
    assert size_ota.main(["--output", str(path)]) == 0
    return path


@pytest.mark.xfail(strict=True, reason="the recorded point is the search's least violation: 282 uV "
                   "on the model against 235 (signoff/pending, design-script-search)")
def test_searched_design_meets_its_noise_limit(searched):
    sizes, _ = size_ota.read_sizes(searched)
    lib = devices.Library()
    fig = size_ota.figures(lib, sizes, size_ota.bias_scale(lib))
    assert fig["noise"] <= size_ota.NOISE_MAX


# ------------------------------------------------------------------------------
# Recorded point and the committed sizes
# ------------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason="the netlists keep the hand-tuned sizes, because the recorded "
                   "point's design misses rows that they meet (signoff/pending, design-script-search)")
def test_sizes_rebuilt_from_the_recorded_point_equal_the_committed_file(searched):
    assert searched.read_text() == size_ota.SIZES_FILE.read_text()


def test_recorded_point_names_its_status():
    _, status = size_ota.read_point(size_ota.POINT_FILE)
    assert status.startswith("feasible") or status.startswith("least violation")


def test_point_file_round_trip(tmp_path):
    path = tmp_path / "point.txt"
    size_ota.write_point(path, POINT, ["noise"])
    choice, status = size_ota.read_point(path)
    assert choice == POINT
    assert status == "least violation; misses noise"


@pytest.mark.parametrize("change, message", [("alpha      = ", "cannot read|not a number"),
                                             ("zeta", "cannot read")])
def test_garbled_point_file_fails(tmp_path, change, message):
    path = tmp_path / "point.txt"
    size_ota.write_point(path, POINT, [])
    text = path.read_text()
    if change == "zeta":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("zeta"))
        message = "no value for zeta"
    else:
        text = text.replace(change, change + "x")
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        size_ota.read_point(path)
    with pytest.raises(ValueError, match="no such file"):
        size_ota.read_point(tmp_path / "missing.txt")


def test_ncm_diode_is_one_sink_finger(searched):
    sizes, _ = size_ota.read_sizes(searched)
    assert sizes.ncm.ng == 1
    assert sizes.ncm.l_um == sizes.m10.l_um
    assert sizes.ncm.w_um * sizes.m10.ng == pytest.approx(sizes.m10.w_um, abs=1e-9)


def test_cmfb_dividers_of_the_model(lib, scale, chosen):
    _, _, fig = chosen
    assert fig["k"] >= size_ota.K_MIN
    # halving the sensing capacitors must pull k under the limit
    sizes, _, _ = chosen
    small = replace(sizes, cmfb2_sense=sizes.cmfb2_sense / 2)
    assert size_ota.figures(lib, small, scale)["k"] < size_ota.K_MIN


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, line", [("gmid_garbled.csv", 9), ("gmid_short_row.csv", 11),
                                        ("gmid_no_generator.csv", 1)])
def test_garbled_table_fails_naming_file_and_line(name, line):
    with pytest.raises(devices.TableError, match=rf"{name}:{line}:"):
        devices.Table(CASES / name)


def test_garbled_bias_table_fails_naming_file_and_line():
    with pytest.raises(devices.TableError, match=r"bias_garbled.csv:5:"):
        devices.read_bias(CASES / "bias_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(devices.TableError, match="no such table"):
        devices.Table(tmp_path / "nmos_tt.csv")
    with pytest.raises(devices.TableError, match="no such table"):
        devices.Library(tmp_path)


def test_garbled_sizes_file_fails(tmp_path, written):
    text = written.read_text()
    assert ".param ota_w8          = " in text
    text = text.replace(".param ota_w8          = ", ".param ota_w8 = 4x")
    bad = tmp_path / "ota_sizes.spice"
    bad.write_text(text)
    with pytest.raises(ValueError, match=r"ota_sizes.spice:\d+:"):
        size_ota.read_sizes(bad)
    with pytest.raises(ValueError, match="no such file"):
        size_ota.read_sizes(tmp_path / "missing.spice")
