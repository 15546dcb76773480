# ============================================================================
#  test_sizer.py   sizing search, spec files and the size command
# ============================================================================

import itertools
import shutil
from pathlib import Path

import pytest

from cutmargin import CutmarginError, equations
from cutmargin.cell import Miss, load_cell, load_margins, load_sizing
from cutmargin.cli import main
from cutmargin.kit import load_corners
from cutmargin.measure import MeasureError
from cutmargin.model import DeviceTable, Params, SizeFit, save_corner
from cutmargin.sizer import (GRID, MISMATCH_FIGURES, MIN_WIDTH, SHORT, Predictor, Search, Target, area, expand,
                             group_options, groups, load_spec, nearest_mode, size, sizing_text, write_sizing)
from cutmargin.spread import correlation

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CORNERS = load_corners(ROOT / "signoff" / "cm10t.limits.toml")
TT = [corner for corner in CORNERS if corner.name == "tt"]
CM6T = load_cell(ROOT / "cells" / "cm6t.toml")

NMOS = Params(vt0=0.5, n=1.3, kp=300e-6, theta=0.5, eta=0.02, lam=0.1)
PMOS = Params(vt0=0.5, n=1.3, kp=75e-6, theta=0.3, eta=0.02, lam=0.1)


def tables(corner=None):
    return {"nfet_01v8": DeviceTable("nfet_01v8", 27.0, [SizeFit(0.42, 0.15, NMOS)]),
            "pfet_01v8": DeviceTable("pfet_01v8", 27.0, [SizeFit(0.42, 0.15, PMOS)])}


def predictor(cell=CM6T):
    return Predictor(cell, tables, lambda device, w, l: 0.01)


# ----------------------------------------------------------------------------
#  Search
# ----------------------------------------------------------------------------

def test_groups_take_each_device_once():
    assert groups(CM6T) == [("pull_up", ("PL", "PR")), ("pull_down", ("NL", "NR")),
                            ("read_access", ("AL", "AR"))]


def test_area_grows_with_width_and_length():
    base = {"A": (0.42, 0.15)}
    assert area({"A": (0.43, 0.15)}) > area(base) and area({"A": (0.42, 0.25)}) > area(base)


def assert_local_minimum(sizes, target, model):
    """No group one grid step narrower meets the target, unless it is at the minimum width."""
    for role, members in groups(CM6T):
        w, l = sizes[members[0]]
        if w - GRID < MIN_WIDTH - 1e-9:
            continue
        narrower = dict(sizes)
        for name in members:
            narrower[name] = (round(w - GRID, 2), l)
        assert not target.met(model.value(target.figure, narrower, TT[0])), role


def test_sized_cell_meets_goal_and_is_a_local_minimum():
    target = Target("rsnm_mv", "min", 250.0, 50.0, tuple(TT))
    model = predictor()
    sizes, worst, _, _ = size(CM6T, [target], model)
    assert worst["rsnm_mv"][0] >= 300.0
    assert_local_minimum(sizes, target, model)


class Ratio(Predictor):
    """A figure of 1 where the pull-down is 0.45 um wide or more and the pull-up at most 0.10 um
    narrower than it, else 0. No coarse size with a minimum-width pull-up meets it, and only after
    the pull-down has shrunk does the minimum width meet it."""

    def value(self, figure, sizes, corner):
        up, down = sizes["PL"][0], sizes["NL"][0]
        return 1.0 if down >= 0.45 - 1e-9 and up >= down - 0.10 - 1e-9 else 0.0


def test_fine_shrink_reaches_the_minimum_width():
    target = Target("rsnm_mv", "min", 1.0, 0.0, tuple(TT))
    model = Ratio(CM6T, tables, lambda device, w, l: 0.01)
    sizes, _, _, _ = size(CM6T, [target], model)
    assert (sizes["PL"], sizes["NL"], sizes["AL"]) == ((0.42, SHORT), (0.45, SHORT), (0.42, SHORT))
    assert_local_minimum(sizes, target, model)


