# ============================================================================
#  calibrate.py   fitted device models and the mismatch table
# ============================================================================

import argparse
import json
import math
import re
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.stats import chi2

from cutmargin import CutmarginError
from cutmargin.kit import (DEVICES, POLARITY, corner_files, load_corners, mismatch_coefficient,
                           mismatch_files, model_library, pdk_root, select_corners)
from cutmargin.measure import read_columns
from cutmargin.model import (HIGH_LIMIT, LOW_LIMIT, PARAMETERS, DeviceTable, Params, SizeFit,
                             drain_current, load_corner, save_corner)
from cutmargin.preflight import check_run
from cutmargin.processes import Pool, cores
from cutmargin.spice import fill, read_template, run_ngspice

WIDTHS          = (0.42, 0.50, 0.63, 0.84, 1.00, 1.26, 1.68)
LENGTHS         = (0.15, 0.25, 0.35, 0.50)
SWEEP_POINTS    = 90
LOW_DRAIN       = 0.05
DRAIN_GATES     = (0.0, 0.6, 0.9, 1.2)
RAISED_SOURCES  = (0.45, 0.9, 1.35)
LOW_TOP         = 0.36
LOW_GATES       = (0.0, 0.1, 0.2, 0.3)
SIZE_TOLERANCE  = 1e-4
BIAS_TOLERANCE  = 1e-6

CHECK_LOW       = 0.3
CHECK_WEIGHT    = 60.0

MISMATCH_SEED   = 1
MISMATCH_COUNT  = 200
MISMATCH_DRAIN  = 0.05
MISMATCH_GATE   = 0.9
BAND_LEVEL      = 0.99

LIMITS_PATH     = Path("signoff/cm10t.limits.toml")
SWEEP_DECK      = Path("benches/calibrate.spice")
MISMATCH_DECK   = Path("benches/vt_mismatch.spice")
OUTPUT_FOLDER   = Path("build/calib")
MISMATCH_FILE   = "mismatch.json"
SOURCES         = ("calibrate.py", "kit.py", "model.py", "spice.py", "measure.py")

COLUMNS         = ("v(g)", "v(d)", "v(bn)", "i(vd)", "i(vip)", "i(vb)", "i(vibp)")
INSTANCES       = {"nfet_01v8": "@m.xn1.msky130_fd_pr__nfet_01v8",
                   "pfet_01v8": "@m.xp1.msky130_fd_pr__pfet_01v8"}
CURRENTS        = {"nfet_01v8": "i(vd)", "pfet_01v8": "i(vip)"}
BODY_CURRENTS   = {"nfet_01v8": "i(vb)", "pfet_01v8": "i(vibp)"}

# Starting values and bounds of the fit. The junction conductance comes from
# its own sweep, so it is no fitted parameter. The knee stays 0.3 V under
# threshold, since a knee in moderate inversion lets the fit trade the
# strong-inversion parameters for a lower cost in weak inversion.
FITTED = tuple(name for name in PARAMETERS if name != "junction")
START  = Params(vt0=0.5,  n=1.3, kp=2e-4, theta=0.5,  eta=0.05, lam=0.1, bulk=1.0, gamma=0.5, steep=0.0, knee=-0.3)
LOWER  = Params(vt0=-0.5, n=1.0, kp=1e-7, theta=0.0,  eta=-0.2, lam=0.0, bulk=0.2, gamma=0.0, steep=0.0, knee=-1.2)
UPPER  = Params(vt0=1.5,  n=4.0, kp=1e-2, theta=20.0, eta=0.5,  lam=3.0, bulk=1.5, gamma=2.0, steep=2.0, knee=-0.3)
SCALE  = Params(vt0=0.1,  n=0.1, kp=1e-4, theta=0.1,  eta=0.01, lam=0.1, bulk=0.1, gamma=0.1, steep=0.1, knee=0.1)

# The knee is held at each value below while the rest is fitted, and the
# fit of least cost is then freed. A free knee loses its gradient wherever
# steep reaches 0, and the fit may then stop in one of several minima,
# chosen by the rounding of the host's BLAS. Costs within COST_TIE count as
# equal, so that the first such knee is kept on every host.
KNEE_GRID     = (-1.15, -0.95, -0.75, -0.55, -0.35)
KNEE_STEEP    = 0.1
COST_TIE      = 1e-9
FIT_TOLERANCE = 1e-15


class FitMissError(CutmarginError):
    """A fitted size that misses a check point; its corner file is still written."""


@dataclass(frozen=True)
class Sweep:
    name:  str
    w:     float
    l:     float
    kind:  str
    level: float
    top:   float
    body:  float = 0.0


@dataclass(frozen=True)
class Curve:
    sweep:   Sweep
    vgs:     np.ndarray
    vds:     np.ndarray
    vsb:     np.ndarray
    current: dict


@dataclass(frozen=True)
class SizeResult:
    device:       str
    fit:          SizeFit
    high_current: float
    low_current:  float
    high_error:   float
    low_error:    float
    rms_log:      float
    points:       int
    dropped:      int


