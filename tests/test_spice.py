# ============================================================================
#  test_spice.py   guarded ngspice runs
# ============================================================================

import shutil

import pytest

from cutmargin import CutmarginError
from cutmargin.spice import SimulationError, fill, read_template, run_ngspice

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


# ----------------------------------------------------------------------------
#  Bounded runs
# ----------------------------------------------------------------------------

# A current source into a node whose only other element saturates at half
# its current has no operating point.
NO_SOLUTION = """\
* no operating point
I1 0 x 1m
B1 x 0 I = 0.5m*tanh(1e4*(V(x)-1))
.control
set wr_singlescale
set wr_vecnames
op
wrdata out.txt v(x)
quit
.endc
.end
"""

# A comparator that feeds its own input through an RC never settles, so the
# transient shrinks its step until it gives up.
CHATTER = """\
* chattering feedback
B1 y 0 V = V(x) > 0.5 ? 0 : 1
R1 y x 1k
C1 x 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 1p 100n
wrdata out.txt v(x)
quit
.endc
.end
"""

RING = """\
* long transient
V1 a 0 SIN(0 1 1G)
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
{stop}
tran 1p {stop_time} 0 1p
wrdata out.txt v(b)
quit
.endc
.end
"""


def test_operating_point_without_solution_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(NO_SOLUTION, tmp_path, ["out.txt"])


def test_transient_that_cannot_converge_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(CHATTER, tmp_path, ["out.txt"])


def test_transient_within_step_ceiling_passes(tmp_path):
    run_ngspice(RING.format(stop="stop after 5000", stop_time="1n"), tmp_path, ["out.txt"])
    assert len((tmp_path / "out.txt").read_text().splitlines()) > 900


def test_transient_at_step_ceiling_fails(tmp_path):
    with pytest.raises(SimulationError, match="condition met|interrupted"):
        run_ngspice(RING.format(stop="stop after 5000", stop_time="1u"), tmp_path, ["out.txt"])


def test_wall_clock_guard_fails(tmp_path):
    with pytest.raises(SimulationError, match="still ran after"):
        run_ngspice(RING.format(stop="", stop_time="1"), tmp_path, ["out.txt"], wall_limit=2.0)


# ----------------------------------------------------------------------------
#  Deck templates
# ----------------------------------------------------------------------------

def test_fill_leaves_no_placeholder():
    assert fill("V1 a 0 @VDD@\n* @note@ in a comment\n", {"VDD": 1.8}) == "V1 a 0 1.8\n* @note@ in a comment\n"
    with pytest.raises(CutmarginError):
        fill("V1 a 0 @VDD@\nV2 b 0 @VSS@\n", {"VDD": 1.8})


def test_missing_template_fails(tmp_path):
    with pytest.raises(CutmarginError, match="cannot read the deck"):
        read_template(tmp_path / "none.spice")
