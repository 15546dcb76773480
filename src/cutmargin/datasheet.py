# ============================================================================
#  datasheet.py   cm10t datasheet from its sign-off and confirm runs
# ============================================================================

import csv
import difflib
import fnmatch
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError, stimulus
from cutmargin.bench import lowest_bistable, read_butterfly
from cutmargin.cell import load_cell, load_sizing, read_toml
from cutmargin.confirm import BENCHES as CONFIRM_FIGURES, SIGMA_BENCHES, pending_rows
from cutmargin.kit import load_corners, pdk_root
from cutmargin.measure import (SPLIT_LIMIT, MeasureError, crossing_time, decode_reads, ncurve,
                               read_columns, read_transient, write_delay)
from cutmargin.pattern import expected_readback, read_pattern

CELL       = "cm10t"
ARRAYS     = ("cm10t_array16x4", "cm10t_array16")
PICTURED   = ("cm10t", "cm10t_array16")
LIMITS     = Path("signoff/cm10t.limits.toml")
PENDING    = Path("signoff/pending")
REPORT     = Path("build/signoff/cm10t/report.json")
VALUES     = Path("build/signoff/cm10t/spec/values.csv")
RUNS       = Path("build/signoff/cm10t/spec")
CONFIRM    = Path("build/confirm")
REFERENCE  = "cm6t"
GDS        = Path("build/gds")
LEF        = Path("views/lef")
MODEL      = Path("views/cm10t.v")
CELLS      = Path("cells")
SIZING     = Path("sizing")
MAKEFILE   = Path("Makefile")
PATTERN    = Path("benches/patterns/cm10t_array16x4.pattern")
PATTERN16  = Path("doc/reports/pattern16.rst")
YIELD      = Path("doc/reports/yield.rst")
OUTPUT     = Path("doc/datasheet.rst")
PLOTS      = Path("doc/plots")
CHECK_OUT  = Path("build/datasheet")
LAYERS     = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

SIGNOFF_COMMAND = "signoff run signoff/cm10t.toml"
VIEWS_COMMAND   = "make views"
WRITE_ROUNDING  = 10.0
CELL_FIGURES    = ("area_um2", "width_um", "height_um")
PRINTED_LIMIT   = {"mv": 0.006, "ua": 0.0006, "ps": 0.06}
AREA_LIMIT      = 1e-3
PICTURE_WIDTH   = 800

# Lines that carry a run's commit or date; the check compares everything else.
VOLATILE = re.compile(r"^(:(?:Commit|Date):)\s.*$")


class DatasheetError(CutmarginError):
    """An input that the datasheet cannot be made from."""


# ----------------------------------------------------------------------------
#  Specification rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:      str
    figure:    str
    bound:     str
    limit:     float
    unit:      str
    about:     str
    corners:   tuple
    stretch:   bool
    samples:   int
    statistic: str

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def worst_of(self, values):
        return min(values) if self.bound == "min" else max(values)

    def meets(self, value):
        return value >= self.limit if self.bound == "min" else value <= self.limit

    @property
    def limit_text(self):
        return with_unit(f"{'at least' if self.bound == 'min' else 'at most'} {number(self.limit)}", self.unit)


def load_rows(path, corners):
    path = Path(path)
    data = read_toml(path)
    entries = data.get("spec")
    if not isinstance(entries, list) or not entries:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    names = [corner.name for corner in corners]
    rows = []
    for entry in entries:
        try:
            bounds = [key for key in ("min", "max") if key in entry]
            if len(bounds) != 1:
                raise DatasheetError(f"{path}: row {entry.get('name')} needs one of min and max")
            row = Row(name=str(entry["name"]), figure=str(entry["figure"]), bound=bounds[0],
                      limit=float(entry[bounds[0]]), unit=str(entry.get("unit", "")),
                      about=str(entry.get("about", entry["name"])),
                      corners=tuple(entry.get("corners", () if entry["figure"].split(".")[-1]
                                              in CELL_FIGURES else names)),
                      stretch=bool(entry.get("stretch", False)), samples=int(entry.get("samples", 0)),
                      statistic=str(entry.get("statistic", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: row {entry.get('name')} has a missing or malformed entry "
                                 f"{error}") from None
        unknown = [corner for corner in row.corners if corner not in names]
        if unknown:
            raise DatasheetError(f"{path}: row {row.name} names the unknown corner {unknown[0]}")
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
#  Sign-off report and values
# ----------------------------------------------------------------------------

def load_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run {SIGNOFF_COMMAND}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report object")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no '{key}' entry of the right kind")
    entry = report["checks"].get("spec")
    if not isinstance(entry, dict) or not isinstance(entry.get("items"), list) \
            or not isinstance(entry.get("notes", []), list):
        raise DatasheetError(f"{path}: no 'spec' check with its items and notes")
    for name, value in report["figures"].items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise DatasheetError(f"{path}: figure {name} is not a number")
    return report


def check_inputs(root, report, path=REPORT):
    """Fail unless the files the run read are those of this tree.

    GDS files are left out, since Magic writes the time into them.
    """
    for name, digest in sorted(report["inputs"].items()):
        if name.endswith(".gds"):
            continue
        file = root / name
        if not file.is_file():
            raise DatasheetError(f"{name}, an input of the sign-off run in {path}, is missing; build the views")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} differs from the file that the sign-off run in {path} read, "
                                 f"so the run was made on another tree; run {SIGNOFF_COMMAND} again")


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit:  str


def load_values(path, rows):
    """Values of each specification row, in file order; a row present holds each of its corners."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run {SIGNOFF_COMMAND}") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {header} is not row, where, value, unit, netlist")
    values = {}
    for number_, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number_}: {len(fields)} fields, the header has 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: '{fields[2]}' is no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number_}: the value is not finite")
        values.setdefault(fields[0], []).append(Value(fields[1], value, fields[3]))
    for row in rows:
        held = [entry.where.split(",")[0] for entry in values.get(row.name, [])]
        corners = sorted(set(held)) if row.statistic else sorted(held)
        if held and row.corners and corners != sorted(row.corners):
            raise DatasheetError(f"{path}: row {row.name} holds the corners {', '.join(dict.fromkeys(held))}, "
                                 f"not {', '.join(row.corners)}; the file is cut or from another run")
    return values


def items_of(report, check):
    return {item.get("name"): item for item in report["checks"][check]["items"] if isinstance(item, dict)}


# ----------------------------------------------------------------------------
#  Pending list
# ----------------------------------------------------------------------------

def pending_reason(pending, keys):
    """Reason of the first pending row that covers any of keys, or None."""
    for key, reason in pending:
        if any(fnmatch.fnmatchcase(wanted, key) for wanted in keys):
            return reason
    return None


# ----------------------------------------------------------------------------
#  Confirm tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Agreement:
    corner:    str
    figure:    str
    predicted: float
    simulated: float
    error:     float
    agrees:    bool


def sigma_figures():
    names = []
    for bench in SIGMA_BENCHES:
        names += [f"sigma_{bench}_upper_left_mv", f"sigma_{bench}_lower_right_mv", f"mc_{bench}_mv"]
    return names


def load_confirm(path, cell, corners):
    """Rows of a confirm table, which must hold the short form whole."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run make confirm") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["cell", "corner", "figure", "predicted", "simulated", "error_pct", "agrees"]:
        raise DatasheetError(f"{path}: header {header} is not that of a confirm table")
    rows = []
    for number_, fields in enumerate(reader, start=2):
        if len(fields) != 7 or fields[0] != cell or fields[1] not in corners or fields[6] not in ("yes", "no"):
            raise DatasheetError(f"{path}:{number_}: garbled row {','.join(fields)}")
        try:
            rows.append(Agreement(fields[1], fields[2], float(fields[3]), float(fields[4]), float(fields[5]),
                                  fields[6] == "yes"))
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: a value is no number") from None
    found = {(row.corner, row.figure) for row in rows}
    if len(found) != len(rows):
        raise DatasheetError(f"{path}: a figure appears twice at one corner")
    nominal = sorted({row.corner for row in rows if row.figure in CONFIRM_FIGURES}, key=corners.index)
    wanted = {(corner, figure) for corner in nominal for figure in CONFIRM_FIGURES}
    wanted |= {("tt", figure) for figure in sigma_figures()}
    missing = sorted(wanted - found)
    if missing:
        raise DatasheetError(f"{path}: no {missing[0][1]} at {missing[0][0]}; the table is not that of "
                             "a whole make confirm")
    return rows


