# ============================================================================
#  test_drv.py   DRV scan against transient retention
# ============================================================================

import os
from pathlib import Path

import pytest

from cutmargin import CutmarginError
import numpy as np

from cutmargin.bench import lost_values, lowest_bistable, main, retention, retention_timeline, supplies
from cutmargin.cell import load_cell, load_sizing
from cutmargin.measure import Butterfly
from netlists import typed_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = load_cell(ROOT / "cells" / "cm10t.toml")
BENCHES = ROOT / "build" / "benches"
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
    events, stop, checks = retention_timeline(CELL, hold_ns=1000.0, ramp_ns=100.0)
    assert [value for value, _, _ in checks] == [1, 0]
    for _, held, read in checks:
        assert held < read < stop
    assert checks[1][1] > checks[0][2]
    assert set(events) == {"VDD", "BL", "BLB", "WL", "WWL", "WCS"}
    assert events["WL"] == [(0.0, "0")]
    assert {level for _, level in events["WWL"]} == {"0", "{vdd}"}
    for line in ("VDD", "BL", "BLB"):
        levels = dict(events[line])
        assert levels[0.0] == "{vdd}"
        for _, held, _ in checks:
            assert levels[held] == "{vhold}"
    for line in events.values():
        times = [time for time, _ in line]
        assert times == sorted(set(times))


def test_cm6t_writes_through_its_word_line():
    cm6t = load_cell(ROOT / "cells" / "cm6t.toml")
    events, _, _ = retention_timeline(cm6t)
    assert set(events) == {"VDD", "BL", "BLB", "WL"}
    assert {level for _, level in events["WL"]} == {"0", "{vdd}"}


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
    sizes = load_sizing(CASES / "cm10t_start_sizes.toml", CELL)
    sizes.update(LOPSIDED)
    return typed_netlist(CELL, sizes)


def lopsided_folder(tmp_path, monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert (BENCHES / "cm10t_drv.spice").is_file(), "build/benches holds no testbenches; run make benches"
    (tmp_path / "header.spice").write_text(
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp 125\n")
    (tmp_path / "cells.spice").write_text(lopsided_netlist())
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "125")):
        monkeypatch.setenv(name, str(value))


def drv_arguments():
    return ["drv", "--cell", str(ROOT / "cells" / "cm10t.toml"),
            "--testbench", str(BENCHES / "cm10t_drv.spice"),
            "--retention", str(BENCHES / "cm10t_retention.spice")]


def test_drv_agrees_with_retention(tmp_path, monkeypatch, capsys):
    lopsided_folder(tmp_path, monkeypatch)
    assert main(drv_arguments()) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    drv = float(figures["drv_mv"]) / 1e3
    assert figures["retention_lost"] == "0"
    assert retention(CELL, BENCHES / "cm10t_retention.spice", tmp_path, drv - 0.02, name="below")


def test_retention_loss_at_reported_drv_fails_the_bench(tmp_path, monkeypatch, capsys):
    # A scan that reports 40 mV below the lowest bistable supply, where B1
    # shows the lopsided cell losing a value, must fail through the bench's
    # own retention run.
    import cutmargin.bench as bench
    lopsided_folder(tmp_path, monkeypatch)
    scan = bench.lowest_bistable
    calls = []

    def too_low(levels, butterflies):
        level, result = scan(levels, butterflies)
        calls.append(level)
        return (round(level - 0.04, 6) if len(calls) == 2 else level), result

    monkeypatch.setattr(bench, "lowest_bistable", too_low)
    assert main(drv_arguments()) == 1
    captured = capsys.readouterr()
    assert len(calls) == 2
    assert "retention_lost = 0" not in captured.out
    assert "the cell lost" in captured.err


def test_retention_at_another_supply_than_the_timeline_fails(tmp_path, monkeypatch):
    # A testbench whose supply does not reach the held level at the end of
    # the hold is not the transient that the judgement expects.
    lopsided_folder(tmp_path, monkeypatch)
    text = (BENCHES / "cm10t_retention.spice").read_text()
    (tmp_path / "late.spice").write_text(text.replace("102000.000n {vhold}", "101000.000n {vhold}", 1)
                                         .replace("103000.000n {vdd}", "101500.000n {vdd}", 1))
    assert text != (tmp_path / "late.spice").read_text()
    with pytest.raises(CutmarginError, match="retention supply"):
        retention(CELL, tmp_path / "late.spice", tmp_path, 0.3)
