# ============================================================================
#  test_bench.py   butterfly bench pieces and one ngspice run
# ============================================================================

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin.bench import fill, line_levels, main, pins, same_sweep
from cutmargin.cell import load_cell, load_sizing
from cutmargin.spice import expose_nodes
from netlists import typed_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = load_cell(ROOT / "cells" / "cm10t.toml")
DECK = ROOT / "benches" / "snm.spice"


# ----------------------------------------------------------------------------
#  Line levels
# ----------------------------------------------------------------------------

def test_hold_levels():
    levels = line_levels(CELL, "hold", 1.8)
    assert levels == {"BL": 1.8, "BLB": 1.8, "WL": 0.0, "WWL": 0.0, "WCS": 0.0}


def test_read_levels():
    levels = line_levels(CELL, "read", 1.62)
    assert levels == {"BL": 1.62, "BLB": 1.62, "WL": 1.62, "WWL": 0.0, "WCS": 0.0}


def test_pins_follow_port_order():
    assert pins(CELL) == "bl blb wl wwl wcs vdd 0 q qb"


# ----------------------------------------------------------------------------
#  Netlist edits
# ----------------------------------------------------------------------------

NETLIST = """\
* two cells
.subckt other A B
R1 A B 1k
.ends
.subckt cm10t BL BLB WL WWL WCS
+ VDD VSS
XNR Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
"""


def test_expose_nodes():
    text, ports = expose_nodes(NETLIST, "cm10t", ["Q", "QB"])
    assert ports == ["BL", "BLB", "WL", "WWL", "WCS", "VDD", "VSS"]
    assert ".subckt cm10t BL BLB WL WWL WCS VDD VSS Q QB" in text
    assert ".subckt other A B" in text


@pytest.mark.parametrize("text, nodes", [
    (NETLIST, ["Q", "SQ"]),
    (NETLIST, ["Q", "VDD"]),
    (NETLIST.replace(".subckt cm10t", ".subckt cm6t"), ["Q", "QB"]),
    (NETLIST + NETLIST.split("* two cells\n")[1], ["Q", "QB"]),
    (NETLIST.rsplit(".ends", 1)[0], ["Q", "QB"]),
])
def test_expose_nodes_refuses(text, nodes):
    with pytest.raises(CutmarginError):
        expose_nodes(text, "cm10t", nodes)


def test_fill_leaves_no_placeholder():
    assert fill("V1 a 0 @VDD@\n* @note@ in a comment\n", {"VDD": 1.8}) == "V1 a 0 1.8\n* @note@ in a comment\n"
    with pytest.raises(CutmarginError):
        fill("V1 a 0 @VDD@\nV2 b 0 @VSS@\n", {"VDD": 1.8})


# ----------------------------------------------------------------------------
#  Repeated sweep
# ----------------------------------------------------------------------------

def test_same_sweep_limit():
    base = {"v(q)": np.linspace(0, 1.8, 5), "v(qb)": np.linspace(1.8, 0, 5)}
    same_sweep(base, {k: v + 0.9e-6 for k, v in base.items()})
    for name in base:
        moved = dict(base)
        moved[name] = base[name] + np.array([0, 0, 1.1e-6, 0, 0])
        with pytest.raises(CutmarginError):
            same_sweep(base, moved)
        with pytest.raises(CutmarginError):
            same_sweep(moved, base)
    with pytest.raises(CutmarginError):
        same_sweep(base, {"v(q)": base["v(q)"][:-1], "v(qb)": base["v(qb)"]})


# ----------------------------------------------------------------------------
#  Cell files
# ----------------------------------------------------------------------------

def test_sizing_file_read():
    sizes = load_sizing(ROOT / "sizing" / "cm10t.toml", CELL)
    assert sizes["NL"] == (0.84, 0.15) and sizes["AL"] == (0.42, 0.15)


@pytest.mark.parametrize("name", ["sizing_garbled.toml", "sizing_missing_device.toml", "no_such_file.toml"])
def test_sizing_file_refused(name):
    with pytest.raises(CutmarginError):
        load_sizing(CASES / name, CELL)


@pytest.mark.parametrize("name", ["cell_bad_role.toml", "cell_garbled.toml"])
def test_cell_file_refused(name):
    with pytest.raises(CutmarginError):
        load_cell(CASES / name)


# ----------------------------------------------------------------------------
#  Bench command
# ----------------------------------------------------------------------------

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--deck", str(DECK),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 1
    assert "run under signoff" in capsys.readouterr().err


def cell_netlist():
    return typed_netlist(CELL, load_sizing(ROOT / "sizing" / "cm10t.toml", CELL))


@pytest.mark.parametrize("mode, low, high", [("hold", 650, 760), ("read", 380, 460)])
def test_bench_runs_ngspice(tmp_path, monkeypatch, capsys, mode, low, high):
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell_netlist())
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--deck", str(DECK),
                 "--mode", mode, "--figure", "snm_mv"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert low < float(figures["snm_mv"]) < high


# A wider PR and a narrower NR shrink the upper-left lobe and widen the
# lower-right one; the mirror sizes do the reverse.
LOPSIDED = {"right": {"PR": (1.26, 0.15), "NR": (0.42, 0.15)},
            "left":  {"PL": (1.26, 0.15), "NL": (0.42, 0.15)}}


def lopsided_figures(tmp_path, monkeypatch, capsys, side):
    sizes = load_sizing(ROOT / "sizing" / "cm10t.toml", CELL)
    sizes.update(LOPSIDED[side])
    tmp_path.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n")
    (tmp_path / "cells.spice").write_text(typed_netlist(CELL, sizes))
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--deck", str(DECK),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_lopsided_bench_prints_the_smaller_lobe_in_both_orders(tmp_path, monkeypatch, capsys):
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    right = lopsided_figures(tmp_path / "right", monkeypatch, capsys, "right")
    left = lopsided_figures(tmp_path / "left", monkeypatch, capsys, "left")
    for figures in (right, left):
        assert set(figures) == {"hsnm_upper_left_mv", "hsnm_lower_right_mv", "hsnm_mv"}
        assert figures["hsnm_mv"] == min(figures["hsnm_upper_left_mv"], figures["hsnm_lower_right_mv"])
    assert right["hsnm_lower_right_mv"] - right["hsnm_upper_left_mv"] > 50.0
    assert left["hsnm_upper_left_mv"] - left["hsnm_lower_right_mv"] > 50.0
    assert left["hsnm_upper_left_mv"] == pytest.approx(right["hsnm_lower_right_mv"], abs=1.0)
    assert left["hsnm_lower_right_mv"] == pytest.approx(right["hsnm_upper_left_mv"], abs=1.0)


def test_bench_missing_deck_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "n").write_text(cell_netlist())
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--deck", str(tmp_path / "none.spice"),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 1
    assert "cannot read the deck" in capsys.readouterr().err


def test_bench_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "none.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--deck", str(DECK),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
