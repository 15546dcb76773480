# ============================================================================
#  test_equations.py   model equations against hand calculations
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin import equations
from cutmargin.cell import load_cell, load_sizing
from cutmargin.model import DeviceTable, Params, SizeFit, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8

# With n = 1 and no velocity saturation, DIBL or length modulation, the
# model in strong inversion is the square law, I = kp W/L (Vov Vds - Vds2/2).
SQUARE_N = Params(vt0=0.5, n=1.0, kp=300e-6, theta=0.0, eta=0.0, lam=0.0)
SQUARE_P = Params(vt0=0.5, n=1.0, kp=75e-6, theta=0.0, eta=0.0, lam=0.0)


def tables(nmos, pmos, temp_c=27.0):
    return {"nfet_01v8": DeviceTable("nfet_01v8", temp_c, [SizeFit(0.42, 0.15, nmos)]),
            "pfet_01v8": DeviceTable("pfet_01v8", temp_c, [SizeFit(0.42, 0.15, pmos)])}


def cm10t(nmos=SQUARE_N, pmos=SQUARE_P, **changes):
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    sizes = load_sizing(CASES / "cm10t_start_sizes.toml", cell)
    sizes.update(changes)
    return equations.Circuit(cell, sizes, tables(nmos, pmos))


# ----------------------------------------------------------------------------
#  Ratios
# ----------------------------------------------------------------------------

def test_cell_ratio():
    assert equations.cell_ratio(cm10t(), "Q") == pytest.approx(2.0)
    assert equations.cell_ratio(cm10t(NR=(1.26, 0.15)), "Q") == pytest.approx(3.0)
    assert equations.cell_ratio(cm10t(NR=(1.26, 0.15)), "QB") == pytest.approx(2.0)


def test_pull_up_ratio_counts_the_stack_in_series():
    # PR 0.42/0.15 against WIL and WOL, each 0.84/0.15, in series: 2.8 / 2.8
    assert equations.pull_up_ratio(cm10t(), "Q") == pytest.approx(1.0)
    assert equations.pull_up_ratio(cm10t(WOL=(1.68, 0.15)), "Q") == pytest.approx(2.8 / (1 / (0.15 / 0.84 + 0.15 / 1.68)))


# ----------------------------------------------------------------------------
#  Read disturb
# ----------------------------------------------------------------------------

def test_read_disturb_square_law():
    # Saturated access against a linear pull-down, CR = 2, a = VDD - Vt:
    # (a - V)^2 = CR (2 a V - V^2), so V = a (1 - sqrt(CR / (1 + CR))).
    a = VDD - 0.5
    expected = a * (1.0 - math.sqrt(2.0 / 3.0))
    assert expected == pytest.approx(0.23855, abs=1e-5)
    assert equations.read_disturb(cm10t(), "Q", VDD) == pytest.approx(expected, abs=1e-4)


def test_read_disturb_falls_with_cell_ratio():
    assert equations.read_disturb(cm10t(NR=(1.68, 0.15)), "Q", VDD) < equations.read_disturb(cm10t(), "Q", VDD)


# ----------------------------------------------------------------------------
#  Write level
# ----------------------------------------------------------------------------

def test_write_level_square_law():
    # Saturated PMOS pull-up against the linear NMOS stack, both W/L 2.8:
    # r b^2 = 2 a Q - Q^2 with r = kp_p / kp_n, so Q = a - sqrt(a^2 - r b^2).
    a = b = VDD - 0.5
    expected = a - math.sqrt(a * a - 0.25 * b * b)
    assert expected == pytest.approx(0.17417, abs=1e-5)
    assert equations.write_level(cm10t(), "Q", VDD) == pytest.approx(expected, abs=1e-4)


# ----------------------------------------------------------------------------
#  Transfer curve and butterfly
# ----------------------------------------------------------------------------

def test_vtc_passes_switching_threshold():
    # Both devices saturated at the trip point of a square-law inverter:
    # VM = (Vtn + s (VDD - Vtp)) / (1 + s), s = sqrt(beta_p / beta_n).
    circuit = cm10t()
    ratio = math.sqrt((75e-6 * 0.42 / 0.15) / (300e-6 * 0.84 / 0.15))
    trip = (0.5 + ratio * (VDD - 0.5)) / (1.0 + ratio)
    v_in, v_out = equations.vtc(circuit, "QB", "hold", VDD, points=3601)
    crossing = np.argmin(np.abs(v_out - v_in))
    assert v_in[crossing] == pytest.approx(trip, abs=1e-3)
    assert v_out[0] == pytest.approx(VDD, abs=1e-6)
    assert v_out[-1] == pytest.approx(0.0, abs=1e-6)


