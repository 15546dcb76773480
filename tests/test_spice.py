# ============================================================================
#  test_spice.py   guarded ngspice runs
# ============================================================================

import shutil

import pytest

from cutmargin.spice import SimulationError, run_ngspice

DIVIDER = """\
* divider
V1 in 0 1.0
R1 in out 1k
R2 out 0 {rbottom}
.param rbottom=1k
.control
set wr_singlescale
set wr_vecnames
{steps}
quit
.endc
.end
"""


def deck(steps):
    return DIVIDER.format(rbottom="{rbottom}", steps=steps)


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_clean_run(tmp_path):
    log = run_ngspice(deck("dc V1 0 1 0.5\nwrdata out.txt v(out)"), tmp_path, ["out.txt"])
    assert "error" not in log.lower()
    rows = (tmp_path / "out.txt").read_text().split("\n")[1:4]
    assert [float(row.split()[1]) for row in rows] == pytest.approx([0.0, 0.25, 0.5])


def test_misspelt_parameter_fails(tmp_path):
    steps = "dc V1 0 1 0.5\nwrdata first.txt v(out)\nalterparam rbotom=3k\nreset\ndc V1 0 1 0.5\nwrdata out.txt v(out)"
    with pytest.raises(SimulationError):
        run_ngspice(deck(steps), tmp_path, ["first.txt", "out.txt"])


def test_aborted_sweep_leaves_no_stale_file(tmp_path):
    (tmp_path / "out.txt").write_text(" v-sweep v(out)\n 0 0\n 1 0.5\n 2 1\n")
    with pytest.raises(SimulationError):
        run_ngspice(deck("dc V9 0 1 0.5\nwrdata out.txt v(out)"), tmp_path, ["out.txt"])
    assert not (tmp_path / "out.txt").exists()


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(deck("dc V1 0 1 0.5\nwrdata out.txt v(out)"), tmp_path, ["out.txt", "other.txt"])
