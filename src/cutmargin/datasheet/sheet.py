# ============================================================================
#  sheet.py   everything the datasheet states, read and checked
# ============================================================================

import math
import re
import subprocess
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from cutmargin.cell import load_cell, load_margins, load_sizing
from cutmargin.confirm import pending_rows
from cutmargin.datasheet.common import (ARRAYS, CELL, CELLS, CONFIRM, GDS, LEF, LIMITS, MAKEFILE, MODEL,
                                        PATTERN, PATTERN16, PENDING, READ_LEAK, REFERENCE, REPORT,
                                        SIGNOFF_COMMAND, SIM, SIM_COMMAND, SIZING, SPECS, VALUES,
                                        VIEWS_COMMAND, WRITE_ROUNDING, YIELD, DatasheetError, number,
                                        with_unit)
from cutmargin.datasheet.confirm_tables import confirm_commands, load_confirm
from cutmargin.datasheet.reports import (FullArray, HighSigma, YieldStudy, load_full_array, load_high_sigma,
                                         load_sized_reads, load_yields)
from cutmargin.datasheet.runs import (HalfSelectData, NCurveData, ReadData, Samples, WriteData,
                                      butterfly_curves, drv_data, halfsel_data, ncurve_data, pattern_data,
                                      point_runs, sample_data, wdelay_data)
from cutmargin.datasheet.signoff_report import (Row, check_inputs, items_of, load_report, load_rows,
                                                load_values, pending_reason)
from cutmargin.datasheet.views import load_lef, model_defines
from cutmargin.kit import load_corners
from cutmargin.sizer import area, load_spec, nearest_mode


@dataclass
class Result:
    row:       Row
    worst:     float = None
    where:     str = None
    typical:   str = ""
    status:    str = ""


@dataclass
class Sized:
    cell:    object
    sizes:   dict
    margins: dict
    misses:  dict
    area:    float
    active:  float
    layout:  float = None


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
    high_sigma: HighSigma
    hold:       list
    read:       list
    ncurve:     NCurveData
    drv:        tuple
    samples:    Samples
    write:      WriteData
    halfsel:    HalfSelectData
    pattern:    ReadData
    model:      dict
    currents:   dict = field(default_factory=dict)
    sized:      dict = field(default_factory=dict)
    compared:   dict = field(default_factory=dict)
    targets:    list = field(default_factory=list)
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


def row_results(rows, report, values, pending):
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
            result.typical = "not measured"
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
            # values.csv gives the mean minus and plus 3 sigma of each corner
            bounds = [entry.value for entry in found if entry.where.split(",")[0] == "tt"]
            if len(bounds) not in (0, 2):
                raise DatasheetError(f"row {row.name}: values.csv gives {len(bounds)} values at tt, expected 2")
            result.typical = ("mean " + with_unit(f"{sum(bounds) / 2:.2f}", row.unit)) if bounds else "not run at tt"
        elif not row.corners:
            result.typical = with_unit(number(result.worst), row.unit)
        else:
            typical = [entry.value for entry in found if entry.where == "tt"]
            result.typical = with_unit(number(typical[0]), row.unit) if typical else "not run at tt"
        results.append(result)
    return results


# ----------------------------------------------------------------------------
#  Both cells at the same targets
# ----------------------------------------------------------------------------

def target_key(target):
    return (target.figure, target.bound, target.limit, target.guard, tuple(corner.name for corner in target.corners))


def sized_cell(root, name, corners):
    """A cell's sizes and predicted margins, checked against its spec."""
    cell = load_cell(root / CELLS / f"{name}.toml")
    spec = root / SPECS / f"{name}.toml"
    targets = load_spec(spec, cell, corners)
    path = root / SIZING / f"{name}.toml"
    sizes = load_sizing(path, cell)
    margins, misses = load_margins(path, cell)
    if (misses is not None) != nearest_mode(spec):
        said = "are" if misses is not None else "are not"
        raise DatasheetError(f"{SIZING / (name + '.toml')}: the sizes {said} the nearest size, against the "
                             f"nearest key of {SPECS / (name + '.toml')}; run make sizes")
    written = {figure: (margin.bound, margin.limit, margin.guard) for figure, margin in margins.items()}
    if written != {target.figure: (target.bound, target.limit, target.guard) for target in targets}:
        raise DatasheetError(f"{SIZING / (name + '.toml')}: its predictions are not of the targets of "
                             f"{SPECS / (name + '.toml')}; run make sizes")
    active = sum(w * l for w, l in sizes.values())
    return Sized(cell, sizes, margins, misses or {}, area(sizes), active), targets