@dataclass(frozen=True)
class CornerResult:
    corner:    object
    results:   list
    processes: int
    seconds:   float


# ----------------------------------------------------------------------------
#  Sweep plan
# ----------------------------------------------------------------------------

def sweep_plan(vdd, widths=WIDTHS, lengths=LENGTHS):
    """Sweeps of every size, both device types at once.

    Gate sweeps at VDS = VDD and at a low VDS, a sweep with drain tied to
    gate, which holds both check points, and drain sweeps at fixed gates.
    Gate sweeps with the source raised above the body, up to a gate and drain
    at VDD, give the body effect. Sweeps up to LOW_TOP resolve weak inversion
    at the bias of a cell near its retention supply, and a body sweep with
    gate, drain and source at 0 gives the junction conductance.
    """
    steps = [("gate", vdd, vdd, 0.0), ("gate", LOW_DRAIN, vdd, 0.0), ("diode", 0.0, vdd, 0.0)]
    steps += [("drain", gate, vdd, 0.0) for gate in DRAIN_GATES if gate < vdd] + [("drain", vdd, vdd, 0.0)]
    for raised in RAISED_SOURCES:
        steps += [("gate", vdd - raised, vdd - raised, raised), ("gate", LOW_DRAIN, vdd - raised, raised)]
    steps += [("diode", 0.0, LOW_TOP, 0.0)] + [("drain", gate, LOW_TOP, 0.0) for gate in LOW_GATES]
    steps += [("junction", 0.0, vdd, 0.0)]
    sweeps = []
    for w in widths:
        for l in lengths:
            for kind, level, top, body in steps:
                sweeps.append(Sweep(f"s{len(sweeps):03d}", w, l, kind, round(level, 9), round(top, 9), body))
    return sweeps


def _bias(sweep):
    """Gate level, drain level, drain-to-gate gain, body level and swept source of a sweep."""
    if sweep.kind == "gate":
        return 0.0, sweep.level, 0, 0.0 - sweep.body, "VG"
    if sweep.kind == "diode":
        return 0.0, 0.0, 1, 0.0 - sweep.body, "VG"
    if sweep.kind == "drain":
        return sweep.level, 0.0, 0, 0.0 - sweep.body, "VD"
    if sweep.kind == "junction":
        return 0.0, 0.0, 0, 0.0, "VB"
    raise CutmarginError(f"sweep {sweep.name} has an unknown kind '{sweep.kind}'")


def sweep_commands(sweeps, vdd, points=SWEEP_POINTS):
    """Control lines of a corner's session.

    Every sweep echoes the size of both devices and the parameters in force,
    so a skipped alterparam shows as a size that differs from the request.
    The junction sweep takes the body below the source.
    """
    rows = []
    size = None
    for sweep in sweeps:
        if (sweep.w, sweep.l) != size:
            size = (sweep.w, sweep.l)
            rows += [f"alterparam w_gate = {sweep.w}", f"alterparam l_gate = {sweep.l}", "reset"]
        gate, drain, gain, body, swept = _bias(sweep)
        direction = -1.0 if sweep.kind == "junction" else 1.0
        rows += [f"alter VG dc = {gate}", f"alter VD dc = {drain}", f"alter EDG gain = {gain}",
                 f"alter VB dc = {body:g}",
                 f"dc {swept} 0 {direction * sweep.top:.9g} {direction * sweep.top / points:.9g}"]
        echo = [f"sweep {sweep.name}"]
        for device, instance in INSTANCES.items():
            for side in ("w", "l"):
                rows.append(f"let {device}_{side} = {instance}[{side}]")
                echo.append(f"{device}_{side}=$&{device}_{side}")
        rows += ["let w_gate = v(wg)[0]", "let l_gate = v(lg)[0]"]
        echo += ["w_gate=$&w_gate", "l_gate=$&l_gate"]
        rows += [f"echo \"{' '.join(echo)}\"", f"wrdata {sweep.name}.txt {' '.join(COLUMNS)}"]
    return "\n".join(rows)


def corner_deck(template, corner, library, sweeps, points=SWEEP_POINTS):
    return fill(template, {
        "LIBRARY": library,
        "PROCESS": corner.process,
        "TEMP":    f"{corner.temp:g}",
        "VDD":     f"{corner.vdd:g}",
        "WIDTH":   sweeps[0].w,
        "LENGTH":  sweeps[0].l,
        "SWEEPS":  sweep_commands(sweeps, corner.vdd, points),
    })


# ----------------------------------------------------------------------------
#  Session checks
# ----------------------------------------------------------------------------

def _close(value, target, tolerance=SIZE_TOLERANCE):
    return abs(value - target) <= tolerance * abs(target)


