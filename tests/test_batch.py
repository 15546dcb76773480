# ============================================================================
#  test_batch.py   testbench decks as batch jobs, and sample spreads
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from canned import FIGURES, Canned
from cutmargin import CutmarginError
from cutmargin.batch import (job_commands, measure_drv, measure_ncurve, measure_snm, measure_wtrip, sample_figures,
                             spread, split_deck)
from cutmargin.cell import load_cell, load_sizing
from cutmargin.measure import MeasureError, butterfly, ncurve
from cutmargin.runner import BASE_SEED, Outcome
from netlists import typed_netlist

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.8

DECK = """\
* bench
V1 a 0 1
.control
let top = 1
wrdata out.txt v(a)
wrdata drv_{$&index}.txt v(a)
quit
.endc
.end
"""


def test_deck_splits_into_circuit_and_control():
    circuit, control = split_deck(DECK)
    assert "V1 a 0 1" in circuit and ".control" not in circuit
    assert control == ["let top = 1", "wrdata out.txt v(a)", "wrdata drv_{$&index}.txt v(a)", "quit"]


@pytest.mark.parametrize("deck", [DECK.replace(".endc\n", ""), DECK.replace(".control", "* no control"),
                                  DECK + ".control\nop\n.endc\n"])
def test_deck_without_one_closed_control_block_fails(deck):
    with pytest.raises(CutmarginError):
        split_deck(deck)


def test_outputs_take_the_job_stem_and_keep_braces():
    commands = job_commands(split_deck(DECK)[1])
    assert [command.format(stem="s3") for command in commands] == [
        "let top = 1", "wrdata s3_out.txt v(a)", "wrdata s3_drv_{$&index}.txt v(a)"]


def test_spread_of_samples():
    result = spread([1.0, 2.0, 3.0, 4.0], failed=1)
    assert (result.count, result.failed, result.mean, result.least, result.most) == (4, 1, 2.5, 1.0, 4.0)
    assert result.sigma == pytest.approx(np.std([1, 2, 3, 4], ddof=1))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_refuses_too_few_or_garbled(values):
    with pytest.raises(MeasureError):
        spread(values)


def butterfly_files(tmp_path, open_levels, levels):
    """Forward and reverse curves of each supply: two lobes while open, one curve otherwise."""
    paths = []
    for index, level in enumerate(levels):
        q = np.linspace(0.0, level, 41)
        sharp = level in open_levels
        qb = level * (q < level / 2) if sharp else level - q
        for side, (x, y) in (("forward", (q, qb)), ("reverse", (q, qb))):
            path = tmp_path / f"drv_{side}_{index}.txt"
            names = "v-sweep v(q) v(qb) v(vdd)" if side == "forward" else "v-sweep v(qb) v(q) v(vdd)"
            rows = "\n".join(f"{a:.6f} {a:.6f} {b:.6f} {level:.6f}" for a, b in zip(x, y))
            path.write_text(f"{names}\n{rows}\n")
            paths.append(path)
    return paths


def test_drv_is_the_last_open_supply(tmp_path):
    levels = [0.30, 0.29, 0.28, 0.27]
    paths = butterfly_files(tmp_path, {0.30, 0.29}, levels)
    assert measure_drv(tmp_path, paths, levels, "v(vdd)")["drv_mv"] == pytest.approx(290.0)


def test_drv_window_closed_at_top_fails(tmp_path):
    levels = [0.30, 0.29]
    with pytest.raises(MeasureError, match="no two lobes"):
        measure_drv(tmp_path, butterfly_files(tmp_path, set(), levels), levels, "v(vdd)")


def test_drv_window_open_at_foot_fails(tmp_path):
    levels = [0.30, 0.29]
    with pytest.raises(MeasureError, match="still open"):
        measure_drv(tmp_path, butterfly_files(tmp_path, {0.30, 0.29}, levels), levels, "v(vdd)")