def compared_cells(root, corners, report):
    """Both cells sized to one set of targets, cm10t with its layout area."""
    compared, targets = {}, {}
    for name in (CELL, REFERENCE):
        compared[name], targets[name] = sized_cell(root, name, corners)
    if compared[CELL].misses:
        raise DatasheetError(f"{SIZING / (CELL + '.toml')}: {CELL} misses a target")
    keys = [sorted(target_key(target) for target in targets[name]) for name in (CELL, REFERENCE)]
    if keys[0] != keys[1]:
        differing = sorted(set(keys[0]) ^ set(keys[1]))[0][0]
        raise DatasheetError(f"the specs of {CELL} and {REFERENCE} differ in the target {differing}, "
                             "so the cells cannot be compared")
    compared[CELL].layout = report["figures"][f"{CELL}.area_um2"]
    return compared, targets[CELL]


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
    high_sigma = load_high_sigma(root / YIELD)
    for name in (CELL, *ARRAYS):
        if not (root / GDS / f"{name}.gds").is_file():
            raise DatasheetError(f"{GDS / (name + '.gds')}: no such file; run {VIEWS_COMMAND}")

    by_row = {row.name: row for row in rows}
    mc = by_row["hsnm_mc"]
    sampled = mc.corners[0] if mc.corners else "tt"
    samples = sample_data(root, sampled, mc.samples, vdd[sampled])
    results = row_results(rows, report, values, pending)
    for wanted in ("hsnm_tt", "rsnm_worst", "hsnm_mc", "wdelay_ss", "drv_ss_hot", "halfselect", "pattern"):
        if wanted not in by_row or not values.get(wanted):
            raise DatasheetError(f"the run has no values of the row {wanted}, which the plots need")
    hold = [butterfly_curves(root, "hsnm", corner, vdd[corner])
            for corner in dict.fromkeys(["tt", worst_corner(values["hsnm_tt"], by_row["hsnm_tt"])])]
    read = [butterfly_curves(root, "rsnm", corner, vdd[corner])
            for corner in dict.fromkeys(["tt", worst_corner(values["rsnm_worst"], by_row["rsnm_worst"])])]
    drv_corner = by_row["drv_ss_hot"].corners[0]
    write_corner = worst_corner(values["wdelay_ss"], by_row["wdelay_ss"])
    sheet = Sheet(
        corners=corners, rows=rows, results=results,
        report=report, pending=pending, cell=cell, sizes=sizes, agreements=agreements, macros=macros,
        runs={}, full=full, yields=yields, high_sigma=high_sigma, hold=hold, read=read, ncurve=ncurve_data(root, "tt"),
        drv=(drv_corner, *drv_data(root, drv_corner)), samples=samples,
        write=wdelay_data(root, write_corner, vdd[write_corner]),
        halfsel=halfsel_data(root, list(by_row["halfselect"].corners)),
        pattern=pattern_data(root, "tt", vdd["tt"], root / PATTERN), model={})
    sheet.compared, sheet.targets = compared_cells(root, corners, report)

    sheet.currents = {bench: point_runs(root, bench, names, vdd, cell) for bench in ("iread", "leak")}
    sheet.sized = load_sized_reads(root / READ_LEAK, sizes)
    split = full.corners["ss_hot"][1]
    if abs(sheet.sized["present"].split - split) > 0.005:
        raise DatasheetError(f"{READ_LEAK}: the present least read split at ss_hot is "
                             f"{sheet.sized['present'].split:.2f} mV, the full-array report's {split:.2f} mV")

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
                       f"the predictions of {REFERENCE} in section 5"),
        "views": Run("Layout views", VIEWS_COMMAND, commit, file_date(root / GDS / f"{CELL}.gds"),
                     "the layout pictures and drawn boxes of section 6"),
        "pattern16": Run("Full-array pattern run", full.command, full.commit, full.date,
                         "the full-array table of section 9",
                         "outside CI, recorded in the report Pattern test of cm10t_array16"),
        "yield": Run("Yield runs", yields.command, yields.commit, yields.date,
                     "the yield table and histograms of section 7.6",
                     "outside CI, recorded in the report Mismatch yield of cm10t"),
        "characterise": Run("Read current and leakage runs", SIM_COMMAND, commit,
                            file_date(root / SIM / "iread" / "spec" / "iread" / "tt" / "command.log"),
                            "the read current and leakage table of section 10"),
        "yield-is": Run("Importance-sampling runs", high_sigma.command, high_sigma.commit, high_sigma.date,
                        "the equivalent sigma of section 7.6",
                        "outside CI, recorded in the report Mismatch yield of cm10t"),
    }
    return sheet
