# ============================================================================
#  test_confirm.py   agreement of predictions and pending rows
# ============================================================================

import math
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from canned import Canned, figures, numbered
from cutmargin import CutmarginError
from cutmargin.calibrate import sampling_band
from cutmargin.cell import load_cell, load_sizing
from cutmargin.cli import predictor
from cutmargin.confirm import (MISMATCH_BENCHES, Row, check_pending, listed_error, mismatch_plan, mismatch_row,
                               mismatch_rows, parse_figures, pending_keys, pending_rows)
from cutmargin.kit import Corner, load_corners
from cutmargin.model import DeviceTable, Params, SizeFit
from cutmargin.runner import BASE_SEED, Outcome
from cutmargin.sizer import Predictor, load_spec
from cutmargin.spread import Part, Spread, minimum_spread, sigma_band
from netlists import typed_netlist

ROOT = Path(__file__).resolve().parents[1]


def row(predicted, simulated, figure="hsnm_mv", corner="tt"):
    return Row("cm6t", corner, figure, predicted, simulated)


# ----------------------------------------------------------------------------
#  Agreement
# ----------------------------------------------------------------------------

def test_agreement_just_inside_and_just_past():
    assert row(120.0, 100.0).agrees and row(80.0, 100.0).agrees
    assert not row(120.1, 100.0).agrees and not row(79.9, 100.0).agrees


def test_zero_in_ngspice_is_a_miss():
    assert not row(5.0, 0.0).agrees and not row(-5.0, 0.0).agrees
    assert row(0.0, 0.0).agrees


def test_error_sign_follows_prediction():
    assert row(130.0, 100.0).error == pytest.approx(0.3)
    assert row(70.0, 100.0).error == pytest.approx(-0.3)


# ----------------------------------------------------------------------------
#  Pending rows
# ----------------------------------------------------------------------------

def listed(key, error):
    return (key, f"predicted 1.0 mV against 1.0 mV in ngspice ({error}), build/confirm/cm6t.csv")


def test_miss_with_its_row_passes():
    rows = [row(100.0, 100.0), row(150.0, 100.0, corner="ff_hot")]
    assert check_pending(rows, [listed("cutmargin:agreement:hsnm_mv/cm6t/ff_hot", "+50.0%")]) == []


def test_miss_without_row_fails():
    problems = check_pending([row(150.0, 100.0, corner="ff_hot")], [])
    assert len(problems) == 1 and "no pending row" in problems[0]


def test_row_without_miss_fails():
    problems = check_pending([row(101.0, 100.0)], [listed("cutmargin:agreement:hsnm_mv/cm6t/tt", "+30.0%")])
    assert len(problems) == 1 and "remove the row" in problems[0]


def test_wide_row_over_the_run_fails():
    problems = check_pending([row(150.0, 100.0)], [("cutmargin:agreement:*", "not built yet")])
    assert any("narrow it" in problem for problem in problems)
    assert any("no pending row" in problem for problem in problems)


def test_rows_of_other_items_are_left_alone():
    pending = [("cutmargin:agreement:sigma_vt/*", "not built yet"),
               listed("cutmargin:agreement:hsnm_mv/cm10t/tt", "+30.0%"), ("cutmargin:cell:cm6t", "not built yet")]
    assert check_pending([row(100.0, 100.0)], pending) == []


# ----------------------------------------------------------------------------
#  Error a row was listed at
# ----------------------------------------------------------------------------

KEY = "cutmargin:agreement:wti_ua/cm6t/tt"


@pytest.mark.parametrize("simulated", [100.0 / (1 - 0.265 + 0.0099), 100.0 / (1 - 0.265 - 0.0099)])
def test_miss_within_a_point_of_its_row_passes(simulated):
    # predicted 100 against simulated gives -26.5% plus or minus 0.99 points
    assert check_pending([row(100.0, simulated, figure="wti_ua")], [listed(KEY, "-26.5%")]) == []