def test_larger_goal_gives_larger_cell():
    small, _, _, _ = size(CM6T, [Target("rsnm_mv", "min", 300.0, 0.0, tuple(TT))], predictor())
    large, _, _, _ = size(CM6T, [Target("rsnm_mv", "min", 400.0, 0.0, tuple(TT))], predictor())
    assert area(large) > area(small)


def test_goal_just_met_and_just_missed():
    target = Target("rsnm_mv", "min", 250.0, 50.0, tuple(TT))
    assert target.met(300.0) and not target.met(299.99)
    ceiling = Target("drv_mv", "max", 700.0, 140.0, tuple(TT))
    assert ceiling.met(560.0) and not ceiling.met(560.01)


def test_figure_the_model_cannot_give_is_not_met():
    class Failing(Predictor):
        def value(self, figure, sizes, corner):
            raise MeasureError("no N-curve")

    target = Target("wti_ua", "min", 5.0, 1.0, tuple(TT))
    with pytest.raises(CutmarginError, match="no allowed size.*wti_ua at tt"):
        size(CM6T, [target], Failing(CM6T, tables, lambda device, w, l: 0.01))


def test_unreachable_target_fails_with_what_the_largest_size_reaches():
    model = predictor()
    grouping = groups(CM6T)
    largest = expand(grouping, max(itertools.product(*(group_options(role) for role, _ in grouping)),
                                   key=lambda choice: (area(expand(grouping, choice)), choice)))
    reaches = model.value("rsnm_mv", largest, TT[0])
    with pytest.raises(CutmarginError, match=rf"no allowed size.*rsnm_mv at tt \(needs min 1500, "
                                             rf"reaches {reaches:.1f}\)"):
        size(CM6T, [Target("rsnm_mv", "min", 1500.0, 0.0, tuple(TT))], model)


# ----------------------------------------------------------------------------
#  Nearest size
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bound, limit, guard, inside, past", [("min", 250.0, 50.0, 300.0, 299.99),
                                                               ("max", 700.0, 140.0, 560.0, 560.01)])
def test_shortfall_just_at_and_just_past_the_goal(bound, limit, guard, inside, past):
    target = Target("rsnm_mv", bound, limit, guard, tuple(TT))
    assert target.shortfall(inside) == 0.0
    assert target.shortfall(past) == pytest.approx(0.01 / limit)


class ByPullDown(Predictor):
    """Figures looked up by the pull-down size, far short of every goal at any other; the pull-up and
    access change nothing, so the smallest of them wins each tie."""

    def __init__(self, values):
        super().__init__(CM6T, tables, lambda device, w, l: 0.01)
        self.values = values

    def value(self, figure, sizes, corner):
        return self.values.get(sizes["NL"], {}).get(figure, 0.0)


NEAREST_TARGETS = [Target("rsnm_mv", "min", 250.0, 0.0, tuple(TT)), Target("wti_ua", "min", 5.0, 0.0, tuple(TT))]
NARROW, WIDE = (0.63, SHORT), (0.84, SHORT)


def nearest_of(values):
    sizes, worst, _, misses = size(CM6T, NEAREST_TARGETS, ByPullDown(values), nearest_size=True)
    assert (sizes["PL"], sizes["AL"]) == ((MIN_WIDTH, SHORT), (MIN_WIDTH, SHORT))
    return sizes["NL"], worst, misses


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_takes_the_less_short_in_both_orders(order):
    short = [{"rsnm_mv": 240.0, "wti_ua": 6.0}, {"rsnm_mv": 260.0, "wti_ua": 4.9}][::order]
    pull_down, worst, misses = nearest_of({NARROW: short[0], WIDE: short[1]})
    assert pull_down == (WIDE if order == 1 else NARROW)
    assert misses == [Miss("wti_ua", 4.9, "tt", 5.0, ("tt",))]
    assert worst == {"rsnm_mv": (260.0, "tt"), "wti_ua": (4.9, "tt")}


@pytest.mark.parametrize("wti, chosen", [(4.799, NARROW), (4.801, WIDE)])
def test_nearest_changes_just_past_an_equal_shortfall(wti, chosen):
    # 10 mV short of 250 mV is the share 0.04, as is 0.2 uA short of 5 uA
    pull_down, _, misses = nearest_of({NARROW: {"rsnm_mv": 240.0, "wti_ua": 6.0},
                                       WIDE:   {"rsnm_mv": 260.0, "wti_ua": wti}})
    assert pull_down == chosen
    assert [miss.figure for miss in misses] == (["rsnm_mv"] if chosen == NARROW else ["wti_ua"])


