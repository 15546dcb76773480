# ============================================================================
#  test_read_leak.py   read current and hold leakage benches
# ============================================================================

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from cutmargin import CutmarginError
from cutmargin.bench import HELD_SHARE, LEAK_GMIN, iread_figures, leak_figures, main, read_sides
from cutmargin.batch import BENCHES, bench_batch
from cutmargin.cell import load_cell, load_sizing
from cutmargin.characterise import select_benches
from cutmargin.kit import load_corners
from cutmargin.measure import MeasureError
from netlists import bench_folder, typed_netlist

ROOT    = Path(__file__).resolve().parents[1]
CELL    = load_cell(ROOT / "cells" / "cm10t.toml")
SIDES   = read_sides(CELL)
VDD     = 1.8
HEADER  = " qb v(q) v(qb) bl_current blb_current vdd_current"

spec = importlib.util.spec_from_file_location("hand_checks", ROOT / "tools" / "hand_checks.py")
hand_checks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand_checks)

# Largest error of each hand check. The fitted model meets the kit within 5%
# at full drive, and single devices on ideal sources add up to the cell.
READ_LIMIT = 0.20
LEAK_LIMIT = 0.10


def point_file(path, q=0.15, qb=1.8, bl=80e-6, blb=1e-12, supply=15e-12, header=HEADER):
    path.write_text(f"{header}\n {qb: .8e} {q: .8e} {qb: .8e} {bl: .8e} {blb: .8e} {supply: .8e}\n")
    return path


# ----------------------------------------------------------------------------
#  Sides of the read port
# ----------------------------------------------------------------------------

def test_read_sides_of_both_cells():
    cm6t = load_cell(ROOT / "cells" / "cm6t.toml")
    assert SIDES == [("Q", "BL"), ("QB", "BLB")]
    assert read_sides(cm6t) == [("Q", "BL"), ("QB", "BLB")]


LEFT  = 'AL = { type = "nfet_01v8", d = "BL",  g = "WL", s = "Q",'
RIGHT = 'AR = { type = "nfet_01v8", d = "BLB", g = "WL", s = "QB",'


def described(tmp_path, changes):
    path = tmp_path / "cell.toml"
    text = (ROOT / "cells" / "cm6t.toml").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path.write_text(text)
    return load_cell(path)


def test_read_sides_follow_a_device_drawn_the_other_way(tmp_path):
    cell = described(tmp_path, [(RIGHT, 'AR = { type = "nfet_01v8", d = "QB", g = "WL", s = "BLB",')])
    assert read_sides(cell) == [("Q", "BL"), ("QB", "BLB")]


def test_read_sides_of_crossed_access_devices(tmp_path):
    cell = described(tmp_path, [(LEFT, 'AL = { type = "nfet_01v8", d = "BLB", g = "WL", s = "Q",'),
                                (RIGHT, 'AR = { type = "nfet_01v8", d = "BL", g = "WL", s = "QB",')])
    assert read_sides(cell) == [("Q", "BLB"), ("QB", "BL")]


def test_read_access_without_a_bit_line_fails(tmp_path):
    cell = described(tmp_path, [(LEFT, 'AL = { type = "nfet_01v8", d = "VDD", g = "WL", s = "Q",')])
    with pytest.raises(CutmarginError, match="read access AL does not join"):
        read_sides(cell)


# ----------------------------------------------------------------------------
#  Figures of an operating point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bl, blb", [(80e-6, 20e-6), (20e-6, 80e-6)])
def test_read_current_is_that_of_the_side_holding_zero_in_both_orders(tmp_path, bl, blb):
    figures = iread_figures(point_file(tmp_path / "iread.txt", bl=bl, blb=blb), SIDES, "VDD", VDD)
    assert figures["iread_ua"] == pytest.approx(1e6 * bl)
    assert figures["iread_bl_ua"] == pytest.approx(1e6 * bl)
    assert figures["iread_blb_ua"] == pytest.approx(1e6 * blb)