# ----------------------------------------------------------------------------
#  Figures of one sample, in the units of the bench
# ----------------------------------------------------------------------------

def write_table(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


def inverter(x, threshold, width=0.05):
    return VDD / (1.0 + np.exp((x - threshold) / width))


def snm_files(tmp_path, forward_threshold=0.85, reverse_threshold=0.95, top=VDD, points=181):
    """Forward, reverse and repeated sweeps from 0 to top, the lobes of unequal size."""
    sweep = np.linspace(0.0, top, points)
    paths = []
    sides = (("forward", forward_threshold), ("reverse", reverse_threshold), ("repeat", forward_threshold))
    for stem, threshold in sides:
        names = ["v-sweep", "v(qb)", "v(q)"] if stem == "reverse" else ["v-sweep", "v(q)", "v(qb)"]
        paths.append(write_table(tmp_path / f"hsnm_{stem}.txt", names, [sweep, sweep, inverter(sweep, threshold)]))
    return paths


def test_snm_sample_in_millivolts(tmp_path):
    sweep = np.linspace(0.0, VDD, 181)
    result = butterfly((sweep, inverter(sweep, 0.85)), (sweep, inverter(sweep, 0.95)))
    figures = measure_snm(tmp_path, snm_files(tmp_path), vdd=VDD)
    assert figures == pytest.approx({"upper_left_mv": 1e3 * result.upper_left,
                                     "lower_right_mv": 1e3 * result.lower_right, "snm_mv": 1e3 * result.snm})
    assert result.upper_left != pytest.approx(result.lower_right)


# The sweep's ends are held within 1 uV
@pytest.mark.parametrize("top, match", [(VDD - 2e-6, "ends at 1.799998 V, not at 1.8 V"),
                                        (VDD + 2e-6, "ends at 1.800002 V, not at 1.8 V"),
                                        (VDD - 0.5e-6, None), (VDD + 0.5e-6, None)])
def test_snm_sweep_that_stops_before_vdd_fails(tmp_path, top, match):
    paths = snm_files(tmp_path, top=top)
    if match is None:
        assert measure_snm(tmp_path, paths, vdd=VDD)["snm_mv"] > 0.0
        return
    with pytest.raises(MeasureError, match=rf"hsnm_forward.txt: the sweep {match}"):
        measure_snm(tmp_path, paths, vdd=VDD)


def test_snm_sweep_cut_before_its_last_row_fails(tmp_path):
    paths = snm_files(tmp_path)
    lines = paths[1].read_text().splitlines()
    paths[1].write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="hsnm_reverse.txt: the sweep ends at 1.790000 V, not at 1.8 V"):
        measure_snm(tmp_path, paths, vdd=VDD)


def test_snm_sweep_that_starts_above_zero_fails(tmp_path):
    paths = snm_files(tmp_path)
    lines = paths[0].read_text().splitlines()
    paths[0].write_text("\n".join([lines[0], *lines[2:]]) + "\n")
    paths[2].write_text(paths[0].read_text())
    with pytest.raises(MeasureError, match="hsnm_forward.txt: the sweep starts at 0.010000 V, not at 0 V"):
        measure_snm(tmp_path, paths, vdd=VDD)


def test_snm_sample_with_a_closed_lobe_fails(tmp_path):
    sweep = np.linspace(0.0, VDD, 181)
    for stem, names in (("forward", ["v-sweep", "v(q)", "v(qb)"]), ("reverse", ["v-sweep", "v(qb)", "v(q)"]),
                        ("repeat", ["v-sweep", "v(q)", "v(qb)"])):
        write_table(tmp_path / f"hsnm_{stem}.txt", names, [sweep, sweep, VDD - sweep])
    paths = [tmp_path / f"hsnm_{stem}.txt" for stem in ("forward", "reverse", "repeat")]
    with pytest.raises(MeasureError, match="closed"):
        measure_snm(tmp_path, paths, vdd=VDD)


