# ============================================================================
#  signoff_report.py   specification rows, sign-off report and pending list
# ============================================================================

import csv
import fnmatch
import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from cutmargin.cell import read_toml
from cutmargin.datasheet.common import REPORT, SIGNOFF_COMMAND, DatasheetError, number, with_unit

CELL_FIGURES = ("area_um2", "width_um", "height_um")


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
        corners = sorted(held)
        if row.statistic:
            # a statistic row gives its mean minus and plus 3 sigma at each corner
            corners = sorted(set(held)) if all(held.count(corner) == 2 for corner in held) else held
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
