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
import noise_bench  # noqa: E402
import ota_noise  # noqa: E402
import ota_report as report  # noqa: E402
import ota_search as search  # noqa: E402
import ota_sizing as sizing  # noqa: E402
import size_ota  # noqa: E402

# 90 nm example of the reference paper, Section 4
PAPER = dict(alpha=1.03, zeta=0.80, z1=2.67, z2=-2.03, wn=2.78e9)

# a design point inside the search bounds; its sizes go through the same
# rounding, writing and reading as the output of `make sizes`
POINT = sizing.Choice(alpha=1.5, zeta=0.7, z1=3.5, z2=-1.5, wn=5e8, gmid1=10.0, gmid3=7.0,
                      gmid6=10.0, gmid8=12.0, gmid10=9.0, l1=0.5, l3=0.5, l6=0.5, l7=0.3,
                      l8=0.3, l10=0.5, l_tail=1.0, o1_drop=0.025, cmi_ratio=4.0)


@pytest.fixture(scope="module")
def lib():
    return report.library()


@pytest.fixture(scope="module")
def scale(lib):
    return sizing.bias_scale(lib)


@pytest.fixture(scope="module")
def written(lib, scale, tmp_path_factory):
    sizes = sizing.design(lib, POINT, scale).snapped()
    path = tmp_path_factory.mktemp("sizes") / "ota_sizes.spice"
    report.write_sizes(path, sizes, POINT, report.figures(lib, sizes, scale))
    return path


@pytest.fixture(scope="module")
def chosen(lib, scale, written):
    sizes, point = report.read_sizes(written)
    return sizes, point, report.figures(lib, sizes, scale)


@pytest.fixture(scope="module")
def committed(lib, scale):
    sizes, _ = report.read_sizes(report.SIZES_FILE)
    return sizes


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


def test_spectral_noise_matches_the_white_integral():
    m = nmc.map_ideal(1.5, 0.7, 3.5, -1.5, 8e8, 1.4e-12, 0.9)
    amp = nmc.Amplifier(**m, cl=1.4e-12, beta=0.9, g1=4e-6, g2=3e-6, g3=60e-6)
    psd = [1e-22, 2e-22, 3e-22]
    wide = nmc.noise_grid(1e0, 1e13, 60)
    assert sum(nmc.spectral_noise(amp, [(w, 0.0) for w in psd], wide)) == \
        pytest.approx(amp.output_noise(psd), rel=2e-3)


def test_flicker_adds_its_integral_at_low_frequency():
    # with a flat transfer well above 1 kHz, 1/f from 1 kHz to 100 kHz adds
    # flicker x |H|^2 x ln(100), twice for the two sides
    m = nmc.map_ideal(1.5, 0.7, 3.5, -1.5, 8e8, 1.4e-12, 0.9)
    amp = nmc.Amplifier(**m, cl=1.4e-12, beta=0.9)
    freq = nmc.noise_grid(1e3, 1e5, 200)
    h = abs(amp.node_transfer([1e3])[0][0]) ** 2
    flicker = 1e-16
    assert nmc.spectral_noise(amp, [(0.0, flicker), (0, 0), (0, 0)], freq)[0] == \
        pytest.approx(2 * flicker * h * math.log(100), rel=1e-3)


def test_tables_carry_flicker_noise(lib):
    row = lib.table("nmos", "tt").at_density(1.0, 5.0)
    # the kit's 1 um NMOS has its flicker corner well above 100 kHz at 5 uA/um
    thermal = 4 * nmc.BOLTZMANN * 300.15 * row["gamma"] * row["gm_id"]
    corner = row["flicker_id"] * 1e-15 / thermal
    assert 1e5 < corner < 1e8
    # a shorter device of the same density is noisier in 1/f
    assert lib.table("nmos", "tt").at_density(0.3, 5.0)["flicker_id"] > row["flicker_id"]


# ------------------------------------------------------------------------------
# Noise model against the noise bench
# ------------------------------------------------------------------------------
def test_noise_model_within_5_percent_of_the_noise_bench():
    rows = ota_noise.compare()
    assert {corner for corner, _, _ in rows} == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    for corner, model, bench in rows:
        assert model["total"] == pytest.approx(bench["vn_uvrms"], rel=0.05), corner
        assert model["hold"] == pytest.approx(bench["hold_uvrms"], rel=0.05), corner
        assert model["sampled"] == pytest.approx(bench["sampled_uvrms"], rel=0.01), corner


