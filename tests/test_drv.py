# ============================================================================
#  test_drv.py   DRV scan against transient retention
# ============================================================================

import os
from pathlib import Path

import pytest

from cutmargin import CutmarginError
import numpy as np

from cutmargin.bench import (lost_values, lowest_bistable, main, prepare, read_template, retention,
                             retention_sources, supplies)
from cutmargin.cell import load_cell, load_sizing
from cutmargin.measure import Butterfly
from netlists import typed_netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = load_cell(ROOT / "cells" / "cm10t.toml")
OPEN = Butterfly(snm=0.01, upper_left=0.01, lower_right=0.02, closed=False)
SHUT = Butterfly(snm=0.0, upper_left=0.0, lower_right=0.0, closed=True)


# ----------------------------------------------------------------------------
#  Supply scan
# ----------------------------------------------------------------------------

def test_coarse_supplies():
    levels = supplies(1.8, 0.1)
    assert levels[0] == 1.8 and levels[-2] == pytest.approx(0.1) and levels[-1] == 0.05
    assert len(levels) == 19


def test_fine_supplies_reach_bracket():
    levels = supplies(0.3, 0.01, lowest=0.2)
    assert levels[0] == 0.3 and levels[-1] == pytest.approx(0.2) and len(levels) == 11


def test_lowest_bistable_picks_last_open():
    assert lowest_bistable([0.3, 0.29, 0.28], [OPEN, OPEN, SHUT]) == (0.29, OPEN)
    assert lowest_bistable([0.3, 0.29], [OPEN, SHUT]) == (0.3, OPEN)


def test_lowest_bistable_stops_at_first_closure():
    assert lowest_bistable([0.3, 0.29, 0.28], [OPEN, SHUT, OPEN])[0] == 0.3


def test_lowest_bistable_closed_at_top_fails():
    with pytest.raises(CutmarginError):
        lowest_bistable([0.3, 0.29], [SHUT, SHUT])


def test_lowest_bistable_never_closed_fails():
    with pytest.raises(CutmarginError):
        lowest_bistable([0.3, 0.29], [OPEN, OPEN])


def test_lowest_bistable_empty_fails():
    with pytest.raises(CutmarginError):
        lowest_bistable([], [])


# ----------------------------------------------------------------------------
#  Retention timeline
# ----------------------------------------------------------------------------

def test_retention_timeline():
    text, stop, checks = retention_sources(CELL, 1.8, 0.25, hold_ns=1000.0, ramp_ns=100.0)
    assert [value for value, _, _ in checks] == [1, 0]
    for _, held, read in checks:
        assert held < read < stop
    assert checks[1][1] > checks[0][2]
    rows = {line.split()[0]: line for line in text.splitlines()}
    assert set(rows) == {"VVDD", "VBL", "VBLB", "VWL", "VWWL", "VWCS"}
    assert rows["VWL"].split()[-1] == "0"
    assert "0.250" in rows["VVDD"] or "0.25" in rows["VVDD"]
    assert rows["VBL"].split()[2] == "vdd"


# ----------------------------------------------------------------------------
#  Retention judgement
# ----------------------------------------------------------------------------

# 1 is held until 100 ns and read at 200 ns, 0 held until 300 ns and read at 400 ns
CHECKS = [(1, 100.0, 200.0), (0, 300.0, 400.0)]
TIMES = np.array([0.0, 100.0, 200.0, 300.0, 400.0])


def test_both_values_kept():
    assert lost_values(TIMES, np.array([1.8, 0.01, 1.8, -0.01, -1.8]), CHECKS, 1.8) == []


def test_read_just_under_half_supply_is_lost():
    assert lost_values(TIMES, np.array([1.8, 0.01, 0.9, -0.01, -1.8]), CHECKS, 1.8) == []
    assert lost_values(TIMES, np.array([1.8, 0.01, 0.899, -0.01, -1.8]), CHECKS, 1.8) == [1]
    assert lost_values(TIMES, np.array([1.8, 0.01, 1.8, -0.01, -0.899]), CHECKS, 1.8) == [0]


def test_sign_flip_during_hold_is_lost_in_both_orders():
    assert lost_values(TIMES, np.array([1.8, -0.001, 1.8, -0.01, -1.8]), CHECKS, 1.8) == [1]
    assert lost_values(TIMES, np.array([1.8, 0.01, 1.8, 0.001, -1.8]), CHECKS, 1.8) == [0]
    assert lost_values(TIMES, np.array([1.8, 0.0, 1.8, 0.0, -1.8]), CHECKS, 1.8) == [1, 0]


def test_stopped_transient_fails():
    with pytest.raises(CutmarginError):
        lost_values(TIMES[:-1], np.array([1.8, 0.01, 1.8, -0.01]), CHECKS, 1.8)


# ----------------------------------------------------------------------------
#  Second simulation on a lopsided cell
# ----------------------------------------------------------------------------

# PR three times wider and NR half as wide make the two states unequal, so
# below the DRV one value is lost in the transient, which a symmetric cell
# cannot show.
LOPSIDED = {"PR": (1.26, 0.15), "NR": (0.42, 0.15)}


def lopsided_netlist():
    sizes = load_sizing(ROOT / "sizing" / "cm10t.toml", CELL)
    sizes.update(LOPSIDED)
    return typed_netlist(CELL, sizes)


def test_drv_agrees_with_retention(tmp_path, monkeypatch, capsys):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    (tmp_path / "header.spice").write_text(
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp 125\n")
    (tmp_path / "cells.spice").write_text(lopsided_netlist())
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    template = ROOT / "benches" / "retention.spice"
    assert main(["drv", "--cell", str(ROOT / "cells" / "cm10t.toml"),
                 "--deck", str(ROOT / "benches" / "drv.spice"), "--retention", str(template)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    drv = float(figures["drv_mv"]) / 1e3
    assert figures["retention_lost"] == "0"
    folder, vdd, common = prepare(CELL)
    assert retention(CELL, read_template(template), folder, common, vdd, drv - 0.02, name="below")


def test_retention_loss_at_reported_drv_fails_the_bench(tmp_path, monkeypatch, capsys):
    # A scan that reports 40 mV below the lowest bistable supply, where B1
    # shows the lopsided cell losing a value, must fail through the bench's
    # own retention run.
    import cutmargin.bench as bench
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    (tmp_path / "header.spice").write_text(
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp 125\n")
    (tmp_path / "cells.spice").write_text(lopsided_netlist())
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    scan = bench.lowest_bistable
    calls = []

    def too_low(levels, butterflies):
        level, result = scan(levels, butterflies)
        calls.append(level)
        return (round(level - 0.04, 6) if len(calls) == 2 else level), result

    monkeypatch.setattr(bench, "lowest_bistable", too_low)
    assert main(["drv", "--cell", str(ROOT / "cells" / "cm10t.toml"),
                 "--deck", str(ROOT / "benches" / "drv.spice"),
                 "--retention", str(ROOT / "benches" / "retention.spice")]) == 1
    captured = capsys.readouterr()
    assert len(calls) == 2
    assert "retention_lost = 0" not in captured.out
    assert "the cell lost" in captured.err