@pytest.mark.parametrize("simulated", [100.0 / (1 - 0.265 + 0.0101), 100.0 / (1 - 0.265 - 0.0101),
                                       100.0 / (1 - 0.656)])
def test_miss_moved_past_a_point_fails(simulated):
    problems = check_pending([row(100.0, simulated, figure="wti_ua")], [listed(KEY, "-26.5%")])
    assert len(problems) == 1 and "listed at -26.5%" in problems[0]


@pytest.mark.parametrize("listed_at, predicted", [("-26.5%", 126.5), ("+26.5%", 73.5)])
def test_miss_of_the_other_sign_fails(listed_at, predicted):
    problems = check_pending([row(predicted, 100.0, figure="wti_ua")], [listed(KEY, listed_at)])
    assert len(problems) == 1 and f"listed at {listed_at[0]}26.5%" in problems[0]


def test_row_without_listed_error_fails():
    problems = check_pending([row(126.5, 100.0, figure="wti_ua")], [(KEY, "predicted too high")])
    assert len(problems) == 1 and "gives no error" in problems[0]


def test_listed_error_read():
    assert listed_error("predicted 250 mV against 200 mV in ngspice (+25.0%), build/x.csv") == 25.0
    assert listed_error("(-26.5%) twice (-26.5%)") is None
    assert listed_error("no figure") is None


# ----------------------------------------------------------------------------
#  Input files
# ----------------------------------------------------------------------------

def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cutmargin:cell:cm6t     not built yet\n\ncm10t:spec:pattern*  not built yet\n")
    assert pending_keys(path) == ["cutmargin:cell:cm6t", "cm10t:spec:pattern*"]
    assert pending_rows(path)[1] == ("cm10t:spec:pattern*", "not built yet")


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cutmargin:cell:cm6t\n")
    with pytest.raises(CutmarginError):
        pending_keys(path)


def test_pending_missing_fails(tmp_path):
    with pytest.raises(CutmarginError):
        pending_keys(tmp_path / "none")


def test_figures_parsed():
    assert parse_figures("hsnm_upper_left_mv = 704.95\nhsnm_mv = 704.95\n", "log") == \
        {"hsnm_upper_left_mv": 704.95, "hsnm_mv": 704.95}