def test_sampled_noise_at_bcs_capacitance(lib):
    assert math.sqrt(ota_noise.sampled_power(lib, "ff_hot")) * 1e6 == pytest.approx(110.5, abs=0.2)


def test_noise_record_of_other_sizes_fails(tmp_path):
    sizes = tmp_path / "ota_sizes.spice"
    sizes.write_text(report.SIZES_FILE.read_text() + "* changed\n")
    with pytest.raises(ValueError, match="other sizes"):
        ota_noise.calibration(sizes_file=sizes)


@pytest.mark.parametrize("change, message", [
    ("ss_hot          99.98", "cannot read|not a number"),
    ("# sizes sha256", "no sizes digest"),
    ("# generated by", "first line")])
def test_garbled_noise_record_fails(tmp_path, change, message):
    text = ota_noise.BENCH_FILE.read_text()
    if change.startswith("#"):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(change))
    else:
        text = text.replace(change, "ss_hot 99.98x")
    path = tmp_path / "noise_bench.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        ota_noise.read_bench(path)
    with pytest.raises(ValueError, match="no such file"):
        ota_noise.read_bench(tmp_path / "missing.txt")


def test_noise_bench_lines_are_parsed():
    text = "\n".join(
        f"noise {c} temp=125: op_check_mv=1.2, sampled_uvrms=10{i}, hold_uvrms=20{i}, "
        f"leakage_uvrms=3, off_switch_stationary_uvrms=9, vn_uvrms=30{i}"
        for i, c in enumerate(noise_bench.CORNERS))
    rows = noise_bench.parse(text)
    assert rows["ff_cold"]["vn_uvrms"] == 303.0
    assert rows["tt"]["hold_uvrms"] == 200.0
    # a corner that printed nothing fails
    with pytest.raises(ValueError, match="ss_cold"):
        noise_bench.parse("\n".join(line for line in text.splitlines() if "ss_cold" not in line))
    with pytest.raises(ValueError, match="no vn_uvrms"):
        noise_bench.parse(text.replace("vn_uvrms=300", "vn=300"))


def test_noise_violating_point_is_rejected(lib, scale):
    # a fast, lightly compensated shape puts most of the noise of stage 2 out
    noisy = replace(POINT, alpha=0.8, zeta=0.6, z1=1.6, z2=-1.2, wn=7.5e8, gmid1=12.0,
                    gmid3=9.0, gmid6=12.0, gmid8=11.0, gmid10=8.0, l1=0.3, l6=0.3, l8=0.2,
                    l7=0.2, o1_drop=0.05, cmi_ratio=3.0)
    sizes = sizing.design(lib, noisy, scale)
    fig = report.figures(lib, sizes, scale)
    assert fig["noise"]["total"] > search.NOISE_MAX
    assert "noise" in search.misses(fig)
    _, margins = search.Problem(lib).evaluate(search.vector_of(noisy))
    assert margins[search.CONSTRAINT_NAMES.index("noise")] > 0


# ------------------------------------------------------------------------------
# Slew rates and settling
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
    expected = report.T_EDGE + last_out
    assert report.two_regime_settling(slew, step, 1 / (2 * math.pi * tau), t_lin) == \
        pytest.approx(expected, abs=0.05e-9)


def test_cold_corner_slew_binds(chosen):
    _, _, fig = chosen
    assert fig["ss_cold"]["t_slew"] > fig["ss_hot"]["t_slew"]
    assert fig["ss_cold"]["t_slew"] > fig["tt"]["t_slew"]


def test_step_is_the_signal_alone(chosen):
    # the reset in track starts every hold from the common mode: half of the
    # 1 V differential step a side
    _, _, fig = chosen
    assert fig["ss_cold"]["t_slew"] == pytest.approx(0.5 / fig["ss_cold"]["slew"], rel=1e-12)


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
    # ignoring C1 and C2 moves the poles
    ideal = nmc.map_ideal(alpha, zeta, z1, z2, wn, 1.35e-12, 0.9)
    moved = nmc.Amplifier(**ideal, cl=1.35e-12, beta=0.9, c1=0.2e-12, c2=0.35e-12).poles()
    assert not np.allclose(moved, placed.poles(), rtol=0.02)