@pytest.mark.parametrize("bl, blb", [(0.3e-12, 0.05e-12), (0.05e-12, 0.3e-12)])
def test_leakage_keeps_supply_and_bit_lines_apart_in_both_orders(tmp_path, bl, blb):
    figures = leak_figures(point_file(tmp_path / "leak.txt", q=0.0, bl=bl, blb=blb), SIDES, "VDD", VDD)
    assert figures == pytest.approx({"leak_pa": 15.0, "leak_bl_pa": 1e12 * bl, "leak_blb_pa": 1e12 * blb})


@pytest.mark.parametrize("measure", [iread_figures, leak_figures])
def test_flipped_cell_gives_no_figure(tmp_path, measure):
    path = point_file(tmp_path / "point.txt", q=1.8, qb=0.02)
    with pytest.raises(MeasureError, match="no longer holds Q = 0"):
        measure(path, SIDES, "VDD", VDD)


@pytest.mark.parametrize("measure", [iread_figures, leak_figures])
def test_held_state_at_its_limit(tmp_path, measure):
    limit = HELD_SHARE * VDD
    measure(point_file(tmp_path / "held.txt", q=0.5, qb=0.5 + limit + 1e-3), SIDES, "VDD", VDD)
    with pytest.raises(MeasureError, match="no longer holds Q = 0"):
        measure(point_file(tmp_path / "held.txt", q=0.5, qb=0.5 + limit - 1e-3), SIDES, "VDD", VDD)


def test_read_current_flowing_out_of_the_cell_fails(tmp_path):
    with pytest.raises(MeasureError, match="no read current"):
        iread_figures(point_file(tmp_path / "iread.txt", bl=-1e-9), SIDES, "VDD", VDD)


def test_supply_current_flowing_out_of_the_cell_fails(tmp_path):
    with pytest.raises(MeasureError, match="no current into the held cell"):
        leak_figures(point_file(tmp_path / "leak.txt", supply=-1e-12), SIDES, "VDD", VDD)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty"),
    (HEADER + "\n", "0 data rows"),
    (HEADER + "\n 1.8 0.1 1.8 8e-05 1e-12 1e-11\n 1.8 0.1 1.8 8e-05 1e-12 1e-11\n", "2 data rows"),
    (HEADER + "\n 1.8 0.1 1.8 8e-05 1e-12\n", "5 fields"),
    (HEADER + "\n 1.8 0.1 1.8 8e-05 garbled 1e-11\n", "not a number"),
    (HEADER + "\n 1.8 0.1 1.8 nan 1e-12 1e-11\n", "not finite"),
    (HEADER.replace("blb_current", "blb") + "\n 1.8 0.1 1.8 8e-05 1e-12 1e-11\n", "no column blb_current"),
])
@pytest.mark.parametrize("measure", [iread_figures, leak_figures])
def test_missing_or_garbled_point_fails(tmp_path, measure, text, message):
    path = tmp_path / "point.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(path, SIDES, "VDD", VDD)


# ----------------------------------------------------------------------------
#  Batch form
# ----------------------------------------------------------------------------

def test_benches_are_batch_benches():
    assert BENCHES["iread"] == ("iread", "read", ("iread.txt",))
    assert BENCHES["leak"] == ("leak", "hold", ("leak.txt",))
    assert select_benches("iread,leak") == ("iread", "leak")
    assert select_benches("") == tuple(BENCHES)
    with pytest.raises(CutmarginError, match="no bench ileak"):
        select_benches("iread,ileak")