def test_nearest_of_equal_shortfalls_is_the_smaller():
    same = {"rsnm_mv": 240.0, "wti_ua": 6.0}
    assert nearest_of({NARROW: same, WIDE: same})[0] == NARROW


def test_nearest_of_a_met_spec_is_the_smallest_that_meets_it():
    target = Target("rsnm_mv", "min", 250.0, 50.0, tuple(TT))
    sizes, _, _, misses = size(CM6T, [target], predictor(), nearest_size=True)
    assert misses == [] and sizes == size(CM6T, [target], predictor())[0]


def test_nearest_without_any_figure_fails():
    class Failing(Predictor):
        def value(self, figure, sizes, corner):
            raise MeasureError("no N-curve")

    with pytest.raises(CutmarginError, match="no allowed size.*wti_ua at tt"):
        size(CM6T, [Target("wti_ua", "min", 5.0, 1.0, tuple(TT))], Failing(CM6T, tables, lambda device, w, l: 0.01),
             nearest_size=True)


# ----------------------------------------------------------------------------
#  Figures under mismatch
# ----------------------------------------------------------------------------

MINIMUM = {name: (0.42, 0.15) for name in CM6T.devices}


def test_mismatch_target_just_met_and_just_missed():
    model = predictor()
    quantile = 1e3 * model.spread("rsnm_mc_mv", MINIMUM, TT[0]).quantile
    search = Search([], model)
    inside = Target("rsnm_mc_mv", "min", quantile - 50.0 - 0.01, 50.0, tuple(TT))
    past = Target("rsnm_mc_mv", "min", quantile - 50.0 + 0.01, 50.0, tuple(TT))
    assert search.met(inside, MINIMUM, TT[0]) and not search.met(past, MINIMUM, TT[0])


def test_mismatch_quantile_lies_under_the_nominal_figure():
    model = predictor()
    spread = model.spread("rsnm_mc_mv", MINIMUM, TT[0])
    nominal = model.value("rsnm_mv", MINIMUM, TT[0])
    assert 1e3 * spread.nominal == pytest.approx(nominal, abs=0.01)
    assert spread.shift < 0.0 and 1e3 * spread.quantile < nominal - 3.0 * 1e3 * spread.sigma


def test_mirror_lobes_of_a_symmetric_cell_are_anticorrelated():
    first, second = predictor().spread("rsnm_mc_mv", MINIMUM, TT[0]).parts
    assert first.nominal == pytest.approx(second.nominal, rel=1e-3)
    assert correlation(first, second) < -0.5


def test_shifted_pull_downs_give_unequal_sides_in_both_orders():
    circuit = predictor().circuit(MINIMUM, TT[0])
    left = equations.write_currents(circuit.shifted("NL", 0.05), TT[0].vdd)
    right = equations.write_currents(circuit.shifted("NR", 0.05), TT[0].vdd)
    assert abs(left[0] - left[1]) > 0.02 * max(left)
    assert left == pytest.approx(right[::-1], rel=1e-6)


@pytest.mark.parametrize("sides", [(12e-6, 20e-6), (20e-6, 12e-6)])
def test_wti_is_the_weaker_written_side_in_both_orders(sides, monkeypatch):
    monkeypatch.setattr(equations, "write_currents", lambda circuit, vdd: sides)
    assert predictor().value("wti_ua", MINIMUM, TT[0]) == pytest.approx(12.0)


def test_mismatch_target_needs_a_larger_cell_than_the_nominal_one():
    nominal, _, _, _ = size(CM6T, [Target("rsnm_mv", "min", 250.0, 0.0, tuple(TT))], predictor())
    mismatch, _, _, _ = size(CM6T, [Target("rsnm_mc_mv", "min", 250.0, 0.0, tuple(TT))], predictor())
    assert area(mismatch) > area(nominal)