def confirm_commands(path):
    """Confirm command of each cell as the Makefile's confirm target gives it."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    block = re.search(r"^confirm:.*\n((?:\t.*\n)+)", text, re.M)
    commands = {}
    for line in (block.group(1).splitlines() if block else []):
        found = re.fullmatch(r"\t\$\(CUTMARGIN\) (confirm (\w+) .*)", line)
        if found:
            commands[found.group(2)] = f"cutmargin {found.group(1)}"
    for cell in (CELL, REFERENCE):
        if cell not in commands:
            raise DatasheetError(f"{path}: the confirm target runs no confirm of {cell}")
    return commands


# ----------------------------------------------------------------------------
#  Views
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
#  Committed reports
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class FullArray:
    commit:  str
    date:    str
    command: str
    corners: dict


def read_list_table(lines):
    """Rows of the first list-table among lines, each a list of cell texts."""
    rows, inside = [], False
    for line in lines:
        if line.startswith(".. list-table::"):
            inside = True
            continue
        if not inside:
            continue
        text = line.strip()
        if text.startswith("* - "):
            rows.append([text[4:].strip()])
        elif text.startswith("- ") and rows:
            rows[-1].append(text[2:].strip())
        elif text and not text.startswith(":") and rows:
            break
    return rows


def report_run(path, target):
    """Text of a committed report, with the one commit, date and make target it names."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    commit = re.findall(r"\bcommit\s+([0-9a-f]{7,40})\b", text)
    date = re.findall(r"\b(\d{4}-\d{2}-\d{2})\b", text)
    command = re.findall(rf"``(make {target})``", text)
    if len(set(commit)) != 1 or len(set(date)) != 1 or not command:
        raise DatasheetError(f"{path}: the report names no single commit, date and make {target} run")
    return text, commit[0], date[0], command[0]


def load_full_array(path, corners):
    path = Path(path)
    text, commit, date, command = report_run(path, "pattern16")
    table = read_list_table(text.splitlines())
    if not table or table[0] != ["Corner", "errors", "read_split_min_mv", "halfselected"]:
        raise DatasheetError(f"{path}: no results table of corner, errors, read_split_min_mv, halfselected")
    found = {}
    for cells in table[1:]:
        try:
            corner, errors, split, half = cells
            found[corner] = (int(errors), float(split), int(half))
        except ValueError:
            raise DatasheetError(f"{path}: garbled results row {cells}") from None
    missing = [corner for corner in corners if corner not in found]
    if missing or len(found) != len(corners):
        raise DatasheetError(f"{path}: the results table does not hold every corner once "
                             f"({', '.join(missing) or 'extra rows'})")
    return FullArray(commit, date, command, {corner: found[corner] for corner in corners})


YIELD_HEADER = ["Row", "Corner", "Limit", "Samples", "Failed runs", "Failing samples", "Mean", "Sigma",
                "Least", "Greatest", "Distance", "Normal tail", "Counted"]
YIELD_ROWS   = ("rsnm_worst", "wti_worst", "drv_ss_hot")


@dataclass(frozen=True)
class YieldStudy:
    commit:  str
    date:    str
    command: str
    rows:    dict
    plots:   list


def list_tables(lines):
    """Rows of every list-table among lines."""
    tables, start = [], 0
    while True:
        found = next((index for index in range(start, len(lines))
                      if lines[index].startswith(".. list-table::")), None)
        if found is None:
            return tables
        tables.append(read_list_table(lines[found:]))
        start = found + 1


def load_yields(path):
    path = Path(path)
    text, commit, date, command = report_run(path, "yield")
    tables = [table for table in list_tables(text.splitlines()) if table and table[0] == YIELD_HEADER]
    if len(tables) != 1:
        raise DatasheetError(f"{path}: {len(tables)} results tables of {', '.join(YIELD_HEADER)}, expected 1")
    rows = {}
    for cells in tables[0][1:]:
        if len(cells) != len(YIELD_HEADER) or cells[0] in rows:
            raise DatasheetError(f"{path}: garbled results row {cells}")
        try:
            int(cells[3]), int(cells[4]), int(cells[5]), float(cells[10])
        except ValueError:
            raise DatasheetError(f"{path}: garbled results row {cells}") from None
        rows[cells[0]] = dict(zip(YIELD_HEADER, cells))
    if sorted(rows) != sorted(YIELD_ROWS):
        raise DatasheetError(f"{path}: the results table holds {', '.join(rows) or 'no row'}, "
                             f"not {', '.join(YIELD_ROWS)}")
    plots = re.findall(r"^\.\. figure:: (yield_[\w.]+\.png)\s*$", text, re.M)
    missing = [name for name in plots if not (path.parent / name).is_file()]
    if len(plots) != len(YIELD_ROWS) or missing:
        raise DatasheetError(f"{path}: {len(plots)} histograms, {len(missing)} of them missing")
    return YieldStudy(commit, date, command, rows, plots)


# ----------------------------------------------------------------------------
#  Run folders
# ----------------------------------------------------------------------------

def printed(path, name):
    """A figure that a bench printed as 'name = number' in its log."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines of {name}, expected 1")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} is no number: {found[0]}") from None


def agree_printed(value, log, name):
    """Fail unless a figure taken from the waveforms equals the one the bench printed."""
    limit = PRINTED_LIMIT[name.rsplit("_", 1)[-1]]
    shown = printed(log, name)
    if abs(value - shown) > limit:
        raise DatasheetError(f"{log}: {name} = {shown:g}, but its waveforms give {value:.4f}")
    return value


def run_folder(root, bench, corner):
    folder = root / RUNS / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{RUNS / bench / corner}: no run folder of the {bench} bench at {corner}")
    return folder


@dataclass
class Curves:
    corner:  str
    forward: tuple
    reverse: tuple
    snm:     float
    squares: list


def squares(forward, reverse):
    """Largest square of each lobe as (x, y, side) in V, found as measure.butterfly finds them."""
    def rotated(x, y):
        u, v = (x - y) / math.sqrt(2.0), (x + y) / math.sqrt(2.0)
        order = np.argsort(u)
        return u[order], v[order]
    u1, v1 = rotated(*forward)
    u2, v2 = rotated(reverse[1], reverse[0])
    grid = np.union1d(u1, u2)
    grid = grid[(grid >= max(u1[0], u2[0])) & (grid <= min(u1[-1], u2[-1]))]
    upper, lower = np.interp(grid, u1, v1), np.interp(grid, u2, v2)
    gap = upper - lower
    found = []
    for index, base in ((int(np.argmax(gap)), lower), (int(np.argmin(gap)), upper)):
        u, v, side = grid[index], base[index], abs(gap[index]) / math.sqrt(2.0)
        found.append(((v + u) / math.sqrt(2.0), (v - u) / math.sqrt(2.0), side))
    return found


def butterfly_curves(root, bench, corner):
    folder = run_folder(root, bench, corner)
    result, forward, reverse = read_butterfly(folder / f"{bench}_forward.txt", folder / f"{bench}_reverse.txt")
    agree_printed(1e3 * result.snm, folder / "command.log", f"{bench}_mv")
    pair = (forward["v(q)"], forward["v(qb)"]), (reverse["v(qb)"], reverse["v(q)"])
    found = squares(*pair)
    if abs(found[0][2] - result.upper_left) > 1e-6 or abs(found[1][2] - result.lower_right) > 1e-6:
        raise DatasheetError(f"{folder}: the drawn squares differ from the butterfly's lobes")
    return Curves(corner, pair[0], pair[1], 1e3 * result.snm, found)


@dataclass
class NCurveData:
    voltage:  np.ndarray
    current:  np.ndarray
    figures:  object


def ncurve_data(root, corner):
    folder = run_folder(root, "ncurve", corner)
    table = read_columns(folder / "ncurve.txt", ["v(q)", "iq"])
    result = ncurve(table["v(q)"], table["iq"])
    agree_printed(1e6 * result.wti, folder / "command.log", "wti_ua")
    return NCurveData(table["v(q)"], table["iq"], result)


@dataclass
class Scan:
    supplies: list
    margins:  list
    closed:   list


def scan_data(folder, supply="v(vdd)"):
    """Hold margin at each supply of a scan, down to its first closed butterfly."""
    names = sorted((path for path in folder.glob("drv_forward_*.txt")),
                   key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not names:
        raise DatasheetError(f"{folder}: no scan files")
    scan, results = Scan([], [], []), []
    for index in range(len(names)):
        result, forward, _ = read_butterfly(folder / f"drv_forward_{index}.txt",
                                            folder / f"drv_reverse_{index}.txt", extra=(supply,))
        scan.supplies.append(float(forward[supply][0]))
        scan.margins.append(1e3 * result.snm)
        scan.closed.append(result.closed)
        results.append(result)
        if result.closed:
            break
    return scan, results


def drv_data(root, corner):
    folder = run_folder(root, "drv", corner)
    coarse, _ = scan_data(folder / "coarse")
    fine, results = scan_data(folder / "fine")
    try:
        drv, _ = lowest_bistable(fine.supplies, results)
    except CutmarginError as error:
        raise DatasheetError(f"{folder / 'fine'}: {error}") from None
    shown = printed(folder / "command.log", "drv_mv")
    if abs(1e3 * drv - shown) > 0.5:
        raise DatasheetError(f"{folder}: drv_mv = {shown:g}, but its scan gives {1e3 * drv:.0f}")
    return coarse, fine, 1e3 * drv


@dataclass
class Samples:
    margins: list
    mean:    float
    sigma:   float

    @property
    def floor(self):
        return self.mean - 3.0 * self.sigma


def sample_data(root, corner, count):
    """Hold margins of the row's mismatch samples, taken from their butterflies."""
    found = sorted(path.name for path in (root / RUNS / "hsnm").glob(f"{corner}_sample_*"))
    wanted = sorted(f"{corner}_sample_{k}" for k in range(1, count + 1))
    if found != wanted:
        missing = sorted(set(wanted) - set(found)) or sorted(set(found) - set(wanted))
        raise DatasheetError(f"{RUNS / 'hsnm'}: sample folders are not {corner}_sample_1 to {count} "
                             f"({missing[0]})")
    margins = []
    for k in range(1, count + 1):
        folder = root / RUNS / "hsnm" / f"{corner}_sample_{k}"
        result, _, _ = read_butterfly(folder / "hsnm_forward.txt", folder / "hsnm_reverse.txt")
        margins.append(agree_printed(1e3 * result.snm, folder / "command.log", "hsnm_mv"))
    values = np.array(margins)
    return Samples(margins, float(values.mean()), float(values.std(ddof=1)))


