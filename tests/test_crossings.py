# ============================================================================
#  test_crossings.py   crossing study report from printed figures
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CORNERS = """
[[corner]]
name = "sf_hot"

[[corner]]
name = "fs_cold"
"""

LIMITS = """
[[spec]]
name   = "rsnm_worst"
figure = "rsnm.rsnm_mv"
min    = 250

[[spec]]
name   = "drv_ss_hot"
figure = "drv.drv_mv"
max    = 700

[[spec]]
name      = "hsnm_mc"
figure    = "hsnm.hsnm_mv"
min       = 250
samples   = 40
statistic = "3sigma"
"""


@pytest.fixture
def study(tmp_path, monkeypatch):
    (tmp_path / "crossings.toml").write_text(CORNERS)
    (tmp_path / "limits.toml").write_text(LIMITS)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "CONFIG", "crossings.toml")
    monkeypatch.setattr(crossings, "LIMITS", tmp_path / "limits.toml")
    monkeypatch.setattr(crossings, "OUT", tmp_path / "out")
    monkeypatch.setattr(crossings, "REPORT", tmp_path / "crossings.rst")
    monkeypatch.setattr(crossings, "BENCHES", ("rsnm", "drv", "hsnm"))
    return tmp_path


def printed(bench, corner, text, code=0):
    folder = crossings.OUT / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(text)
    (folder / "exit.txt").write_text(f"{code}\n")
    (crossings.OUT / "wall.txt").write_text("1653\n")


def fill(rsnm="255", drv="500", hsnm_row="row hsnm_mc, met: 587.1422 mV (at least 250) at fs_cold, 3sigma of 40 samples"):
    for corner in ("sf_hot", "fs_cold"):
        printed("rsnm", corner, f"rsnm {corner}: rsnm_upper_left_mv={rsnm}, rsnm_mv={rsnm}\n")
        printed("drv", corner, f"drv {corner}: drv_snm_mv=1.2, retention_lost=0, drv_mv={drv}\n")
        printed("hsnm", corner, f"hsnm {corner}: hsnm_mv=676.88\n{hsnm_row}\n")


def misses(study):
    crossings.report("abc1234")
    text = (study / "crossings.rst").read_text()
    findings = text.split("3 Findings")[1]
    return text, findings


# ----------------------------------------------------------------------------
#  Limits
# ----------------------------------------------------------------------------

def test_all_met(study):
    fill()
    text, findings = misses(study)
    assert "Every bench meets every row at every crossing." in findings
    assert "     - 255, met" in text


@pytest.mark.parametrize("value, met", [("250", True), ("249.99", False)])
def test_just_past_minimum(study, value, met):
    fill(rsnm=value)
    text, findings = misses(study)
    assert (f"{value} against min 250" in findings) is not met
    assert f"     - {value}, {'met' if met else 'missed'}" in text


@pytest.mark.parametrize("value, met", [("700", True), ("700.01", False)])
def test_just_past_maximum(study, value, met):
    fill(drv=value)
    text, findings = misses(study)
    assert (f"{value} against max 700" in findings) is not met


def test_sampled_row_takes_judged_statistic(study):
    fill(hsnm_row="row hsnm_mc, missed: 249.5 mV (at least 250) at sf_hot, 3sigma of 40 samples")
    text, findings = misses(study)
    assert "     - hsnm_mv, 3sigma" in text
    assert "249.5 against min 250" in findings
    assert "676.88" not in text


# ----------------------------------------------------------------------------
#  Faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("garbled", ["2.5.1", "none", "-", "2e", "nan"])
def test_garbled_figure_gives_no_value(study, garbled):
    fill(rsnm=garbled)
    text, findings = misses(study)
    assert f"printed rsnm_mv={garbled}" in findings
    assert "Every bench meets" not in findings


def test_missing_figure_gives_no_value(study):
    fill()
    printed("drv", "sf_hot", "drv sf_hot: drv_snm_mv=1.2, retention_lost=0\n")
    _, findings = misses(study)
    assert "printed no drv_mv" in findings