def test_read_access_may_grow_in_length_to_half_a_micron():
    lengths = {l for _, l in group_options("read_access")}
    assert min(lengths) == 0.15 and max(lengths) == 0.50 and len(lengths) == 8
    assert {l for _, l in group_options("pull_down")} == {0.15, 0.25}


# ----------------------------------------------------------------------------
#  Spec files
# ----------------------------------------------------------------------------

def test_spec_read():
    targets = load_spec(ROOT / "specs" / "cm6t.toml", CM6T, CORNERS)
    figures = {target.figure: target for target in targets}
    assert figures["rsnm_mv"].goal() == 300.0 and figures["rsnm_mv"].corners == tuple(CORNERS)
    assert figures["drv_mv"].goal() == 560.0 and [c.name for c in figures["drv_mv"].corners] == ["ss_hot"]


def test_reference_is_sized_to_the_targets_of_cm10t():
    cm10t = load_cell(ROOT / "cells" / "cm10t.toml")
    keys = [sorted((target.figure, target.bound, target.limit, target.guard, target.corners)
                   for target in load_spec(ROOT / "specs" / f"{cell.name}.toml", cell, CORNERS))
            for cell in (CM6T, cm10t)]
    assert keys[0] == keys[1]


def test_spec_of_the_reference_asks_for_the_nearest_size():
    assert nearest_mode(ROOT / "specs" / "cm6t.toml") and not nearest_mode(ROOT / "specs" / "cm10t.toml")


@pytest.mark.parametrize("value", ['"yes"', "1"])
def test_spec_with_a_nearest_that_is_no_truth_value_fails(tmp_path, value):
    path = tmp_path / "spec.toml"
    path.write_text(f'cell = "cm6t"\nnearest = {value}\n[targets]\nrsnm_mv = {{ min = 250, guard = 50 }}\n')
    with pytest.raises(CutmarginError, match="nearest is .*, not true or false"):
        load_spec(path, CM6T, CORNERS)


@pytest.mark.parametrize("name", ["spec_garbled.toml", "spec_unknown_figure.toml", "spec_both_bounds.toml",
                                  "spec_unknown_corner.toml", "spec_other_cell.toml", "spec_missing.toml"])
def test_bad_spec_fails(name):
    with pytest.raises(CutmarginError, match=name):
        load_spec(CASES / name, CM6T, CORNERS)


# ----------------------------------------------------------------------------
#  Sizing file
# ----------------------------------------------------------------------------

def test_sizing_file_round_trip(tmp_path):
    target = Target("rsnm_mv", "min", 250.0, 50.0, tuple(TT))
    sizes = {name: (0.84 if name.startswith("N") else 0.42, 0.15) for name in CM6T.devices}
    out = tmp_path / "cm6t.toml"
    write_sizing(out, sizing_text(CM6T, sizes, "specs/cm6t.toml", [target], {"rsnm_mv": (412.3, "tt")}))
    assert load_sizing(out, CM6T) == sizes
    assert 'generator = "cutmargin size"' in out.read_text()
    assert not (tmp_path / "cm6t.toml.part").exists()


NEAREST_SIZES = {name: (0.84 if name.startswith("N") else 0.42, 0.15) for name in CM6T.devices}
NEAREST_SPEC  = [Target("rsnm_mv", "min", 250.0, 50.0, tuple(TT)), Target("wti_ua", "min", 5.0, 1.0, tuple(TT))]
NEAREST_WORST = {"rsnm_mv": (412.3, "tt"), "wti_ua": (4.2, "tt")}


def nearest_file(tmp_path, misses=(Miss("wti_ua", 4.2, "tt", 6.0, ("tt",)),)):
    path = tmp_path / "cm6t.toml"
    write_sizing(path, sizing_text(CM6T, NEAREST_SIZES, "specs/cm6t.toml", NEAREST_SPEC, NEAREST_WORST,
                                   list(misses)))
    return path