def cubic(v):
    return 2e-4 * (v - 0.2) * (v - 0.8) * (v - 1.5)


def ncurve_files(tmp_path, q_scale=1.0, qb_scale=1.0):
    sweep = np.linspace(0.0, VDD, 1801)
    q = write_table(tmp_path / "ncurve.txt", ["v-sweep", "v(q)", "iq", "v(qb)"],
                    [sweep, sweep, q_scale * cubic(sweep), VDD - sweep])
    qb = write_table(tmp_path / "ncurve_qb.txt", ["v-sweep", "v(qb)", "iqb", "v(q)"],
                     [sweep, sweep, qb_scale * cubic(sweep), VDD - sweep])
    return [q, qb]


def test_ncurve_sample_in_millivolts_and_microamps(tmp_path):
    sweep = np.linspace(0.0, VDD, 1801)
    result = ncurve(sweep, cubic(sweep))
    wti = 1e6 * result.wti
    assert measure_ncurve(tmp_path, ncurve_files(tmp_path)) == pytest.approx(
        {"svnm_mv": 600.0, "sinm_ua": 1e6 * result.sinm, "wtv_mv": 700.0, "wti_ua": wti,
         "wti_q_ua": wti, "wti_qb_ua": wti})
    # SINM and WTI of this cubic are some 18 and 24 uA, so a scale slip of 1e3 shows
    assert 18.0 < 1e6 * result.sinm < 19.0 and 23.5 < 1e6 * result.wti < 24.5


@pytest.mark.parametrize("q_scale, qb_scale", [(1.0, 0.5), (0.5, 1.0)])
def test_ncurve_sample_takes_the_weaker_side(tmp_path, q_scale, qb_scale):
    sweep = np.linspace(0.0, VDD, 1801)
    wti = 1e6 * ncurve(sweep, cubic(sweep)).wti
    figures = measure_ncurve(tmp_path, ncurve_files(tmp_path, q_scale, qb_scale))
    assert figures["wti_q_ua"] == pytest.approx(q_scale * wti)
    assert figures["wti_qb_ua"] == pytest.approx(qb_scale * wti)
    assert figures["wti_ua"] == pytest.approx(0.5 * wti)


def test_ncurve_sample_without_qb_sweep_fails(tmp_path):
    paths = ncurve_files(tmp_path)
    paths[1].unlink()
    with pytest.raises(CutmarginError, match="ncurve_qb.txt"):
        measure_ncurve(tmp_path, paths)


def wtrip_file(tmp_path, q, qb, top=VDD):
    line = np.linspace(top, 0.0, 181)
    return write_table(tmp_path / "wtrip.txt", ["v-sweep", "v(bl)", "v(q)", "v(qb)"],
                       [line, line, q(line), qb(line)])


def test_wtrip_sample_in_millivolts(tmp_path):
    # Q is half of BL and QB a fixed 0.6 V, so they cross at BL = 1.2 V
    path = wtrip_file(tmp_path, lambda line: line / 2, lambda line: np.full(line.size, 0.6))
    assert measure_wtrip(tmp_path, [path], swept="bl", vdd=VDD) == pytest.approx({"wtp_mv": 1200.0})


def test_wtrip_sample_not_holding_one_fails(tmp_path):
    path = wtrip_file(tmp_path, lambda line: np.full(line.size, 0.6), lambda line: line / 2)
    with pytest.raises(MeasureError, match="does not hold Q = 1"):
        measure_wtrip(tmp_path, [path], swept="bl", vdd=VDD)


def test_wtrip_sample_starting_below_vdd_fails(tmp_path):
    path = wtrip_file(tmp_path, lambda line: line / 2, lambda line: np.full(line.size, 0.6), top=1.7)
    with pytest.raises(MeasureError, match="starts at 1.7 V, not at VDD"):
        measure_wtrip(tmp_path, [path], swept="bl", vdd=VDD)


