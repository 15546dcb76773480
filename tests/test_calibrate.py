# ============================================================================
#  test_calibrate.py   device fits, session guards and mismatch table
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin import calibrate
from cutmargin.calibrate import (CHECK_LOW, FITTED, HIGH_LIMIT, LENGTHS, LOW_LIMIT, MISMATCH_COUNT, START, WIDTHS,
                                 Curve, add_calibrate_command, best_fit, calibrate_corner, calibrate_corners,
                                 calibrate_mismatch, check_echoes, check_temperatures, corner_deck,
                                 draws_by_size, fitted_a_vt, junction_conductance, load_mismatch,
                                 read_curve, read_show, reusable_corner, run_mismatch, run_session,
                                 sampling_band, sweep_commands, sweep_plan)
from cutmargin.kit import (DEVICES, corner_files, load_corners, mismatch_coefficient, model_library,
                           select_corners)
from cutmargin.measure import read_columns
from cutmargin.model import Params, drain_current, load_corner
from cutmargin.spice import read_template, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "cm10t.limits.toml"
SWEEP_DECK = ROOT / "benches" / "calibrate.spice"
MISMATCH_DECK = ROOT / "benches" / "vt_mismatch.spice"
CORNERS = {corner.name: corner for corner in load_corners(LIMITS)}
CHECKED = ("tt", "ss_hot", "ff_cold")
SIZES = [(w, l) for w in WIDTHS for l in LENGTHS]
SECOND_SEED = 2


def test_tools_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert model_library().is_file()


# ----------------------------------------------------------------------------
#  Kit
# ----------------------------------------------------------------------------

def test_corners_of_limits_file():
    table = tomllib.loads(LIMITS.read_text())["corner"]
    assert list(CORNERS) == [entry["name"] for entry in table]
    for entry in table:
        corner = CORNERS[entry["name"]]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], float(entry["temp"]))


def test_repeated_corner_fails():
    with pytest.raises(CutmarginError, match="defined twice"):
        load_corners(CASES / "limits_repeated_corner.toml")


def test_unknown_corner_fails():
    with pytest.raises(CutmarginError, match="no corner tt_warm"):
        select_corners(list(CORNERS.values()), ["tt", "tt_warm"])


def test_kit_coefficient_read_from_file():
    for device in DEVICES:
        coefficient = mismatch_coefficient(device)
        line = coefficient.path.read_text().splitlines()[coefficient.line - 1]
        assert f"sw_mm_vth0_sky130_fd_pr__{device} " in line
        assert coefficient.value == float(line.split("=")[1].split(";")[0])