def check_echoes(log, sweeps, deck_path):
    """Fail unless every sweep echoed, once, the size it asked for."""
    echoes = {}
    for line in log.splitlines():
        match = re.match(r"\s*sweep (s\d+) (.*)$", line)
        if not match:
            continue
        name = match.group(1)
        if name in echoes:
            raise CutmarginError(f"{deck_path}: sweep {name} echoed twice")
        values = {}
        for field in match.group(2).split():
            key, _, text = field.partition("=")
            try:
                values[key] = float(text)
            except ValueError:
                raise CutmarginError(f"{deck_path}: sweep {name} echoed '{field}', no number") from None
        echoes[name] = values
    for sweep in sweeps:
        values = echoes.get(sweep.name)
        if values is None:
            raise CutmarginError(f"{deck_path}: sweep {sweep.name} echoed no size")
        wanted = {"w_gate": sweep.w, "l_gate": sweep.l}
        for device in INSTANCES:
            wanted[f"{device}_w"] = sweep.w * 1e-6
            wanted[f"{device}_l"] = sweep.l * 1e-6
        for key, target in wanted.items():
            if key not in values:
                raise CutmarginError(f"{deck_path}: sweep {sweep.name} echoed no {key}")
            if not _close(values[key], target):
                raise CutmarginError(f"{deck_path}: sweep {sweep.name} ran with {key} = {values[key]:g}, "
                                     f"asked for {target:g}")


def check_temperatures(log, count, temp, deck_path):
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if len(found) != count:
        raise CutmarginError(f"{deck_path}: {len(found)} analyses reported a temperature, {count} sweeps ran")
    wrong = [value for value in found if abs(value - temp) > 1e-6]
    if wrong:
        raise CutmarginError(f"{deck_path}: an analysis ran at {wrong[0]:g} C, the corner is at {temp:g} C")


def read_curve(path, sweep, vdd, points=SWEEP_POINTS):
    """Biases and currents of one sweep, checked against its request.

    The currents are the drain currents, or for the junction sweep the body
    currents, both positive.
    """
    table = read_columns(path, list(COLUMNS))
    gate, drain, body = table["v(g)"], table["v(d)"], table["v(bn)"]
    ramp = np.linspace(0.0, sweep.top, points + 1)
    expected = {"gate":     (ramp, sweep.level, -sweep.body),
                "diode":    (ramp, ramp, -sweep.body),
                "drain":    (sweep.level, ramp, -sweep.body),
                "junction": (0.0, 0.0, -ramp)}[sweep.kind]
    for label, values, target in (("gate", gate, expected[0]), ("drain", drain, expected[1]),
                                  ("body", body, expected[2])):
        if values.size != points + 1:
            raise CutmarginError(f"{path}: {values.size} points, the sweep asked for {points + 1}")
        worst = float(np.max(np.abs(values - target)))
        if worst > BIAS_TOLERANCE:
            raise CutmarginError(f"{path}: the {label} voltage is {1e3 * worst:.3f} mV off the request")
    if sweep.kind == "junction":
        currents = {device: table[BODY_CURRENTS[device]] for device in DEVICES}
    else:
        currents = {device: -table[CURRENTS[device]] for device in DEVICES}
    return Curve(sweep=sweep, vgs=gate, vds=drain, vsb=-body, current=currents)


def run_session(deck, corner, folder, sweeps, points=SWEEP_POINTS):
    """One ngspice process with every sweep of a corner; returns its curves."""
    folder = Path(folder)
    log = run_ngspice(deck, folder, [f"{sweep.name}.txt" for sweep in sweeps])
    deck_path = folder / "deck.spice"
    check_echoes(log, sweeps, deck_path)
    check_temperatures(log, len(sweeps), corner.temp, deck_path)
    return [read_curve(folder / f"{sweep.name}.txt", sweep, corner.vdd, points) for sweep in sweeps]


# ----------------------------------------------------------------------------
#  Fit of one size
# ----------------------------------------------------------------------------

def _one(curves, w, l, kind, top, device, body=0.0):
    found = [curve for curve in curves
             if (curve.sweep.w, curve.sweep.l, curve.sweep.kind) == (w, l, kind)
             and abs(curve.sweep.top - top) < 1e-9 and abs(curve.sweep.body - body) < 1e-9]
    if len(found) != 1:
        raise CutmarginError(f"{device} {w}/{l}: {len(found)} {kind} sweeps up to {top} V, expected 1")
    return found[0]


def junction_conductance(curves, device, w, l, vdd):
    """Conductance in S of one junction, from the body current of drain and source together."""
    curve = _one(curves, w, l, "junction", vdd, device)
    reverse = curve.vsb
    current = curve.current[device]
    conductance = float(np.dot(current, reverse) / np.dot(reverse, reverse)) / 2.0
    if not (math.isfinite(conductance) and conductance > 0.0):
        raise CutmarginError(f"{device} {w}/{l}: the junction sweep gives a conductance of {conductance:g} S")
    return conductance


def terminal_current(params, w, l, vgs, vds, vsb, temp_c):
    """Drain current of the sweep deck: the channel and the drain junction to the body."""
    return drain_current(params, w, l, vgs, vds, temp_c, vsb) + params.junction * (vds + vsb)


