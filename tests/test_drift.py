# ============================================================================
#  test_drift.py   HSNM drift and netlisted testbench decks
# ============================================================================

import os
from pathlib import Path

import pytest

from cutmargin import CutmarginError
from cutmargin.bench import main, deck_from_testbench
from cutmargin.cell import load_cell, load_sizing
from cutmargin.measure import MeasureError, drift_pct
from netlists import typed_netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = load_cell(ROOT / "cells" / "cm10t.toml")
TESTBENCH = ROOT / "build" / "benches" / "cm10t_drift.spice"
LIBRARY = f"{os.environ.get('PDK_ROOT', '')}/sky130A/libs.tech/combined/sky130.lib.spice"


# ----------------------------------------------------------------------------
#  Drift figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cold, hot", [(0.700, 0.644), (0.644, 0.700)])
def test_drift_in_both_directions(cold, hot):
    assert drift_pct(cold, hot) == pytest.approx(100.0 * 0.056 / cold)


def test_drift_just_past_fifteen_percent():
    assert drift_pct(0.700, 0.700 * 0.8495) > 15.0 > drift_pct(0.700, 0.700 * 0.8505)


@pytest.mark.parametrize("cold", [0.0, -0.1, float("nan")])
def test_no_cold_margin_fails(cold):
    with pytest.raises(MeasureError):
        drift_pct(cold, 0.6)


# ----------------------------------------------------------------------------
#  Testbench decks
# ----------------------------------------------------------------------------

BENCH = """\
**.subckt cm10t_drift
xcell bl blb wl wwl wcs vdd 0 q qb cm10t_nodes
VVDD vdd 0 {vdd}
.lib /kit/sky130.lib.spice tt
.param vdd=1.8
.control
op
.endc
**.ends
.subckt cm10t_nodes BL BLB WL WWL WCS VDD VSS Q QB
XNR Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
.ends
.end
"""


def cell_netlist():
    return typed_netlist(CELL, load_sizing(ROOT / "sizing" / "cm10t.toml", CELL))


def test_deck_takes_signoff_models_and_cell(tmp_path):
    (tmp_path / "tb.spice").write_text(BENCH)
    deck = deck_from_testbench(tmp_path / "tb.spice", CELL, tmp_path, "/h/header.spice", cell_netlist(), 1.62)
    assert ".lib" not in deck and "XNR Q QB" not in deck
    assert ".include /h/header.spice" in deck and ".param vdd=1.62" in deck
    assert "xcell bl blb wl wwl wcs vdd 0 q qb cm10t_nodes" in deck
    nodes = (tmp_path / "cell_nodes.spice").read_text()
    assert ".subckt cm10t_nodes BL BLB WL WWL WCS VDD VSS Q QB" in nodes


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace(".lib /kit/sky130.lib.spice tt\n", ""), "0 model libraries"),
    (lambda text: text.replace(".lib /kit/sky130.lib.spice tt\n", ".lib a tt\n.lib b tt\n"), "2 model libraries"),
    (lambda text: text.replace("xcell", "xcell bl blb wl wwl wcs vdd 0 q qb cm10t_nodes\nxother"), "2 instances"),
    (lambda text: text.replace("cm10t_nodes\n", "cm10t\n", 1), "0 instances"),
    (lambda text: text.rsplit(".ends", 1)[0], "has no .ends"),
])
def test_bad_testbench_fails(tmp_path, change, match):
    (tmp_path / "tb.spice").write_text(change(BENCH))
    with pytest.raises(CutmarginError, match=match):
        deck_from_testbench(tmp_path / "tb.spice", CELL, tmp_path, "/h/header.spice", cell_netlist(), 1.8)


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(CutmarginError, match="cannot read the testbench"):
        deck_from_testbench(tmp_path / "none.spice", CELL, tmp_path, "/h/header.spice", cell_netlist(), 1.8)


# ----------------------------------------------------------------------------
#  Drift against the hold bench at both temperatures
# ----------------------------------------------------------------------------

def run(tmp_path, monkeypatch, capsys, temp, arguments):
    tmp_path.mkdir()
    (tmp_path / "header.spice").write_text(f".lib {LIBRARY} tt\n.temp {temp}\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(cell_netlist())
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert main(arguments) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_drift_matches_hold_bench_at_both_ends(tmp_path, monkeypatch, capsys):
    assert TESTBENCH.is_file(), "build/benches/cm10t_drift.spice is missing; run make benches"
    drift = run(tmp_path / "drift", monkeypatch, capsys, 27,
                ["drift", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench", str(TESTBENCH)])
    hold = {}
    for name, temp in (("cold", -40), ("hot", 125)):
        figures = run(tmp_path / name, monkeypatch, capsys, temp,
                      ["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench",
                       str(ROOT / "build" / "benches" / "cm10t_hsnm.spice"), "--mode", "hold",
                       "--figure", "hsnm_mv"])
        hold[name] = figures["hsnm_mv"]
    assert drift["hsnm_cold_mv"] == pytest.approx(hold["cold"], abs=0.05)
    assert drift["hsnm_hot_mv"] == pytest.approx(hold["hot"], abs=0.05)
    expected = 100.0 * abs(hold["cold"] - hold["hot"]) / hold["cold"]
    assert drift["hsnm_drift_pct"] == pytest.approx(expected, abs=0.1)
    assert drift["hsnm_drift_pct"] > 1.0