def test_sized_design_returns_the_chosen_poles(lib, scale, chosen):
    sizes, (alpha, zeta, z1, z2, wn), _ = chosen
    model = sizing.corner_model(lib, sizes, sizing.DESIGN_CORNER, scale).amplifier
    assert np.allclose(model.poles(), np.sort_complex(nmc.standard_poles(alpha, zeta, wn)),
                       rtol=0.01)
    assert np.allclose(model.zeros(), np.sort_complex(nmc.standard_zeros(z1, z2, zeta, wn)),
                       rtol=0.01)


def test_unrounded_design_returns_the_chosen_poles(lib, scale):
    sizes = sizing.design(lib, POINT, scale)
    model = sizing.corner_model(lib, sizes, sizing.DESIGN_CORNER, scale).amplifier
    expected = np.sort_complex(nmc.standard_poles(POINT.alpha, POINT.zeta, POINT.wn))
    assert np.allclose(model.poles(), expected, rtol=1e-4)


def test_open_loop_with_no_extra_load_is_the_transfer_function(committed, lib, scale):
    amp = sizing.corner_model(lib, committed, "tt", scale).amplifier
    freq = np.logspace(3, 10, 30)
    assert np.allclose(amp.open_loop_with(freq, np.zeros(30)), amp.response(freq), rtol=1e-9)


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------
def test_margin_of_a_two_pole_loop():
    # a0 / ((1 + s/p1)(1 + s/p2)) with p2 at the crossing gives 45 deg
    freq = np.logspace(3, 11, 801)
    p1, p2 = 1e4, 1e8
    a0 = p2 / p1 * math.sqrt(2)
    loop = a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    f0, pm = nmc.margin_of(freq, loop)
    assert f0 == pytest.approx(p2, rel=0.01)
    assert pm == pytest.approx(45.0, abs=0.3)
    assert all(math.isnan(v) for v in nmc.margin_of(freq, 0.5 * loop / a0))


def test_output_loop_alone_is_one_pole():
    # no compensation capacitors: k gm / (g + s C), crossing at k gm / (2 pi C)
    amp = nmc.Amplifier(gm1=1e-3, gm2=1e-3, gm3=5e-3, cm1=0.0, cm2=0.0, cl=2e-12, beta=0.9,
                        c1=0.1e-12, c2=0.1e-12)
    common = {"g1": 1e-5, "g2": 1e-3, "g3": 1e-4, "gm2": 0.0, "gm_ctl1": 1e-3,
              "gm_ctl2": 4e-3, "k1": 0.5, "k2": 0.5}
    freq = np.logspace(3, 11, 801)
    loops = nmc.common_mode_loops(amp, common, freq)
    f0, pm = nmc.margin_of(freq, loops["output"])
    omega = math.sqrt((0.5 * 4e-3) ** 2 - 1e-4 ** 2) / 2e-12
    assert f0 == pytest.approx(omega / (2 * math.pi), rel=0.01)
    assert pm == pytest.approx(180 - math.degrees(math.atan(omega * 2e-12 / 1e-4)), abs=0.3)
    assert abs(loops["stage1"][0]) == pytest.approx(0.5 * 1e-3 / 1e-5, rel=1e-3)


def test_pad_without_isolation_breaks_the_test_loop(committed, lib, scale, monkeypatch):
    model = sizing.corner_model(lib, committed, "ff_cold", scale)
    isolated = report.test_mode_margin(lib, model, "ff_cold")
    monkeypatch.setattr(sizing, "PAD_ISOLATION", 50.0)
    bare = report.test_mode_margin(lib, model, "ff_cold")
    assert isolated > 45 > bare


def test_cross_devices_raise_stage2_gain_until_it_latches(lib, scale, committed):
    plain = sizing.corner_model(lib, committed, "tt", scale)
    wider = replace(committed, m7x=replace(committed.m7, w_um=committed.m7.w_um * 1.1))
    boosted = sizing.corner_model(lib, wider, "tt", scale)
    assert boosted.amplifier.g2 < plain.amplifier.g2
    assert boosted.amplifier.dc_gain() > plain.amplifier.dc_gain()
    latched = replace(committed, m7x=replace(committed.m7, w_um=committed.m7.w_um * 2.0))
    fig = report.figures(lib, latched, scale)
    assert min(fig[c]["g2_share"] for c in report.CORNERS) < 0
    assert "stage2_conductance" in search.misses(fig)