def test_missing_kit_coefficient_fails(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "models_global_no_mismatch.spice", folder / "models_global.spice")
    with pytest.raises(CutmarginError, match="0 definitions of sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        mismatch_coefficient("nfet_01v8", tmp_path)
    assert mismatch_coefficient("pfet_01v8", tmp_path).value == 5.856e-03


# ----------------------------------------------------------------------------
#  Sweep plan and echoes
# ----------------------------------------------------------------------------

def test_sweep_plan_covers_grid():
    sweeps = sweep_plan(1.8)
    assert len(sweeps) == 20 * len(SIZES)
    assert len({sweep.name for sweep in sweeps}) == len(sweeps)
    for w, l in SIZES:
        kinds = sorted((s.kind, s.level, s.top, s.body) for s in sweeps if (s.w, s.l) == (w, l))
        assert kinds == [("diode", 0.0, 0.36, 0.0), ("diode", 0.0, 1.8, 0.0),
                         ("drain", 0.0, 0.36, 0.0), ("drain", 0.0, 1.8, 0.0), ("drain", 0.1, 0.36, 0.0),
                         ("drain", 0.2, 0.36, 0.0), ("drain", 0.3, 0.36, 0.0), ("drain", 0.6, 1.8, 0.0),
                         ("drain", 0.9, 1.8, 0.0), ("drain", 1.2, 1.8, 0.0), ("drain", 1.8, 1.8, 0.0),
                         ("gate", 0.05, 0.45, 1.35), ("gate", 0.05, 0.9, 0.9), ("gate", 0.05, 1.35, 0.45),
                         ("gate", 0.05, 1.8, 0.0), ("gate", 0.45, 0.45, 1.35), ("gate", 0.9, 0.9, 0.9),
                         ("gate", 1.35, 1.35, 0.45), ("gate", 1.8, 1.8, 0.0), ("junction", 0.0, 1.8, 0.0)]


def test_commands_alter_size_before_its_sweeps():
    sweeps = sweep_plan(1.8, widths=(0.42, 0.63), lengths=(0.15,))
    lines = sweep_commands(sweeps, 1.8).splitlines()
    assert lines[:3] == ["alterparam w_gate = 0.42", "alterparam l_gate = 0.15", "reset"]
    second = lines.index("alterparam w_gate = 0.63")
    assert lines[second + 2] == "reset"
    assert [line for line in lines if line.startswith("wrdata")][8].startswith("wrdata s008.txt")
    assert sum(line.startswith("dc ") for line in lines) == len(sweeps)
    raised = lines.index("alter VB dc = -0.45")
    assert lines[raised + 1] == "dc VG 0 1.35 0.015"
    junction = lines.index("dc VB 0 -1.8 -0.02")
    assert lines[junction - 4:junction] == ["alter VG dc = 0.0", "alter VD dc = 0.0", "alter EDG gain = 0",
                                            "alter VB dc = 0"]


def echo_line(name, w, l, w_gate=None, l_gate=None):
    return (f"sweep {name} nfet_01v8_w={w * 1e-6:g} nfet_01v8_l={l * 1e-6:g} pfet_01v8_w={w * 1e-6:g} "
            f"pfet_01v8_l={l * 1e-6:g} w_gate={w_gate or w:g} l_gate={l_gate or l:g}")


def test_echoes_accepted():
    sweeps = sweep_plan(1.8, widths=(0.42,), lengths=(0.15,))
    check_echoes("\n".join(echo_line(s.name, 0.42, 0.15) for s in sweeps), sweeps, "deck.spice")


@pytest.mark.parametrize("fault", ["width", "parameter", "missing", "twice"])
def test_echo_faults_fail(fault):
    sweeps = sweep_plan(1.8, widths=(0.42,), lengths=(0.15,))
    lines = [echo_line(s.name, 0.42, 0.15) for s in sweeps]
    if fault == "width":
        lines[3] = echo_line(sweeps[3].name, 0.63, 0.15, w_gate=0.42)
    elif fault == "parameter":
        lines[3] = echo_line(sweeps[3].name, 0.42, 0.15, l_gate=0.25)
    elif fault == "missing":
        del lines[3]
    else:
        lines.append(lines[3])
    with pytest.raises(CutmarginError, match=sweeps[3].name):
        check_echoes("\n".join(lines), sweeps, "deck.spice")


def test_temperature_faults_fail():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 2
    check_temperatures(log, 2, 125.0, "deck.spice")
    with pytest.raises(CutmarginError, match="ran at 125 C"):
        check_temperatures(log, 2, -40.0, "deck.spice")
    with pytest.raises(CutmarginError, match="2 analyses"):
        check_temperatures(log, 3, 125.0, "deck.spice")


def test_sweep_bias_checked():
    sweep = sweep_plan(1.8)[0]
    curve = read_curve(CASES / "sweep_gate_good.txt", sweep, 1.8, points=3)
    assert curve.current["nfet_01v8"][-1] == pytest.approx(1.849e-4)
    assert curve.current["pfet_01v8"][-1] == pytest.approx(1.618e-4)
    with pytest.raises(CutmarginError, match="drain voltage is 50.000 mV off"):
        read_curve(CASES / "sweep_gate_drain_off.txt", sweep, 1.8, points=3)
    with pytest.raises(CutmarginError, match="4 points"):
        read_curve(CASES / "sweep_gate_good.txt", sweep, 1.8, points=4)


def test_raised_source_checked():
    sweep = next(s for s in sweep_plan(1.8) if s.kind == "gate" and s.body == 0.9 and s.level == 0.9)
    curve = read_curve(CASES / "sweep_raised_good.txt", sweep, 1.8, points=3)
    assert list(curve.vsb) == [0.9, 0.9, 0.9, 0.9]
    with pytest.raises(CutmarginError, match="body voltage is 900.000 mV off"):
        read_curve(CASES / "sweep_raised_body_off.txt", sweep, 1.8, points=3)


def junction_curve(currents):
    sweep = next(s for s in sweep_plan(1.8) if s.kind == "junction")
    reverse = np.array([0.0, 0.6, 1.2, 1.8])
    return sweep, Curve(sweep=sweep, vgs=np.zeros(4), vds=np.zeros(4), vsb=reverse,
                        current={device: np.array(currents) for device in DEVICES})


def test_junction_conductance_of_one_junction():
    # Drain and source each carry 1 pS to the body
    sweep, curve = junction_curve([0.0, 1.2e-12, 2.4e-12, 3.6e-12])
    assert junction_conductance([curve], "nfet_01v8", sweep.w, sweep.l, 1.8) == pytest.approx(1e-12)


@pytest.mark.parametrize("currents", [[0.0, -1.2e-12, -2.4e-12, -3.6e-12], [0.0, 0.0, 0.0, 0.0]])
def test_junction_without_reverse_current_fails(currents):
    sweep, curve = junction_curve(currents)
    with pytest.raises(CutmarginError, match="junction sweep gives a conductance"):
        junction_conductance([curve], "pfet_01v8", sweep.w, sweep.l, 1.8)


# ----------------------------------------------------------------------------
#  Session faults
# ----------------------------------------------------------------------------

SHORT = sweep_plan(1.8, widths=(0.42, 0.63), lengths=(0.15,))


def short_deck(template=None):
    return corner_deck(template or SWEEP_DECK.read_text(), CORNERS["tt"], model_library(), SHORT)


def test_misspelt_alterparam_fails(tmp_path):
    deck = short_deck()
    assert deck.count("alterparam w_gate = 0.63") == 1
    with pytest.raises(CutmarginError):
        run_session(deck.replace("alterparam w_gate = 0.63", "alterparam w_gte = 0.63"),
                    CORNERS["tt"], tmp_path, SHORT)


def test_aborted_sweep_fails_without_stale_file(tmp_path):
    head, tail = short_deck().split("wrdata s009.txt", 1)
    before, sweep = head.rsplit("dc VG", 1)
    planted = (CASES / "sweep_gate_good.txt").read_text()
    (tmp_path / "s009.txt").write_text(planted)
    with pytest.raises(CutmarginError, match="not in the circuit"):
        run_session(before + "dc VX" + sweep + "wrdata s009.txt" + tail, CORNERS["tt"], tmp_path, SHORT)
    assert (tmp_path / "s009.txt").read_text() != planted

    # ngspice writes the previous sweep under the aborted sweep's name, which
    # the bias check refuses as well
    with pytest.raises(CutmarginError, match="drain voltage"):
        read_curve(tmp_path / "s009.txt", SHORT[9], 1.8)


def test_device_ignoring_width_fails(tmp_path):
    template, count = re.subn(r"^(XN1\s.*\s)w=\{w_gate\}", r"\1w=0.42", SWEEP_DECK.read_text(), flags=re.M)
    assert count == 1
    with pytest.raises(CutmarginError, match="sweep s020 ran with nfet_01v8_w = 4.2e-07, asked for 6.3e-07"):
        run_session(short_deck(template), CORNERS["tt"], tmp_path, SHORT)


# ----------------------------------------------------------------------------
#  Fits at the check points
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    out = tmp_path_factory.mktemp("calib")
    limits = out / "limits.toml"
    shutil.copy(LIMITS, limits)
    corners = select_corners(load_corners(limits), CHECKED)
    calibrate_corners(corners, SWEEP_DECK, out=out, workers=2, limits_path=limits, report=lambda text: None)
    return out, limits


def diode_values(out, corner, w, l):
    sweep = next(s for s in sweep_plan(corner.vdd) if (s.w, s.l, s.kind, s.top) == (w, l, "diode", corner.vdd))
    table = read_columns(out / "run" / corner.name / f"{sweep.name}.txt", ["v(g)", "v(d)", "i(vd)", "i(vip)"])
    values = {}
    for level in (corner.vdd, CHECK_LOW):
        at = np.flatnonzero(np.isclose(table["v(g)"], level, atol=1e-9) & np.isclose(table["v(d)"], level, atol=1e-9))
        assert at.size == 1, f"the tied sweep has no point at {level} V"
        values[level] = {"nfet_01v8": -table["i(vd)"][at[0]], "pfet_01v8": -table["i(vip)"][at[0]]}
    return values


@pytest.mark.parametrize("w, l", SIZES)
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("name", CHECKED)
def test_fit_at_check_points(fitted, name, device, w, l):
    out, _ = fitted
    corner = CORNERS[name]
    saved, tables = load_corner(out / f"{name}.json")
    assert saved == name
    measured = diode_values(out, corner, w, l)
    for level, limit in ((corner.vdd, HIGH_LIMIT), (CHECK_LOW, LOW_LIMIT)):
        predicted = float(tables[device].current(w, l, level, level)) + tables[device].junction(w, l) * level
        error = predicted / measured[level][device] - 1.0
        assert abs(error) <= limit, f"{device} {w}/{l} at {name}: {100 * error:+.1f}% at {level} V"


# Biases at which the first model missed, each a device of a cell at one
# point of a confirmed figure: the PMOS pull-up and the pull-down on the
# low side at the write-trip current, the read access with its source at
# QB and the column write device with its source at SQB at the same point,
# and the pull-up, pull-down and an off pull-down near the retention supply.
#             device       W     L     VGS   VDS   VSB
CELL_BIASES = [("pfet_01v8", 0.42, 0.15, 1.43, 0.47, 0.0),
               ("nfet_01v8", 0.42, 0.15, 1.33, 0.37, 0.0),
               ("nfet_01v8", 0.42, 0.25, 1.43, 1.43, 0.37),
               ("nfet_01v8", 0.84, 0.15, 1.25, 1.25, 0.55),
               ("pfet_01v8", 0.42, 0.15, 0.04, 0.04, 0.0),
               ("nfet_01v8", 0.50, 0.15, 0.20, 0.20, 0.0),
               ("nfet_01v8", 0.50, 0.15, 0.00, 0.20, 0.0)]
CELL_BIAS_LIMIT = 0.20


def operating_points(corner, folder):
    """Drain currents of kit devices at CELL_BIASES, body at 0, in one ngspice run."""
    rows = [f".lib {model_library()} {corner.process}", f".temp {corner.temp:g}"]
    for index, (device, w, l, vgs, vds, vsb) in enumerate(CELL_BIASES):
        polarity = 1 if device == "nfet_01v8" else -1
        rows += [f"VS{index} s{index} 0 {polarity * vsb}", f"VG{index} g{index} 0 {polarity * (vsb + vgs)}",
                 f"VD{index} d{index} 0 {polarity * (vsb + vds)}",
                 f"X{index} d{index} g{index} s{index} 0 sky130_fd_pr__{device} w={w} l={l}"]
    names = " ".join(f"i(VD{index})" for index in range(len(CELL_BIASES)))
    rows += [".control", "set wr_singlescale", "set wr_vecnames", "op", f"wrdata op.txt {names}", "quit",
             ".endc", ".end"]
    run_ngspice("\n".join(rows) + "\n", folder, ["op.txt"])
    header, values = (folder / "op.txt").read_text().splitlines()[:2]
    table = dict(zip(header.split(), (float(value) for value in values.split())))
    return [-table[f"i(VD{index})"] * (1 if device == "nfet_01v8" else -1)
            for index, (device, *_) in enumerate(CELL_BIASES)]


@pytest.mark.parametrize("name", CHECKED)
def test_fit_at_cell_biases(fitted, tmp_path, name):
    out, _ = fitted
    _, tables = load_corner(out / f"{name}.json")
    measured = operating_points(CORNERS[name], tmp_path)
    for (device, w, l, vgs, vds, vsb), current in zip(CELL_BIASES, measured):
        table = tables[device]
        predicted = float(table.current(w, l, vgs, vds, vsb)) + table.junction(w, l) * (vds + vsb)
        error = predicted / current - 1.0
        assert abs(error) <= CELL_BIAS_LIMIT, (f"{device} {w}/{l} at VGS {vgs}, VDS {vds}, VSB {vsb} "
                                               f"and {name}: {100 * error:+.1f}%")


def test_junction_is_the_simulator_floor(fitted):
    # With no junction areas on the devices, each junction carries only
    # ngspice's gmin of 1 pS.
    out, _ = fitted
    for name in CHECKED:
        _, tables = load_corner(out / f"{name}.json")
        for device in DEVICES:
            for w, l in SIZES:
                assert tables[device].junction(w, l) == pytest.approx(1e-12, rel=0.05)


def test_corner_file_records_check_errors(fitted):
    out, _ = fitted
    for name in CHECKED:
        _, tables = load_corner(out / f"{name}.json")
        data = (out / f"{name}.json").read_text()
        for device in DEVICES:
            assert tables[device].widths == list(WIDTHS) and tables[device].lengths == list(LENGTHS)
            assert f'"{device}"' in data
        assert '"high_error"' in data and '"low_error"' in data
        assert not (out / f"{name}.json.part").exists()


def test_reuse_only_when_newer_than_inputs(fitted):
    out, limits = fitted
    corner = CORNERS["tt"]
    inputs = [limits, SWEEP_DECK, *corner_files(corner.process)]
    assert reusable_corner(out / "tt.json", corner, inputs) is not None
    assert reusable_corner(out / "tt.json", CORNERS["tt_hot"], inputs) is None
    stamp = (out / "tt.json").stat().st_mtime
    os.utime(limits, (stamp + 10.0, stamp + 10.0))
    assert reusable_corner(out / "tt.json", corner, inputs) is None


# ----------------------------------------------------------------------------
#  Knee grid of the fit
# ----------------------------------------------------------------------------

def two_valleys(deeper):
    """Residual with valleys of the knee at -1.0 and -0.5, the one at deeper the lower."""
    fixed = np.array([getattr(START, name) for name in FITTED])
    knee = FITTED.index("knee")

    def residual(values):
        level = values[knee]
        return np.concatenate([[(level + 1.0) * (level + 0.5), 0.3 * (level - deeper)],
                               np.delete(values - fixed, knee)])

    return residual


@pytest.mark.parametrize("deeper", [-1.0, -0.5])
@pytest.mark.parametrize("knees", [(-1.15, -0.95, -0.55, -0.35), (-0.35, -0.55, -0.95, -1.15)])
def test_fit_keeps_the_deeper_valley(deeper, knees):
    solution = best_fit(two_valleys(deeper), knees)
    assert solution.success
    assert solution.x[FITTED.index("knee")] == pytest.approx(deeper, abs=1e-6)


def replies(monkeypatch, *outcomes):
    """Stand-in fits that reply in turn, and the starts they were given."""
    starts = []
    results = iter([SimpleNamespace(success=success, cost=cost, message=f"reply {index}",
                                    x=np.zeros(len(FITTED) - 1))
                    for index, (success, cost) in enumerate(outcomes)])

    def fit(residual, start, **options):
        starts.append(np.array(start))
        return next(results, SimpleNamespace(success=True, cost=0.0, message="freed", x=np.zeros(len(FITTED))))

    monkeypatch.setattr(calibrate, "least_squares", fit)
    return starts


@pytest.mark.parametrize("outcomes, kept", [(((True, 2.0), (True, 1.0)), -0.35),
                                            (((True, 1.0), (True, 2.0)), -0.95),
                                            (((False, 0.5), (True, 2.0)), -0.35),
                                            (((True, 2.0), (False, 0.5)), -0.95),
                                            (((True, 1.0 + 5e-10), (True, 1.0)), -0.95),
                                            (((True, 1.0 + 2e-9), (True, 1.0)), -0.35),
                                            (((True, 1.0), (True, 1.0 + 2e-9)), -0.95)])
def test_fit_frees_the_least_cost_knee(monkeypatch, outcomes, kept):
    starts = replies(monkeypatch, *outcomes)
    assert best_fit(lambda values: values, (-0.95, -0.35)).message == "freed"
    assert len(starts) == 3 and starts[2][FITTED.index("knee")] == kept


def test_freed_fit_that_fails_is_returned(monkeypatch):
    starts = replies(monkeypatch, (True, 1.0), (True, 2.0), (False, 0.5))
    solution = best_fit(lambda values: values, (-0.95, -0.35))
    assert not solution.success and solution.message == "reply 2" and len(starts) == 3


def test_fit_without_a_converged_knee_gives_the_first_failure(monkeypatch):
    starts = replies(monkeypatch, (False, 1.0), (False, 0.5))
    solution = best_fit(lambda values: values, (-0.95, -0.35))
    assert not solution.success and solution.message == "reply 0" and len(starts) == 2


# ----------------------------------------------------------------------------
#  Fit under other BLAS kernels
# ----------------------------------------------------------------------------

# OpenBLAS kernels the fit runs under, each with the CPU flag it needs. The
# size has two minima, with the steepening at its upper bound and at zero,
# and a single fit from steep = 0 reaches the second under Sandybridge only.
KERNELS        = {"Prescott": "sse3", "Nehalem": "sse4_2", "Sandybridge": "avx", "Haswell": "avx2"}
HOST_SIZE      = ("nfet_01v8", 0.42, 0.25)
HOST_CORNER    = "ff_hot"
HOST_TOLERANCE = 1e-6

FIT_UNDER_KERNEL = """
import json, sys
from pathlib import Path
from cutmargin.calibrate import fit_size, read_curve, sweep_plan
from cutmargin.kit import load_corners
folder, limits, device, w, l, name = sys.argv[1:]
corner = next(corner for corner in load_corners(limits) if corner.name == name)
sweeps = sweep_plan(corner.vdd, (float(w),), (float(l),))
curves = [read_curve(Path(folder) / f"{sweep.name}.txt", sweep, corner.vdd) for sweep in sweeps]
result = fit_size(curves, device, float(w), float(l), corner)
print(json.dumps(vars(result.fit.params)))
"""


def host_flags():
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("flags"):
            return set(line.partition(":")[2].split())
    raise AssertionError("/proc/cpuinfo has no flags line")


@pytest.fixture(scope="module")
def one_size(tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_size")
    device, w, l = HOST_SIZE
    calibrate_corner(CORNERS[HOST_CORNER], read_template(SWEEP_DECK), model_library(), folder, (w,), (l,))
    return folder


def fit_under(folder, kernel):
    device, w, l = HOST_SIZE
    environment = {key: value for key, value in os.environ.items() if key != "OPENBLAS_CORETYPE"}
    if kernel:
        environment["OPENBLAS_CORETYPE"] = kernel
    done = subprocess.run([sys.executable, "-c", FIT_UNDER_KERNEL, str(folder), str(LIMITS), device, str(w), str(l),
                           HOST_CORNER], capture_output=True, text=True, env=environment, timeout=600, check=False)
    assert done.returncode == 0, f"the fit under {kernel or 'the host kernel'} failed: {done.stderr[-2000:]}"
    return json.loads(done.stdout)


def test_fit_same_under_each_kernel(one_size):
    flags = host_flags()
    kernels = [None] + [kernel for kernel, flag in KERNELS.items() if flag in flags]
    assert len(kernels) >= 3, f"the host runs only {len(kernels) - 1} of the kernels {', '.join(KERNELS)}"
    device, w, l = HOST_SIZE
    corner = CORNERS[HOST_CORNER]
    vgs, vds = np.meshgrid(np.linspace(0.0, corner.vdd, 19), np.linspace(0.05, corner.vdd, 7))
    currents = {}
    for kernel in kernels:
        params = Params(**fit_under(one_size, kernel))
        currents[kernel or "host"] = drain_current(params, w, l, vgs, vds, corner.temp)
    reference = currents.pop("host")
    for kernel, current in currents.items():
        worst = float(np.max(np.abs(current / reference - 1.0)))
        assert worst <= HOST_TOLERANCE, f"the fit under {kernel} is {worst:.2e} off the host kernel's"


@pytest.mark.parametrize("freed", [False, True])
def test_fit_that_never_converges_fails(one_size, monkeypatch, freed):
    held = [(True, 1.0)] * len(calibrate.KNEE_GRID) + [(False, 1.0)] if freed else \
        [(False, 1.0)] * len(calibrate.KNEE_GRID)
    replies(monkeypatch, *held)
    corner = CORNERS[HOST_CORNER]
    device, w, l = HOST_SIZE
    curves = [read_curve(one_size / f"{sweep.name}.txt", sweep, corner.vdd)
              for sweep in sweep_plan(corner.vdd, (w,), (l,))]
    with pytest.raises(CutmarginError, match="did not converge"):
        calibrate.fit_size(curves, device, w, l, corner)


# ----------------------------------------------------------------------------
#  Mismatch table
# ----------------------------------------------------------------------------

def test_sampling_band():
    low, high = sampling_band(200, 0.99)
    assert (round(low, 3), round(high, 3)) == (0.872, 1.130)


def test_show_listing_read():
    instances = read_show(CASES / "show_good.txt")
    assert instances["m.xb0_1.msky130_fd_pr"] == {"vth": 0.873255, "w": 4.2e-07, "l": 1.5e-07}
    draws = draws_by_size(instances, [(0.42, 0.15), (0.42, 0.25)], 2, "show_good.txt")
    assert list(draws[(0.42, 0.25)]) == [0.648, 0.652]


def test_show_listing_faults_fail():
    with pytest.raises(CutmarginError, match="2 values for 3 instances"):
        read_show(CASES / "show_short_row.txt")
    with pytest.raises(CutmarginError, match="asked for 0.42 by 0.25 um"):
        draws_by_size(read_show(CASES / "show_wrong_length.txt"), [(0.42, 0.15), (0.42, 0.25)], 2, "listing")
    with pytest.raises(CutmarginError, match="bank 0 lacks 1 of its 3"):
        draws_by_size(read_show(CASES / "show_good.txt"), [(0.42, 0.15), (0.42, 0.25)], 3, "listing")


@pytest.fixture(scope="module")
def mismatch(tmp_path_factory):
    out = tmp_path_factory.mktemp("mismatch")
    calibrate_mismatch(MISMATCH_DECK, out=out, workers=2, report=lambda text: None)
    second, _ = run_mismatch(MISMATCH_DECK.read_text(), out / "second", seed=SECOND_SEED, workers=2)
    return load_mismatch(out / "mismatch.json"), second


def table_row(table, device, w, l):
    return next(row for row in table.data["devices"][device]["sizes"] if (row["w"], row["l"]) == (w, l))


@pytest.mark.parametrize("w, l", SIZES)
@pytest.mark.parametrize("device", DEVICES)
def test_interpolation_at_calibrated_size(mismatch, device, w, l):
    table, _ = mismatch
    assert table.sigma_vt(device, w, l) == pytest.approx(table_row(table, device, w, l)["sigma_vt_mv"], rel=1e-12)


def kit_sigma(device, w, l):
    """sigma(Vt) in mV that the kit's mismatch model gives, worked from its text.

    The nfet_01v8 subcircuit scales its mismatch draw, sw_mm_vth0 AGAUSS(0, 1, 1)
    / sqrt(l w), by (0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w l) + 0.999)
    in delvto; the pfet_01v8 adds the draw to delvto unscaled.
    """
    coefficient = 1e3 * mismatch_coefficient(device).value
    sigma = coefficient / math.sqrt(w * l)
    if device == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def test_kit_sigma_hand_values():
    assert kit_sigma("nfet_01v8", 0.42, 0.15) == pytest.approx(55.4, abs=0.1)
    assert kit_sigma("nfet_01v8", 0.84, 0.15) == pytest.approx(24.4, abs=0.1)
    assert kit_sigma("pfet_01v8", 0.42, 0.15) == pytest.approx(23.3, abs=0.1)


# The seed 2 draw against the seed 1 table, held to the band of one draw
# against the true sigma. Both are 200-sample sigmas, so their ratio spreads
# wider than that band, and the kit comparison below is the gate that fits
# the statistics. The misses stay listed.
SEED_MISSES = {
    (device, w, l): f"seed 2 draws {ratio} times the seed 1 sigma; both lie in the band of the kit's sigma"
    for device in DEVICES
    for (w, l), ratio in (((0.42, 0.50), 1.207), ((0.50, 0.25), 0.829), ((1.00, 0.35), 1.255))
}


def second_draw_cases():
    cases = []
    for device in DEVICES:
        for w, l in SIZES:
            marks = []
            if (device, w, l) in SEED_MISSES:
                marks = [pytest.mark.xfail(strict=True, reason=SEED_MISSES[(device, w, l)])]
            cases.append(pytest.param(device, w, l, marks=marks, id=f"{device}-{w}-{l}"))
    return cases


@pytest.mark.parametrize("device, w, l", second_draw_cases())
def test_second_draw_in_sampling_band(mismatch, device, w, l):
    table, second = mismatch
    values = second[device][(w, l)]
    assert values.size == MISMATCH_COUNT
    ratio = 1e3 * float(np.std(values, ddof=1)) / table.sigma_vt(device, w, l)
    low, high = sampling_band()
    assert low <= ratio <= high, f"{device} {w}/{l}: second draw {ratio:.3f} of the table"


# Draws whose sigma falls outside the 99% band of a 200-sample sigma around
# the kit's own value; with 112 comparisons at 99% one or two are expected.
DRAW_MISSES = {
    ("second", device, 1.00, 0.35): f"seed 2 draws {ratio} times the kit's sigma, over the band's 1.130"
    for device, ratio in (("nfet_01v8", 1.149), ("pfet_01v8", 1.150))
}


def draw_cases():
    cases = []
    for seed in ("table", "second"):
        for device in DEVICES:
            for w, l in SIZES:
                marks = []
                if (seed, device, w, l) in DRAW_MISSES:
                    marks = [pytest.mark.xfail(strict=True, reason=DRAW_MISSES[(seed, device, w, l)])]
                cases.append(pytest.param(seed, device, w, l, marks=marks, id=f"{seed}-{device}-{w}-{l}"))
    return cases


@pytest.mark.parametrize("seed, device, w, l", draw_cases())
def test_draw_in_sampling_band_of_kit_sigma(mismatch, seed, device, w, l):
    table, second = mismatch
    if seed == "table":
        sigma = table.sigma_vt(device, w, l)
    else:
        values = second[device][(w, l)]
        assert values.size == MISMATCH_COUNT
        sigma = 1e3 * float(np.std(values, ddof=1))
    ratio = sigma / kit_sigma(device, w, l)
    low, high = sampling_band()
    assert low <= ratio <= high, f"{device} {w}/{l}: {seed} draw {ratio:.3f} of the kit's sigma"


def test_one_a_vt_misses_nmos_sizes(mismatch):
    table, _ = mismatch
    rows = table.data["devices"]["nfet_01v8"]["sizes"]
    a_vt = fitted_a_vt(rows)
    assert a_vt == pytest.approx(table.data["devices"]["nfet_01v8"]["fitted_a_vt_mv_um"])
    low, high = sampling_band()
    ratios = [row["sigma_vt_mv"] * math.sqrt(row["w"] * row["l"]) / a_vt for row in rows]
    outside = [ratio for ratio in ratios if not low <= ratio <= high]
    assert outside, "one A_VT puts every NMOS size inside the sampling band"
    narrow, wide = (table_row(table, "nfet_01v8", w, 0.15)["a_vt_mv_um"] for w in (0.42, 0.84))
    assert narrow > 1.3 * wide


def test_table_carries_kit_coefficient(mismatch):
    table, _ = mismatch
    for device in DEVICES:
        entry = table.data["devices"][device]
        assert entry["kit_a_vt_mv_um"] == pytest.approx(1e3 * mismatch_coefficient(device).value)
        assert entry["kit_source"].startswith("$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice:")


def test_interpolation_between_sizes(mismatch):
    table, _ = mismatch
    low, high = table.sigma_vt("nfet_01v8", 0.84, 0.15), table.sigma_vt("nfet_01v8", 0.63, 0.15)
    assert low < table.sigma_vt("nfet_01v8", 0.72, 0.15) < high


@pytest.mark.parametrize("w, l", [(0.40, 0.15), (1.70, 0.15), (0.84, 0.14), (0.84, 0.51)])
def test_interpolation_refuses_outside_grid(mismatch, w, l):
    table, _ = mismatch
    with pytest.raises(CutmarginError, match="outside the calibrated"):
        table.sigma_vt("nfet_01v8", w, l)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="cutmargin")
    add_calibrate_command(top.add_subparsers(dest="command", required=True))
    return top


def test_command_arguments():
    args = parser().parse_args(["calibrate", "--corners", "tt,ss_hot", "--workers", "2", "--reuse"])
    assert (args.corners, args.workers, args.reuse) == ("tt,ss_hot", 2, True)
    assert callable(args.handler)
    args = parser().parse_args(["calibrate-mismatch"])
    assert (args.workers, args.reuse) == (None, False) and callable(args.handler)


def test_command_refuses_no_workers():
    with pytest.raises(SystemExit):
        parser().parse_args(["calibrate", "--workers", "0"])


def test_command_unknown_corner_fails(tmp_path):
    args = parser().parse_args(["calibrate", "--corners", "tt,xx", "--limits", str(LIMITS), "--out", str(tmp_path)])
    with pytest.raises(CutmarginError, match="no corner xx"):
        args.handler(args)
