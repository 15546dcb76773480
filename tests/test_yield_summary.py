# ============================================================================
#  test_yield_summary.py   shape and block statistics of yield runs
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin.yields import write_samples

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("yield_summary", ROOT / "tools" / "yield_summary.py")
yield_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_summary)

ROW = {"name": "rsnm_worst", "figure": "rsnm.rsnm_mv", "min": 250}


# ----------------------------------------------------------------------------
#  Blocks
# ----------------------------------------------------------------------------

def test_blocks_of_a_min_row_by_hand():
    found = yield_summary.block_statistics([1.0, 3.0, 10.0, 14.0], "min", size=2)
    assert found == pytest.approx([2.0 - 3.0 * math.sqrt(2.0), 12.0 - 3.0 * math.sqrt(8.0)])


def test_blocks_of_a_max_row_take_the_upper_side():
    found = yield_summary.block_statistics([10.0, 14.0, 1.0, 3.0], "max", size=2)
    assert found == pytest.approx([12.0 + 3.0 * math.sqrt(8.0), 2.0 + 3.0 * math.sqrt(2.0)])


def test_samples_left_over_after_the_last_block_are_not_a_block():
    assert yield_summary.block_statistics([1.0, 3.0, 10.0, 14.0, 99.0], "min", size=2).size == 2


def test_fewer_samples_than_a_block_fail():
    with pytest.raises(CutmarginError, match="no block of 40"):
        yield_summary.block_statistics(list(range(39)), "min")


# ----------------------------------------------------------------------------
#  Tails
# ----------------------------------------------------------------------------

def lopsided():
    return [0.0] * 98 + [-10.0, 1.0]


def test_tail_of_a_min_row_counts_the_low_side():
    counts = {depth: count for depth, count, _ in yield_summary.tail_counts(lopsided(), "min")}
    assert counts == {2.0: 1, 2.5: 1, 3.0: 1}


def test_tail_of_a_max_row_counts_the_high_side():
    counts = {depth: count for depth, count, _ in yield_summary.tail_counts(lopsided(), "max")}
    assert counts == {2.0: 0, 2.5: 0, 3.0: 0}


def test_normal_expectation_of_the_tail():
    expected = [value for _, _, value in yield_summary.tail_counts(lopsided(), "min")]
    assert expected == pytest.approx([2.275, 0.621, 0.135], abs=1e-3)


# ----------------------------------------------------------------------------
#  Sample files
# ----------------------------------------------------------------------------

def test_summary_of_a_sample_file(tmp_path):
    values = list(np.linspace(300.0, 400.0, 80))
    path = tmp_path / "rsnm_worst_sf_hot.csv"
    write_samples(path, "rsnm.rsnm_mv", [(1000, k, 80, value) for k, value in enumerate(values)])
    lines = yield_summary.summary(path, ROW)
    assert lines[0].startswith("rsnm_worst_sf_hot.csv: 80 samples, mean 350,")
    assert "statistic of 2 blocks of 40" in lines[-1]


def test_failed_run_fails_the_summary(tmp_path):
    path = tmp_path / "rsnm_worst_sf_hot.csv"
    write_samples(path, "rsnm.rsnm_mv", [(1000, k, 40, None if k == 3 else 300.0 + k) for k in range(40)])
    with pytest.raises(CutmarginError, match="1 failed runs"):
        yield_summary.summary(path, ROW)


def test_garbled_sample_file_fails(tmp_path):
    path = tmp_path / "rsnm_worst_sf_hot.csv"
    path.write_text("samples,2\nseed,instance,instances,rsnm.rsnm_mv\n1000,0,2,300\n1000,1,2,three\n")
    with pytest.raises(CutmarginError, match="no number"):
        yield_summary.summary(path, ROW)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(CutmarginError, match="no such file"):
        yield_summary.summary(tmp_path / "rsnm_worst_sf_hot.csv", ROW)