@dataclass
class WriteData:
    corner:  str
    time:    np.ndarray
    waves:   dict
    start:   float
    end:     float
    bit:     int
    trigger: float
    settled: float
    delay:   float


def wdelay_data(root, corner, vdd):
    folder = run_folder(root, "wdelay", corner)
    row = stimulus.WDELAY_ROW
    windows = stimulus.slot_windows(stimulus.WDELAY)
    names = [f"v(x{row}.q)", f"v(x{row}.qb)", f"v(wwl{row})", "v(bl0)", "v(blb0)"]
    time, table = read_transient(folder / "wdelay.txt", names, windows[-1][2])
    worst = None
    for write, (start, _, end) in zip(stimulus.WDELAY[1:], windows[1:]):
        rising = table[f"v(x{row}.q)"] if write.bit else table[f"v(x{row}.qb)"]
        delay = write_delay(time, table[f"v(wwl{row})"], rising, vdd, start)
        trigger = crossing_time(time, table[f"v(wwl{row})"], 0.5 * vdd, rising=True, after=start)
        if worst is None or delay > worst.delay:
            worst = WriteData(corner, time, table, start, end, write.bit, trigger, trigger + delay, delay)
    agree_printed(1e3 * worst.delay, folder / "post.log", "delay_ps")
    return worst


@dataclass
class HalfSelectData:
    corner: str
    case:   int
    time:   np.ndarray
    waves:  dict
    window: tuple
    roles:  dict
    least:  float


def halfsel_data(root, corners):
    """The case whose half-selected cell came closest to flipping, at the corner of the least margin."""
    margins = {corner: printed(run_folder(root, "halfsel", corner) / "post.log", "hs_min_mv") for corner in corners}
    corner = min(corners, key=lambda name: margins[name])
    folder = run_folder(root, "halfsel", corner)
    writes = stimulus.HALFSEL
    rows, columns = stimulus.HALFSEL_ROWS, stimulus.HALFSEL_COLUMNS
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    names = [f"v(xr{row}c{column}.{node})" for row, column in cells for node in ("q", "qb")]
    names += [f"v(wwl{row})" for row in range(rows)]
    windows = stimulus.slot_windows(writes)
    time, table = read_transient(folder / "halfsel.txt", names, windows[-1][2])
    expected = stimulus.expected_data(writes, rows, columns)
    best = None
    for index in range(1, len(writes)):
        start, _, end = windows[index]
        inside = (time >= start) & (time <= end)
        for cell in stimulus.half_selected(writes[index], rows, columns):
            if expected[index - 1][cell] is None:
                continue
            gap = table[f"v(xr{cell[0]}c{cell[1]}.q)"] - table[f"v(xr{cell[0]}c{cell[1]}.qb)"]
            least = 1e3 * float(np.min(np.abs(gap[inside])))
            if best is None or least < best[1]:
                best = (index, least)
    if best is None:
        raise DatasheetError(f"{folder}: no case half-selects a cell of known data")
    agree_printed(best[1], folder / "post.log", "hs_min_mv")
    write = writes[best[0]]
    roles = {}
    for cell in cells:
        if cell == (write.row, write.column):
            roles[cell] = "selected"
        elif cell[0] == write.row:
            roles[cell] = "row half-selected"
        elif cell[1] == write.column:
            roles[cell] = "column half-selected"
        else:
            roles[cell] = "unselected"
    return HalfSelectData(corner, best[0], time, table, windows[best[0]][::2], roles, best[1])


@dataclass
class ReadData:
    corner:   str
    reads:    int
    columns:  int
    splits:   np.ndarray
    least:    float
    errors:   int
    sense:    float


def pattern_data(root, corner, vdd, pattern_path):
    folder = run_folder(root, "pattern", corner)
    header, operations = read_pattern(pattern_path)
    _, rows, columns = header
    _, reads, _, stop = stimulus.pattern_events(operations, rows, columns)
    names = [f"v({line}{column})" for column in range(columns) for line in ("bl", "blb")]
    names += [f"v(wl{row})" for row in range(rows)]
    time, table = read_transient(folder / "pattern.txt", names, stop)
    splits = [table[f"v(bl{column})"] - table[f"v(blb{column})"] for column in range(columns)]
    expected = [line.split() for line in expected_readback(header, operations)]
    result = decode_reads(time, splits, [read.sense for read in reads],
                          [(int(row), bits) for row, bits in expected])
    agree_printed(1e3 * result.least, folder / "post.log", "read_split_min_mv")
    if result.errors != printed(folder / "post.log", "errors"):
        raise DatasheetError(f"{folder}: the waveforms give {result.errors} errors, the bench printed otherwise")
    directed = np.array([[(1.0 if bit == "1" else -1.0) * float(np.interp(read.sense, time, splits[column]))
                          for column, bit in enumerate(bits)] for read, (_, bits) in zip(reads, expected)])
    sense = min(read.sense - crossing_time(time, table[f"v(wl{read.row})"], 0.5 * vdd, rising=True,
                                           after=read.sense - stimulus.SENSE - stimulus.EDGE)
                for read in reads)
    return ReadData(corner, len(reads), columns, 1e3 * directed, 1e3 * result.least, result.errors, 1e3 * sense)


# ----------------------------------------------------------------------------
#  Sheet
# ----------------------------------------------------------------------------

@dataclass
class Result:
    row:       Row
    worst:     float = None
    where:     str = None
    typical:   str = ""
    reference: str = ""
    status:    str = ""


@dataclass
class Run:
    title:   str
    command: str
    commit:  str
    date:    str
    gives:   str
    note:    str = ""