@pytest.mark.parametrize("bench", ["iread", "leak"])
def test_batch_job_measures_its_point(tmp_path, bench):
    assert (ROOT / "build" / "benches" / f"cm10t_{bench}.spice").is_file(), "run make benches"
    netlist = tmp_path / "cell.spice"
    netlist.write_text(typed_netlist(CELL, load_sizing(ROOT / "sizing" / "cm10t.toml", CELL)))
    corner = next(corner for corner in load_corners(ROOT / "signoff" / "cm10t.limits.toml") if corner.name == "tt")
    batch = bench_batch(CELL, bench, netlist, corner, tmp_path / "run", None,
                        testbenches=ROOT / "build" / "benches")
    job = batch.jobs[0]
    assert job.outputs == ("{stem}_" + f"{bench}.txt",)
    assert any(line.startswith(f"wrdata {{stem}}_{bench}.txt ") for line in job.commands)
    path = point_file(tmp_path / f"{bench}.txt", q=0.0)
    figures = job.measure(tmp_path, [path])
    assert ("iread_ua" if bench == "iread" else "leak_pa") in figures


@pytest.mark.parametrize("cell", ["cm10t", "cm6t"])
def test_leak_testbench_lowers_gmin(cell):
    text = (ROOT / "build" / "benches" / f"{cell}_leak.spice").read_text()
    assert f".option gmin={LEAK_GMIN:g}" in text.splitlines()
    assert LEAK_GMIN <= 1e-15
    assert ".option gmin" not in (ROOT / "build" / "benches" / f"{cell}_iread.spice").read_text()


# ----------------------------------------------------------------------------
#  ngspice runs and hand checks
# ----------------------------------------------------------------------------

def needs_kit():
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    assert (ROOT / "build" / "benches" / "cm10t_iread.spice").is_file(), "run make benches"


def test_hand_checks_at_tt(tmp_path):
    needs_kit()
    found, _, _ = hand_checks.checks("cm10t", tmp_path, ROOT / "tests" / "cases" / "calibration")
    rows = {figure: (bench, hand) for figure, bench, hand in found}
    bench, hand = rows["iread_ua"]
    assert abs(hand - bench) <= READ_LIMIT * bench
    for figure in ("leak_pa", "leak_bl_pa", "leak_blb_pa"):
        bench, hand = rows[figure]
        assert abs(hand - bench) <= LEAK_LIMIT * bench, figure
    # A swapped state exchanges the bit-line figures, which lie further apart
    # than the limit allows.
    assert rows["leak_bl_pa"][1] > 2.0 * (1.0 + LEAK_LIMIT) * rows["leak_blb_pa"][1]


# A wide, short access device against a long pull-down flips the cell as
# soon as its read port opens.
FLIPPING = {"AL": (2.0, 0.15), "AR": (2.0, 0.15), "NL": (0.42, 1.0), "NR": (0.42, 1.0)}


def test_cell_that_flips_on_read_fails_the_bench(tmp_path, monkeypatch, capsys):
    needs_kit()
    sizes = load_sizing(ROOT / "sizing" / "cm10t.toml", CELL)
    sizes.update(FLIPPING)
    header = f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
    bench_folder(monkeypatch, tmp_path, typed_netlist(CELL, sizes), header=header)
    assert main(["iread", "--cell", str(ROOT / "cells" / "cm10t.toml"),
                 "--testbench", str(ROOT / "build" / "benches" / "cm10t_iread.spice")]) == 1
    captured = capsys.readouterr()
    assert "no longer holds Q = 0" in captured.err
    assert "iread_ua" not in captured.out


def test_leak_bench_prints_supply_and_bit_lines_apart(tmp_path, monkeypatch, capsys):
    needs_kit()
    header = f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
    bench_folder(monkeypatch, tmp_path, typed_netlist(CELL, load_sizing(ROOT / "sizing" / "cm10t.toml", CELL)),
                 header=header)
    assert main(["leak", "--cell", str(ROOT / "cells" / "cm10t.toml"),
                 "--testbench", str(ROOT / "build" / "benches" / "cm10t_leak.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["leak_pa", "leak_bl_pa", "leak_blb_pa"]