def test_read_margin_below_hold_margin():
    circuit = cm10t()
    hold = equations.snm(circuit, "hold", VDD)
    read = equations.snm(circuit, "read", VDD)
    assert 0.0 < read.snm < hold.snm
    assert hold.upper_left == pytest.approx(hold.lower_right, abs=1e-6)


# ----------------------------------------------------------------------------
#  Mismatch
# ----------------------------------------------------------------------------

def test_part_sigma_is_the_root_sum_of_squares():
    from cutmargin.spread import Part
    # dSNM/dVt of -0.5 and 0.3 with sigma(Vt) of 20 and 40 mV
    assert Part(0.0, (-0.5 * 0.02, 0.3 * 0.04)).sigma == pytest.approx(0.015620, abs=1e-6)


def test_sigma_of_a_lone_device():
    circuit = cm10t()
    base = equations.snm(circuit, "hold", VDD)
    shifted = equations.snm(circuit.shifted("NR", 0.01), "hold", VDD)
    upper, lower = (part.sigma for part in equations.lobe_parts(circuit, "hold", VDD, {"NR": 0.01}))
    step = abs(shifted.lower_right - base.lower_right) + abs(shifted.upper_left - base.upper_left)
    assert 0.0 < max(upper, lower) < 2.0 * step


# ----------------------------------------------------------------------------
#  Retention
# ----------------------------------------------------------------------------

def test_drv_of_subthreshold_latch():
    # Weak-inversion inverters of equal strength have a gain of
    # (exp(VDD / 2 Ut) - 1) / n at the trip point, which is 1 at
    # VDD = 2 Ut ln(1 + n).
    deep = Params(vt0=0.8, n=1.5, kp=300e-6, theta=0.0, eta=0.0, lam=0.0)
    cell = load_cell(CASES / "latch_cell.toml")
    sizes = {name: (0.42, 0.15) for name in cell.devices}
    circuit = equations.Circuit(cell, sizes, tables(deep, deep))
    expected = 2.0 * thermal_voltage(27.0) * math.log(2.5)
    assert expected == pytest.approx(0.04740, abs=1e-5)
    found = equations.drv(circuit, VDD)
    assert expected <= found < expected + equations.DRV_STEP


def test_junctions_of_a_storage_node():
    # Q holds the drains of PR (body VDD) and NR and the sources of AL and
    # WIL (body VSS); SQ holds the source of WOL and the drain of WIL.
    leaky = Params(vt0=0.5, n=1.0, kp=300e-6, theta=0.0, eta=0.0, lam=0.0, junction=2e-12)
    circuit = cm10t(leaky, leaky)
    levels = equations.mode_levels(circuit.cell, "hold", VDD)
    for v in (0.3, 1.2):
        assert float(circuit.junctions("Q", np.array(v), levels)) == pytest.approx(-2e-12 * ((v - VDD) + 3 * v))
        assert float(circuit.junctions("SQ", np.array(v), levels)) == pytest.approx(-2e-12 * 2 * v)
    assert float(circuit.junctions("BL", np.array(VDD), levels)) == pytest.approx(-2e-12 * 2 * VDD)


def test_raised_source_sees_the_body():
    # AL has its body at VSS, so with Q at 0.5 V it conducts as a device whose
    # source sits 0.5 V above its body.
    body = Params(vt0=0.5, n=1.3, kp=300e-6, theta=0.5, eta=0.02, lam=0.1, gamma=0.4)
    circuit = cm10t(body, SQUARE_P)
    access = circuit.devices["AL"]
    table = circuit.tables["nfet_01v8"]
    through = float(circuit.current(access, VDD, VDD, 0.5, 0.0))
    assert through == pytest.approx(float(table.current(access.w, access.l, VDD - 0.5, VDD - 0.5, 0.5)))
    assert through < 0.9 * float(table.current(access.w, access.l, VDD - 0.5, VDD - 0.5, 0.0))


# Fits of the kit's devices at tt, rounded: the PMOS slope steepens below
# its knee, and every junction carries 1 pS.
RETAIN_N = Params(vt0=0.74, n=1.47, kp=4e-4, theta=1.6, eta=0.048, lam=0.03, bulk=0.82, gamma=0.38,
                  steep=0.074, knee=-0.37, junction=1e-12)
RETAIN_P = Params(vt0=0.835, n=2.59, kp=2.8e-4, theta=3.3, eta=0.028, lam=0.64, bulk=0.43, gamma=0.37,
                  steep=0.59, knee=-0.82, junction=1e-12)