@dataclass
class Sheet:
    corners:    list
    rows:       list
    results:    list
    report:     dict
    pending:    list
    cell:       object
    sizes:      dict
    agreements: dict
    macros:     dict
    runs:       dict
    full:       FullArray
    yields:     YieldStudy
    hold:       list
    read:       list
    ncurve:     NCurveData
    drv:        tuple
    samples:    Samples
    write:      WriteData
    halfsel:    HalfSelectData
    pattern:    ReadData
    model:      dict
    boxes:      dict = field(default_factory=dict)


def file_date(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, tz=timezone.utc).date().isoformat()


def head_commit(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"],
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git cannot name the commit of {root}: {error}") from None
    if result.returncode != 0 or not re.fullmatch(r"[0-9a-f]{7,40}", result.stdout.strip()):
        raise DatasheetError(f"git cannot name the commit of {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def worst_corner(values, row):
    chosen = [entry for entry in values if entry.where in row.corners]
    worst = row.worst_of([entry.value for entry in chosen])
    return next(entry.where for entry in chosen if entry.value == worst)


def row_results(rows, report, values, pending, agreements, samples):
    name = report["name"]
    figures = report["figures"]
    binding = items_of(report, "spec")
    notes = [note for note in report["checks"]["spec"].get("notes", []) if isinstance(note, str)]
    results = []
    for row in rows:
        result = Result(row)
        reason = pending_reason(pending, [f"{name}:spec:{row.name}", f"{name}:spec",
                                          f"cutmargin:bench:{row.bench}"])
        found = values.get(row.name)
        if f"spec.{row.name}" not in figures or not found:
            if reason is None:
                missing = "report.json" if f"spec.{row.name}" not in figures else "values.csv"
                raise DatasheetError(f"the specification row {row.name} is missing from the run's {missing}, "
                                     "and no pending row covers it")
            result.status = f"not measured, pending: {reason}"
            result.typical = result.reference = "not measured"
            results.append(result)
            continue
        result.worst = row.worst_of([entry.value for entry in found])
        result.where = next(entry.where for entry in found if entry.value == result.worst)
        if abs(result.worst - figures[f"spec.{row.name}"]) > 1e-9 * max(1.0, abs(result.worst)):
            raise DatasheetError(f"row {row.name}: report.json gives {figures[f'spec.{row.name}']:g}, "
                                 f"the worst of values.csv is {result.worst:g}")
        met = row.meets(result.worst)
        if row.stretch:
            said = [note for note in notes if note.startswith(f"stretch row {row.name},")]
            if len(said) != 1:
                raise DatasheetError(f"report.json has {len(said)} notes of the stretch row {row.name}, "
                                     "expected 1")
            agrees = said[0].startswith(f"stretch row {row.name}, met:") == met
        else:
            item = binding.get(row.name)
            if item is None or item.get("status") not in ("pass", "fail"):
                raise DatasheetError(f"report.json has no verdict of the row {row.name}")
            agrees = (item["status"] == "pass") == met
        if not agrees:
            raise DatasheetError(f"row {row.name}: report.json and the worst value {result.worst:g} "
                                 "disagree on whether the row is met")
        if met:
            result.status = "met, stretch row" if row.stretch else "met"
        else:
            result.status = f"unmet, pending: {reason}" if reason else "unmet"
        if row.statistic:
            result.typical = "mean " + with_unit(f"{samples.mean:.2f}", row.unit)
        elif not row.corners:
            result.typical = with_unit(number(result.worst), row.unit)
        else:
            typical = [entry.value for entry in found if entry.where == "tt"]
            result.typical = with_unit(number(typical[0]), row.unit) if typical else "not run at tt"
        result.reference = reference_text(row, agreements[REFERENCE])
        results.append(result)
    return results


def reference_text(row, agreements):
    bench, _, figure = row.figure.partition(".")
    if row.statistic == "3sigma":
        figure = f"mc_{bench}_mv"
    chosen = [entry for entry in agreements if entry.figure == figure
              and (not row.corners or entry.corner in row.corners)]
    if not chosen:
        return "not measured"
    worst = row.worst_of([entry.simulated for entry in chosen])
    corner = next(entry.corner for entry in chosen if entry.simulated == worst)
    return with_unit(number(worst), row.unit) + f" at {corner}"


def collect(root=Path("."), commit=None):
    """Everything the datasheet states, read and checked from the runs."""
    root = Path(root)
    corners = load_corners(root / LIMITS)
    names = [corner.name for corner in corners]
    vdd = {corner.name: corner.vdd for corner in corners}
    if "tt" not in names:
        raise DatasheetError(f"{LIMITS}: no tt corner")
    rows = load_rows(root / LIMITS, corners)
    report = load_report(root / REPORT)
    if report["name"] != CELL:
        raise DatasheetError(f"{REPORT}: a report of {report['name']}, not of {CELL}")
    check_inputs(root, report)
    values = load_values(root / VALUES, rows)
    pending = pending_rows(root / PENDING)
    agreements = {cell: load_confirm(root / CONFIRM / f"{cell}.csv", cell, names) for cell in (CELL, REFERENCE)}
    commands = confirm_commands(root / MAKEFILE)
    cell = load_cell(root / CELLS / f"{CELL}.toml")
    sizes = load_sizing(root / SIZING / f"{CELL}.toml", cell)
    macros = {name: load_lef(root / LEF / f"{name}.lef", name) for name in (CELL, *ARRAYS)}
    if [pin for pin, _, _ in macros[CELL].pins] != list(cell.ports):
        raise DatasheetError(f"{LEF / (CELL + '.lef')}: pins {[pin for pin, _, _ in macros[CELL].pins]} "
                             f"differ from the ports of {CELLS / (CELL + '.toml')}")
    for name in (CELL, *ARRAYS):
        if not isinstance(report["figures"].get(f"{name}.area_um2"), (int, float)):
            raise DatasheetError(f"{REPORT}: no area figure of {name}")
    full = load_full_array(root / PATTERN16, names)
    yields = load_yields(root / YIELD)
    for name in (CELL, *ARRAYS):
        if not (root / GDS / f"{name}.gds").is_file():
            raise DatasheetError(f"{GDS / (name + '.gds')}: no such file; run {VIEWS_COMMAND}")

    by_row = {row.name: row for row in rows}
    mc = by_row["hsnm_mc"]
    samples = sample_data(root, mc.corners[0] if mc.corners else "tt", mc.samples)
    results = row_results(rows, report, values, pending, agreements, samples)
    for wanted in ("hsnm_tt", "rsnm_worst", "hsnm_mc", "wdelay_ss", "drv_ss_hot", "halfselect", "pattern"):
        if wanted not in by_row or not values.get(wanted):
            raise DatasheetError(f"the run has no values of the row {wanted}, which the plots need")
    hold = [butterfly_curves(root, "hsnm", corner)
            for corner in dict.fromkeys(["tt", worst_corner(values["hsnm_tt"], by_row["hsnm_tt"])])]
    read = [butterfly_curves(root, "rsnm", corner)
            for corner in dict.fromkeys(["tt", worst_corner(values["rsnm_worst"], by_row["rsnm_worst"])])]
    drv_corner = by_row["drv_ss_hot"].corners[0]
    write_corner = worst_corner(values["wdelay_ss"], by_row["wdelay_ss"])
    sheet = Sheet(
        corners=corners, rows=rows, results=results,
        report=report, pending=pending, cell=cell, sizes=sizes, agreements=agreements, macros=macros,
        runs={}, full=full, yields=yields, hold=hold, read=read, ncurve=ncurve_data(root, "tt"),
        drv=(drv_corner, *drv_data(root, drv_corner)), samples=samples,
        write=wdelay_data(root, write_corner, vdd[write_corner]),
        halfsel=halfsel_data(root, list(by_row["halfselect"].corners)),
        pattern=pattern_data(root, "tt", vdd["tt"], root / PATTERN), model={})

    worst_write = next(result.worst for result in sheet.results if result.row.name == "wdelay_ss")
    sheet.model = {
        "CM10T_WRITE_DELAY_PS": int(math.ceil(worst_write / WRITE_ROUNDING - 1e-9) * WRITE_ROUNDING),
        "CM10T_READ_SPLIT_PS":  int(round(sheet.pattern.sense)),
    }
    defined = model_defines(root / MODEL)
    for name, value in sheet.model.items():
        if defined[name] != value:
            raise DatasheetError(f"{MODEL} defines {name} as {defined[name]}, the datasheet's figure is "
                                 f"{value}; set it and run the Verilog test")

    commit = commit or head_commit(root)
    sheet.runs = {
        "signoff": Run("Sign-off run", SIGNOFF_COMMAND, commit, file_date(root / REPORT),
                       "the specification table, the layout areas and every plot of sections 7 to 9"),
        CELL: Run(f"Confirm run of {CELL}", commands[CELL], commit,
                  file_date(root / CONFIRM / f"{CELL}.csv"), f"the predictions of {CELL} in section 5"),
        REFERENCE: Run(f"Confirm run of {REFERENCE}", commands[REFERENCE], commit,
                       file_date(root / CONFIRM / f"{REFERENCE}.csv"),
                       f"the {REFERENCE} column of section 4 and the predictions of {REFERENCE} in section 5"),
        "views": Run("Layout views", VIEWS_COMMAND, commit, file_date(root / GDS / f"{CELL}.gds"),
                     "the layout pictures and drawn boxes of section 6"),
        "pattern16": Run("Full-array pattern run", full.command, full.commit, full.date,
                         "the full-array table of section 9",
                         "outside CI, recorded in the report Pattern test of cm10t_array16"),
        "yield": Run("Yield runs", yields.command, yields.commit, yields.date,
                     "the yield table and histograms of section 7.6",
                     "outside CI, recorded in the report Mismatch yield of cm10t"),
    }
    return sheet


# ----------------------------------------------------------------------------
#  Text
# ----------------------------------------------------------------------------

def with_unit(text, unit):
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}".rstrip()


def number(value):
    """A figure as the benches print it, without trailing zeros."""
    text = f"{value:.6g}"
    if "e" in text:
        text = f"{value:.1f}"
    return text


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=78, break_on_hyphens=False).splitlines() + [""]


