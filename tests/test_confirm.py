# ============================================================================
#  test_confirm.py   agreement of predictions and pending rows
# ============================================================================

import pytest

from cutmargin import CutmarginError
from cutmargin.confirm import Row, check_pending, parse_figures, pending_keys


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

def test_miss_with_its_row_passes():
    rows = [row(100.0, 100.0), row(150.0, 100.0, corner="ff_hot")]
    assert check_pending(rows, ["cutmargin:agreement:hsnm_mv/cm6t/ff_hot"]) == []


def test_miss_without_row_fails():
    problems = check_pending([row(150.0, 100.0, corner="ff_hot")], [])
    assert len(problems) == 1 and "no pending row" in problems[0]


def test_row_without_miss_fails():
    problems = check_pending([row(101.0, 100.0)], ["cutmargin:agreement:hsnm_mv/cm6t/tt"])
    assert len(problems) == 1 and "remove the row" in problems[0]


def test_wide_row_over_the_run_fails():
    problems = check_pending([row(150.0, 100.0)], ["cutmargin:agreement:*"])
    assert any("narrow it" in problem for problem in problems)
    assert any("no pending row" in problem for problem in problems)


def test_rows_of_other_items_are_left_alone():
    keys = ["cutmargin:agreement:sigma_vt/*", "cutmargin:agreement:hsnm_mv/cm10t/tt", "cutmargin:cell:cm6t"]
    assert check_pending([row(100.0, 100.0)], keys) == []


# ----------------------------------------------------------------------------
#  Input files
# ----------------------------------------------------------------------------

def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cutmargin:cell:cm6t     not built yet\n\ncm10t:spec:pattern*  not built yet\n")
    assert pending_keys(path) == ["cutmargin:cell:cm6t", "cm10t:spec:pattern*"]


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