@pytest.mark.parametrize("text", ["hsnm_mv: 704.95\n", "hsnm_mv = seven\n", "warning from ngspice\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(CutmarginError):
        parse_figures(text, "log")


# ----------------------------------------------------------------------------
#  Testbenches of each cell
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["cm10t", "cm6t"])
def test_each_figure_runs_the_cells_own_testbenches(cell):
    from cutmargin.confirm import BENCHES, bench_arguments
    for figure in BENCHES:
        paths = [argument for argument in bench_arguments(cell, figure) if argument.endswith(".spice")]
        assert paths and all(path.startswith(f"build/benches/{cell}_") for path in paths)


# ----------------------------------------------------------------------------
#  Bands of a figure under mismatch
# ----------------------------------------------------------------------------

def made_spread(nominal=0.40, shift=-0.018, sigma=0.016, kurtosis=3.0):
    """Spread of an RSNM in V with the given shift from nominal, sigma and kurtosis."""
    return Spread(mean=nominal + shift, sigma=sigma, skew=0.0, kurtosis=kurtosis, quantile=0.0,
                  nominal=nominal, parts=())


def test_sigma_band_of_a_normal_figure_at_200_samples():
    low, high = sigma_band(200, 3.0)
    assert (low, high) == pytest.approx((0.872, 1.130), abs=0.001)
    assert (low, high) == pytest.approx(sampling_band(200, 0.99), rel=1e-9)


def test_sigma_band_widens_with_the_kurtosis_of_the_rsnm_shape():
    # kurtosis of RSNM at tt at the sizes of sizing/cm10t.toml
    low, high = sigma_band(200, 3.52)
    assert (low, high) == pytest.approx((0.857, 1.146), abs=0.001)
    assert sigma_band(40, 3.0)[0] < low and sigma_band(40, 3.0)[1] > high


@pytest.mark.parametrize("count, kurtosis", [(1, 3.0), (200, 0.5), (200, math.nan)])
def test_sigma_band_without_a_spread_fails(count, kurtosis):
    with pytest.raises(CutmarginError):
        sigma_band(count, kurtosis)


def sigma_row(simulated, count=200, kurtosis=3.0):
    return mismatch_row("cm10t", "sf_hot", "sigma_rsnm_mv", made_spread(kurtosis=kurtosis), count, simulated)


@pytest.mark.parametrize("kurtosis", [3.0, 3.52])
def test_sigma_just_inside_and_just_past_each_edge(kurtosis):
    low, high = sigma_band(200, kurtosis)
    assert sigma_row(16.0 * low + 0.01, kurtosis=kurtosis).agrees
    assert sigma_row(16.0 * high - 0.01, kurtosis=kurtosis).agrees
    assert not sigma_row(16.0 * low - 0.01, kurtosis=kurtosis).agrees
    assert not sigma_row(16.0 * high + 0.01, kurtosis=kurtosis).agrees


def test_sigma_band_is_not_the_twenty_percent():
    assert sigma_row(13.6).predicted == pytest.approx(16.0)
    assert abs(sigma_row(13.6).error) < 0.20 and not sigma_row(13.6).agrees


def test_zero_predicted_sigma_misses():
    row = mismatch_row("cm10t", "tt", "sigma_rsnm_mv", made_spread(sigma=0.0), 200, 5.0)
    assert not row.agrees


def shift_row(simulated, count=200):
    return mismatch_row("cm10t", "sf_hot", "shift_rsnm_mv", made_spread(), count, simulated)


def test_shift_band_is_the_sampling_width_of_the_mean_plus_twenty_percent():
    # 2.5758 * 16 mV / sqrt(200) + 0.2 * 18 mV
    assert shift_row(-18.0).band == pytest.approx((-18.0 - 6.514, -18.0 + 6.514), abs=0.001)
    assert shift_row(-18.0, count=40).band[1] - shift_row(-18.0, count=40).band[0] > 2 * 6.514


def test_shift_just_inside_and_just_past_each_edge():
    assert shift_row(-24.50).agrees and shift_row(-11.50).agrees
    assert not shift_row(-24.53).agrees and not shift_row(-11.48).agrees


def test_shift_band_holds_a_rise_as_well():
    rise = mismatch_row("cm10t", "tt", "shift_wti_ua", made_spread(nominal=20e-6, shift=1e-6, sigma=1.4e-6),
                        200, 1.0)
    assert rise.predicted == pytest.approx(1.0) and rise.band[0] < 1.0 < rise.band[1] and rise.agrees


def test_mean_minus_three_sigma_row_holds_the_twenty_percent():
    row = mismatch_row("cm10t", "tt", "mc_rsnm_mv", made_spread(), 200, 430.0)
    assert row.predicted == pytest.approx(382.0 - 48.0) and row.band is None
    assert not row.agrees and mismatch_row("cm10t", "tt", "mc_rsnm_mv", made_spread(), 200, 410.0).agrees


@pytest.mark.parametrize("simulated", [math.nan, math.inf])
def test_sample_value_that_is_no_number_misses(simulated):
    assert not shift_row(simulated).agrees and not sigma_row(simulated).agrees


@pytest.mark.parametrize("first, second", [(0.40, 0.30), (0.30, 0.40)])
def test_unequal_lobes_in_either_order_give_the_shift_from_the_smaller(first, second):
    parts = (Part(first, (0.02, 0.0)), Part(second, (0.0, 0.02)))
    spread = minimum_spread(*parts)
    row = mismatch_row("cm10t", "tt", "shift_rsnm_mv", spread, 200, 0.0)
    assert spread.nominal == pytest.approx(0.30)
    assert -1.0 < row.predicted < 0.0
    assert mismatch_row("cm10t", "tt", "sigma_rsnm_mv", spread, 200, 0.0).predicted == pytest.approx(20.0, rel=0.01)


# ----------------------------------------------------------------------------
#  Corners of the figures under mismatch
# ----------------------------------------------------------------------------

def spec_plan(cell_name):
    cell = load_cell(ROOT / "cells" / f"{cell_name}.toml")
    corners = load_corners(ROOT / "signoff" / "cm10t.limits.toml")
    plan = mismatch_plan(load_spec(ROOT / "specs" / f"{cell_name}.toml", cell, corners), corners)
    return [(corner.name, figure) for corner, figure in plan]


def test_cm10t_runs_rsnm_at_sf_hot_and_wti_at_sf_cold_from_its_spec():
    assert spec_plan("cm10t") == [("tt", "hsnm_mc_mv"), ("tt", "rsnm_mc_mv"), ("tt", "wti_mc_ua"),
                                  ("sf_cold", "wti_mc_ua"), ("sf_hot", "rsnm_mc_mv")]


def test_every_figure_runs_at_tt_without_a_target():
    assert mismatch_plan([], [Corner("ss_hot", "ss", 1.8, 125.0), Corner("tt", "tt", 1.8, 27.0)]) == \
        [(Corner("tt", "tt", 1.8, 27.0), figure) for figure in MISMATCH_BENCHES]


def test_corners_without_tt_fail():
    with pytest.raises(CutmarginError, match="no tt"):
        mismatch_plan([], [Corner("ss_hot", "ss", 1.8, 125.0)])


# ----------------------------------------------------------------------------
#  Rows of mismatch samples
# ----------------------------------------------------------------------------

def sample_inputs(tmp_path, monkeypatch):
    """cm6t, its netlist and sizes, a model of made-up devices and the tt corner."""
    monkeypatch.chdir(ROOT)
    assert (ROOT / "build" / "benches" / "cm6t_hsnm.spice").is_file(), "run make benches"
    cell = load_cell(ROOT / "cells" / "cm6t.toml")
    sizes = load_sizing(ROOT / "sizing" / "cm6t.toml", cell)
    netlist = tmp_path / "cm6t.spice"
    netlist.write_text(typed_netlist(cell, sizes))
    nmos = Params(vt0=0.5, n=1.3, kp=300e-6, theta=0.5, eta=0.02, lam=0.1)
    pmos = Params(vt0=0.5, n=1.3, kp=75e-6, theta=0.3, eta=0.02, lam=0.1)
    tables = {"nfet_01v8": DeviceTable("nfet_01v8", 27.0, [SizeFit(0.42, 0.15, nmos)]),
              "pfet_01v8": DeviceTable("pfet_01v8", 27.0, [SizeFit(0.42, 0.15, pmos)])}
    predictor = Predictor(cell, lambda corner: tables, lambda device, w, l: 0.01)
    return cell, netlist, sizes, predictor, Corner("tt", "tt", 1.8, 27.0)


PLAN = ("hsnm_mc_mv", "wti_mc_ua")


def sample_rows(tmp_path, monkeypatch, executor, count=5):
    cell, netlist, sizes, predictor, corner = sample_inputs(tmp_path, monkeypatch)
    plan = [(corner, figure) for figure in PLAN]
    return mismatch_rows(cell, netlist, sizes, predictor, plan, count, tmp_path / "run", executor=executor,
                         workers=1)


def test_mismatch_rows_take_every_sample_and_the_nominal_run(tmp_path, monkeypatch):
    rows = sample_rows(tmp_path, monkeypatch, Canned())
    assert [found.figure for found in rows] == [f"{kind}_{stem}" for stem in ("hsnm_mv", "wti_ua")
                                               for kind in ("shift", "sigma", "mc")]
    values = [figures("hsnm/tt", BASE_SEED + k)["snm_mv"] for k in range(5)]
    nominal = figures("hsnm/tt", None)["snm_mv"]
    assert rows[0].simulated == pytest.approx(np.mean(values) - nominal)
    assert rows[1].simulated == pytest.approx(np.std(values, ddof=1))
    assert rows[2].simulated == pytest.approx(np.mean(values) - 3.0 * np.std(values, ddof=1))
    wti = [figures("ncurve/tt", BASE_SEED + k)["wti_ua"] for k in range(5)]
    assert rows[4].simulated == pytest.approx(np.std(wti, ddof=1))
    assert all(found.key.endswith("/cm6t/tt") for found in rows)


class Lobes(Canned):
    """Samples whose lobes are unequal, the smaller lobe alternating from sample to sample."""

    def submit(self, function, session, base):
        future = Future()
        outcomes = []
        for job in session.jobs:
            for instance in range(job.samples):
                sample = 0 if job.seed is None else numbered(job, instance) - BASE_SEED
                lobes = (300.0 + 3.0 * sample, 340.0 - 5.0 * sample)
                if sample % 2:
                    lobes = lobes[::-1]
                found = figures(job.key, None if job.seed is None else numbered(job, instance))
                if job.key.startswith("hsnm/"):
                    found = {"upper_left_mv": lobes[0], "lower_right_mv": lobes[1], "snm_mv": min(lobes)}
                outcomes.append(Outcome(job.sample_key(instance), figures=found, seed=job.seed, instance=instance,
                                        instances=job.instances))
        future.set_result(outcomes)
        return future


def test_sample_figure_is_the_smaller_lobe_in_either_order(tmp_path, monkeypatch):
    rows = sample_rows(tmp_path, monkeypatch, Lobes(), count=6)
    smaller = [min(300.0 + 3.0 * k, 340.0 - 5.0 * k) for k in range(6)]
    assert rows[0].simulated == pytest.approx(np.mean(smaller) - 300.0)
    assert rows[1].simulated == pytest.approx(np.std(smaller, ddof=1))


@pytest.mark.parametrize("failing", [{1000}, {1004}, {1001, 1003}, {None}])
def test_failed_run_fails_its_rows(tmp_path, monkeypatch, failing):
    rows = sample_rows(tmp_path, monkeypatch, Canned(failing))
    assert len(rows) == 6 and not any(found.agrees for found in rows)
    assert all(found.failed and math.isnan(found.simulated) for found in rows)
    text = "the nominal run failed" if None in failing else f"{len(failing)} of 5 samples failed: sample"
    assert all(found.failed.startswith(text) for found in rows)


class Without(Canned):
    """Outcomes without one figure, in the samples or in the nominal runs."""

    def __init__(self, name, nominal):
        super().__init__()
        self.name, self.nominal = name, nominal

    def submit(self, function, session, base):
        future = super().submit(function, session, base)
        for outcome in future.result():
            if (outcome.key.endswith("/nominal")) == self.nominal:
                outcome.figures.pop(self.name, None)
        return future


@pytest.mark.parametrize("name, nominal", [("snm_mv", False), ("snm_mv", True), ("wti_ua", False)])
def test_missing_figure_fails(tmp_path, monkeypatch, name, nominal):
    with pytest.raises(CutmarginError, match=f"gave {name}"):
        sample_rows(tmp_path, monkeypatch, Without(name, nominal))


def test_failed_row_fails_the_pending_check_with_or_without_its_row():
    failed = Row("cm10t", "sf_hot", "sigma_rsnm_mv", 16.0, math.nan, (14.0, 18.0), "3 of 200 samples failed")
    key = "cutmargin:agreement:sigma_rsnm_mv/cm10t/sf_hot"
    for pending in ([], [(key, "predicted 16.0 mV against 13.0 mV in ngspice (+23.1%)")]):
        problems = check_pending([failed], pending)
        assert len(problems) == 1 and "failed" in problems[0]


# ----------------------------------------------------------------------------
#  Pending rows of figures under mismatch
# ----------------------------------------------------------------------------

def test_sigma_miss_listed_with_its_error_over_its_count_passes():
    miss = sigma_row(12.0)
    assert not miss.agrees and miss.key == "cutmargin:agreement:sigma_rsnm_mv/cm10t/sf_hot"
    assert check_pending([miss], [(miss.key, "predicted 16.00 mV against 12.00 mV (+33.3%) over 200 samples")]) == []
    problems = check_pending([miss], [])
    assert len(problems) == 1 and "misses by +33.3% over 200 samples and has no pending row" in problems[0]


def test_sample_row_listed_without_its_count_fails():
    problems = check_pending([sigma_row(12.0)], [(sigma_row(12.0).key, "(+33.3%)")])
    assert len(problems) == 1 and "gives no error it was listed at, as (+25.0%) over 200 samples" in problems[0]


@pytest.mark.parametrize("reason", ["(+45.0%) over 40 samples, (+33.3%) over 200 samples",
                                    "(+33.3%) over 200 samples, (+45.0%) over 40 samples"])
@pytest.mark.parametrize("count, simulated", [(200, 12.0), (40, 16.0 / 1.45)])
def test_sample_row_listed_at_both_counts_holds_each(reason, count, simulated):
    miss = sigma_row(simulated, count=count)
    assert not miss.agrees
    assert check_pending([miss], [(miss.key, reason)]) == []


def test_sample_row_listed_at_another_count_needs_agreement_at_this_one():
    reason = "(+35.0%) over 40 samples"
    assert check_pending([sigma_row(15.0)], [(sigma_row(15.0).key, reason)]) == []
    problems = check_pending([sigma_row(12.0)], [(sigma_row(12.0).key, reason)])
    assert len(problems) == 1 and "gives no error over 200 samples" in problems[0]


def test_sample_row_listed_at_its_count_but_agreeing_fails():
    problems = check_pending([sigma_row(15.0)], [(sigma_row(15.0).key, "(+6.7%) over 200 samples")])
    assert len(problems) == 1 and "remove the row or its error over 200 samples" in problems[0]


def test_shift_row_pending_but_agreeing_fails():
    problems = check_pending([shift_row(-18.0)], [(shift_row(-18.0).key, "(+5.0%)")])
    assert len(problems) == 1 and "remove the row" in problems[0]


@pytest.mark.parametrize("wide", ["cutmargin:agreement:*/*/sf_*", "cutmargin:agreement:*"])
def test_wide_row_over_a_skewed_mismatch_row_fails(wide):
    problems = check_pending([shift_row(-18.0)], [(wide, "not built yet")])
    assert len(problems) == 1 and "narrow it" in problems[0]



# ----------------------------------------------------------------------------
#  Mismatch samples in ngspice
# ----------------------------------------------------------------------------

def test_eight_samples_of_wti_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert (ROOT / "build" / "benches" / "cm10t_ncurve.spice").is_file(), "run make benches"
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    sizes = load_sizing(ROOT / "sizing" / "cm10t.toml", cell)
    netlist = tmp_path / "cm10t.spice"
    netlist.write_text(typed_netlist(cell, sizes))
    model = predictor(cell, ROOT / "tests" / "cases" / "calibration")
    corner = Corner("tt", "tt", 1.8, 27.0)
    rows = mismatch_rows(cell, netlist, sizes, model, [(corner, "wti_mc_ua")], 8, tmp_path / "run", workers=2)
    assert [found.figure for found in rows] == ["shift_wti_ua", "sigma_wti_ua", "mc_wti_ua"]
    assert all(math.isfinite(found.simulated) and not found.failed for found in rows)
    nominal = rows[2].simulated - rows[0].simulated + 3.0 * rows[1].simulated
    assert nominal == pytest.approx(model.value("wti_ua", sizes, corner), rel=0.20)
