# ============================================================================
#  test_highsigma.py   yield command on drawn threshold shifts
# ============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin.cli import main
from cutmargin.highsigma import ShiftedBench, bench_parts, plain_check, read_points, write_points
from cutmargin.runner import Job, Outcome
from cutmargin.shifts import Device
from cutmargin.spread import Part as SpreadPart
from projects import calibration, scratch_project

NAMES = ("PL", "NL", "PR", "NR", "AL", "AR", "WOL", "WIL", "WOR", "WIR")


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = scratch_project(tmp_path / "project")
    calibration(folder / "build" / "calib")
    monkeypatch.chdir(folder)
    return folder


def refused(capsys, *arguments):
    with pytest.raises(SystemExit) as stop:
        main(list(arguments))
    assert stop.value.code == 2
    return capsys.readouterr().err.strip()


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("option, value", [("--method", "importance"), ("--limit", "abc"), ("--limit", "nan"),
                                           ("--limit", "inf")])
def test_garbled_method_or_limit_is_refused(capsys, option, value):
    line = refused(capsys, "yield", "rsnm_worst", "--corner", "sf_hot", option, value)
    assert f"argument {option}" in line and value in line


def test_limit_of_the_kits_draw_fails(project, capsys):
    assert main(["yield", "rsnm_worst", "--corner", "sf_hot", "--limit", "300"]) == 1
    assert "--limit is taken by the methods shift and is only" in capsys.readouterr().err
    assert not (project / "build" / "yield").exists()


@pytest.mark.parametrize("method", ["is", "shift"])
def test_row_without_parts_fails_before_any_run(project, capsys, method):
    assert main(["yield", "drv_ss_hot", "--corner", "ss_hot", "--method", method]) == 1
    assert f"which the method {method} does not run; it runs rsnm.rsnm_mv, ncurve.wti_ua" in capsys.readouterr().err
    assert not (project / "build" / "yield").exists()


# ----------------------------------------------------------------------------
#  Parts from the sizer
# ----------------------------------------------------------------------------

def test_parts_take_each_devices_own_deviation():
    by_name = sorted(NAMES)
    deviations = tuple(0.001 * (by_name.index(name) + 1) for name in by_name)
    mirrored = tuple(-value for value in deviations)
    model = SimpleNamespace(spread=lambda figure, sizes, corner: SimpleNamespace(
        parts=(SpreadPart(0.3, deviations), SpreadPart(0.3, mirrored))))
    devices = [Device(name, "nfet_01v8", f"X{index}", 0.42, 0.15) for index, name in enumerate(NAMES)]
    parts = bench_parts("rsnm.rsnm_mv", model, dict.fromkeys(NAMES), None, devices, "min", 250.0)
    assert [part.name for part in parts] == ["upper_left", "lower_right"]
    assert parts[0].sensitivities[NAMES.index("WOL")] == pytest.approx(1e3 * 0.001 * (by_name.index("WOL") + 1))
    assert parts[1].sensitivities[NAMES.index("PL")] == pytest.approx(-1e3 * 0.001 * (by_name.index("PL") + 1))
    assert parts[0].figure == "upper_left_mv" and parts[0].limit == 250.0


def test_parts_of_a_figure_without_them_fail():
    with pytest.raises(CutmarginError, match="no parts for importance sampling"):
        bench_parts("drv.drv_mv", None, {}, None, [], "max", 700.0)


# ----------------------------------------------------------------------------
#  Failed simulations
# ----------------------------------------------------------------------------

def bench(tmp_path):
    simulate = ShiftedBench.__new__(ShiftedBench)
    simulate.folder, simulate.name, simulate.circuit, simulate.workers = tmp_path, "cell.rsnm.sf_hot", "", 1
    simulate.job = Job("rsnm/sf_hot/nominal", ("dc VFQ 0 1.8 0.001",), ("{stem}_out.txt",), None)
    simulate.devices = [Device(name, "nfet_01v8", f"X{index}", 0.42, 0.15) for index, name in enumerate(NAMES)]
    simulate.sigmas, simulate.instance = np.full(len(NAMES), 0.03), "xcell"
    simulate.calls = simulate.simulations = simulate.failed = 0
    return simulate


