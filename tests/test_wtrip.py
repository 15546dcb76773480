# ============================================================================
#  test_wtrip.py   write-trip crossing against a linear divider
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from cutmargin.bench import main
from cutmargin.measure import MeasureError, crossing, read_columns
from cutmargin.spice import run_ngspice
from netlists import bench_folder

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8

# Half of the swept line against a fixed 0.6 V: they cross at 1.2 V.
DIVIDER = """\
* divider
VX    x  0  0
R1    x  a  1k
R2    a  0  1k
VB    b  0  0.6
.control
set wr_singlescale
set wr_vecnames
dc VX {start} {stop} {step}
wrdata out.txt v(x) v(a) v(b)
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Divider in both sweep directions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop, step", [(VDD, 0.0, -0.01), (0.0, VDD, 0.01)])
def test_divider_crossing(tmp_path, start, stop, step):
    run_ngspice(DIVIDER.format(start=start, stop=stop, step=step), tmp_path, ["out.txt"])
    table = read_columns(tmp_path / "out.txt", ["v(x)", "v(a)", "v(b)"])
    assert table["v(x)"][0] == pytest.approx(start)
    assert crossing(table["v(x)"], table["v(a)"], table["v(b)"]) == pytest.approx(1.2, abs=1e-6)


def test_crossing_between_points():
    x = np.array([1.8, 1.5, 1.2, 0.9, 0.6])
    first = np.array([1.0, 1.0, 0.9, 0.2, 0.1])
    second = np.array([0.1, 0.2, 0.3, 0.5, 0.9])
    assert crossing(x, first, second) == pytest.approx(1.2 - 0.3 * 0.6 / 0.9)


# ----------------------------------------------------------------------------
#  Sweeps that never trip or trip twice
# ----------------------------------------------------------------------------

def test_no_crossing_fails():
    x = np.linspace(VDD, 0.0, 10)
    with pytest.raises(MeasureError):
        crossing(x, np.full(10, 1.0), np.full(10, 0.999))


def test_two_crossings_fail():
    x = np.linspace(VDD, 0.0, 10)
    with pytest.raises(MeasureError):
        crossing(x, np.array([1, 1, 0, 0, 0, 1, 1, 1, 1, 1.0]), np.full(10, 0.5))


def test_equal_start_fails():
    x = np.linspace(VDD, 0.0, 10)
    with pytest.raises(MeasureError):
        crossing(x, np.linspace(0.5, 0.0, 10), np.linspace(0.5, 1.0, 10))


def test_sweep_turning_back_fails():
    x = np.array([1.8, 1.5, 1.6, 0.9, 0.6])
    with pytest.raises(MeasureError):
        crossing(x, np.array([1.0, 0.9, 0.8, 0.2, 0.1]), np.full(5, 0.5))


def test_garbled_lengths_fail():
    with pytest.raises(MeasureError):
        crossing(np.linspace(VDD, 0, 10), np.zeros(9), np.zeros(10))


# ----------------------------------------------------------------------------
#  Testbench on a divider cell
# ----------------------------------------------------------------------------

# The divider takes cm6t's name and ports, so the netlisted cm6t testbench
# runs on it unchanged. Q is half of BL and QB a fixed 0.6 V.
TESTBENCH = ROOT / "build" / "benches" / "cm6t_wtrip.spice"


def run_bench(tmp_path, monkeypatch, capsys, netlist):
    assert TESTBENCH.is_file(), "build/benches/cm6t_wtrip.spice is missing; run make benches"
    bench_folder(monkeypatch, tmp_path, netlist, vdd=VDD)
    code = main(["wtrip", "--cell", str(ROOT / "cells" / "cm6t.toml"), "--testbench", str(TESTBENCH)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_bench_on_divider(tmp_path, monkeypatch, capsys):
    netlist = (".subckt cm6t BL BLB WL VDD VSS\n"
               "R1 BL q 1k\nR2 q VSS 1k\nR3 VDD qb 2k\nR4 qb VSS 1k\n.ends\n")
    code, out, _ = run_bench(tmp_path, monkeypatch, capsys, netlist)
    assert code == 0
    assert out.strip() == "wtp_mv = 1200.00"


def test_bench_refuses_cell_not_holding_one(tmp_path, monkeypatch, capsys):
    netlist = (".subckt cm6t BL BLB WL VDD VSS\n"
               "R1 BL qb 1k\nR2 qb VSS 1k\nR3 VDD q 2k\nR4 q VSS 1k\n.ends\n")
    code, out, error = run_bench(tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert "wtp_mv" not in out
    assert "does not hold Q = 1" in error