def test_drv_matches_ngspice_of_model_devices(tmp_path, monkeypatch):
    # The drv bench's scan of hold butterflies, on the same device law with
    # its junctions as resistors to the bodies. Near 0.2 V the junctions draw
    # a fifth of the pull-down's current, so a model that put them across
    # the channels would close its butterfly 10 mV higher.
    from cutmargin import bench
    from netlists import bench_folder, model_netlist
    circuit = cm10t(RETAIN_N, RETAIN_P)
    sizes = {name: (device.w, device.l) for name, device in circuit.devices.items()}
    params = {"nfet_01v8": RETAIN_N, "pfet_01v8": RETAIN_P}
    # The behavioural sources' inner nodes carry derivatives many decades
    # apart, so the relative pivot limit is lowered, or ngspice calls the
    # matrix singular at QB and falls back to gmin stepping.
    header = "* no device models\n.options pivrel=1e-6\n"
    bench_folder(monkeypatch, tmp_path, model_netlist(circuit.cell, sizes, params, thermal_voltage(27.0)), header)
    testbench = ROOT / "build" / "benches" / "cm10t_drv.spice"
    assert testbench.is_file(), "build/benches holds no testbenches; run make benches"
    coarse, found = bench.scan(circuit.cell, testbench, tmp_path / "coarse", VDD, bench.DRV_COARSE,
                               bench.DRV_LOWEST)
    top, _ = bench.lowest_bistable(coarse[:len(found)], found)
    lowest = round(max(bench.DRV_LOWEST, top - bench.DRV_COARSE), 6)
    fine, found = bench.scan(circuit.cell, testbench, tmp_path / "fine", top, bench.DRV_STEP, lowest)
    simulated, _ = bench.lowest_bistable(fine[:len(found)], found)
    assert equations.drv(circuit, VDD) == pytest.approx(simulated, abs=1e-9)
    assert 0.15 <= simulated <= 0.25


def test_drv_refuses_cell_without_lobes():
    strong = Params(vt0=-0.5, n=1.0, kp=300e-6, theta=0.0, eta=0.0, lam=0.0)
    circuit = cm10t(nmos=strong, pmos=SQUARE_P)
    with pytest.raises(CutmarginError):
        equations.drv(circuit, VDD)


# ----------------------------------------------------------------------------
#  Mismatch against a Monte Carlo of the model
# ----------------------------------------------------------------------------

SIGMA_VT = {"nfet_01v8": 0.020, "pfet_01v8": 0.015}
DRAWS = 200


def monte_carlo(circuit, mode, seed=7, count=DRAWS):
    """Lobes of count cells whose thresholds are drawn from SIGMA_VT."""
    generator = np.random.default_rng(seed)
    lobes = []
    for _ in range(count):
        shifts = {name: generator.normal(0.0, SIGMA_VT[device.kind])
                  for name, device in circuit.devices.items()}
        result = equations.snm(circuit.with_shifts(shifts), mode, VDD)
        lobes.append((result.upper_left, result.lower_right))
    return np.array(lobes)


@pytest.mark.parametrize("mode", ["hold", "read"])
def test_sigma_agrees_with_monte_carlo_of_the_model(mode):
    from cutmargin.calibrate import sampling_band
    circuit = cm10t()
    sigmas = {name: SIGMA_VT[device.kind] for name, device in circuit.devices.items()}
    predicted = [part.sigma for part in equations.lobe_parts(circuit, mode, VDD, sigmas)]
    spread = monte_carlo(circuit, mode).std(axis=0, ddof=1)
    low, high = sampling_band(DRAWS)
    for lobe in (0, 1):
        assert low <= spread[lobe] / predicted[lobe] <= high, (mode, lobe, spread, predicted)


# ----------------------------------------------------------------------------
#  Sizer's mismatch statistic
# ----------------------------------------------------------------------------

# A wider PR and a narrower NR shrink one lobe and widen the other, and the
# mirror sizes do the reverse, so the two lobes differ in both orders.
LOPSIDED = {"right": {"PR": (1.26, 0.15), "NR": (0.42, 0.15)},
            "left":  {"PL": (1.26, 0.15), "NL": (0.42, 0.15)}}


@pytest.mark.parametrize("side", ["right", "left"])
def test_mismatch_statistic_is_least_lobe_less_three_sigma(side):
    from cutmargin.sizer import Predictor
    from cutmargin.kit import Corner
    circuit = cm10t(**LOPSIDED[side])
    sizes = {name: (device.w, device.l) for name, device in circuit.devices.items()}
    predictor = Predictor(circuit.cell, lambda corner: circuit.tables,
                          lambda device, w, l: SIGMA_VT[device])
    corner = Corner("tt", "tt", VDD, 27.0)
    mean = equations.snm(circuit, "hold", VDD)
    upper, lower = (part.sigma for part in equations.lobe_parts(
        circuit, "hold", VDD, {name: SIGMA_VT[d.kind] for name, d in circuit.devices.items()}))
    lower_lobe = 1e3 * min(mean.upper_left - 3.0 * upper, mean.lower_right - 3.0 * lower)
    other = 1e3 * max(mean.upper_left - 3.0 * upper, mean.lower_right - 3.0 * lower)
    assert abs(mean.upper_left - mean.lower_right) > 0.05
    assert other - lower_lobe > 40.0
    # With the lobes this far apart the minimum is the lower lobe, and the
    # 1% quantile of the 40-sample statistic lies some 0.85 sigma under its mean minus 3 sigma.
    found = predictor.spread("hsnm_mc_mv", sizes, corner)
    assert 1e3 * (found.mean - 3.0 * found.sigma) == pytest.approx(lower_lobe, abs=2.0)
    assert predictor.value("hsnm_mc_mv", sizes, corner) == pytest.approx(1e3 * found.quantile, abs=1e-6)
    assert 0.7 < (lower_lobe - 1e3 * found.quantile) / (1e3 * found.sigma) < 1.0