def test_nearest_sizing_file_round_trip(tmp_path):
    path = nearest_file(tmp_path)
    assert load_sizing(path, CM6T) == NEAREST_SIZES
    margins, misses = load_margins(path, CM6T)
    assert margins["rsnm_mv"].past() < 0.0 < margins["wti_ua"].past()
    assert misses == {"wti_ua": Miss("wti_ua", 4.2, "tt", 6.0, ("tt",))}
    assert 'wti_ua  = { value = 4.2, corner = "tt", goal = 6, corners = ["tt"] }' in path.read_text()


@pytest.mark.parametrize("value, loads", [(5.95, True), (6.04, True), (6.06, False)])
def test_miss_printed_on_its_goal_loads(tmp_path, value, loads):
    worst = dict(NEAREST_WORST, wti_ua=(value, "tt"))
    path = tmp_path / "cm6t.toml"
    write_sizing(path, sizing_text(CM6T, NEAREST_SIZES, "specs/cm6t.toml", NEAREST_SPEC, worst,
                                   [Miss("wti_ua", value, "tt", 6.0, ("tt",))]))
    if loads:
        assert list(load_margins(path, CM6T)[1]) == ["wti_ua"]
    else:
        with pytest.raises(CutmarginError, match="the miss of wti_ua differs from its prediction"):
            load_margins(path, CM6T)