def test_failed_session_runs_again_one_sample_a_session(tmp_path, monkeypatch):
    calls = []

    def fake_run(batches, base, workers=None, progress=None):
        calls.append([len(batch.jobs) for batch in batches])
        if len(calls) == 1:
            return {job.key: Outcome(job.key, error="session cell: Error on line 4") for job in batches[0].jobs}
        return {batch.jobs[0].key: (Outcome(batch.jobs[0].key, error="timestep too small") if index == 1 else
                                    Outcome(batch.jobs[0].key, figures={"snm_mv": 300.0}))
                for index, batch in enumerate(batches)}

    monkeypatch.setattr("cutmargin.highsigma.run", fake_run)
    simulate = bench(tmp_path)
    found = simulate(np.zeros((3, len(NAMES))))
    assert calls == [[3], [1, 1, 1]]
    assert found == [{"snm_mv": 300.0}, None, {"snm_mv": 300.0}]
    assert simulate.simulations == 3 and simulate.failed == 1


def test_each_job_sets_every_shift_before_its_sweeps(tmp_path):
    simulate = bench(tmp_path)
    point = np.zeros(len(NAMES))
    point[NAMES.index("NL")] = 2.0
    job = simulate.jobs([point], "call1")[0]
    assert job.commands[:len(NAMES)][1] == "alter v.xcell.vshift_nl dc = 6.000000e-02"
    assert job.commands[len(NAMES):] == simulate.job.commands and job.outputs == simulate.job.outputs


# ----------------------------------------------------------------------------
#  Sample files and the plain Monte Carlo check
# ----------------------------------------------------------------------------

FIGURES = ("upper_left_mv", "lower_right_mv")
DEVICES = [Device(name, "nfet_01v8", f"X{index}", 0.42, 0.15) for index, name in enumerate(NAMES)]


def points_file(path, values, weights=None):
    count = len(values)
    points = np.zeros((count, len(NAMES)))
    results = [None if value is None else {"upper_left_mv": value[0], "lower_right_mv": value[1]}
               for value in values]
    write_points(path, DEVICES, points, np.zeros(count, dtype=int),
                 np.ones(count) if weights is None else np.asarray(weights), results, FIGURES)
    return path


def test_sample_file_round_trip(tmp_path):
    path = points_file(tmp_path / "points.csv", [(300.0, 320.0), None, (240.0, 330.0)], [1.0, 0.5, 2.0])
    weights, results = read_points(path, NAMES, FIGURES)
    assert list(weights) == [1.0, 0.5, 2.0]
    assert results == [{"upper_left_mv": 300.0, "lower_right_mv": 320.0}, None,
                       {"upper_left_mv": 240.0, "lower_right_mv": 330.0}]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("weight", "weights", 1), "the header is not"),
    (lambda text: text[:-1], "the last row is cut"),
    (lambda text: text.replace("\n1,", "\n7,", 1), "expected sample 1"),
    (lambda text: text.replace("300", "3oo", 1), "no number"),
    (lambda text: text.splitlines()[0] + "\n", "fewer than 2 samples"),
])
def test_garbled_sample_file_fails(tmp_path, change, message):
    path = points_file(tmp_path / "points.csv", [(300.0, 320.0), None, (240.0, 330.0)])
    path.write_text(change(path.read_text()))
    with pytest.raises(CutmarginError, match=message):
        read_points(path, NAMES, FIGURES)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(CutmarginError, match="no such file"):
        read_points(tmp_path / "points.csv", NAMES, FIGURES)


def test_weighted_estimate_inside_and_outside_the_plain_interval(tmp_path):
    plain = points_file(tmp_path / "plain.csv", [(240.0, 300.0)] * 100 + [(300.0, 240.0)] * 100
                        + [(300.0, 300.0)] * 800)
    close = points_file(tmp_path / "close.csv", [(240.0, 300.0), (300.0, 240.0), (300.0, 300.0)] * 100,
                        [0.3, 0.3, 1.0] * 100)
    rows = plain_check("rsnm.rsnm_mv", "min", 250.0, plain, close, NAMES)
    assert [row[0] for row in rows] == ["upper_left_mv", "lower_right_mv", "cell", "sum"]
    assert all(inside for *_, inside, _ in rows)
    assert rows[3][1].probability == pytest.approx(0.2) and rows[3][2].probability == pytest.approx(0.2)
    far = points_file(tmp_path / "far.csv", [(240.0, 300.0), (300.0, 240.0), (300.0, 300.0)] * 100,
                      [0.9, 0.3, 1.0] * 100)
    rows = plain_check("rsnm.rsnm_mv", "min", 250.0, plain, far, NAMES)
    assert [inside for *_, inside, _ in rows] == [False, True, False, False]
