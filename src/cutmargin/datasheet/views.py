# ============================================================================
#  views.py   LEF macros, model timing and KLayout renders
# ============================================================================

import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cutmargin.datasheet.common import VIEWS_COMMAND, DatasheetError
from cutmargin.kit import pdk_root

LAYERS        = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PICTURE_WIDTH = 800


@dataclass(frozen=True)
class Macro:
    name:   str
    width:  float
    height: float
    pins:   tuple

    def count(self, line):
        found = [pin for pin, _, _ in self.pins if re.fullmatch(rf"{line}\d*", pin)]
        return len(found)

    @property
    def rows(self):
        return self.count("WL")

    @property
    def columns(self):
        return self.count("BL")


def load_lef(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    body = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.S | re.M)
    if not body:
        raise DatasheetError(f"{path}: no MACRO {name}")
    size = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body.group(1), re.M)
    if len(size) != 1:
        raise DatasheetError(f"{path}: {len(size)} SIZE lines in MACRO {name}, expected 1")
    pins = []
    for pin, pin_body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body.group(1), re.S | re.M):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", pin_body)
        use = re.search(r"USE\s+(\w+)\s*;", pin_body)
        pins.append((pin, direction.group(1).lower() if direction else "none",
                     use.group(1).lower() if use else "signal"))
    if not pins:
        raise DatasheetError(f"{path}: MACRO {name} has no PIN")
    return Macro(name, float(size[0][0]), float(size[0][1]), tuple(pins))


def model_defines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    defines = {}
    for name in ("CM10T_WRITE_DELAY_PS", "CM10T_READ_SPLIT_PS"):
        found = re.findall(rf"^`define\s+{name}\s+(\d+)\b", text, re.M)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} definitions of {name}, expected 1")
        defines[name] = int(found[0])
    return defines


# Renders one GDS in KLayout's own Python, which the package's may lack.
RENDER = r"""
import json, sys
import klayout.db as db
import klayout.lay as lay
gds, layers, png, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
if not png:
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    tops = [cell.name for cell in layout.each_cell() if cell.is_top()]
    print(json.dumps({"tops": tops, "box": [box.left, box.bottom, box.right, box.top]}))
    sys.exit(0)
layout = db.Layout()
layout.read(gds)
tops = [cell.name for cell in layout.each_cell() if cell.is_top()]
box = layout.top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
margin = 0.02 * max(box.width(), box.height())
view.save_image_with_options(png, width, height, 0, 1, 0, box.enlarged(margin, margin), False)
print(json.dumps({"tops": tops, "box": [box.left, box.bottom, box.right, box.top]}))
"""


def klayout_python():
    return os.environ.get("PYTHON_EXE") or sys.executable


def render_layout(gds, png=None, width=PICTURE_WIDTH):
    """Drawn bounding box of a GDS in um, and its picture where png is given."""
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such file; run {VIEWS_COMMAND}")
    layers = pdk_root() / LAYERS
    if not layers.is_file():
        raise DatasheetError(f"{layers}: no KLayout layer properties in the PDK")
    try:
        result = subprocess.run([klayout_python(), "-c", RENDER, str(gds), str(layers), str(png or ""),
                                 str(width)],
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"KLayout could not render {gds}: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"KLayout could not render {gds} with {klayout_python()}: "
                             f"{result.stderr.strip().splitlines()[-1:] or result.returncode}")
    try:
        found = json.loads(result.stdout.strip().splitlines()[-1])
        left, bottom, right, top = (float(value) for value in found["box"])
    except (IndexError, KeyError, TypeError, ValueError):
        raise DatasheetError(f"KLayout printed no bounding box for {gds}: {result.stdout.strip()}") from None
    if found["tops"] != [gds.stem]:
        raise DatasheetError(f"{gds}: top cells {found['tops']}, expected {gds.stem} alone")
    if png and not Path(png).is_file():
        raise DatasheetError(f"KLayout wrote no picture of {gds}")
    return right - left, top - bottom
