"""Monte Carlo statistics against synthetic data of known spread, and the kit's runs."""

import json
import subprocess
import sys

import numpy as np
import pytest

from nilstar import corners, kit, mismatch, sizing, spice

from conftest import ROOT


def test_interval_covers_the_true_sigma_at_its_confidence():
    # a second calculation of the interval: its coverage over 4000 synthetic sets of 200
    generator = np.random.default_rng(5)
    below = above = 0
    trials = 4000
    for _ in range(trials):
        sigma = np.std(generator.normal(0.0, 1.0, 200), ddof=1)
        low, high = mismatch.sigma_interval(sigma, 199)
        below += high < 1.0
        above += low > 1.0
    # each tail holds 2.5 %; the binomial spread over 4000 sets is 0.25 %
    assert below / trials == pytest.approx(0.025, abs=0.008)
    assert above / trials == pytest.approx(0.025, abs=0.008)


def test_chi2_quantile_against_the_table():
    # chi-square quantiles of 100 dof, from the usual tables
    assert mismatch.chi2_quantile(0.975, 100) == pytest.approx(129.561, rel=1e-3)
    assert mismatch.chi2_quantile(0.025, 100) == pytest.approx(74.222, rel=1e-3)


def test_relative_sigma_of_synthetic_currents():
    generator = np.random.default_rng(7)
    currents = 2e-6 * (1 + 0.005 * generator.standard_normal(1000))
    sigma = mismatch.relative_sigma(currents)
    low, high = mismatch.sigma_interval(sigma, currents.size - 1)
    # one draw of 1000 has a standard error of 2.2 %, so 8 % is 3.5 of them
    assert sigma == pytest.approx(0.005, rel=0.08)
    assert low < sigma < high
    assert high / low == pytest.approx(1.093, abs=0.005)


def test_fit_of_exact_points_returns_the_coefficient():
    points = [(area, 5.856e-3 / np.sqrt(area), 199) for area in (2.0, 8.0, 50.0, 98.0)]
    fit = mismatch.fit_pelgrom(points)
    assert fit.avt == pytest.approx(5.856e-3)
    assert fit.dof == 4 * 199
    assert mismatch.log_slope(points) == pytest.approx(1.0)


def test_fit_of_synthetic_samples_holds_the_known_coefficient():
    generator = np.random.default_rng(11)
    points = []
    for area in (2.0, 8.0, 18.0, 50.0, 98.0):
        samples = generator.normal(0.0, 5.856e-3 / np.sqrt(area), 200)
        points.append((area, np.std(samples, ddof=1), 199))
    fit = mismatch.fit_pelgrom(points)
    # pooled over 995 dof the standard error is 2.2 %, and the interval about +-4.4 %
    assert fit.avt == pytest.approx(5.856e-3, rel=0.08)
    assert fit.high / fit.avt == pytest.approx(1.045, abs=0.005)


def test_agreement_just_inside_and_just_past_the_interval():
    fit = mismatch.Fit(avt=6.0e-3, low=5.8e-3, high=6.2e-3, dof=995)
    assert fit.holds(5.8e-3 * 1.0001) and fit.holds(6.2e-3 * 0.9999)
    assert not fit.holds(5.8e-3 * 0.9999)
    assert not fit.holds(6.2e-3 * 1.0001)