def check_currents(curves, device, w, l, vdd):
    """Currents at VGS = VDS = VDD and at VGS = VDS = CHECK_LOW, from the tied sweep."""
    diode = _one(curves, w, l, "diode", vdd, device)
    values = []
    for level in (vdd, CHECK_LOW):
        at = np.flatnonzero(np.abs(diode.vgs - level) < BIAS_TOLERANCE)
        if at.size != 1:
            raise CutmarginError(f"{device} {w}/{l}: the tied sweep has no point at {level} V")
        values.append(float(diode.current[device][at[0]]))
    if min(values) <= 0.0:
        raise CutmarginError(f"{device} {w}/{l}: no forward current at a check point")
    return values


def best_fit(residual, knees=KNEE_GRID, tolerance=FIT_TOLERANCE):
    """Fit with the knee held at each of knees, then freed from the least cost.

    A failed fit at every knee is returned as it is, so the caller reports it.
    """
    lower, upper, scale = (np.array([getattr(bound, name) for name in FITTED]) for bound in (LOWER, UPPER, SCALE))
    knee = FITTED.index("knee")
    free = np.array([index for index in range(len(FITTED)) if index != knee])
    options = {"ftol": tolerance, "xtol": tolerance, "gtol": tolerance}
    held = []
    for value in knees:
        start = np.array([getattr(replace(START, steep=KNEE_STEEP, knee=value), name) for name in FITTED])
        solution = least_squares(lambda values, value=value: residual(np.insert(values, knee, value)),
                                 start[free], bounds=(lower[free], upper[free]), x_scale=scale[free], **options)
        held.append((value, solution))
    converged = [(value, solution) for value, solution in held if solution.success]
    if not converged:
        return held[0][1]
    least = min(solution.cost for _, solution in converged)
    value, solution = next((value, solution) for value, solution in converged
                           if solution.cost <= least * (1.0 + COST_TIE))
    return least_squares(residual, np.insert(solution.x, knee, value), bounds=(lower, upper), x_scale=scale,
                         **options)


def fit_size(curves, device, w, l, corner):
    """Model parameters of one size on the log of the current.

    Every point with drain current is fitted, down to VGS = 0, against the
    channel and the drain junction together; the two check points of the
    tied sweep carry CHECK_WEIGHT.
    """
    junction = junction_conductance(curves, device, w, l, corner.vdd)
    check_sweep = _one(curves, w, l, "diode", corner.vdd, device)
    fitted = [curve for curve in curves if (curve.sweep.w, curve.sweep.l) == (w, l)
              and curve.sweep.kind != "junction"]
    vgs = np.concatenate([curve.vgs for curve in fitted])
    vds = np.concatenate([curve.vds for curve in fitted])
    vsb = np.concatenate([curve.vsb for curve in fitted])
    current = np.concatenate([curve.current[device] for curve in fitted])
    tied = np.concatenate([np.full(curve.vgs.size, curve is check_sweep) for curve in fitted])
    check = np.zeros(current.size, dtype=bool)
    for level in (corner.vdd, CHECK_LOW):
        check |= tied & (np.abs(vgs - level) < BIAS_TOLERANCE)
    keep = ((vds > 0.0) & (current > 0.0)) | check
    if np.count_nonzero(keep) < 4 * len(FITTED):
        raise CutmarginError(f"{device} {w}/{l} at {corner.name}: {np.count_nonzero(keep)} points "
                             "with drain current, too few to fit")
    vgs, vds, vsb, current, check = vgs[keep], vds[keep], vsb[keep], current[keep], check[keep]
    weight = np.where(check, CHECK_WEIGHT, 1.0)
    measured = np.log(current)

    def params_of(values):
        return Params(**dict(zip(FITTED, (float(value) for value in values))), junction=junction)

    def residual(values):
        model = terminal_current(params_of(values), w, l, vgs, vds, vsb, corner.temp)
        return weight * (np.log(np.maximum(model, 1e-30)) - measured)

    solution = best_fit(residual)
    if not solution.success:
        raise CutmarginError(f"{device} {w}/{l} at {corner.name}: the fit did not converge ({solution.message})")
    params = params_of(solution.x)
    high, low = check_currents(curves, device, w, l, corner.vdd)
    model_high, model_low = (float(terminal_current(params, w, l, level, level, 0.0, corner.temp))
                             for level in (corner.vdd, CHECK_LOW))
    spread = np.log(terminal_current(params, w, l, vgs, vds, vsb, corner.temp)) - measured
    return SizeResult(device=device, fit=SizeFit(w, l, params),
                      high_current=high, low_current=low,
                      high_error=model_high / high - 1.0, low_error=model_low / low - 1.0,
                      rms_log=float(np.sqrt(np.mean(spread[~check] ** 2))),
                      points=int(current.size), dropped=int(keep.size - np.count_nonzero(keep)))


# ----------------------------------------------------------------------------
#  Corner job
# ----------------------------------------------------------------------------

