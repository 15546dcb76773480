# ============================================================================
#  test_model.py   corner files and their recorded fit checks
# ============================================================================

import json
import math

import pytest

from cutmargin import CutmarginError
from cutmargin.model import (HIGH_LIMIT, LOW_LIMIT, SURFACE, DeviceTable, Params, SizeFit, drain_current,
                             load_corner, save_corner, thermal_voltage)

PARAMS = Params(vt0=0.5, n=1.3, kp=300e-6, theta=0.5, eta=0.02, lam=0.1)
SIZES = ((0.42, 0.15), (0.84, 0.15))


def tables():
    return {device: DeviceTable(device, 27.0, [SizeFit(w, l, PARAMS) for w, l in SIZES])
            for device in ("nfet_01v8", "pfet_01v8")}


def checks(high=0.0, low=0.0, device="nfet_01v8", size=SIZES[1]):
    """Passing check rows, with the given errors on one size of one device."""
    rows = {}
    for name in ("nfet_01v8", "pfet_01v8"):
        rows[name] = []
        for w, l in SIZES:
            chosen = name == device and (w, l) == size
            rows[name].append({"w": w, "l": l, "high_error": high if chosen else 0.0,
                               "low_error": low if chosen else 0.0})
    return {"checks": rows}


def write(tmp_path, extra):
    path = tmp_path / "tt.json"
    save_corner(path, "tt", tables(), extra=extra)
    return path


# ----------------------------------------------------------------------------
#  Checks at the limits
# ----------------------------------------------------------------------------

def test_passing_corner_loads(tmp_path):
    name, loaded = load_corner(write(tmp_path, checks()))
    assert name == "tt" and set(loaded) == {"nfet_01v8", "pfet_01v8"}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_errors_just_inside_limits_load(tmp_path, sign):
    load_corner(write(tmp_path, checks(high=sign * (HIGH_LIMIT - 1e-4), low=sign * (LOW_LIMIT - 1e-4))))


@pytest.mark.parametrize("high, low", [(HIGH_LIMIT + 1e-4, 0.0), (-HIGH_LIMIT - 1e-4, 0.0),
                                       (0.0, LOW_LIMIT + 1e-4), (0.0, -LOW_LIMIT - 1e-4)])
def test_errors_just_past_limits_refused(tmp_path, high, low):
    path = write(tmp_path, checks(high=high, low=low))
    with pytest.raises(CutmarginError, match="tt.json: the calibration failed its checks"):
        load_corner(path)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_failed_calibration_refused(tmp_path, device):
    path = write(tmp_path, checks(high=0.60, low=-0.90, device=device))
    with pytest.raises(CutmarginError, match=rf"{device} 0.84/0.15 is \+60.0% off"):
        load_corner(path)


# ----------------------------------------------------------------------------
#  Missing and garbled checks
# ----------------------------------------------------------------------------

def test_corner_without_checks_refused(tmp_path):
    with pytest.raises(CutmarginError, match="garbled calibration"):
        load_corner(write(tmp_path, None))


def test_size_without_check_row_refused(tmp_path):
    extra = checks()
    extra["checks"]["pfet_01v8"].pop()
    with pytest.raises(CutmarginError, match="pfet_01v8 0.84/0.15 has no recorded check"):
        load_corner(write(tmp_path, extra))


def test_garbled_check_row_refused(tmp_path):
    extra = checks()
    extra["checks"]["nfet_01v8"][0]["high_error"] = "small"
    with pytest.raises(CutmarginError, match="garbled check row"):
        load_corner(write(tmp_path, extra))


def test_not_finite_check_refused(tmp_path):
    path = write(tmp_path, checks())
    path.write_text(path.read_text().replace('"low_error": 0.0', '"low_error": NaN', 1))
    with pytest.raises(CutmarginError, match="off at the low check point"):
        load_corner(path)


def test_garbled_file_refused(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps({"corner": "tt"})[:-3])
    with pytest.raises(CutmarginError, match="garbled calibration"):
        load_corner(path)


def test_corner_without_a_new_parameter_refused(tmp_path):
    path = write(tmp_path, checks())
    path.write_text(path.read_text().replace('"junction": 0.0,', "", 1))
    with pytest.raises(CutmarginError, match="garbled calibration"):
        load_corner(path)


# ----------------------------------------------------------------------------
#  Terms of the device law
# ----------------------------------------------------------------------------

UT = thermal_voltage(27.0)


def ekv(params, w, l, vgs, vds):
    """The six-parameter law that the added terms leave alone at their defaults."""
    vt = params.vt0 - params.eta * vds
    pinch = (vgs - vt) / params.n
    forward = math.log1p(math.exp(pinch / (2 * UT))) ** 2
    reverse = math.log1p(math.exp((pinch - vds) / (2 * UT))) ** 2
    overdrive = 2 * params.n * UT * math.log1p(math.exp(pinch / (2 * UT)))
    return (2 * params.n * params.kp * (w / l) * UT * UT * (forward - reverse) * (1 + params.lam * vds)
            / (1 + params.theta * overdrive))


@pytest.mark.parametrize("vgs, vds", [(0.1, 0.05), (0.3, 0.3), (0.9, 0.2), (1.8, 1.8)])
def test_defaults_give_the_six_parameter_law(vgs, vds):
    assert float(drain_current(PARAMS, 0.84, 0.15, vgs, vds, 27.0)) == pytest.approx(
        ekv(PARAMS, 0.84, 0.15, vgs, vds), rel=1e-12)