# ----------------------------------------------------------------------------
#  Model equations against ngspice on the same device law
# ----------------------------------------------------------------------------

# Velocity saturation, DIBL, length modulation, the pinch-off factor, body
# effect, the weak-inversion knee and the junctions all on, so that every
# term of the model takes part.
FULL_N = Params(vt0=0.45, n=1.35, kp=280e-6, theta=0.6, eta=0.03, lam=0.12, bulk=0.8, gamma=0.4, steep=0.1,
                knee=-0.3, junction=1e-12)
FULL_P = Params(vt0=0.55, n=1.45, kp=70e-6, theta=0.3, eta=0.02, lam=0.15, bulk=0.7, gamma=0.35, steep=0.5,
                knee=-0.4, junction=1e-12)


BENCHES = ROOT / "build" / "benches"
STEMS = {"hold": "hsnm", "read": "rsnm"}


def model_bench(tmp_path, monkeypatch, capsys, circuit, arguments):
    from cutmargin.bench import main
    from netlists import bench_folder, model_netlist
    sizes = {name: (device.w, device.l) for name, device in circuit.devices.items()}
    params = {"nfet_01v8": FULL_N, "pfet_01v8": FULL_P}
    bench_folder(monkeypatch, tmp_path, model_netlist(circuit.cell, sizes, params, thermal_voltage(27.0)))
    assert main([arguments[0], "--cell", str(ROOT / "cells" / "cm10t.toml"), *arguments[1:]]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("side", ["right", "left"])
def test_write_current_matches_ngspice_of_model_devices(tmp_path, monkeypatch, capsys, side):
    circuit = cm10t(FULL_N, FULL_P, **LOPSIDED[side])
    figures = model_bench(tmp_path, monkeypatch, capsys, circuit,
                          ["ncurve", "--testbench", str(BENCHES / "cm10t_ncurve.spice")])
    predicted = equations.write_current(circuit, VDD, points=1201)
    other = equations.write_current(circuit, VDD, points=1201, side=circuit.cell.roles["storage"][1])
    assert figures["wti_q_ua"] == pytest.approx(1e6 * predicted.wti, rel=0.02)
    assert figures["wti_qb_ua"] == pytest.approx(1e6 * other.wti, rel=0.02)
    assert figures["wti_ua"] == pytest.approx(1e6 * min(predicted.wti, other.wti), rel=0.02)
    from cutmargin.kit import Corner
    from cutmargin.sizer import Predictor
    sizes = {name: (device.w, device.l) for name, device in circuit.devices.items()}
    sizer = Predictor(circuit.cell, lambda corner: circuit.tables, lambda device, w, l: 0.0)
    assert sizer.value("wti_ua", sizes, Corner("tt", "tt", VDD, 27.0)) == pytest.approx(figures["wti_ua"], rel=0.02)
    assert figures["sinm_ua"] == pytest.approx(1e6 * predicted.sinm, rel=0.02)
    assert figures["wtv_mv"] == pytest.approx(1e3 * predicted.wtv, abs=3.0)
    assert figures["svnm_mv"] == pytest.approx(1e3 * predicted.svnm, abs=3.0)


@pytest.mark.parametrize("mode", ["hold", "read"])
def test_butterfly_matches_ngspice_of_model_devices(tmp_path, monkeypatch, capsys, mode):
    circuit = cm10t(FULL_N, FULL_P, **LOPSIDED["right"])
    figures = model_bench(tmp_path, monkeypatch, capsys, circuit,
                          ["snm", "--testbench", str(BENCHES / f"cm10t_{STEMS[mode]}.spice"), "--mode", mode,
                           "--figure", "snm_mv"])
    predicted = equations.snm(circuit, mode, VDD)
    assert set(figures) == {"snm_upper_left_mv", "snm_lower_right_mv", "snm_mv"}
    assert figures["snm_upper_left_mv"] == pytest.approx(1e3 * predicted.upper_left, abs=2.0)
    assert figures["snm_lower_right_mv"] == pytest.approx(1e3 * predicted.lower_right, abs=2.0)
    assert figures["snm_mv"] == pytest.approx(1e3 * predicted.snm, abs=2.0)
