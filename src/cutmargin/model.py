# ============================================================================
#  model.py   EKV-style device model and its parameter tables
# ============================================================================

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError

BOLTZMANN_OVER_Q = 8.617333262e-5
PARAMETERS = ("vt0", "n", "kp", "theta", "eta", "lam", "bulk", "gamma", "steep", "knee", "junction")

# Largest relative error of a fit at VGS = VDS = VDD and at the low check point
HIGH_LIMIT = 0.05
LOW_LIMIT  = 0.20

# Surface potential of the body term and width of the weak-inversion knee, in V
SURFACE    = 0.8
KNEE_WIDTH = 0.1

# Floor of a current in the logarithmic blend between sizes, in A
TINY_CURRENT = 1e-300


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# ----------------------------------------------------------------------------
#  Current of one size
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Params:
    vt0:      float
    n:        float
    kp:       float
    theta:    float
    eta:      float
    lam:      float
    bulk:     float = 1.0
    gamma:    float = 0.0
    steep:    float = 0.0
    knee:     float = 0.0
    junction: float = 0.0


def _softplus(x):
    return np.logaddexp(0.0, x)


def drain_current(params, w, l, vgs, vds, temp_c, vsb=0.0):
    """Channel current in A of an NMOS, or of a PMOS in source-referred magnitudes.

    vgs, vds and vsb may be arrays; a negative vds swaps drain and source, so
    the current changes sign. kp is in A/V2 per square. n sets the slope in
    weak inversion, and bulk times n the pinch-off in strong inversion, so
    the two may differ. Below the knee, a gate drive under threshold, the
    slope steepens by steep. The junction conductance is no part of this
    current.
    """
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    vsb = np.asarray(vsb, dtype=float)
    ut = thermal_voltage(temp_c)
    swapped = vds < 0.0
    sign = np.where(swapped, -1.0, 1.0)
    vgs_eff = np.where(swapped, vgs - vds, vgs)
    vsb_eff = np.where(swapped, vsb + vds, vsb)
    vds_abs = np.abs(vds)
    root = np.sqrt(np.maximum(SURFACE + vsb_eff, 0.1 * SURFACE))
    body = params.gamma * (root - np.sqrt(SURFACE))
    n = params.n - 0.5 * params.gamma * (1.0 / np.sqrt(SURFACE) - 1.0 / root)
    drive = vgs_eff - params.vt0 - body + params.eta * vds_abs
    pinch = drive / n - params.steep * KNEE_WIDTH * _softplus((params.knee - drive) / KNEE_WIDTH)
    forward = _softplus(pinch / (2.0 * ut))
    share = params.bulk + (1.0 - params.bulk) / (1.0 + forward)
    reverse = _softplus((pinch - share * vds_abs) / (2.0 * ut))
    specific = 2.0 * n * params.kp * (w / l) * ut * ut
    overdrive = 2.0 * n * ut * forward
    current = specific * (forward ** 2 - reverse ** 2) * (1.0 + params.lam * vds_abs) / (1.0 + params.theta * overdrive)
    return sign * current


# ----------------------------------------------------------------------------
#  Tables over size
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SizeFit:
    w:      float
    l:      float
    params: Params