def test_body_term_by_hand():
    # Strong inversion, saturated, no degradation terms: I = kp W/L (VGS - Vt)2 / 2n,
    # with Vt = vt0 + gamma (sqrt(2phi + VSB) - sqrt(2phi)) and
    # n = n0 - gamma / 2 (1 / sqrt(2phi) - 1 / sqrt(2phi + VSB)).
    plain = Params(vt0=0.5, n=1.4, kp=300e-6, theta=0.0, eta=0.0, lam=0.0, gamma=0.4)
    for vsb in (0.0, 0.5, 1.0):
        vt = 0.5 + 0.4 * (math.sqrt(SURFACE + vsb) - math.sqrt(SURFACE))
        n = 1.4 - 0.2 * (1 / math.sqrt(SURFACE) - 1 / math.sqrt(SURFACE + vsb))
        expected = 300e-6 * (0.84 / 0.15) * (1.6 - vt) ** 2 / (2 * n)
        assert float(drain_current(plain, 0.84, 0.15, 1.6, 1.8, 27.0, vsb)) == pytest.approx(expected, rel=1e-5)


def test_steep_slope_below_the_knee():
    # Deep in weak inversion the current grows as exp(VGS (1/n + steep) / Ut)
    # well below the knee, and above it as without the steep term.
    knee = Params(vt0=0.8, n=2.6, kp=300e-6, theta=0.0, eta=0.0, lam=0.0, steep=0.6, knee=-0.9)
    plain = Params(vt0=0.8, n=2.6, kp=300e-6, theta=0.0, eta=0.0, lam=0.0)

    def slope(params, vgs):
        low, high = (float(drain_current(params, 0.84, 0.15, v, 1.0, 27.0)) for v in (vgs - 1e-4, vgs + 1e-4))
        return UT * math.log(high / low) / 2e-4

    assert slope(knee, -0.6) == pytest.approx(1 / 2.6 + 0.6, rel=1e-2)
    assert slope(knee, 0.6) == pytest.approx(slope(plain, 0.6), rel=1e-2)
    assert slope(plain, -0.6) == pytest.approx(1 / 2.6, rel=1e-3)


def test_pinch_off_factor_by_hand():
    # Strong inversion with bulk b: the linear conductance at small VDS is
    # kp W/L (VGS - Vt) s with s = b + (1 - b) / (1 + qf), and the current
    # saturates at kp W/L (VGS - Vt)2 / 2n.
    shaped = Params(vt0=0.5, n=2.5, kp=300e-6, theta=0.0, eta=0.0, lam=0.0, bulk=0.4)
    drive = 1.3
    forward = math.log1p(math.exp(drive / 2.5 / (2 * UT)))
    share = 0.4 + 0.6 / (1 + forward)
    conductance = float(drain_current(shaped, 0.84, 0.15, 1.8, 1e-4, 27.0)) / 1e-4
    assert conductance == pytest.approx(300e-6 * (0.84 / 0.15) * drive * share, rel=1e-3)
    saturated = float(drain_current(shaped, 0.84, 0.15, 1.8, 1.8, 27.0))
    assert saturated == pytest.approx(300e-6 * (0.84 / 0.15) * drive ** 2 / (2 * 2.5), rel=1e-3)


def test_swapped_terminals_carry_the_body_to_the_other_side():
    body = Params(vt0=0.5, n=1.4, kp=300e-6, theta=0.5, eta=0.02, lam=0.1, gamma=0.4)
    # Drain 0.3 V below the source at 0.8 V above the body: the device
    # conducts back from a source 0.5 V above the body.
    forward = float(drain_current(body, 0.84, 0.15, 1.0 + 0.3, 0.3, 27.0, 0.5))
    backward = float(drain_current(body, 0.84, 0.15, 1.0, -0.3, 27.0, 0.8))
    assert backward == pytest.approx(-forward, rel=1e-12)


# ----------------------------------------------------------------------------
#  Tables between sizes
# ----------------------------------------------------------------------------

def test_blend_between_sizes_is_geometric():
    # Two fits with thresholds 0.1 V apart: halfway in 1/W the weak-inversion
    # current is the geometric mean of both fits at the requested size.
    narrow = Params(vt0=0.5, n=1.3, kp=300e-6, theta=0.5, eta=0.02, lam=0.1)
    wide = Params(vt0=0.6, n=1.3, kp=300e-6, theta=0.5, eta=0.02, lam=0.1)
    table = DeviceTable("nfet_01v8", 27.0, [SizeFit(0.42, 0.15, narrow), SizeFit(0.84, 0.15, wide)])
    middle = 1.0 / (0.5 / 0.42 + 0.5 / 0.84)
    expected = math.sqrt(float(drain_current(narrow, middle, 0.15, 0.2, 1.0, 27.0))
                         * float(drain_current(wide, middle, 0.15, 0.2, 1.0, 27.0)))
    assert float(table.current(middle, 0.15, 0.2, 1.0)) == pytest.approx(expected, rel=1e-9)
    assert float(table.current(middle, 0.15, 0.2, -1.0)) < 0.0
    assert float(table.current(0.42, 0.15, 0.2, 1.0)) == float(drain_current(narrow, 0.42, 0.15, 0.2, 1.0, 27.0))


def test_junction_blend_between_sizes():
    table = DeviceTable("nfet_01v8", 27.0, [SizeFit(0.42, 0.15, Params(**{**PARAMS.__dict__, "junction": 1e-12})),
                                            SizeFit(0.84, 0.15, Params(**{**PARAMS.__dict__, "junction": 3e-12}))])
    middle = 1.0 / (0.5 / 0.42 + 0.5 / 0.84)
    assert table.junction(middle, 0.15) == pytest.approx(2e-12)
    assert table.junction(0.84, 0.15) == 3e-12