def calibrate_corner(corner, template, library, folder, widths=WIDTHS, lengths=LENGTHS, points=SWEEP_POINTS):
    """Sweeps and fits of one corner, in one ngspice process in its own folder."""
    start = time.perf_counter()
    sweeps = sweep_plan(corner.vdd, widths, lengths)
    deck = corner_deck(template, corner, library, sweeps, points)
    curves = run_session(deck, corner, folder, sweeps, points)
    results = [fit_size(curves, device, w, l, corner)
               for device in DEVICES for w in widths for l in lengths]
    return CornerResult(corner=corner, results=results, processes=1, seconds=time.perf_counter() - start)


def check_rows(results, device):
    return [{"w": result.fit.w, "l": result.fit.l,
             "high_current": result.high_current, "low_current": result.low_current,
             "high_error": result.high_error, "low_error": result.low_error,
             "rms_log_error": result.rms_log, "points": result.points, "dropped": result.dropped}
            for result in results if result.device == device]


def misses(checks):
    """Sizes whose fit misses a check point, as readable lines."""
    lines = []
    for device, rows in checks.items():
        for row in rows:
            size = f"{device} {row['w']}/{row['l']}"
            if abs(row["high_error"]) > HIGH_LIMIT:
                lines.append(f"{size} is {100 * row['high_error']:+.1f}% off at VGS = VDS = VDD")
            if abs(row["low_error"]) > LOW_LIMIT:
                lines.append(f"{size} is {100 * row['low_error']:+.1f}% off at VGS = VDS = {CHECK_LOW} V")
    return lines


