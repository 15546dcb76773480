# ============================================================================
#  test_bench.py   butterfly bench pieces and one ngspice run
# ============================================================================

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin.bench import line_levels, main, same_sweep
from cutmargin.cell import load_cell, load_sizing
from cutmargin.spice import expose_nodes
from netlists import typed_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = load_cell(ROOT / "cells" / "cm10t.toml")
BENCHES = ROOT / "build" / "benches"
HOLD = BENCHES / "cm10t_hsnm.spice"


# ----------------------------------------------------------------------------
#  Line levels
# ----------------------------------------------------------------------------

def test_hold_levels():
    levels = line_levels(CELL, "hold", 1.8)
    assert levels == {"BL": 1.8, "BLB": 1.8, "WL": 0.0, "WWL": 0.0, "WCS": 0.0}


def test_read_levels():
    levels = line_levels(CELL, "read", 1.62)
    assert levels == {"BL": 1.62, "BLB": 1.62, "WL": 1.62, "WWL": 0.0, "WCS": 0.0}


def test_write_levels_of_each_cell():
    cm6t = load_cell(ROOT / "cells" / "cm6t.toml")
    assert line_levels(CELL, "write", 1.8) == {"BL": 1.8, "BLB": 1.8, "WL": 0.0, "WWL": 1.8, "WCS": 1.8}
    assert line_levels(cm6t, "write", 1.8) == {"BL": 1.8, "BLB": 1.8, "WL": 1.8}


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
    sizes = load_sizing(CASES / "cm10t_start_sizes.toml", CELL)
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
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench", str(HOLD),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 1
    assert "run under signoff" in capsys.readouterr().err


def cell_netlist():
    return typed_netlist(CELL, load_sizing(CASES / "cm10t_start_sizes.toml", CELL))


def kit_folder(folder, monkeypatch, netlist, temp=27):
    """A run folder with the kit's models at tt and the variables signoff sets."""
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    assert HOLD.is_file(), "build/benches holds no testbenches; run make benches"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      f".temp {temp}\n")
    (folder / "cells.spice").write_text(netlist)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", folder / "cells.spice"),
                        ("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("mode, testbench, low, high", [("hold", "cm10t_hsnm.spice", 650, 760),
                                                         ("read", "cm10t_rsnm.spice", 380, 460)])
def test_bench_runs_ngspice(tmp_path, monkeypatch, capsys, mode, testbench, low, high):
    kit_folder(tmp_path, monkeypatch, cell_netlist())
    testbench = BENCHES / testbench
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench", str(testbench),
                 "--mode", mode, "--figure", "snm_mv"]) == 0
    assert low < printed(capsys)["snm_mv"] < high


def test_cm6t_runs_its_own_testbench(tmp_path, monkeypatch, capsys):
    cm6t = load_cell(ROOT / "cells" / "cm6t.toml")
    kit_folder(tmp_path, monkeypatch, typed_netlist(cm6t, load_sizing(ROOT / "sizing" / "cm6t.toml", cm6t)))
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm6t.toml"), "--testbench",
                 str(BENCHES / "cm6t_rsnm.spice"), "--mode", "read", "--figure", "rsnm_mv"]) == 0
    assert 300 < printed(capsys)["rsnm_mv"] < 500


@pytest.mark.parametrize("cell, testbench, mode", [
    ("cm10t", "cm10t_rsnm.spice", "hold"),
    ("cm10t", "cm10t_hsnm.spice", "read"),
    ("cm10t", "cm6t_hsnm.spice", "hold"),
    ("cm6t", "cm10t_hsnm.spice", "hold"),
])
def test_bench_refuses_a_testbench_of_another_mode_or_cell(tmp_path, monkeypatch, capsys, cell, testbench, mode):
    kit_folder(tmp_path, monkeypatch, cell_netlist())
    assert main(["snm", "--cell", str(ROOT / "cells" / f"{cell}.toml"), "--testbench", str(BENCHES / testbench),
                 "--mode", mode, "--figure", "snm_mv"]) == 1
    captured = capsys.readouterr()
    assert "snm_mv" not in captured.out
    assert testbench in captured.err


@pytest.mark.parametrize("temp, code", [(27, 0), (125, 1)])
def test_bench_runs_at_the_corner_temperature(tmp_path, monkeypatch, capsys, temp, code):
    # signoff sets SIGNOFF_TEMP, and every analysis must run at it; a header
    # at another temperature must fail.
    kit_folder(tmp_path, monkeypatch, cell_netlist(), temp=temp)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench", str(HOLD),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == code
    if code:
        assert "analyses ran at [125.0, 125.0, 125.0] C" in capsys.readouterr().err


# A wider PR and a narrower NR shrink the upper-left lobe and widen the
# lower-right one; the mirror sizes do the reverse.
LOPSIDED = {"right": {"PR": (1.26, 0.15), "NR": (0.42, 0.15)},
            "left":  {"PL": (1.26, 0.15), "NL": (0.42, 0.15)}}


def lopsided_figures(tmp_path, monkeypatch, capsys, side):
    sizes = load_sizing(CASES / "cm10t_start_sizes.toml", CELL)
    sizes.update(LOPSIDED[side])
    kit_folder(tmp_path, monkeypatch, typed_netlist(CELL, sizes))
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench", str(HOLD),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 0
    return printed(capsys)


def test_lopsided_bench_prints_the_smaller_lobe_in_both_orders(tmp_path, monkeypatch, capsys):
    right = lopsided_figures(tmp_path / "right", monkeypatch, capsys, "right")
    left = lopsided_figures(tmp_path / "left", monkeypatch, capsys, "left")
    for figures in (right, left):
        assert set(figures) == {"hsnm_upper_left_mv", "hsnm_lower_right_mv", "hsnm_mv"}
        assert figures["hsnm_mv"] == min(figures["hsnm_upper_left_mv"], figures["hsnm_lower_right_mv"])
    assert right["hsnm_lower_right_mv"] - right["hsnm_upper_left_mv"] > 50.0
    assert left["hsnm_upper_left_mv"] - left["hsnm_lower_right_mv"] > 50.0
    assert left["hsnm_upper_left_mv"] == pytest.approx(right["hsnm_lower_right_mv"], abs=1.0)
    assert left["hsnm_lower_right_mv"] == pytest.approx(right["hsnm_upper_left_mv"], abs=1.0)


def test_bench_missing_testbench_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "n").write_text(cell_netlist())
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench", str(tmp_path / "none.spice"),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 1
    assert "cannot read the testbench" in capsys.readouterr().err


def test_bench_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "none.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert main(["snm", "--cell", str(ROOT / "cells" / "cm10t.toml"), "--testbench", str(HOLD),
                 "--mode", "hold", "--figure", "hsnm_mv"]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