def test_sizing_file_meeting_every_target_has_no_misses(tmp_path):
    out = tmp_path / "cm6t.toml"
    write_sizing(out, sizing_text(CM6T, NEAREST_SIZES, "specs/cm6t.toml", NEAREST_SPEC[:1], NEAREST_WORST))
    assert load_margins(out, CM6T)[1] is None and "[misses]" not in out.read_text()
    nearest = nearest_file(tmp_path, misses=())
    with pytest.raises(CutmarginError, match="wti_ua misses its goal of 6, and no \\[misses\\] entry names it"):
        load_margins(nearest, CM6T)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.partition("[misses]")[0], "no \\[misses\\] table"),
    (lambda text: text.replace("nearest   = true\n", ""), "a \\[misses\\] table in sizes that are not the nearest"),
    (lambda text: text.replace("nearest   = true", 'nearest   = "yes"'), "nearest is 'yes'"),
    (lambda text: text.replace("value = 4.2, corner", 'value = "low", corner'), "garbled miss wti_ua"),
    (lambda text: text.replace('corners = ["tt"]', 'corners = ["ss_hot"]'), "garbled miss wti_ua"),
    (lambda text: text.replace(", goal = 6", ""), "garbled miss wti_ua"),
])
def test_garbled_misses_table_fails_to_load(tmp_path, change, message):
    path = nearest_file(tmp_path)
    changed = change(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    with pytest.raises(CutmarginError, match=message):
        load_sizing(path, CM6T)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("value = 4.2, corner = \"tt\", goal", "value = 4.3, corner = \"tt\", goal"),
    lambda text: text.replace("goal = 6", "goal = 7"),
    lambda text: text.replace("wti_ua  = { value = 4.2, corner = \"tt\", goal", "rsnm_mv = { value = 4.2, corner = \"tt\", goal"),
])
def test_miss_that_differs_from_its_prediction_fails(tmp_path, change):
    path = nearest_file(tmp_path)
    changed = change(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    with pytest.raises(CutmarginError):
        load_margins(path, CM6T)


# ----------------------------------------------------------------------------
#  Size command
# ----------------------------------------------------------------------------

def passing_checks(tables):
    return {"checks": {name: [{"w": fit.w, "l": fit.l, "high_error": 0.0, "low_error": 0.0}
                              for fit in table.fits]
                       for name, table in tables.items()}}


def calibration(folder):
    for corner in CORNERS:
        save_corner(folder / f"{corner.name}.json", corner.name, tables(), extra=passing_checks(tables()))


@pytest.fixture
def project(tmp_path, monkeypatch):
    for part in ("cells", "signoff", "specs"):
        shutil.copytree(ROOT / part, tmp_path / part)
    (tmp_path / "sizing").mkdir()
    previous = "# previous sizes\n"
    (tmp_path / "sizing" / "cm6t.toml").write_text(previous)
    calibration(tmp_path / "calib")
    monkeypatch.chdir(tmp_path)
    return tmp_path, previous


def run(*args):
    return main(["--calibration", "calib", "size", *args])


def test_size_unknown_cell(project, capsys):
    folder, previous = project
    assert run("nokitcell") == 1
    assert "cells/nokitcell.toml" in capsys.readouterr().err
    assert (folder / "sizing" / "cm6t.toml").read_text() == previous


def test_size_missing_spec(project, capsys):
    folder, previous = project
    assert run("cm6t", "--spec", "specs/none.toml") == 1
    assert "specs/none.toml" in capsys.readouterr().err
    assert (folder / "sizing" / "cm6t.toml").read_text() == previous


def test_size_garbled_spec(project, capsys):
    folder, previous = project
    (folder / "specs" / "garbled.toml").write_text("cell = \"cm6t\"\n[targets\n")
    assert run("cm6t", "--spec", "specs/garbled.toml") == 1
    assert "specs/garbled.toml" in capsys.readouterr().err
    assert (folder / "sizing" / "cm6t.toml").read_text() == previous


def test_size_unreachable_target(project, capsys):
    folder, previous = project
    (folder / "specs" / "hard.toml").write_text(
        'cell = "cm6t"\n[targets]\nrsnm_mv = { min = 1500, guard = 0, corners = ["tt"] }\n')
    assert run("cm6t", "--spec", "specs/hard.toml") == 1
    error = capsys.readouterr().err
    assert "no allowed size" in error and "rsnm_mv at tt (needs min 1500, reaches " in error
    assert len(error.strip().splitlines()) == 1
    assert (folder / "sizing" / "cm6t.toml").read_text() == previous


def test_size_nearest_names_the_miss_and_writes_it(project, capsys):
    folder, _ = project
    (folder / "specs" / "near.toml").write_text(
        'cell = "cm6t"\nnearest = true\n[targets]\nrsnm_mv = { min = 1500, guard = 0, corners = ["tt"] }\n')
    assert run("cm6t", "--spec", "specs/near.toml") == 0
    output = capsys.readouterr().out
    margins, misses = load_margins(folder / "sizing" / "cm6t.toml", CM6T)
    reached = margins["rsnm_mv"].value
    assert list(misses) == ["rsnm_mv"] and misses["rsnm_mv"].goal == 1500.0 and misses["rsnm_mv"].value == reached
    assert "the nearest size misses 1:" in output
    assert f"  rsnm_mv {reached:.1f} at tt, goal min 1500, missed at tt" in output.splitlines()


def test_size_missing_calibration(project, capsys):
    folder, previous = project
    (folder / "calib" / "tt.json").unlink()
    (folder / "specs" / "easy.toml").write_text(
        'cell = "cm6t"\n[targets]\nrsnm_mv = { min = 100, guard = 0, corners = ["tt"] }\n')
    assert run("cm6t", "--spec", "specs/easy.toml") == 1
    assert "calib/tt.json" in capsys.readouterr().err
    assert (folder / "sizing" / "cm6t.toml").read_text() == previous


def test_size_writes_file(project, capsys):
    folder, _ = project
    (folder / "specs" / "easy.toml").write_text(
        'cell = "cm6t"\n[targets]\nrsnm_mv = { min = 250, guard = 50, corners = ["tt"] }\n')
    assert run("cm6t", "--spec", "specs/easy.toml") == 0
    sizes = load_sizing(folder / "sizing" / "cm6t.toml", CM6T)
    ratio = (sizes["NL"][0] / sizes["NL"][1]) / (sizes["AL"][0] / sizes["AL"][1])
    assert sizes["NL"] == sizes["NR"] and ratio > 1.0


# ----------------------------------------------------------------------------
#  Predict command
# ----------------------------------------------------------------------------

def mismatch_table(folder, a_vt_mv_um=6.0):
    sizes = [{"w": w, "l": l, "a_vt_mv_um": a_vt_mv_um} for w in (0.42, 1.68) for l in (0.15, 0.50)]
    data = {"devices": {device: {"sizes": sizes} for device in ("nfet_01v8", "pfet_01v8")}}
    (folder / "mismatch.json").write_text(__import__("json").dumps(data))


def test_predict_prints_three_corners(project, capsys):
    folder, _ = project
    mismatch_table(folder / "calib")
    shutil.copy(ROOT / "sizing" / "cm6t.toml", folder / "sizing" / "cm6t.toml")
    assert main(["--calibration", "calib", "predict", "cm6t"]) == 0
    output = capsys.readouterr().out
    nominal, spread = (part.splitlines() for part in output.split("\n\n"))
    assert nominal[0].split() == ["corner", "hsnm_mv", "rsnm_mv", "drv_mv", "sigma_hsnm_mv", "wti_ua"]
    rows = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in nominal[1:]}
    assert list(rows) == ["tt", "ss_hot", "ff_hot"]
    from cutmargin.cli import predictor as make_predictor
    model = make_predictor(CM6T, folder / "calib")
    sizes = load_sizing(folder / "sizing" / "cm6t.toml", CM6T)
    assert spread[0].split() == ["corner", "figure", "nominal", "mean", "sigma", "mean-3sd", "1%", "of", "40"]
    named = {corner.name: corner for corner in CORNERS}
    assert len(spread) == 1 + 3 * len(MISMATCH_FIGURES)
    for line in spread[1:]:
        corner, figure, *values = line.split()
        found = model.spread(figure, sizes, named[corner])
        scale = MISMATCH_FIGURES[figure][1]
        wanted = [found.nominal, found.mean, found.sigma, found.mean - 3.0 * found.sigma, found.quantile]
        assert [float(value) for value in values] == pytest.approx([scale * value for value in wanted], abs=0.005)
    for corner in CORNERS:
        if corner.name not in rows:
            continue
        hsnm, rsnm, drv, sigma, wti = rows[corner.name]
        assert hsnm == pytest.approx(model.value("hsnm_mv", sizes, corner), abs=0.05)
        assert rsnm == pytest.approx(model.value("rsnm_mv", sizes, corner), abs=0.05)
        assert drv == pytest.approx(model.value("drv_mv", sizes, corner), abs=0.5)
        assert sigma == pytest.approx(model.sigma_hsnm(sizes, corner), abs=0.005)
        assert wti == pytest.approx(model.value("wti_ua", sizes, corner), abs=0.005)
        assert 0.0 < rsnm < hsnm and sigma > 0.0 and wti > 0.0


