# ============================================================================
#  reports.py   committed reports of the full-array and yield runs
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from cutmargin.datasheet.common import DatasheetError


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


def read_report(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None


def named_run(path, text, target):
    """The one commit, date and make target that a report's text names."""
    commit = re.findall(r"\bcommit\s+([0-9a-f]{7,40})\b", text)
    date = re.findall(r"\b(\d{4}-\d{2}-\d{2})\b", text)
    command = re.findall(rf"``(make {re.escape(target)})``", text)
    if len(set(commit)) != 1 or len(set(date)) != 1 or not command:
        raise DatasheetError(f"{path}: the report names no single commit, date and make {target} run")
    return commit[0], date[0], command[0]


def report_run(path, target):
    """Text of a committed report, with the one commit, date and make target it names."""
    text = read_report(path)
    return (text, *named_run(path, text, target))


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
    text, _ = split_yields(path, read_report(path))
    commit, date, command = named_run(path, text, "yield")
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


SIZES_HEADER = ["Sizes", "NL, NR (um)", "AL, AR (um)", "Read current at ss_hot (uA)",
                "Least read split at ss_hot (mV)"]
SIZES_ROWS   = ("present", "previous")


@dataclass(frozen=True)
class SizedRead:
    pull_down: str
    access:    str
    current:   float
    split:     float


def size_text(size):
    return f"{size[0]:.2f}/{size[1]:.2f}"


def load_sized_reads(path, sizes):
    """Read current and least read split at ss_hot of the present and the previous sizes.

    The present row must name the committed sizes, each pair of devices alike.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    tables = [table for table in list_tables(text.splitlines()) if table and table[0] == SIZES_HEADER]
    if len(tables) != 1:
        raise DatasheetError(f"{path}: {len(tables)} tables of {', '.join(SIZES_HEADER)}, expected 1")
    rows = {}
    for cells in tables[0][1:]:
        if len(cells) != len(SIZES_HEADER) or cells[0] in rows:
            raise DatasheetError(f"{path}: garbled sizes row {cells}")
        try:
            rows[cells[0]] = SizedRead(cells[1], cells[2], float(cells[3]), float(cells[4]))
        except ValueError:
            raise DatasheetError(f"{path}: garbled sizes row {cells}") from None
    if sorted(rows) != sorted(SIZES_ROWS):
        raise DatasheetError(f"{path}: the sizes table holds {', '.join(rows) or 'no row'}, "
                             f"not {', '.join(SIZES_ROWS)}")
    present = rows["present"]
    for pair, given in ((("NL", "NR"), present.pull_down), (("AL", "AR"), present.access)):
        wanted = {size_text(sizes[name]) for name in pair}
        if wanted != {given}:
            raise DatasheetError(f"{path}: the present sizes of {' and '.join(pair)} are {given}, the committed "
                                 f"ones {' and '.join(sorted(wanted))}; run the report again")
    return rows


# ----------------------------------------------------------------------------
#  Importance sampling section of the yield report
# ----------------------------------------------------------------------------

SECTION = re.compile(r"^\d+ Importance sampling\n-+\n", re.M)
HIGH_SIGMA_HEADER = ["Row", "Corner", "Limit", "Samples", "Simulations", "Failure probability", "95% interval",
                     "Equivalent sigma", "Sigma interval"]
HIGH_SIGMA_ROWS   = ("rsnm_worst", "wti_worst")


@dataclass(frozen=True)
class HighSigma:
    commit:  str
    date:    str
    command: str
    rows:    dict


def split_yields(path, text):
    """The plain Monte Carlo part of the yield report and its importance-sampling section, or None."""
    found = list(SECTION.finditer(text))
    if len(found) > 1:
        raise DatasheetError(f"{path}: {len(found)} importance-sampling sections, expected 1")
    if not found:
        return text, None
    return text[:found[0].start()], text[found[0].start():]


def sigma_cell(text):
    """An equivalent sigma, or the reach of a search that found no failure point, as (value, above)."""
    found = re.fullmatch(r"(above )?(\d+(?:\.\d+)?)", text)
    if not found:
        raise ValueError(text)
    return float(found.group(2)), bool(found.group(1))


def load_high_sigma(path):
    path = Path(path)
    _, section = split_yields(path, read_report(path))
    if section is None:
        raise DatasheetError(f"{path}: no importance-sampling section")
    commit, date, command = named_run(path, section, "yield-is")
    tables = [table for table in list_tables(section.splitlines()) if table and table[0] == HIGH_SIGMA_HEADER]
    if len(tables) != 1:
        raise DatasheetError(f"{path}: {len(tables)} importance-sampling tables of {', '.join(HIGH_SIGMA_HEADER)}, "
                             "expected 1")
    rows = {}
    for cells in tables[0][1:]:
        if len(cells) != len(HIGH_SIGMA_HEADER) or cells[0] in rows:
            raise DatasheetError(f"{path}: garbled importance-sampling row {cells}")
        try:
            int(cells[3]), int(cells[4])
            sigma, above = sigma_cell(cells[7])
            if not above:
                float(cells[5])
                low, high = (sigma_cell(value.strip()) for value in cells[8].split(" to "))
                if low[1] or high[1] or not low[0] <= sigma <= high[0]:
                    raise ValueError(cells[8])
        except ValueError:
            raise DatasheetError(f"{path}: garbled importance-sampling row {cells}") from None
        rows[cells[0]] = dict(zip(HIGH_SIGMA_HEADER, cells))
    if sorted(rows) != sorted(HIGH_SIGMA_ROWS):
        raise DatasheetError(f"{path}: the importance-sampling table holds {', '.join(rows) or 'no row'}, "
                             f"not {', '.join(HIGH_SIGMA_ROWS)}")
    return HighSigma(commit, date, command, rows)