def title(text, rule):
    return [text, rule * len(text), ""]


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def figure(name, caption, width="100%", folder="plots"):
    lines = [f".. figure:: {folder}/{name}", f"   :width: {width}", ""]
    wrapped = textwrap.fill(" ".join(caption.split()), width=75, break_on_hyphens=False)
    return lines + ["   " + line for line in wrapped.splitlines()] + [""]


def run_name(sheet, key):
    run = sheet.runs[key]
    return f"the {run.title[0].lower() + run.title[1:]} (``{run.command}``, section 11)"


PORTS = {
    "BL":  "bit line",
    "BLB": "complementary bit line",
    "WL":  "read word line (row)",
    "WWL": "write word line (row)",
    "WCS": "write column select (column)",
    "VDD": "supply, 1.8 V",
    "VSS": "ground",
}

MODES = (
    ("hold",                        "0",   "0",   "0",   "precharged to VDD"),
    ("read (whole row)",            "VDD", "0",   "0",   "precharged to VDD, then released"),
    ("write, selected cell",        "0",   "VDD", "VDD", "driven to the data and its complement"),
    ("write, row half-selected",    "0",   "VDD", "0",   "any level, precharged or driven by the column's driver"),
    ("write, column half-selected", "0",   "0",   "VDD", "driven to the column's data"),
)


def head_lines():
    return [
        ".. " + "=" * 76,
        "..  datasheet.rst   cm10t bit cell datasheet",
        ".. " + "=" * 76,
        "",
        ".. Generated by cutmargin datasheet from the runs of section 11. Run make",
        ".. datasheet after a run rather than editing this file.",
        "",
        *title("cm10t bit cell", "="),
        *paragraph("This datasheet is generated by ``cutmargin datasheet`` (make datasheet) from the "
                   "sign-off run of cm10t, the confirm tables of cm10t and cm6t and the committed "
                   "full-array report, each named in section 11. CI regenerates it from the run it has "
                   "just made and fails when this text differs from it in anything but the commit and "
                   "date of a run."),
    ]


def description_lines(sheet):
    cell, sizes = sheet.cell, sheet.sizes
    lines = title("1 Description", "-")
    lines += paragraph(
        "cm10t is a 10-transistor SRAM bit cell on the SKY130 1.8 V devices nfet_01v8 and pfet_01v8, laid "
        "out under the kit's ordinary logic rules. It keeps a conventional differential read port on the "
        "row word line WL and adds a cross-point write port. Each side of the write port is a stack of two "
        "NMOS devices, the outer one gated by the column write select WCS and the inner one by the row write "
        "word line WWL, joined at the stacked nodes SQ and SQB. A cell is written only where its WWL and its "
        "WCS are both high, so an array can be bit-interleaved without write half-select disturbance. The "
        "read access pair is kept narrow for read stability while the write stack is sized on its own "
        "against the pull-up, so the cell needs no negative bit line, supply collapse or word-line boost.")
    lines += paragraph("The devices of the cell and the sizes from the sizer's output, which the sign-off "
                       "run used, are listed in the next table. Every NMOS body is tied to VSS and every "
                       "PMOS body to VDD.")
    lines += table(["Device", "Type", "Drain", "Gate", "Source", "Role", "W/L (um)"],
                   [[name, device["type"], device["d"], device["g"], device["s"], device.get("role", ""),
                     f"{sizes[name][0]:.2f}/{sizes[name][1]:.2f}"] for name, device in cell.devices.items()],
                   [8, 14, 10, 10, 10, 24, 14])
    lines += paragraph("The line levels of each mode are given in the next table. Lines of unselected rows "
                       "and columns are at the levels of the hold row.")
    lines += table(["Mode", "WL", "WWL", "WCS", "BL, BLB"], [list(mode) for mode in MODES], [28, 8, 8, 8, 48])
    lines += paragraph(
        "A row half-selected cell sees only the charge of SQ and SQB, shared through the inner write "
        "devices, whatever its bit lines carry. A column half-selected cell is isolated by its inner write "
        "devices. Because WCS selects the column inside the cell, the column write drivers need no gating, "
        "and a bit-masked write may leave every driver driving. WCS is raised before WWL and lowered after "
        "it, so that SQ and SQB settle to the bit-line levels before they reach the storage nodes.")
    return lines


def port_lines(sheet):
    macro = sheet.macros[CELL]
    lines = title("2 Ports", "-")
    lines += paragraph("The ports of cm10t, in the order of every view, are listed below with the "
                       "direction and use of the LEF view.")
    lines += table(["Port", "Direction", "Use", "Description"],
                   [[pin, direction, use, PORTS.get(pin, "")] for pin, direction, use in macro.pins],
                   [12, 14, 14, 60])
    counts = [f"{name} has {len(sheet.macros[name].pins)}" for name in ARRAYS]
    lines += paragraph(
        f"The arrays carry BLk, BLBk and WCSk for column k, WLr and WWLr for row r, and VDD and VSS. "
        f"{counts[0]} pins and {counts[1]}.")
    return lines


