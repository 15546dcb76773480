# ============================================================================
#  test_model.py   corner files and their recorded fit checks
# ============================================================================

import json

import pytest

from cutmargin import CutmarginError
from cutmargin.model import (HIGH_LIMIT, LOW_LIMIT, DeviceTable, Params, SizeFit, load_corner,
                             save_corner)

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
