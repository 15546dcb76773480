# ============================================================================
#  test_ncurve.py   N-curve figures against a cubic current
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from cutmargin.bench import main
from cutmargin.measure import MeasureError, ncurve
from netlists import bench_folder

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


# ----------------------------------------------------------------------------
#  Closed form
# ----------------------------------------------------------------------------

def cubic(v, k, a, b, c):
    return k * (v - a) * (v - b) * (v - c)


def extrema(a, b, c):
    """Voltages of the cubic's local extrema, lower first."""
    total, pairs = a + b + c, a * b + b * c + c * a
    root = math.sqrt(total * total - 3.0 * pairs)
    return (total - root) / 3.0, (total + root) / 3.0


K, A, B, C = 2e-4, 0.2, 0.8, 1.5
LOW, HIGH = extrema(A, B, C)
SINM = cubic(LOW, K, A, B, C)
WTI = -cubic(HIGH, K, A, B, C)


def test_closed_form_values():
    assert SINM == pytest.approx(18.389e-6, rel=1e-3)
    assert WTI == pytest.approx(24.019e-6, rel=1e-3)


def test_cubic_from_arrays():
    v = np.linspace(0.0, VDD, 1801)
    result = ncurve(v, cubic(v, K, A, B, C))
    assert result.stable_low == pytest.approx(A, abs=1e-9)
    assert result.unstable == pytest.approx(B, abs=1e-9)
    assert result.stable_high == pytest.approx(C, abs=1e-9)
    assert result.wtv == pytest.approx(C - B, abs=1e-9)
    assert result.svnm == pytest.approx(B - A, abs=1e-9)
    assert result.wti == pytest.approx(WTI, rel=1e-5)
    assert result.sinm == pytest.approx(SINM, rel=1e-5)


# ----------------------------------------------------------------------------
#  Lobes in both orders
# ----------------------------------------------------------------------------

def test_larger_read_lobe_not_taken_as_wti():
    v = np.linspace(0.0, VDD, 1801)
    result = ncurve(v, cubic(v, K, 0.1, 1.0, 1.3))
    assert result.sinm > result.wti
    assert result.wti == pytest.approx(-cubic(extrema(0.1, 1.0, 1.3)[1], K, 0.1, 1.0, 1.3), rel=1e-5)


def test_larger_write_lobe_not_taken_as_sinm():
    v = np.linspace(0.0, VDD, 1801)
    result = ncurve(v, cubic(v, K, 0.5, 0.8, 1.7))
    assert result.wti > result.sinm
    assert result.sinm == pytest.approx(cubic(extrema(0.5, 0.8, 1.7)[0], K, 0.5, 0.8, 1.7), rel=1e-5)


def test_crossing_at_sweep_end():
    v = np.linspace(0.0, VDD, 1801)
    result = ncurve(v, cubic(v, K, A, B, VDD))
    assert result.stable_high == pytest.approx(VDD)
    assert result.wtv == pytest.approx(VDD - B, abs=1e-9)


# ----------------------------------------------------------------------------
#  Curves that are no N-curve
# ----------------------------------------------------------------------------

def test_reversed_sign_fails():
    v = np.linspace(0.0, VDD, 1801)
    with pytest.raises(MeasureError):
        ncurve(v, cubic(v, -K, A, B, C))


def test_one_crossing_fails():
    v = np.linspace(0.0, VDD, 1801)
    with pytest.raises(MeasureError):
        ncurve(v, K * (v - A) * ((v - B) ** 2 + 0.01))


def test_curve_just_short_of_third_crossing_fails():
    v = np.linspace(0.0, VDD, 1801)
    with pytest.raises(MeasureError):
        ncurve(v, cubic(v, K, A, B, VDD + 0.001))