def condition_lines(sheet):
    lines = title("3 Operating conditions", "-")
    lines += paragraph("The corners of the specification are listed below. Every row holds at every "
                       "corner unless it names fewer, and the last column gives the rows measured there.")
    body = []
    for corner in sheet.corners:
        measured = [row.name for row in sheet.rows if corner.name in row.corners]
        body.append([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", ", ".join(measured)])
    lines += table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Rows"], body, [12, 10, 10, 14, 54])
    return lines


def specification_lines(sheet):
    verdict = sheet.report["verdict"]
    lines = title("4 Specification", "-")
    lines += paragraph(
        f"Every row of the specification is listed in the next table, from {run_name(sheet, 'signoff')}, "
        "on the extracted layout. The worst value is taken over the corners at which the row is measured, "
        "and the typical value is that at tt. The cm6t column gives the worst simulated figure of the "
        f"reference cell over those of the row's corners that {run_name(sheet, REFERENCE)} holds, on its "
        "schematic netlist. Binding rows gate the sign-off once met, stretch rows are printed and gate "
        "nothing.")
    body = []
    for result in sheet.results:
        row = result.row
        worst = with_unit(number(result.worst), row.unit) if result.worst is not None else "not measured"
        body.append([row.name, row.about[0].upper() + row.about[1:], row.limit_text, worst,
                     result.where or "not measured", result.typical, result.reference, result.status])
    lines += table(["Row", "Figure", "Limit", "Worst", "Corner", "Typical (tt)", "cm6t", "Status"], body,
                   [10, 24, 11, 10, 12, 11, 12, 10])
    lines += paragraph(f"The sign-off run ended in SIGNOFF {verdict}. The hsnm_mc row is the mean minus "
                       f"3 sigma of the hold margin over {len(sheet.samples.margins)} mismatch samples at "
                       "tt, and its typical value is the samples' mean.")
    lines += title("4.1 Open items", "~")
    if sheet.pending:
        lines += paragraph("The items that are not met or not built yet stand in the pending list of the "
                           "sign-off, which is listed below as it was when this datasheet was made.")
        lines += table(["Item", "Reason"], [[key, reason] for key, reason in sheet.pending], [40, 60])
    else:
        lines += paragraph("The pending list of the sign-off is empty.")
    return lines


def agreement_lines(sheet):
    lines = title("5 Predicted against simulated", "-")
    lines += paragraph(
        "The sizer's predictions are compared below with ngspice on the schematic netlist of each cell, "
        "from the confirm runs of section 11. A nominal figure agrees when the prediction lies within 20% "
        "of ngspice, and a sample sigma when it lies within the sampling band of the sample count. A miss "
        "stands in the pending list.")
    for index, cell in enumerate((CELL, REFERENCE), start=1):
        lines += title(f"5.{index} {cell}", "~")
        lines += paragraph(f"The next table holds the confirm table of {cell}, from "
                           f"{run_name(sheet, cell)}.")
        body = []
        for entry in sheet.agreements[cell]:
            key = f"cutmargin:agreement:{entry.figure}/{cell}/{entry.corner}"
            agrees = "yes" if entry.agrees else \
                ("no, pending" if pending_reason(sheet.pending, [key]) else "no")
            body.append([entry.figure, entry.corner, f"{entry.predicted:.2f}", f"{entry.simulated:.2f}",
                         f"{entry.error:+.1f}%", agrees])
        lines += table(["Figure", "Corner", "Predicted", "Simulated", "Error", "Agrees"], body,
                       [34, 12, 14, 14, 12, 14])
    return lines


def layout_lines(sheet):
    lines = title("6 Layout", "-")
    lines += paragraph(
        "The sizes of the cell and its arrays are listed in the next table. The LEF size is the abutment "
        "box of the LEF view, at whose pitch the arrays tile the cell. The drawn box is the bounding box of "
        "every layer of the built GDS, whose shapes reach past the abutment box into the neighbouring rows, "
        f"and its area is the area figure of {run_name(sheet, 'signoff')}. The wiring capacitance is the "
        "total of that run's extraction.")
    body = []
    for name in (CELL, *ARRAYS):
        macro = sheet.macros[name]
        box = sheet.boxes.get(name)
        area = sheet.report["figures"][f"{name}.area_um2"]
        bits = macro.rows * macro.columns
        wiring = sheet.report["figures"].get(f"{name}.wiring_fF")
        body.append([name, f"{bits}", f"{macro.width:.3f} x {macro.height:.3f}",
                     f"{box[0]:.3f} x {box[1]:.3f}" if box else "not rendered", f"{number(area)}",
                     f"{area / bits:.4f}", f"{wiring:.1f}" if wiring is not None else "not extracted"])
    lines += table(["Cell", "Bits", "LEF size (um)", "Drawn box (um)", "Area (um2)", "Area a bit (um2)",
                    "Wiring (fF)"], body, [20, 8, 16, 16, 12, 14, 12])
    lines += figure("layout_cm10t.png",
                    "Layout of cm10t, rendered with KLayout in the kit's layer colours from the GDS of "
                    f"{run_name(sheet, 'views')}. BL and BLB run on metal 2 at the left and right edges and "
                    "WCS between them, VDD and VSS on metal 1 at the top and bottom edges.", "60%")
    lines += figure("layout_cm10t_array16.png",
                    "Layout of cm10t_array16, 16 rows by 16 columns with alternate rows mirrored, from the "
                    "same GDS build.", "80%")
    return lines


def margin_lines(sheet):
    signoff = run_name(sheet, "signoff")
    hold = ", ".join(f"{curves.snm:.2f} mV at {curves.corner}" for curves in sheet.hold)
    read = ", ".join(f"{curves.snm:.2f} mV at {curves.corner}" for curves in sheet.read)
    corner, coarse, fine, drv = sheet.drv
    samples = sheet.samples
    result = sheet.ncurve.figures
    lines = title("7 Margins", "-")
    lines += paragraph("The figures of this section are drawn from the waveform files of the benches in "
                       f"{signoff}, and each margin is taken again from them with the project's own "
                       "measurement and compared with the figure the bench printed.")
    lines += title("7.1 Hold butterflies", "~")
    lines += figure("hold_butterfly.png",
                    "Hold butterflies of the extracted cm10t at tt and at the worst corner of the hsnm_tt "
                    f"row, from the hsnm bench of {signoff}. The squares are the largest of each lobe, and "
                    f"the smaller gives the HSNM, {hold}.")
    lines += title("7.2 Read butterflies", "~")
    lines += figure("read_butterfly.png",
                    "Read butterflies with WL at VDD and both bit lines held at VDD, at tt and at the worst "
                    f"corner of the rsnm_worst row, from the rsnm bench of {signoff}. The RSNM is {read}.")
    lines += title("7.3 N-curve", "~")
    lines += figure("ncurve.png",
                    "N-curve at tt with the write port open and both bit lines at VDD, the current driven "
                    f"into Q while Q is swept, from the ncurve bench of {signoff}. The curve crosses zero at "
                    f"{result.stable_low:.3f} V, {result.unstable:.3f} V and {result.stable_high:.3f} V, and "
                    f"the write-trip current WTI is {1e6 * result.wti:.3f} uA.")
    lines += title("7.4 Data retention", "~")
    lines += figure("drv.png",
                    f"Hold margin against supply at {corner}, from the coarse and fine scans of the drv bench "
                    f"of {signoff}. The lowest supply with two open lobes, the DRV, is {drv:.0f} mV, where "
                    "the bench's retention transient kept both values.")
    lines += title("7.5 Mismatch", "~")
    lines += figure("hsnm_histogram.png",
                    f"Hold margin of the {len(samples.margins)} mismatch samples at tt, each taken from its "
                    f"butterfly, from the hsnm bench of {signoff}. The mean is {samples.mean:.2f} mV, sigma "
                    f"is {samples.sigma:.2f} mV and the mean minus 3 sigma is {samples.floor:.2f} mV.")
    lines += yield_lines(sheet)
    return lines


def yield_lines(sheet):
    study = run_name(sheet, "yield")
    rows = sheet.yields.rows
    lines = title("7.6 Yield", "~")
    lines += paragraph(f"{study[0].upper() + study[1:]} drew mismatch samples of the extracted cell at the worst "
                       "corner of each row, the skewed corners included, and their figures are listed in the "
                       "next table. The distance is that of the mean from the limit in sigma, positive on the "
                       "passing side, and the counted fraction takes failed runs and failing samples together.")
    lines += table(["Row", "Corner", "Limit", "Samples", "Failing", "Mean", "Sigma", "Distance", "Counted"],
                   [[name, rows[name]["Corner"], rows[name]["Limit"], rows[name]["Samples"],
                     str(int(rows[name]["Failed runs"]) + int(rows[name]["Failing samples"])),
                     rows[name]["Mean"], rows[name]["Sigma"], rows[name]["Distance"], rows[name]["Counted"]]
                    for name in YIELD_ROWS], [13, 10, 15, 9, 9, 12, 11, 10, 11])
    for name in YIELD_ROWS:
        failing = int(rows[name]["Failed runs"]) + int(rows[name]["Failing samples"])
        if failing:
            lines += paragraph(f"Under mismatch {failing} of {rows[name]['Samples']} samples of {name} miss "
                               f"the limit at {rows[name]['Corner']}. The specification holds this row as a "
                               "nominal figure, which the sign-off run meets, and the miss stands open in the "
                               "design review.")
    short = [name for name in YIELD_ROWS if float(rows[name]["Distance"]) < 6.0]
    if short:
        names = short[0] if len(short) == 1 else ", ".join(short[:-1]) + " and " + short[-1]
        said = (f"The mean of {names} lies less than 6 sigma from its limit." if len(short) == 1 else
                f"The means of {names} lie less than 6 sigma from their limits.")
        lines += paragraph(said + " The report of the yield runs gives the distance that an array of each "
                                  "size needs.")
    for name in sheet.yields.plots:
        lines += figure(name, f"Histogram of the yield run {name[len('yield_'):-len('.png')]}, from "
                              f"{study}.", folder="reports")
    return lines


def write_lines(sheet):
    signoff = run_name(sheet, "signoff")
    write, half = sheet.write, sheet.halfsel
    case = stimulus.HALFSEL_CASES[half.case]
    lines = title("8 Write and half-select", "-")
    lines += title("8.1 Write", "~")
    lines += figure("wdelay.png",
                    f"Write of {write.bit} into the far cell of a 16-cell bit line at {write.corner}, the "
                    f"worst corner of the wdelay_ss row, from the wdelay bench of {signoff}. The write delay "
                    f"runs from WWL at half supply to the rising storage node at 90% of VDD and is "
                    f"{1e3 * write.delay:.1f} ps.")
    lines += title("8.2 Half-select", "~")
    lines += figure("halfsel.png",
                    f"Case {half.case + 1} of the half-select tile ({case}) at {half.corner}, the corner with "
                    f"the least margin, from the halfsel bench of {signoff}. The least separation of Q and QB "
                    f"of a half-selected cell in this case is {half.least:.2f} mV, and no cell of any case "
                    "changed its data.")
    return lines


def array_lines(sheet):
    signoff = run_name(sheet, "signoff")
    read, full = sheet.pattern, sheet.full
    lines = title("9 Array read", "-")
    lines += title("9.1 cm10t_array16x4", "~")
    lines += figure("read_splits.png",
                    f"Split of BL and BLB in the direction of the written bit at the sense instant of each of "
                    f"the {read.reads} reads of the pattern run at tt on the extracted cm10t_array16x4, from "
                    f"the pattern bench of {signoff}. A bit under {1e3 * SPLIT_LIMIT:.0f} mV counts as an "
                    f"error. The least split is {read.least:.2f} mV and {read.errors} bits are in error.")
    least = min(full.corners, key=lambda corner: full.corners[corner][1])
    lines += title("9.2 cm10t_array16", "~")
    lines += paragraph(
        "The full extracted array runs its pattern outside CI. Its figures at every corner are listed in "
        f"the next table, from {run_name(sheet, 'pattern16')}. The least split is "
        f"{full.corners[least][1]:.2f} mV at {least}.")
    lines += table(["Corner", "Errors", "Least split (mV)", "Half-selected cell-writes"],
                   [[corner, str(errors), f"{split:.2f}", str(half)]
                    for corner, (errors, split, half) in full.corners.items()], [20, 20, 30, 30])
    return lines


def model_lines(sheet):
    write = next(result for result in sheet.results if result.row.name == "wdelay_ss")
    lines = title("10 Behavioural model", "-")
    lines += paragraph("The behavioural Verilog model of the cell and its arrays takes two timing "
                       "parameters, listed below with the figure of this datasheet that each is set from.")
    lines += table(["Define", "Value (ps)", "Figure"], [
        ["CM10T_WRITE_DELAY_PS", str(sheet.model["CM10T_WRITE_DELAY_PS"]),
         f"worst write delay of the wdelay_ss row, {number(write.worst)} ps at {write.where} (section 4), "
         f"rounded up to {WRITE_ROUNDING:.0f} ps"],
        ["CM10T_READ_SPLIT_PS", str(sheet.model["CM10T_READ_SPLIT_PS"]),
         f"least time from WL at half supply to the sense instant over the {sheet.pattern.reads} reads of "
         f"the pattern run at tt, {sheet.pattern.sense:.1f} ps (section 9.1), rounded to 1 ps"],
    ], [26, 12, 62])
    lines += paragraph("The model keeps its data at any supply that is a logic 1, so a supply lowered "
                       "towards the DRV of section 7.4 is not represented. Its two delays are fixed and do "
                       "not follow the corner, the temperature or the load of a bit line. A read drives "
                       "full logic levels at pull strength, so the bit-line swing and the sense margin are "
                       "absent, and two cells read onto one bit line at once give X. A read never disturbs "
                       "the stored value, and mismatch, leakage, supply current and the stacked nodes SQ "
                       "and SQB have no counterpart in the model.")
    return lines


def run_lines(sheet):
    lines = title("11 Runs", "-")
    lines += paragraph("Each figure and each table of results in this datasheet names one of the runs "
                       "below. The tables of sections 1 to 3 are taken from the committed cell description, "
                       "sizes, LEF views and specification.")
    for index, run in enumerate(sheet.runs.values(), start=1):
        lines += title(f"11.{index} {run.title}", "~")
        lines += [f":Command: ``{run.command}``{', ' + run.note if run.note else ''}", f":Commit: {run.commit}",
                  f":Date: {run.date}", f":Gives: {run.gives}", ""]
    return lines


def render_text(sheet):
    lines = head_lines()
    for part in (description_lines, port_lines, condition_lines, specification_lines, agreement_lines,
                 layout_lines, margin_lines, write_lines, array_lines, model_lines, run_lines):
        lines += part(sheet)
    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(line.rstrip() for line in lines) + "\n"


# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------

def new_figure(width, height):
    from matplotlib.figure import Figure
    return Figure(figsize=(width, height), dpi=100)


def save(figure_, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    FigureCanvasAgg(figure_)
    figure_.savefig(path, format="png", metadata={"Software": None})


def butterfly_plot(path, panels, stem, vdd):
    from matplotlib.patches import Rectangle
    plot = new_figure(4.6 * len(panels), 4.6)
    for index, curves in enumerate(panels, start=1):
        axes = plot.add_subplot(1, len(panels), index)
        axes.plot(curves.forward[0], curves.forward[1], color="tab:blue", label="Q forced, QB read")
        axes.plot(curves.reverse[1], curves.reverse[0], color="tab:orange", label="QB forced, Q read")
        for x, y, side in curves.squares:
            axes.add_patch(Rectangle((x, y), side, side, fill=False, color="tab:green", linewidth=1.2))
        axes.set_xlim(0.0, vdd)
        axes.set_ylim(0.0, vdd)
        axes.set_aspect("equal")
        axes.set_xlabel("V(Q) (V)")
        axes.set_ylabel("V(QB) (V)")
        axes.set_title(f"{curves.corner}: {stem} {curves.snm:.2f} mV")
        axes.grid(True, linewidth=0.4)
        axes.legend(loc="upper right", fontsize=8)
    plot.tight_layout()
    save(plot, path)


def ncurve_plot(path, data):
    result = data.figures
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    axes.plot(data.voltage, 1e6 * data.current, color="tab:blue")
    axes.axhline(0.0, color="black", linewidth=0.6)
    crossings = [result.stable_low, result.unstable, result.stable_high]
    axes.plot(crossings, [0.0] * 3, "o", color="tab:red", label="zero crossings")
    lobe = (data.voltage >= result.unstable) & (data.voltage <= result.stable_high)
    at = data.voltage[lobe][int(np.argmin(data.current[lobe]))]
    axes.plot([at], [-1e6 * result.wti], "v", color="tab:green", label=f"WTI {1e6 * result.wti:.3f} uA")
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("current into Q (uA)")
    axes.set_title("tt: N-curve")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    plot.tight_layout()
    save(plot, path)


def drv_plot(path, corner, coarse, fine, drv, limit):
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    axes.plot(1e3 * np.array(coarse.supplies), coarse.margins, "o-", color="tab:blue", label="coarse scan")
    axes.plot(1e3 * np.array(fine.supplies), fine.margins, "s-", color="tab:orange", markersize=4,
              label="fine scan")
    axes.axvline(drv, color="tab:green", linestyle="--", label=f"DRV {drv:.0f} mV")
    axes.axvline(limit, color="tab:red", linestyle=":", label=f"limit {limit:g} mV")
    axes.set_xlabel("supply (mV)")
    axes.set_ylabel("hold margin (mV)")
    axes.set_title(f"{corner}: hold margin against supply")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    plot.tight_layout()
    save(plot, path)


def histogram_plot(path, samples):
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    axes.hist(samples.margins, bins=10, color="tab:blue", edgecolor="white")
    axes.axvline(samples.mean, color="black", label=f"mean {samples.mean:.2f} mV")
    axes.axvline(samples.floor, color="tab:red", linestyle="--",
                 label=f"mean - 3 sigma {samples.floor:.2f} mV")
    axes.set_xlabel("hold margin (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"tt: {len(samples.margins)} mismatch samples")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    plot.tight_layout()
    save(plot, path)


def wdelay_plot(path, write):
    row = stimulus.WDELAY_ROW
    inside = (write.time >= write.start) & (write.time <= write.end)
    time = write.time[inside] - write.start
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    for name, label, color in ((f"v(wwl{row})", "WWL", "black"), ("v(bl0)", "BL", "tab:gray"),
                               ("v(blb0)", "BLB", "tab:brown"), (f"v(x{row}.q)", "Q", "tab:blue"),
                               (f"v(x{row}.qb)", "QB", "tab:orange")):
        axes.plot(time, write.waves[name][inside], label=label, color=color)
    for instant in (write.trigger, write.settled):
        axes.axvline(instant - write.start, color="tab:green", linestyle=":", linewidth=0.8)
    axes.set_xlim(stimulus.SELECT_RISE, stimulus.SELECT_FALL + 0.5)
    axes.set_xlabel("time in the slot (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{write.corner}: write of {write.bit}, delay {1e3 * write.delay:.1f} ps")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="center right")
    plot.tight_layout()
    save(plot, path)


def halfsel_plot(path, half):
    start, end = half.window
    inside = (half.time >= start) & (half.time <= end)
    time = half.time[inside] - start
    plot = new_figure(6.4, 5.2)
    lines = plot.add_subplot(2, 1, 1)
    for row in range(stimulus.HALFSEL_ROWS):
        lines.plot(time, half.waves[f"v(wwl{row})"][inside], label=f"WWL{row}")
    lines.set_ylabel("voltage (V)")
    lines.grid(True, linewidth=0.4)
    lines.legend(fontsize=8, loc="center right")
    lines.set_title(f"{half.corner}: half-select case {half.case + 1}")
    cells = plot.add_subplot(2, 1, 2, sharex=lines)
    for ((row, column), role), style in zip(half.roles.items(), ("-", "--", ":", "-.")):
        gap = half.waves[f"v(xr{row}c{column}.q)"] - half.waves[f"v(xr{row}c{column}.qb)"]
        cells.plot(time, gap[inside], linestyle=style, label=f"r{row}c{column}, {role}")
    cells.set_xlabel("time in the slot (ns)")
    cells.set_ylabel("V(Q) - V(QB) (V)")
    cells.grid(True, linewidth=0.4)
    cells.legend(fontsize=8, loc="center right")
    plot.tight_layout()
    save(plot, path)


def read_splits_plot(path, read):
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    reads = np.arange(1, read.reads + 1)
    for column, marker in zip(range(read.columns), "osv^<>Dph*"):
        axes.plot(reads, read.splits[:, column], marker, markersize=4, fillstyle="none", label=f"column {column}")
    axes.axhline(1e3 * SPLIT_LIMIT, color="tab:red", linestyle="--", label=f"error below {1e3 * SPLIT_LIMIT:.0f} mV")
    axes.set_ylim(bottom=0.0)
    axes.set_xlabel("read")
    axes.set_ylabel("split in the written direction (mV)")
    axes.set_title(f"{read.corner}: read splits, least {read.least:.2f} mV")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower right")
    plot.tight_layout()
    save(plot, path)


def draw_plots(sheet, root, folder):
    """Every plot of the datasheet into folder; the drawn boxes go into sheet.boxes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.style
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = {corner.name: corner.vdd for corner in sheet.corners}
    drv_limit = next(row.limit for row in sheet.rows if row.name == "drv_ss_hot")
    with matplotlib.style.context("default"):
        butterfly_plot(folder / "hold_butterfly.png", sheet.hold, "HSNM", vdd["tt"])
        butterfly_plot(folder / "read_butterfly.png", sheet.read, "RSNM", vdd["tt"])
        ncurve_plot(folder / "ncurve.png", sheet.ncurve)
        drv_plot(folder / "drv.png", *sheet.drv, drv_limit)
        histogram_plot(folder / "hsnm_histogram.png", sheet.samples)
        wdelay_plot(folder / "wdelay.png", sheet.write)
        halfsel_plot(folder / "halfsel.png", sheet.halfsel)
        read_splits_plot(folder / "read_splits.png", sheet.pattern)
    for name in (CELL, *ARRAYS):
        picture = folder / f"layout_{name}.png" if name in PICTURED else None
        sheet.boxes[name] = render_layout(root / GDS / f"{name}.gds", picture)
    for name, box in sheet.boxes.items():
        area = sheet.report["figures"][f"{name}.area_um2"]
        if abs(box[0] * box[1] - area) > AREA_LIMIT:
            raise DatasheetError(f"{GDS / (name + '.gds')} has a drawn box of {box[0] * box[1]:.4f} um2, the "
                                 f"sign-off run measured {area:g} um2; run {VIEWS_COMMAND} from the same tree")
    return sorted(path.name for path in folder.glob("*.png"))


# ----------------------------------------------------------------------------
#  Writing and checking
# ----------------------------------------------------------------------------

def generate(root, text_path, plot_folder, commit=None):
    """Write the datasheet and its plots; an interrupted run leaves the old ones."""
    root = Path(root)
    sheet = collect(root, commit)
    text_path, plot_folder = Path(text_path), Path(plot_folder)
    text_path.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".plots-", dir=text_path.parent))
    scratch.chmod(0o755)
    try:
        names = draw_plots(sheet, root, scratch)
        text = render_text(sheet)
        if plot_folder.exists():
            shutil.rmtree(plot_folder)
        scratch.rename(plot_folder)
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)
    partial = text_path.with_name(text_path.name + ".partial")
    partial.write_text(text)
    partial.replace(text_path)
    return text, names


def masked(text):
    return [VOLATILE.sub(r"\1 (run)", line) for line in text.splitlines()]


def differences(committed_text, fresh_text, committed_plots, fresh_plots,
                committed_name=str(OUTPUT), fresh_name=str(CHECK_OUT / OUTPUT.name)):
    """Diff lines of the text beyond commit and date, and the plots that differ."""
    found = list(difflib.unified_diff(masked(committed_text), masked(fresh_text), committed_name, fresh_name,
                                      lineterm=""))
    committed_plots, fresh_plots = Path(committed_plots), Path(fresh_plots)
    old = {path.name for path in committed_plots.glob("*.png")} if committed_plots.is_dir() else set()
    new = {path.name for path in fresh_plots.glob("*.png")}
    for name in sorted(old | new):
        if name not in old:
            found.append(f"{committed_plots / name}: missing, the run draws it")
        elif name not in new:
            found.append(f"{committed_plots / name}: the run draws no such plot")
        elif (committed_plots / name).read_bytes() != (fresh_plots / name).read_bytes():
            found.append(f"{committed_plots / name}: differs from the plot of the run")
    return found


def check(root, commit=None, report=print):
    """Regenerate into build/datasheet and compare with the committed datasheet."""
    root = Path(root)
    committed = root / OUTPUT
    if not committed.is_file():
        raise DatasheetError(f"{OUTPUT}: no such file; run make datasheet and commit it")
    fresh_text, _ = generate(root, root / CHECK_OUT / OUTPUT.name, root / CHECK_OUT / "plots", commit)
    found = differences(committed.read_text(), fresh_text, root / PLOTS, root / CHECK_OUT / "plots")
    for line in found:
        report(line)
    if found:
        raise DatasheetError(f"{OUTPUT} and its plots differ from the run beyond its commit and date; "
                             "run make datasheet and commit the result")
    return found