# ------------------------------------------------------------------------------
# Bias and common-mode levels
# ------------------------------------------------------------------------------
def test_bias_current_falls_cold_and_rises_hot(scale):
    assert scale["tt"] == pytest.approx(1.0, abs=0.03)
    assert scale["ss_cold"] < 0.9 < 1.1 < scale["ss_hot"]


def test_vcmi_of_the_simulated_replica_is_the_table_value(lib):
    for corner in devices.CORNER_NAMES:
        bias = lib.bias[corner]
        same = sizing.Device("nmos", bias["cmi_l"], bias["cmi_w"])
        assert sizing.vcmi_level(lib, corner, same) == pytest.approx(bias["vcmi"], abs=1e-12)
        # four times the density lifts vcmi by more than a quarter of it lowers
        # it, as it must above weak inversion
        narrow = sizing.Device("nmos", bias["cmi_l"], bias["cmi_w"] / 4)
        wide = sizing.Device("nmos", bias["cmi_l"], bias["cmi_w"] * 4)
        lift = sizing.vcmi_level(lib, corner, narrow) - bias["vcmi"]
        fall = bias["vcmi"] - sizing.vcmi_level(lib, corner, wide)
        assert 0.05 < fall < lift < 0.4


def test_stage1_level_follows_the_load_bias_density(lib, scale, chosen):
    sizes, _, _ = chosen
    i5 = 100e-6 * scale["tt"]
    # a bias diode at the loads' density puts o1 at vcmi, a wider one below it
    total = sizes.load()
    matched = replace(sizes, pcm=replace(total, w_um=total.w_um * sizing.I_REF * 2 / i5
                                         * scale["tt"]))
    level = sizing.common_modes(lib, matched, "tt", scale, i5, 300e-6)
    assert level["o1"] == pytest.approx(level["vcmi"], abs=1e-9)
    wider = replace(matched, pcm=replace(matched.pcm, w_um=matched.pcm.w_um * 4))
    lower = sizing.common_modes(lib, wider, "tt", scale, i5, 300e-6)
    assert 0.02 < level["o1"] - lower["o1"] < 0.25


def test_reset_switches_load_the_internal_nodes(lib):
    for switches in (sizing.FIXED.reset1, sizing.FIXED.reset2, sizing.FIXED.reset3):
        c = sum(sizing.off_capacitance(lib, dict(size, kind=kind), "tt") for kind, size in switches)
        assert 5e-15 < c < 80e-15


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def test_point_that_fails_to_bias_is_penalised(lib, monkeypatch):
    problem = search.Problem(lib)
    # short sinks in strong inversion: a finger under the minimum width
    bad = search.vector_of(replace(POINT, gmid10=3.0, l10=0.13))
    with pytest.raises(sizing.SizingError, match="sink finger"):
        sizing.design(lib, search.choice_of(bad), problem.scale, iterations=20)
    power, margins = problem.run(bad)
    assert problem.failures == 1
    assert np.all(margins >= search.PENALTY)

    # whatever a trial point raises stays inside the search, graded by the step
    def broken(*args, **kwargs):
        raise ZeroDivisionError("trial")
    monkeypatch.setattr(report, "figures", broken)
    _, late = problem.run(search.vector_of(POINT))
    assert problem.failures == 2
    assert np.all(np.isfinite(late)) and np.all(late < margins)


def test_nearest_point_of_the_committed_sizes(lib, scale, committed):
    choice = search.fit_choice(lib, committed, scale)
    x = search.vector_of(choice)
    low, high = np.array(search.BOUNDS, dtype=float).T
    assert np.all((low <= x) & (x <= high))
    rebuilt = sizing.design(lib, search.choice_of(x), scale)
    gm = [sizing.corner_model(lib, s, sizing.DESIGN_CORNER, scale).amplifier
          for s in (committed, rebuilt)]
    for name in ("gm1", "gm2", "gm3"):
        assert getattr(gm[1], name) == pytest.approx(getattr(gm[0], name), rel=0.15), name
    assert rebuilt.m1.l_um == committed.m1.l_um and rebuilt.m7.l_um == committed.m7.l_um


def test_constraints_are_the_specification_rows():
    assert search.T_SETTLE_MAX == 34e-9 and search.GAIN_MIN == 71.0
    assert search.NOISE_MAX == 285e-6 and search.PM_MIN == 58.0
    assert search.CM_PM_MIN == 45.0 and search.OUT_CM_MAX == 10e-3
    assert search.POWER_IP_MAX == 3.5e-3
    assert len(search.CONSTRAINT_NAMES) == 12