def test_drv_sweep_that_stops_before_its_supply_fails(tmp_path):
    levels = [0.30, 0.29, 0.28]
    paths = butterfly_files(tmp_path, {0.30, 0.29}, levels)
    lines = paths[3].read_text().splitlines()
    paths[3].write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="drv_reverse_1.txt: the sweep ends at 0.282750 V, not at 0.29 V"):
        measure_drv(tmp_path, paths, levels, "v(vdd)")


# ----------------------------------------------------------------------------
#  Failed samples are counted
# ----------------------------------------------------------------------------

def outcomes(*failed):
    found = {}
    for k in range(5):
        key = f"hsnm/tt/sample{k}"
        found[key] = Outcome(key, error="no lobes") if k in failed else Outcome(key, figures={"snm_mv": 300.0 + k})
    found["hsnm/ss_hot/sample0"] = Outcome("hsnm/ss_hot/sample0", error="no lobes")
    return found


@pytest.mark.parametrize("failed", [(0,), (4,), (1, 3)])
def test_sample_figures_return_every_failed_sample(failed):
    values, lost = sample_figures(outcomes(*failed), "hsnm/tt/")
    assert [outcome.key for outcome in lost] == [f"hsnm/tt/sample{k}" for k in failed]
    assert values["snm_mv"] == [300.0 + k for k in range(5) if k not in failed]


def test_sample_without_a_figure_of_the_others_fails():
    found = outcomes()
    found["hsnm/tt/sample2"] = Outcome("hsnm/tt/sample2", figures={"upper_left_mv": 310.0})
    with pytest.raises(MeasureError, match="sample hsnm/tt/sample2 gives the figures upper_left_mv"):
        sample_figures(found, "hsnm/tt/")


def test_characterise_counts_each_failed_sample(tmp_path, monkeypatch):
    from cutmargin.characterise import characterise
    from cutmargin.kit import Corner
    monkeypatch.chdir(ROOT)
    assert (ROOT / "build" / "benches" / "cm10t_hsnm.spice").is_file(), "run make benches"
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    netlist = tmp_path / "cm10t.spice"
    netlist.write_text(typed_netlist(cell, load_sizing(ROOT / "sizing" / "cm10t.toml", cell)))
    corner = Corner("tt", "tt", VDD, 27.0)
    rows = characterise(cell, netlist, [corner], tmp_path / "run", samples=6, workers=1,
                        executor=Canned(failing={BASE_SEED + 1, BASE_SEED + 4}), report=lambda text: None)
    assert {(row["bench"], row["figure"]) for row in rows} == {(bench, name) for bench, names in FIGURES.items()
                                                              for name in names}
    assert all((row["samples"], row["failed"]) == (4, 2) for row in rows)
    snm = next(row for row in rows if row["bench"] == "hsnm" and row["figure"] == "snm_mv")
    assert (snm["least"], snm["greatest"]) == (302.0, 323.0)


def test_characterise_runs_the_benches_it_is_given(tmp_path, monkeypatch):
    from cutmargin.characterise import characterise
    from cutmargin.kit import Corner
    monkeypatch.chdir(ROOT)
    assert (ROOT / "build" / "benches" / "cm10t_iread.spice").is_file(), "run make benches"
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    netlist = tmp_path / "cm10t.spice"
    netlist.write_text(typed_netlist(cell, load_sizing(ROOT / "sizing" / "cm10t.toml", cell)))
    rows = characterise(cell, netlist, [Corner("tt", "tt", VDD, 27.0)], tmp_path / "run", samples=3, workers=1,
                        executor=Canned(), report=lambda text: None, benches=("iread", "leak"))
    assert {row["bench"] for row in rows} == {"iread", "leak"}
    assert {row["figure"] for row in rows} == set(FIGURES["iread"] + FIGURES["leak"])