def test_lobes_just_past_current_tolerance_measured():
    # SINM of the cubic is 18.389 uA at K, so this scale puts it at 1.1 pA,
    # just past the 1 pA below which a current counts as zero.
    v = np.linspace(0.0, VDD, 1801)
    scale = 1.1e-12 / SINM
    result = ncurve(v, cubic(v, K * scale, A, B, C))
    assert result.sinm == pytest.approx(1.1e-12, rel=1e-4)
    assert result.wti == pytest.approx(WTI * scale, rel=1e-4)
    assert result.wtv == pytest.approx(C - B, abs=0.005)


def test_lobes_under_current_tolerance_refused():
    v = np.linspace(0.0, VDD, 1801)
    scale = 0.9e-12 / max(SINM, WTI)
    with pytest.raises(MeasureError, match="crosses zero"):
        ncurve(v, cubic(v, K * scale, A, B, C))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_finite_fails(bad):
    v = np.linspace(0.0, VDD, 181)
    i = cubic(v, K, A, B, C)
    i[90] = bad
    with pytest.raises(MeasureError):
        ncurve(v, i)


def test_repeated_voltage_fails():
    v = np.linspace(0.0, VDD, 181)
    v[50] = v[49]
    with pytest.raises(MeasureError):
        ncurve(v, cubic(v, K, A, B, C))


# ----------------------------------------------------------------------------
#  Testbench on a behavioural cell
# ----------------------------------------------------------------------------

# The stand-in takes cm6t's name and ports, as an extracted cell would, so the
# netlisted cm6t testbench runs on it unchanged.
TESTBENCH = ROOT / "build" / "benches" / "cm6t_ncurve.spice"


def cubic_netlist(k, k_qb=None):
    k_qb = k if k_qb is None else k_qb
    return (".subckt cm6t BL BLB WL VDD VSS\n"
            f"Bcell q VSS I = {k}*(v(q,VSS)-{A})*(v(q,VSS)-{B})*(v(q,VSS)-{C})\n"
            f"Bmirror qb VSS I = {k_qb}*(v(qb,VSS)-{A})*(v(qb,VSS)-{B})*(v(qb,VSS)-{C})\n"
            ".ends\n")


def run_bench(tmp_path, monkeypatch, capsys, k, k_qb=None):
    assert TESTBENCH.is_file(), "build/benches/cm6t_ncurve.spice is missing; run make benches"
    bench_folder(monkeypatch, tmp_path, cubic_netlist(k, k_qb), vdd=VDD)
    code = main(["ncurve", "--cell", str(ROOT / "cells" / "cm6t.toml"), "--testbench", str(TESTBENCH)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


def test_bench_on_cubic(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_bench(tmp_path, monkeypatch, capsys, K)
    assert code == 0
    assert set(figures) == {"svnm_mv", "sinm_ua", "wtv_mv", "wti_q_ua", "wti_qb_ua", "wti_ua"}
    assert figures["svnm_mv"] == pytest.approx(1e3 * (B - A), abs=0.01)
    assert figures["wtv_mv"] == pytest.approx(1e3 * (C - B), abs=0.01)
    assert figures["wti_ua"] == pytest.approx(1e6 * WTI, abs=0.01)
    assert figures["sinm_ua"] == pytest.approx(1e6 * SINM, abs=0.01)


@pytest.mark.parametrize("k_q, k_qb", [(K, K / 2), (K / 2, K)])
def test_bench_takes_the_weaker_side(tmp_path, monkeypatch, capsys, k_q, k_qb):
    code, figures, _ = run_bench(tmp_path, monkeypatch, capsys, k_q, k_qb)
    assert code == 0
    assert figures["wti_q_ua"] == pytest.approx(1e6 * WTI * k_q / K, abs=0.01)
    assert figures["wti_qb_ua"] == pytest.approx(1e6 * WTI * k_qb / K, abs=0.01)
    assert figures["wti_ua"] == pytest.approx(1e6 * WTI / 2, abs=0.01)


def test_bench_on_reversed_cubic_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_bench(tmp_path, monkeypatch, capsys, -K)
    assert code == 1
    assert "wti_ua" not in figures
    assert "N-curve" in error
