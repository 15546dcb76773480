# ============================================================================
#  test_yields.py   yield statistics against a limit
# ============================================================================

import math

import pytest

from cutmargin import CutmarginError
from cutmargin.yields import read_samples, write_samples, yield_figures


def test_sample_at_the_limit_passes_and_just_past_fails():
    assert yield_figures([250.0, 300.0, 350.0], "min", 250.0).failing == 0
    assert yield_figures([249.99, 300.0, 350.0], "min", 250.0).failing == 1
    assert yield_figures([700.0, 300.0, 350.0], "max", 700.0).failing == 0
    assert yield_figures([700.01, 300.0, 350.0], "max", 700.0).failing == 1


@pytest.mark.parametrize("values", [[240.0, 300.0, 245.0, 320.0], [320.0, 245.0, 300.0, 240.0]])
def test_failing_samples_counted_in_both_orders(values):
    result = yield_figures(values, "min", 250.0)
    assert result.failing == 2 and result.least == 240.0 and result.greatest == 320.0


def test_distance_and_tail_by_hand():
    # mean 300, sample sigma sqrt(((-20)^2 + 0 + 20^2) / 2) = 20, so 2.5 sigma above 250
    result = yield_figures([280.0, 300.0, 320.0], "min", 250.0)
    assert result.mean == pytest.approx(300.0) and result.sigma == pytest.approx(20.0)
    assert result.distance == pytest.approx(2.5)
    assert result.tail == pytest.approx(0.00620967, rel=1e-5)
    ceiling = yield_figures([280.0, 300.0, 320.0], "max", 350.0)
    assert ceiling.distance == pytest.approx(2.5)


def test_failed_runs_count_as_failing_in_the_counted_probability():
    result = yield_figures([280.0, 300.0, 320.0], "min", 250.0, failed=1)
    assert result.failed == 1 and result.counted == pytest.approx(0.25)


def test_zero_sigma_fails():
    with pytest.raises(CutmarginError, match="no spread"):
        yield_figures([300.0, 300.0, 300.0], "min", 250.0)


@pytest.mark.parametrize("values", [[], [300.0], [300.0, math.nan]])
def test_too_few_or_not_finite_fails(values):
    with pytest.raises(CutmarginError):
        yield_figures(values, "min", 250.0)


SAMPLES = [(1000, 0, 2, 300.5), (1000, 1, 2, None), (1001, 0, 2, 280.25)]


def test_sample_file_round_trip(tmp_path):
    path = tmp_path / "samples.csv"
    write_samples(path, "rsnm.rsnm_mv", SAMPLES)
    assert path.read_text().splitlines()[:3] == ["samples,3", "seed,instance,instances,rsnm.rsnm_mv",
                                                 "1000,0,2,300.5"]
    assert read_samples(path, "rsnm.rsnm_mv") == ([300.5, 280.25], 1)


HEAD = "samples,2\nseed,instance,instances,rsnm.rsnm_mv\n"


@pytest.mark.parametrize("text", ["", HEAD, "samples,2\nseed,instance,instances,other\n1000,0,2,3\n1000,1,2,4\n",
                                  HEAD + "1000,0,2,abc\n1000,1,2,4\n", HEAD + "1000,0,2,3\n1000,0,2,4\n",
                                  HEAD + "1000,0,2\n1000,1,2,4\n", HEAD + "1000,0,2,3\n1000,2,2,4\n",
                                  HEAD + "1000,0,2,3\n1000,1,3,4\n", HEAD + "1000,0,0,3\n1001,0,1,4\n",
                                  HEAD + "1000,-1,2,3\n1000,1,2,4\n",
                                  "samples,2\nseed,rsnm.rsnm_mv\n1000,3\n1001,4\n",
                                  "seed,instance,instances,rsnm.rsnm_mv\n1000,0,1,3\n",
                                  "samples,two\nseed,instance,instances,rsnm.rsnm_mv\n1000,0,2,3\n1000,1,2,4\n"])
def test_empty_or_garbled_sample_file_fails(tmp_path, text):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(CutmarginError, match="samples.csv"):
        read_samples(path, "rsnm.rsnm_mv")


def written(tmp_path):
    path = tmp_path / "samples.csv"
    write_samples(path, "rsnm.rsnm_mv", SAMPLES)
    return path, path.read_text()


@pytest.mark.parametrize("cut, match", [(-1, "no line end"), (-3, "no line end"), (-6, "no line end"),
                                        (-12, "no line end"), (-16, "2 samples, the file says 3")])
def test_sample_file_cut_inside_or_before_its_last_row_fails(tmp_path, cut, match):
    path, text = written(tmp_path)
    path.write_text(text[:cut])
    with pytest.raises(CutmarginError, match=f"samples.csv: .*{match}"):
        read_samples(path, "rsnm.rsnm_mv")


def test_sample_file_with_a_row_past_its_count_fails(tmp_path):
    path, text = written(tmp_path)
    path.write_text(text + "1001,1,2,290\n")
    with pytest.raises(CutmarginError, match="4 samples, the file says 3"):
        read_samples(path, "rsnm.rsnm_mv")


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(CutmarginError, match="no such file"):
        read_samples(tmp_path / "none.csv", "rsnm.rsnm_mv")


# ----------------------------------------------------------------------------
#  DRV window
# ----------------------------------------------------------------------------

def test_window_edges_pick_scans_that_ended_at_an_edge():
    from cutmargin.yields import window_edges
    samples = [(1000, ""),
               (1001, "the hold butterfly has no two lobes even at 0.47 V"),
               (1002, "both lobes are still open at 0.17 V, the lowest supply scanned"),
               (1003, "sweep 3 of the scan ran off its supply of 0.44 V"),
               (1004, "session cm10t.drv.0: ngspice still ran after 1800 s"),
               (1005, "session cm10t.drv.1: the hold butterfly has no two lobes even at 0.47 V")]
    assert window_edges(samples) == [1001, 1002]
    assert window_edges(list(reversed(samples))) == [1002, 1001]
    assert window_edges([]) == []


@pytest.mark.parametrize("drv, window", [(0.32, (0.47, 0.17)), (1.70, (1.8, 1.55)), (0.15, (0.3, 0.05)),
                                         (0.10, (0.25, 0.05))])
def test_drv_window_stays_within_the_supply_range(drv, window):
    from cutmargin.characterise import drv_window
    from cutmargin.kit import Corner
    assert drv_window(Corner("ss_hot", "ss", 1.8, 125.0), drv) == pytest.approx(window)