# ------------------------------------------------------------------------------
# Sizes file and netlists
# ------------------------------------------------------------------------------
def test_sizes_file_carries_exactly_the_netlist_parameters(lib, scale):
    used = (sizing.netlist_parameters(ROOT / "ip" / "sh_ota.spice")
            | sizing.netlist_parameters(ROOT / "ip" / "sh_bias.spice"))
    topology = sizing.Topology.of_netlist()
    assert report.parameter_names(topology) == used


@pytest.mark.parametrize("topology", [sizing.Topology(1.15, 0.25, 0.25), sizing.Topology()])
def test_topology_options_write_their_parameters(lib, scale, tmp_path, topology):
    sizes = sizing.design(lib, POINT, scale, topology).snapped()
    path = tmp_path / "ota_sizes.spice"
    report.write_sizes(path, sizes, POINT, report.figures(lib, sizes, scale))
    written = set()
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            written.add(line.split()[1])
    assert written == report.parameter_names(topology)
    back, _ = report.read_sizes(path)
    assert back.cross_ratio == pytest.approx(topology.cross_ratio, rel=0.01)
    assert (back.m10f is None) == (not topology.sink_split)


def test_topology_is_read_from_a_netlist(tmp_path):
    text = (ROOT / "ip" / "sh_ota.spice").read_text()
    path = tmp_path / "sh_ota.spice"
    path.write_text(text.replace("w={ota_w7} l={ota_l7} ng={ota_ng7}  $ cancels xm7a",
                                 "w={ota_w7x} l={ota_l7} ng={ota_ng7}  $ cancels xm7a"))
    assert sizing.Topology.of_netlist(path).cross
    assert not sizing.Topology.of_netlist(path).sink_split


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    path = tmp_path_factory.mktemp("searched") / "ota_sizes.spice"
    return size_ota.main(["--output", str(path)]), path


@pytest.mark.xfail(strict=True, reason="no searched point meets every constraint yet "
                   "(signoff/pending, design-script-search)")
def test_searched_design_meets_its_noise_limit(searched):
    code, path = searched
    assert code == 0
    sizes, _ = report.read_sizes(path)
    lib = report.library()
    fig = report.figures(lib, sizes, sizing.bias_scale(lib))
    assert fig["noise"]["total"] <= search.NOISE_MAX


@pytest.mark.xfail(strict=True, reason="the netlists keep the hand-tuned sizes until a searched "
                   "point is chosen (signoff/pending, design-script-search)")
def test_sizes_rebuilt_from_the_recorded_point_equal_the_committed_file(searched):
    code, path = searched
    assert code == 0
    assert path.read_text() == report.SIZES_FILE.read_text()


def test_recorded_point_names_its_status():
    _, _, status = report.read_point(report.POINT_FILE)
    assert status.startswith("feasible") or status.startswith("least violation")


def test_point_file_round_trip(tmp_path):
    path = tmp_path / "point.txt"
    topology = sizing.Topology(1.15, 0.25, 1.0)
    report.write_point(path, POINT, topology, ["noise"])
    choice, back, status = report.read_point(path)
    assert choice == POINT
    assert back == topology
    assert status == "least violation; misses noise"


@pytest.mark.parametrize("change, message", [("alpha        = ", "cannot read|not a number"),
                                             ("zeta", "no value for zeta")])
def test_garbled_point_file_fails(tmp_path, change, message):
    path = tmp_path / "point.txt"
    report.write_point(path, POINT, sizing.Topology(), [])
    text = path.read_text()
    if change == "zeta":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("zeta"))
    else:
        text = text.replace(change, change + "x")
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        report.read_point(path)
    with pytest.raises(ValueError, match="no such file"):
        report.read_point(tmp_path / "missing.txt")


def test_ncm_diode_is_one_sink_finger(chosen):
    sizes, _, _ = chosen
    assert sizes.ncm.ng == 1
    assert sizes.ncm.l_um == sizes.m10.l_um
    assert sizes.ncm.w_um * sizes.m10.ng == pytest.approx(sizes.m10.w_um, abs=1e-9)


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
        report.read_sizes(bad)
    with pytest.raises(ValueError, match="no such file"):
        report.read_sizes(tmp_path / "missing.spice")