def test_failed_bench_gives_its_fault(study):
    fill()
    printed("rsnm", "fs_cold", "rsnm fs_cold: the bench printed nothing; see log\n")
    _, findings = misses(study)
    assert "the bench printed nothing; see log" in findings


def test_missing_run_is_a_miss(study):
    fill()
    (crossings.OUT / "rsnm" / "sf_hot" / "sim.txt").unlink()
    _, findings = misses(study)
    assert "not run" in findings


@pytest.mark.parametrize("row", ["", "row hsnm_mc, not measured: 3 of 40 runs failed",
                                 "row hsnm_mc, met on the schematic: 600 mV (at least 250) at sf_hot"])
def test_sampled_row_without_judged_value_is_a_miss(study, row):
    fill(hsnm_row=row)
    _, findings = misses(study)
    assert "Every bench meets" not in findings
    assert "hsnm_mc" in findings


# ----------------------------------------------------------------------------
#  Findings and run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[("sf_hot", 255.0), ("fs_cold", 300.0)],
                                    [("fs_cold", 300.0), ("sf_hot", 255.0)]])
def test_nearest_of_a_minimum_is_the_least(values):
    assert crossings.nearest(values, "min") == ("sf_hot", 255.0)


@pytest.mark.parametrize("values", [[("sf_hot", 500.0), ("fs_cold", 320.0)],
                                    [("fs_cold", 320.0), ("sf_hot", 500.0)]])
def test_nearest_of_a_maximum_is_the_greatest(values):
    assert crossings.nearest(values, "max") == ("sf_hot", 500.0)


def test_nearest_equal_everywhere():
    assert crossings.nearest([("sf_hot", 0.0), ("fs_cold", 0.0)], "max") == ("every crossing", 0.0)


def test_findings_name_the_nearest_crossing(study):
    fill()
    printed("rsnm", "fs_cold", "rsnm fs_cold: rsnm_mv=251\n")
    _, findings = misses(study)
    assert "   * - rsnm_worst\n     - fs_cold\n     - 251 mV\n     - at least 250 mV" in findings


def test_run_section_counts_exit_status(study):
    fill()
    printed("drv", "sf_hot", "drv sf_hot: drv_mv=500\n", code=1)
    (crossings.OUT / "hsnm" / "fs_cold" / "exit.txt").unlink()
    text, _ = misses(study)
    run = text.split("4 Run")[1]
    assert "Wall time\n     - 27 min 33 s" in run
    assert "nonzero exit status\n     - 1" in run
    assert "no recorded exit status\n     - 1" in run


@pytest.mark.parametrize("wall", [None, "", "27:33"])
def test_missing_or_garbled_wall_time_fails(study, wall):
    fill()
    if wall is None:
        (crossings.OUT / "wall.txt").unlink()
    else:
        (crossings.OUT / "wall.txt").write_text(wall)
    with pytest.raises(SystemExit, match="no wall time"):
        crossings.report("abc1234")


PASSIVE = CORNERS + """
[[corner]]
name    = "ss_hot_rc_low"
process = "ss"
vdd     = 1.8
temp    = 125
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_hot_rc_high"
process = "ss"
vdd     = 1.8
temp    = 125
res     = "high"
cap     = "high"
"""


@pytest.mark.parametrize("high, same", [("255", True), ("254", False)])
def test_passive_twins_compared(study, high, same):
    (study / "crossings.toml").write_text(PASSIVE)
    fill()
    for corner, value in (("ss_hot_rc_low", "255"), ("ss_hot_rc_high", high)):
        printed("rsnm", corner, f"rsnm {corner}: rsnm_mv={value}\n")
        printed("drv", corner, f"drv {corner}: drv_mv=500\n")
        printed("hsnm", corner, f"hsnm {corner}: hsnm_mv=676.88\n"
                f"row hsnm_mc, met: 587.1 mV (at least 250) at {corner}, 3sigma of 40 samples\n")
    _, findings = misses(study)
    text = " ".join(findings.split())
    assert ("give the same figures at every bench" in text) is same
    assert ("differ at one bench or more" in text) is not same
    assert ("leave the simulated circuit unchanged" in text) is same