def test_predict_without_mismatch_table_fails(project, capsys):
    folder, _ = project
    shutil.copy(ROOT / "sizing" / "cm6t.toml", folder / "sizing" / "cm6t.toml")
    assert main(["--calibration", "calib", "predict", "cm6t"]) == 1
    assert "mismatch.json" in capsys.readouterr().err


# ----------------------------------------------------------------------------
#  Worst corner
# ----------------------------------------------------------------------------

class Table(Predictor):
    """Figures looked up by corner name, whatever the sizes."""

    def __init__(self, values):
        super().__init__(CM6T, tables, lambda device, w, l: 0.01)
        self.values = values

    def value(self, figure, sizes, corner):
        return self.values[(figure, corner.name)]


@pytest.mark.parametrize("first, second", [(310.0, 290.0), (290.0, 310.0)])
def test_worst_of_a_floor_is_the_least(first, second):
    from cutmargin.sizer import Search
    two = tuple(corner for corner in CORNERS if corner.name in ("tt", "ff_hot"))
    target = Target("rsnm_mv", "min", 250.0, 0.0, two)
    search = Search([target], Table({("rsnm_mv", "tt"): first, ("rsnm_mv", "ff_hot"): second}))
    least = min((first, "tt"), (second, "ff_hot"))
    assert search.worst({})["rsnm_mv"] == least


@pytest.mark.parametrize("first, second", [(220.0, 260.0), (260.0, 220.0)])
def test_worst_of_a_ceiling_is_the_greatest(first, second):
    from cutmargin.sizer import Search
    two = tuple(corner for corner in CORNERS if corner.name in ("ss_hot", "ff_hot"))
    target = Target("drv_mv", "max", 700.0, 0.0, two)
    search = Search([target], Table({("drv_mv", "ss_hot"): first, ("drv_mv", "ff_hot"): second}))
    greatest = max((first, "ss_hot"), (second, "ff_hot"))
    assert search.worst({})["drv_mv"] == greatest