def geometry(width, length, sigma_vt):
    gm_over_i = 5.5
    return mismatch.Geometry(device=kit.PMOS, width=width, length=length, count=200, vgs=1.38, vds=0.4,
                             gm_over_i=gm_over_i, sigma_current=gm_over_i * sigma_vt,
                             sigma_current_low=0.0, sigma_current_high=0.0, sigma_vth=sigma_vt, seed=1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_geometry_in_both_orders(order):
    near = geometry(5.0, 10.0, 1.02 * 5.856e-3 / np.sqrt(50.0))
    low = geometry(1.0, 2.0, 0.90 * 5.856e-3 / np.sqrt(2.0))
    high = geometry(7.0, 14.0, 1.05 * 5.856e-3 / np.sqrt(98.0))
    assert mismatch.worst_geometry([near, low, high][::order]) is low
    assert mismatch.worst_geometry([near, high][::order]) is high


def write_instances(path, values):
    """A wrdata file of one operating point: an index column before every value."""
    path.write_text(" ".join(f"0 {value}" for value in values) + "\n")


def test_short_run_fails_with_device_and_geometry_named(tmp_path):
    write_instances(tmp_path / "mc.txt", [2e-6, 1e-5, 1.0] * 3)
    with pytest.raises(mismatch.MismatchError, match="pfet_01v8 W = 5 um L = 10 um: .*expected 24 columns"):
        mismatch.read_instances(tmp_path / "mc.txt", 4, "pfet_01v8 W = 5 um L = 10 um")


@pytest.mark.parametrize("bad,message", [("nan", "not a number"), (0.0, "no current")])
def test_nan_or_zero_current_fails(tmp_path, bad, message):
    write_instances(tmp_path / "mc.txt", [2e-6, 1e-5, 1.0, bad, 1e-5, 1.0])
    with pytest.raises(mismatch.MismatchError, match=f"lvt W = 1 um L = 1 um: .*{message}"):
        mismatch.read_instances(tmp_path / "mc.txt", 2, "lvt W = 1 um L = 1 um")
    write_instances(tmp_path / "unit.txt", [2e-6, bad])
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_currents(tmp_path / "unit.txt", 2, "unit")


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no data"):
        mismatch.read_instances(tmp_path / "absent.txt", 2, "pfet_01v8")
    (tmp_path / "mc.txt").write_text("0 2e-6 0 garbled\n")
    with pytest.raises(mismatch.MismatchError, match="unparsed"):
        mismatch.read_currents(tmp_path / "mc.txt", 2, "unit")


def test_device_without_a_kit_coefficient_fails(dac10, tmp_path):
    nokit = "sky130_fd_pr__nfet_nokit"
    with pytest.raises(kit.KitError, match="found 0"):
        mismatch.measure(dac10, tmp_path, types=[nokit], geometries={nokit: ((1.0, 1.0),)})
    assert not list(tmp_path.iterdir())


def test_fixed_seed_repeats_and_another_seed_differs(tmp_path, dac10):
    corner = corners.of(dac10)["tt"]
    jobs = [(mismatch.device_deck(kit.PMOS, 2.0, 4.0, 1.34, 0.4, 20, seed, corner, 1.8)[0], tmp_path / name,
             "mc", "mc", "mc.txt") for name, seed in (("first", 101), ("again", 101), ("other", 102))]
    first, again, other = (mismatch.read_instances(folder / "mc.txt", 20, "pfet_01v8")[0]
                           for folder in spice.cached_all(jobs))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert mismatch.relative_sigma(first) > 0.001


def test_kit_threshold_coefficients_lie_in_the_threshold_fits(dac10_sizing):
    for name in ("pfet_01v8", "pfet_01v8_lvt"):
        device = dac10_sizing.coefficients["devices"][name]
        assert device["avt_vth_low_mv_um"] <= device["avt_kit_mv_um"] <= device["avt_vth_high_mv_um"], name


def test_unit_measurement_decides_and_agrees_with_the_prediction(dac10_sizing):
    measured = dac10_sizing.measured
    # printed by nilstar build design/dac10.yaml (sizing.json): the unit's size and its Monte Carlo of
    # 1000 samples, whose upper bound 0.4653 % lies under the target of 0.4748 %
    size = dac10_sizing.size
    assert (size.cs_w, size.cs_l, size.cas_w, size.cas_l) == (5.425, 11.0, 6.595, 0.5)
    assert measured.count == 1000
    assert measured.sigma == pytest.approx(0.004449, rel=1e-3)
    assert measured.high == pytest.approx(0.004653, rel=1e-3)
    # the upper bound over 999 dof is sqrt(999 / 913.30) = 1.04587 times the estimate, 913.30 being the lower
    # 2.5 % point of chi-square (914.26 at 1000 dof in the tables, less about one per dof)
    assert measured.high / measured.sigma == pytest.approx(1.04587, abs=5e-4)
    # the prediction is the second opinion on the measured figure
    assert measured.sigma == pytest.approx(dac10_sizing.sigma_unit, rel=0.1)
    assert measured.mean_current == pytest.approx(2e-6, rel=0.02)


def fake_unit(sigma_of):
    def measure_unit(design, size, bias, workdir):
        sigma = sigma_of(size)
        return mismatch.UnitMeasurement(count=1000, sigma=sigma, low=0.96 * sigma, high=1.05 * sigma,
                                        mean_current=2e-6, seeds=(1,))
    return measure_unit


def test_sizing_grows_the_unit_from_the_measured_ratio(dac10, dac10_sizing, sizing_work, monkeypatch):
    # a unit 20 % worse than predicted at every size needs about 1.2^2 times the area once
    target = dac10_sizing.sigma_target
    monkeypatch.setattr(mismatch, "measure_unit",
                        fake_unit(lambda size: 1.2 * target * np.sqrt(50.0 / (size.cs_w * size.cs_l))))
    result = sizing.size_unit(dac10, sizing_work)
    assert len(result.attempts) == 2
    assert result.attempts[0].high > target >= result.attempts[1].high
    first, last = result.attempts
    assert last.cs_w * last.cs_l / (first.cs_w * first.cs_l) == pytest.approx(1.6, abs=0.25)


def test_sizing_refuses_a_unit_whose_bound_never_meets(dac10, dac10_sizing, sizing_work, monkeypatch):
    target = dac10_sizing.sigma_target
    monkeypatch.setattr(mismatch, "measure_unit", fake_unit(lambda size: 1.3 * target))
    # every size the loop tries fits within the swept source lengths, so all of them are tried
    with pytest.raises(sizing.SizingError,
                       match=rf"after {sizing.MAX_ATTEMPTS} sizes; the best is 0\.\d+ % at W = "):
        sizing.size_unit(dac10, sizing_work)


def test_mismatch_command_prints_json(sizing_work):
    result = subprocess.run([sys.executable, "-m", "nilstar", "mismatch", "design/dac10.yaml",
                             "--work", str(sizing_work), "--json"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout)
    assert set(figures["devices"]) == {"pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"}
    pfet = figures["devices"]["pfet_01v8"]
    assert len(pfet["geometries"]) >= 5
    assert min(g["area_um2"] for g in pfet["geometries"]) <= 2.5
    assert max(g["area_um2"] for g in pfet["geometries"]) >= 90
    assert all(g["samples"] >= 200 for device in figures["devices"].values() for g in device["geometries"])
    assert pfet["avt_kit_mv_um"] == pytest.approx(5.856)
    assert 4 < pfet["avt_fit_mv_um"] < 8