class DeviceTable:
    """Fitted parameters over a grid of W and L.

    Between grid sizes the logarithms of the currents of the neighbouring
    fits, each evaluated at the requested size, are blended bilinearly in
    1/W and 1/L, which in weak inversion moves the threshold and slope
    linearly. Fits of neighbouring sizes may reach a similar curve with
    different parameters, so a blend of the parameters themselves could give
    a curve that neither fit has.
    """

    def __init__(self, device, temp_c, fits):
        if not fits:
            raise CutmarginError(f"no fitted sizes for {device}")
        self.device = device
        self.temp_c = temp_c
        self.fits = list(fits)
        self.widths = sorted({fit.w for fit in self.fits})
        self.lengths = sorted({fit.l for fit in self.fits})
        self._grid = {(fit.w, fit.l): fit.params for fit in self.fits}
        missing = [(w, l) for w in self.widths for l in self.lengths if (w, l) not in self._grid]
        if missing:
            raise CutmarginError(f"{device}: the fitted sizes are no full grid, missing {missing[0]}")

    def neighbours(self, w, l):
        """Parameters of the grid sizes around W and L, with their weights."""
        def bracket(values, x):
            if len(values) == 1 or x <= values[0]:
                return values[0], values[0], 0.0
            if x >= values[-1]:
                return values[-1], values[-1], 0.0
            upper = next(i for i, value in enumerate(values) if value >= x)
            low, high = values[upper - 1], values[upper]
            share = (1.0 / x - 1.0 / low) / (1.0 / high - 1.0 / low)
            return low, high, share

        w_low, w_high, w_share = bracket(self.widths, w)
        l_low, l_high, l_share = bracket(self.lengths, l)
        weights = {}
        for width, w_weight in ((w_low, 1.0 - w_share), (w_high, w_share)):
            for length, l_weight in ((l_low, 1.0 - l_share), (l_high, l_share)):
                if w_weight * l_weight > 0.0:
                    key = (width, length)
                    weights[key] = weights.get(key, 0.0) + w_weight * l_weight
        return [(self._grid[key], weight) for key, weight in weights.items()]

    def current(self, w, l, vgs, vds, vsb=0.0):
        neighbours = self.neighbours(w, l)
        if len(neighbours) == 1:
            return drain_current(neighbours[0][0], w, l, vgs, vds, self.temp_c, vsb)
        logarithm = sum(weight * np.log(np.maximum(np.abs(drain_current(params, w, l, vgs, vds, self.temp_c, vsb)),
                                                   TINY_CURRENT))
                        for params, weight in neighbours)
        return np.where(np.asarray(vds) < 0.0, -1.0, 1.0) * np.exp(logarithm)

    def junction(self, w, l):
        """Conductance in S of one drain or source junction to the body."""
        return sum(weight * params.junction for params, weight in self.neighbours(w, l))


# ----------------------------------------------------------------------------
#  Files
# ----------------------------------------------------------------------------

def save_corner(path, corner, tables, extra=None):
    """Write the fitted tables of one corner as JSON, through a temporary name."""
    data = {
        "corner": corner,
        "devices": {
            name: {"temp_c": table.temp_c,
                   "sizes": [{"w": fit.w, "l": fit.l, **asdict(fit.params)} for fit in table.fits]}
            for name, table in tables.items()
        },
    }
    if extra:
        data.update(extra)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(path.suffix + ".part")
    scratch.write_text(json.dumps(data, indent=1, sort_keys=True))
    scratch.replace(path)


def load_corner(path):
    """Fitted tables of one corner, refused unless every fit met its check points."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        tables = {}
        for name, entry in data["devices"].items():
            fits = [SizeFit(size["w"], size["l"], Params(**{key: size[key] for key in PARAMETERS}))
                    for size in entry["sizes"]]
            tables[name] = DeviceTable(name, entry["temp_c"], fits)
        checks = data["checks"]
    except FileNotFoundError:
        raise CutmarginError(f"{path}: no calibration; run make calibrate first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CutmarginError(f"{path}: garbled calibration ({error})") from None
    for table in tables.values():
        for fit in table.fits:
            if not all(math.isfinite(getattr(fit.params, name)) for name in PARAMETERS):
                raise CutmarginError(f"{path}: a parameter of {table.device} is not finite")
    failed = check_failures(tables, checks)
    if failed:
        raise CutmarginError(f"{path}: the calibration failed its checks, so it is not used: "
                             + "; ".join(failed))
    return data["corner"], tables


def check_failures(tables, checks):
    """Fits whose recorded check errors are missing or past the limits."""
    failed = []
    for name, table in tables.items():
        rows = checks.get(name) if isinstance(checks, dict) else None
        recorded = {}
        for row in rows if isinstance(rows, list) else []:
            try:
                recorded[(float(row["w"]), float(row["l"]))] = (float(row["high_error"]), float(row["low_error"]))
            except (KeyError, TypeError, ValueError):
                failed.append(f"{name} has a garbled check row")
        for fit in table.fits:
            errors = recorded.get((fit.w, fit.l))
            size = f"{name} {fit.w}/{fit.l}"
            if errors is None:
                failed.append(f"{size} has no recorded check")
                continue
            high, low = errors
            if not (math.isfinite(high) and abs(high) <= HIGH_LIMIT):
                failed.append(f"{size} is {100 * high:+.1f}% off at VGS = VDS = VDD")
            if not (math.isfinite(low) and abs(low) <= LOW_LIMIT):
                failed.append(f"{size} is {100 * low:+.1f}% off at the low check point")
    return failed