def write_corner(path, outcome, points=SWEEP_POINTS):
    corner = outcome.corner
    tables = {device: DeviceTable(device, corner.temp, [result.fit for result in outcome.results
                                                        if result.device == device])
              for device in DEVICES}
    checks = {device: check_rows(outcome.results, device) for device in DEVICES}
    save_corner(path, corner.name, tables, extra={
        "conditions": {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "sweep_points": points,
        "check_points": {"high": corner.vdd, "low": CHECK_LOW},
        "limits": {"high": HIGH_LIMIT, "low": LOW_LIMIT},
        "checks": checks,
    })


def _newest(paths):
    return max(Path(path).stat().st_mtime for path in paths)


def _sources():
    return [Path(__file__).parent / name for name in SOURCES]


def reusable_corner(path, corner, inputs, widths=WIDTHS, lengths=LENGTHS):
    """A cached corner that is newer than its inputs and was made for the same request, or None."""
    path = Path(path)
    if not path.is_file() or path.stat().st_mtime <= _newest(inputs):
        return None
    try:
        data = json.loads(path.read_text())
        conditions = data["conditions"]
        same = (conditions["process"] == corner.process and conditions["vdd"] == corner.vdd
                and conditions["temp"] == corner.temp and data["sweep_points"] == SWEEP_POINTS)
    except (OSError, json.JSONDecodeError, KeyError, TypeError):
        return None
    if not same:
        return None
    try:
        _, tables = load_corner(path)
    except CutmarginError:
        return None
    for table in tables.values():
        if table.widths != sorted(widths) or table.lengths != sorted(lengths):
            return None
    return data


def calibrate_corners(corners, template_path, out=OUTPUT_FOLDER, workers=None, reuse=False,
                      limits_path=LIMITS_PATH, widths=WIDTHS, lengths=LENGTHS, report=print):
    """Fit every corner in a pool of workers and write build/calib/CORNER.json.

    Returns the outcome of each corner that ran; a corner reused from its
    cache is reported but not returned.
    """
    out = Path(out)
    template = read_template(template_path)
    library = model_library()
    workers = workers or cores()
    start = time.perf_counter()
    jobs, reused = [], []
    for corner in corners:
        path = out / f"{corner.name}.json"
        inputs = [limits_path, template_path, *corner_files(corner.process), *_sources()]
        cached = reusable_corner(path, corner, inputs, widths, lengths) if reuse else None
        if cached is None:
            jobs.append(corner)
        else:
            reused.append((corner, cached))
    outcomes, failures = {}, []
    if jobs:
        with Pool(min(workers, len(jobs))) as pool:
            futures = {corner.name: pool.submit(calibrate_corner, corner, template, library,
                                                out / "run" / corner.name, widths, lengths)
                       for corner in jobs}
            for name, future in futures.items():
                try:
                    outcomes[name] = future.result()
                except CutmarginError as error:
                    failures.append(f"corner {name}: {error}")
    for outcome in outcomes.values():
        write_corner(out / f"{outcome.corner.name}.json", outcome)
    report(corner_summary(corners, outcomes, reused, workers, time.perf_counter() - start))
    if failures:
        raise CutmarginError("; ".join(failures))
    checked = [(name, {device: check_rows(outcome.results, device) for device in DEVICES})
               for name, outcome in outcomes.items()]
    checked += [(corner.name, cached["checks"]) for corner, cached in reused]
    missed = [f"{name} {line}" for name, checks in checked for line in misses(checks)]
    if missed:
        raise FitMissError(f"{out}: the fit misses a check point: {'; '.join(missed)}")
    return list(outcomes.values())


def corner_summary(corners, outcomes, reused, workers, seconds):
    """Table of time, ngspice processes and worst check error per corner and device."""
    header = f"{'corner':<10} {'seconds':>8} {'ngspice':>8}"
    for device in DEVICES:
        header += f" {device + ' VDD':>15} {device + ' 0.3V':>15}"
    rows = [header]
    cached = {corner.name: data for corner, data in reused}
    total = 0
    for corner in corners:
        if corner.name in outcomes:
            outcome = outcomes[corner.name]
            row = f"{corner.name:<10} {outcome.seconds:>8.1f} {outcome.processes:>8d}"
            checks = {device: check_rows(outcome.results, device) for device in DEVICES}
            total += outcome.processes
        elif corner.name in cached:
            row = f"{corner.name:<10} {'reused':>8} {0:>8d}"
            checks = cached[corner.name]["checks"]
        else:
            rows.append(f"{corner.name:<10} {'failed':>8}")
            continue
        for device in DEVICES:
            high = max(abs(row["high_error"]) for row in checks[device])
            low = max(abs(row["low_error"]) for row in checks[device])
            row += f" {100 * high:>13.2f} % {100 * low:>13.2f} %"
        rows.append(row)
    rows.append(f"{'total':<10} {seconds:>8.1f} {total:>8d}   on {workers} workers")
    return "\n".join(rows)


# ----------------------------------------------------------------------------
#  Mismatch draws
# ----------------------------------------------------------------------------

def sampling_band(count=MISMATCH_COUNT, level=BAND_LEVEL):
    """Band of the ratio of a sample sigma to the true sigma, from the chi-square law."""
    tail = 0.5 * (1.0 - level)
    return (math.sqrt(chi2.ppf(tail, count - 1) / (count - 1)),
            math.sqrt(chi2.ppf(1.0 - tail, count - 1) / (count - 1)))


def instance_lines(device, sizes, count=MISMATCH_COUNT):
    rows = []
    for bank, (w, l) in enumerate(sizes):
        for index in range(count):
            name = f"XB{bank}_{index}"
            rows.append(f"{name:<9} d      g     0       0     sky130_fd_pr__{device}  w={w:<5}  l={l}")
    return "\n".join(rows)


def mismatch_deck(template, device, seed, library, sizes, count=MISMATCH_COUNT, output="vt.txt"):
    return fill(template, {
        "LIBRARY":   library,
        "SEED":      seed,
        "DEVICE":    device,
        "POLARITY":  POLARITY[device],
        "DRAIN":     MISMATCH_DRAIN,
        "GATE":      MISMATCH_GATE,
        "INSTANCES": instance_lines(device, sizes, count),
        "OUTPUT":    output,
    })


def read_show(path, names=("vth", "w", "l")):
    """Instance parameters of an ngspice show listing, by instance name.

    show cuts names to 20 characters, which still holds the bank and index
    of every instance of the mismatch deck.
    """
    path = Path(path)
    if not path.is_file():
        raise CutmarginError(f"{path}: no such file")
    instances = {}
    columns = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            columns = fields[1:]
            for name in columns:
                if name in instances:
                    raise CutmarginError(f"{path}:{number}: instance {name} listed twice")
                instances[name] = {}
        elif fields[0] in names:
            if len(fields) - 1 != len(columns):
                raise CutmarginError(f"{path}:{number}: {len(fields) - 1} values for {len(columns)} instances")
            for name, text in zip(columns, fields[1:]):
                try:
                    instances[name][fields[0]] = float(text)
                except ValueError:
                    raise CutmarginError(f"{path}:{number}: not a number '{text}'") from None
    for name, values in instances.items():
        missing = [key for key in names if key not in values]
        if missing:
            raise CutmarginError(f"{path}: instance {name} has no {missing[0]}")
    return instances


def draws_by_size(instances, sizes, count, path):
    """Threshold magnitudes in V of every bank, checked for size and count.

    BSIM4 reports vth of a PMOS as a positive number, so the magnitude is
    taken for both types.
    """
    banks = [np.full(count, np.nan) for _ in sizes]
    for name, values in instances.items():
        match = re.fullmatch(r"m\.xb(\d+)_(\d+)\.\S*", name)
        if not match:
            raise CutmarginError(f"{path}: instance {name} is no bank device")
        bank, index = int(match.group(1)), int(match.group(2))
        if bank >= len(sizes) or index >= count:
            raise CutmarginError(f"{path}: instance {name} lies outside {len(sizes)} banks of {count}")
        w, l = sizes[bank]
        if not (_close(values["w"], w * 1e-6) and _close(values["l"], l * 1e-6)):
            raise CutmarginError(f"{path}: instance {name} is {values['w']:g} by {values['l']:g}, "
                                 f"asked for {w} by {l} um")
        banks[bank][index] = abs(values["vth"])
    for bank, values in enumerate(banks):
        missing = int(np.count_nonzero(~np.isfinite(values)))
        if missing:
            raise CutmarginError(f"{path}: bank {bank} lacks {missing} of its {count} thresholds")
    return {size: values for size, values in zip(sizes, banks)}


def mismatch_device(device, template, library, folder, seed=MISMATCH_SEED, widths=WIDTHS,
                    lengths=LENGTHS, count=MISMATCH_COUNT):
    """Thresholds of count instances of every size, in one ngspice process."""
    start = time.perf_counter()
    sizes = [(w, l) for w in widths for l in lengths]
    folder = Path(folder)
    run_ngspice(mismatch_deck(template, device, seed, library, sizes, count), folder, ["vt.txt"])
    draws = draws_by_size(read_show(folder / "vt.txt"), sizes, count, folder / "vt.txt")
    return device, draws, time.perf_counter() - start


def run_mismatch(template, folder, seed=MISMATCH_SEED, workers=None, widths=WIDTHS, lengths=LENGTHS,
                 count=MISMATCH_COUNT):
    """Draws of both device types, one process each, as {device: {(w, l): thresholds}} and seconds."""
    library = model_library()
    workers = workers or cores()
    with Pool(min(workers, len(DEVICES))) as pool:
        futures = [pool.submit(mismatch_device, device, template, library, Path(folder) / device, seed,
                               widths, lengths, count)
                   for device in DEVICES]
        done = [future.result() for future in futures]
    return {device: draws for device, draws, _ in done}, {device: seconds for device, _, seconds in done}


# ----------------------------------------------------------------------------
#  Mismatch table
# ----------------------------------------------------------------------------

def fitted_a_vt(rows):
    """Least-squares A_VT in mV.um of sigma = A_VT / sqrt(W L) over the rows."""
    spread = np.array([row["sigma_vt_mv"] for row in rows])
    inverse = np.array([1.0 / math.sqrt(row["w"] * row["l"]) for row in rows])
    return float(np.dot(spread, inverse) / np.dot(inverse, inverse))


def mismatch_table(draws, seed=MISMATCH_SEED, count=MISMATCH_COUNT):
    devices = {}
    root = pdk_root()
    for device, by_size in draws.items():
        rows = []
        for (w, l), values in by_size.items():
            sigma = 1e3 * float(np.std(values, ddof=1))
            rows.append({"w": w, "l": l, "mean_vt_mv": 1e3 * float(np.mean(values)),
                         "sigma_vt_mv": sigma, "a_vt_mv_um": sigma * math.sqrt(w * l)})
        coefficient = mismatch_coefficient(device, root)
        source = Path("$PDK_ROOT") / coefficient.path.relative_to(root)
        devices[device] = {
            "sizes":             rows,
            "fitted_a_vt_mv_um": fitted_a_vt(rows),
            "kit_a_vt_mv_um":    1e3 * coefficient.value,
            "kit_source":        f"{source}:{coefficient.line}",
        }
    return {"corner": "tt_mm", "seed": seed, "instances": count,
            "bias": {"vds": MISMATCH_DRAIN, "vgs": MISMATCH_GATE},
            "interpolation": "sigma * sqrt(W L) bilinear in 1/W and 1/L",
            "devices": devices}


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(path.suffix + ".part")
    scratch.write_text(json.dumps(data, indent=1, sort_keys=True))
    scratch.replace(path)


class MismatchTable:
    """sigma(Vt) over the calibrated W and L grid of each device type."""

    def __init__(self, data, path):
        self.path = Path(path)
        self.data = data
        self._grid = {}
        try:
            for device, entry in data["devices"].items():
                grid = {(row["w"], row["l"]): row["a_vt_mv_um"] for row in entry["sizes"]}
                widths = sorted({w for w, _ in grid})
                lengths = sorted({l for _, l in grid})
                missing = [(w, l) for w in widths for l in lengths if (w, l) not in grid]
                if missing:
                    raise CutmarginError(f"{self.path}: {device} sizes are no full grid, missing {missing[0]}")
                self._grid[device] = (widths, lengths, grid)
        except (KeyError, TypeError) as error:
            raise CutmarginError(f"{self.path}: garbled mismatch table ({error})") from None

    def sigma_vt(self, device, w, l):
        """sigma(Vt) in mV at W and L in um, from sigma * sqrt(W L) interpolated in 1/W and 1/L."""
        if device not in self._grid:
            raise CutmarginError(f"{self.path}: no mismatch table for {device}")
        widths, lengths, grid = self._grid[device]
        for label, value, values in (("W", w, widths), ("L", l, lengths)):
            if not values[0] * (1 - 1e-9) <= value <= values[-1] * (1 + 1e-9):
                raise CutmarginError(f"{self.path}: {device} {label} = {value} um lies outside the "
                                     f"calibrated {values[0]} to {values[-1]} um")

        def bracket(values, x):
            upper = next((i for i, value in enumerate(values) if value >= x * (1 - 1e-9)), len(values) - 1)
            if upper == 0 or math.isclose(values[upper], x, rel_tol=1e-9):
                return values[upper], values[upper], 0.0
            low, high = values[upper - 1], values[upper]
            return low, high, (1.0 / x - 1.0 / low) / (1.0 / high - 1.0 / low)

        w_low, w_high, w_share = bracket(widths, w)
        l_low, l_high, l_share = bracket(lengths, l)
        low_w = grid[(w_low, l_low)] * (1 - l_share) + grid[(w_low, l_high)] * l_share
        high_w = grid[(w_high, l_low)] * (1 - l_share) + grid[(w_high, l_high)] * l_share
        return (low_w * (1 - w_share) + high_w * w_share) / math.sqrt(w * l)


def load_mismatch(path=OUTPUT_FOLDER / MISMATCH_FILE):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CutmarginError(f"{path}: no mismatch table; run make calibrate first") from None
    except json.JSONDecodeError as error:
        raise CutmarginError(f"{path}: garbled mismatch table ({error})") from None
    return MismatchTable(data, path)


def sigma_vt(device, w, l, path=OUTPUT_FOLDER / MISMATCH_FILE):
    return load_mismatch(path).sigma_vt(device, w, l)


def calibrate_mismatch(template_path, out=OUTPUT_FOLDER, workers=None, reuse=False, report=print):
    """Draw the mismatch of both device types and write build/calib/mismatch.json."""
    out = Path(out)
    path = out / MISMATCH_FILE
    inputs = [template_path, *mismatch_files(), *_sources()]
    if reuse and path.is_file() and path.stat().st_mtime > _newest(inputs):
        try:
            data = load_mismatch(path).data
        except CutmarginError:
            data = {}
        if data.get("seed") == MISMATCH_SEED and data.get("instances") == MISMATCH_COUNT:
            report(f"{path}: reused")
            return data
    start = time.perf_counter()
    draws, seconds = run_mismatch(read_template(template_path), out / "run" / "mismatch", workers=workers)
    data = mismatch_table(draws)
    write_json(path, data)
    report(mismatch_summary(data, seconds, time.perf_counter() - start))
    return data


def mismatch_summary(data, seconds, total):
    rows = [f"{'device':<10} {'W um':>6} {'L um':>6} {'mean Vt mV':>11} {'sigma mV':>9} {'A_VT mV.um':>11}"]
    for device, entry in data["devices"].items():
        for row in entry["sizes"]:
            rows.append(f"{device:<10} {row['w']:>6.2f} {row['l']:>6.2f} {row['mean_vt_mv']:>11.1f} "
                        f"{row['sigma_vt_mv']:>9.2f} {row['a_vt_mv_um']:>11.2f}")
    for device, entry in data["devices"].items():
        rows.append(f"{device}: least-squares A_VT {entry['fitted_a_vt_mv_um']:.2f} mV.um, "
                    f"kit {entry['kit_a_vt_mv_um']:.3f} mV.um ({entry['kit_source']}), "
                    f"{seconds[device]:.1f} s in 1 ngspice process")
    rows.append(f"total {total:.1f} s, {len(seconds)} ngspice processes")
    return "\n".join(rows)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def _workers(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"workers must be a positive whole number, not '{text}'")
    return value


def _output(args):
    """--out, else the top-level --calibration of the cutmargin command, else build/calib."""
    return Path(args.out or getattr(args, "calibration", None) or OUTPUT_FOLDER)


def calibrate_command(args):
    corners = load_corners(args.limits)
    if args.corners:
        corners = select_corners(corners, [name.strip() for name in args.corners.split(",") if name.strip()])
    check_run([_output(args)])
    calibrate_corners(corners, args.deck, out=_output(args), workers=args.workers, reuse=args.reuse,
                      limits_path=args.limits)
    return 0


def mismatch_command(args):
    check_run([_output(args)])
    calibrate_mismatch(args.deck, out=_output(args), workers=args.workers, reuse=args.reuse)
    return 0


def add_calibrate_command(subparsers):
    parser = subparsers.add_parser("calibrate", help="fit the device model at every corner")
    parser.add_argument("--corners", help="comma-separated corner names, all corners if absent")
    parser.add_argument("--limits", type=Path, default=LIMITS_PATH, help="limits file with the corners")
    parser.add_argument("--deck", type=Path, default=SWEEP_DECK, help="sweep deck template")
    parser.add_argument("--out", type=Path, help="output folder, default build/calib")
    parser.add_argument("--workers", type=_workers, default=None, help="parallel ngspice processes")
    parser.add_argument("--reuse", action="store_true", help="keep a corner whose file is newer than its inputs")
    parser.set_defaults(handler=calibrate_command)

    parser = subparsers.add_parser("calibrate-mismatch", help="sigma(Vt) table of both device types")
    parser.add_argument("--deck", type=Path, default=MISMATCH_DECK, help="mismatch deck template")
    parser.add_argument("--out", type=Path, help="output folder, default build/calib")
    parser.add_argument("--workers", type=_workers, default=None, help="parallel ngspice processes")
    parser.add_argument("--reuse", action="store_true", help="keep a table that is newer than its inputs")
    parser.set_defaults(handler=mismatch_command)
