# ============================================================================
#  kit.py   corners, model files and coefficients of the PDK
# ============================================================================

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from cutmargin import CutmarginError
from cutmargin.cell import read_toml

PDK            = "sky130A"
LIBRARY        = "libs.tech/combined/sky130.lib.spice"
CONTINUOUS     = "libs.tech/combined/continuous"
GLOBALS        = "models_global.spice"
MISMATCH_WORD  = "sw_mm_vth0_sky130_fd_pr__{device}"
DEVICES        = ("nfet_01v8", "pfet_01v8")
POLARITY       = {"nfet_01v8": 1, "pfet_01v8": -1}


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


@dataclass(frozen=True)
class Coefficient:
    device: str
    value:  float
    path:   Path
    line:   int


# ----------------------------------------------------------------------------
#  Corners
# ----------------------------------------------------------------------------

def load_corners(path):
    """Corners of a limits file, in the order of the file."""
    path = Path(path)
    data = read_toml(path)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CutmarginError(f"{path}: no [[corner]] table")
    corners = []
    for number, entry in enumerate(entries, start=1):
        try:
            corner = Corner(name=str(entry["name"]), process=str(entry["process"]),
                            vdd=float(entry["vdd"]), temp=float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CutmarginError(f"{path}: corner {number} has a missing or malformed entry {error}") from None
        if not re.fullmatch(r"[a-z]{2}", corner.process):
            raise CutmarginError(f"{path}: corner {corner.name} names no process: '{corner.process}'")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0.0 and math.isfinite(corner.temp)):
            raise CutmarginError(f"{path}: corner {corner.name} has no usable vdd or temp")
        corners.append(corner)
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CutmarginError(f"{path}: corner {repeated[0]} is defined twice")
    return corners


def select_corners(corners, names):
    """The named corners in the order asked, refusing unknown names."""
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CutmarginError(f"no corner {unknown[0]}; the limits file has {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(names)]


# ----------------------------------------------------------------------------
#  Model files
# ----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CutmarginError("PDK_ROOT is not set")
    if not (Path(root) / PDK).is_dir():
        raise CutmarginError(f"{root}: no {PDK} under PDK_ROOT")
    return Path(root)


def check_kit(name):
    """A kit named by an input file must be on this machine and be the one cutmargin runs on."""
    if not isinstance(name, str) or not re.fullmatch(r"[\w.-]+", name) or name in (".", ".."):
        raise CutmarginError(f"kit {name!r} is no kit name")
    root = pdk_root()
    if name != PDK:
        if (root / name).is_dir():
            raise CutmarginError(f"kit {name} is on this machine, but cutmargin runs on {PDK} alone")
        present = sorted(entry.name for entry in root.iterdir() if entry.is_dir())
        raise CutmarginError(f"kit {name} is not on this machine; PDK_ROOT {root} holds {', '.join(present)}")
    return name


def _kit_file(relative, root=None):
    path = (root or pdk_root()) / PDK / relative
    if not path.is_file():
        raise CutmarginError(f"{path}: model file missing from the PDK")
    return path


def model_library(root=None):
    return _kit_file(LIBRARY, root)


def corner_files(process, root=None):
    """Kit files whose change makes a fitted corner stale."""
    names = (LIBRARY, f"{CONTINUOUS}/{GLOBALS}", f"{CONTINUOUS}/models_fet.spice",
             f"{CONTINUOUS}/parameters_fet_{process}.spice")
    return [_kit_file(name, root) for name in names]


def mismatch_files(root=None):
    return corner_files("tt", root)


# ----------------------------------------------------------------------------
#  Mismatch coefficients
# ----------------------------------------------------------------------------

def mismatch_coefficient(device, root=None):
    """Bare Pelgrom coefficient of a device type in V.um, as the kit states it.

    The kit gives model dimensions in um, so the value of the parameter is in
    V.um; the kit's own geometry factor on top of it is not applied here.
    """
    path = _kit_file(f"{CONTINUOUS}/{GLOBALS}", root)
    word = MISMATCH_WORD.format(device=device)
    pattern = re.compile(rf"^\+?\s*{re.escape(word)}\s*=\s*([-+0-9.eE]+)\s*(;.*)?$")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = pattern.match(line.strip())
        if match:
            found.append((number, match.group(1)))
    if len(found) != 1:
        raise CutmarginError(f"{path}: {len(found)} definitions of {word}, expected 1")
    number, text = found[0]
    try:
        value = float(text)
    except ValueError:
        raise CutmarginError(f"{path}:{number}: {word} is no number: {text}") from None
    if not (math.isfinite(value) and value > 0.0):
        raise CutmarginError(f"{path}:{number}: {word} is not a positive number")
    return Coefficient(device=device, value=value, path=path, line=number)
