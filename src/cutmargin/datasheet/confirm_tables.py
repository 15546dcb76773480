# ============================================================================
#  confirm_tables.py   confirm tables of both cells and their commands
# ============================================================================

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from cutmargin.confirm import BENCHES as CONFIRM_FIGURES, MISMATCH_ROWS, TYPICAL
from cutmargin.datasheet.common import CELL, REFERENCE, DatasheetError


@dataclass(frozen=True)
class Agreement:
    corner:    str
    figure:    str
    predicted: float
    simulated: float
    error:     float
    agrees:    bool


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
    wanted |= {(TYPICAL, figure) for figure in MISMATCH_ROWS}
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
