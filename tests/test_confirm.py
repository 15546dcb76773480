# ============================================================================
#  test_confirm.py   agreement of predictions and pending rows
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from canned import Canned, figures
from cutmargin import CutmarginError
from cutmargin.cell import load_cell, load_sizing
from cutmargin.confirm import Row, check_pending, listed_error, parse_figures, pending_keys, pending_rows, sigma_rows
from cutmargin.kit import Corner
from cutmargin.model import DeviceTable, Params, SizeFit
from cutmargin.runner import BASE_SEED
from cutmargin.sizer import Predictor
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
#  Sampling band of a sigma
# ----------------------------------------------------------------------------

BAND = (0.87, 1.13)


def sigma_row(predicted, simulated):
    return Row("cm10t", "tt", "sigma_hsnm_upper_left_mv", predicted, simulated, BAND)


def test_sigma_just_inside_band_agrees():
    assert sigma_row(10.0, 8.71).agrees and sigma_row(10.0, 11.29).agrees


def test_sigma_just_past_band_misses():
    assert not sigma_row(10.0, 8.69).agrees and not sigma_row(10.0, 11.31).agrees


def test_sigma_band_is_not_the_twenty_percent():
    assert row(10.0, 8.5).agrees and not sigma_row(10.0, 8.5).agrees


def test_zero_predicted_sigma_misses():
    assert not sigma_row(0.0, 5.0).agrees


# ----------------------------------------------------------------------------
#  Sigma rows of mismatch samples
# ----------------------------------------------------------------------------

def sigma_inputs(tmp_path, monkeypatch):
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


def test_sigma_rows_take_the_spread_of_every_sample(tmp_path, monkeypatch):
    cell, netlist, sizes, predictor, corner = sigma_inputs(tmp_path, monkeypatch)
    rows = sigma_rows(cell, netlist, sizes, predictor, corner, 5, tmp_path / "run", executor=Canned(), workers=1)
    assert [found.figure for found in rows] == [f"{kind}_{bench}{lobe}" for bench in ("hsnm", "rsnm")
                                               for kind, lobe in (("sigma", "_upper_left_mv"),
                                                                  ("sigma", "_lower_right_mv"), ("mc", "_mv"))]
    upper = [figures("hsnm/tt", BASE_SEED + k)["upper_left_mv"] for k in range(5)]
    assert rows[0].simulated == pytest.approx(np.std(upper, ddof=1))


@pytest.mark.parametrize("failing", [{1000}, {1004}, {1001, 1003}])
def test_failed_sample_fails_the_sigma_rows(tmp_path, monkeypatch, failing):
    cell, netlist, sizes, predictor, corner = sigma_inputs(tmp_path, monkeypatch)
    with pytest.raises(CutmarginError, match=f"{len(failing)} of 5 hsnm samples at tt failed: sample"):
        sigma_rows(cell, netlist, sizes, predictor, corner, 5, tmp_path / "run", executor=Canned(failing), workers=1)
