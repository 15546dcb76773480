# ============================================================================
#  runs.py   waveforms and logs of the sign-off run folders
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError, stimulus
from cutmargin.bench import (POINT_BENCHES, SWEEP_SCALE, check_sweep, lowest_bistable, read_butterfly,
                             read_sides, swept_butterfly)
from cutmargin.datasheet.common import EXTRACTED, RUNS, SIM, SIM_COMMAND, DatasheetError
from cutmargin.measure import (crossing_time, decode_reads, ncurve, read_columns, read_transient,
                               write_delay)
from cutmargin.pattern import expected_readback, read_pattern

PRINTED_LIMIT = {"mv": 0.006, "ua": 0.0006, "pa": 0.0006, "ps": 0.06}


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


def butterfly_curves(root, bench, corner, top):
    folder = run_folder(root, bench, corner)
    result, forward, reverse = swept_butterfly(folder / f"{bench}_forward.txt", folder / f"{bench}_reverse.txt", top)
    agree_printed(1e3 * result.snm, folder / "command.log", f"{bench}_mv")
    pair = (forward["v(q)"], forward["v(qb)"]), (reverse["v(qb)"], reverse["v(q)"])
    found = squares(*pair)
    if abs(found[0][2] - result.upper_left) > 1e-6 or abs(found[1][2] - result.lower_right) > 1e-6:
        raise DatasheetError(f"{folder}: the drawn squares differ from the butterfly's lobes")
    return Curves(corner, pair[0], pair[1], 1e3 * result.snm, found)


@dataclass
class NCurveData:
    voltage:     np.ndarray
    current:     np.ndarray
    figures:     object
    voltage_qb:  np.ndarray
    current_qb:  np.ndarray
    figures_qb:  object

    @property
    def wti(self):
        return min(self.figures.wti, self.figures_qb.wti)


def ncurve_data(root, corner):
    folder = run_folder(root, "ncurve", corner)
    sides = []
    for name, node, current, printed_name in (("ncurve.txt", "v(q)", "iq", "wti_q_ua"),
                                              ("ncurve_qb.txt", "v(qb)", "iqb", "wti_qb_ua")):
        table = read_columns(folder / name, [node, current])
        result = ncurve(table[node], table[current])
        agree_printed(1e6 * result.wti, folder / "command.log", printed_name)
        sides += [table[node], table[current], result]
    data = NCurveData(*sides)
    agree_printed(1e6 * data.wti, folder / "command.log", "wti_ua")
    return data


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
        paths = folder / f"drv_forward_{index}.txt", folder / f"drv_reverse_{index}.txt"
        result, forward, reverse = read_butterfly(*paths, extra=(SWEEP_SCALE, supply))
        for path, table in zip(paths, (forward, reverse)):
            check_sweep(path, table, 0.0, float(forward[supply][0]))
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


def sample_data(root, corner, count, top):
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
        result, _, _ = swept_butterfly(folder / "hsnm_forward.txt", folder / "hsnm_reverse.txt", top)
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


def point_runs(root, bench, corners, vdd, cell):
    """Figures of a one-point bench at every corner, from its signoff sim folder.

    Each figure is taken again from the bench's table and held to the one it
    printed. The runs must hold every corner and nothing else, on the cell
    that the sign-off run extracted.
    """
    spec = root / SIM / bench / "spec" / bench
    if not spec.is_dir():
        raise DatasheetError(f"{SIM / bench}: no signoff sim run of the {bench} bench; run {SIM_COMMAND}")
    found = sorted(path.name for path in spec.iterdir() if path.is_dir())
    if found != sorted(corners):
        odd = sorted(set(corners) - set(found)) or sorted(set(found) - set(corners))
        raise DatasheetError(f"{SIM / bench}: the runs are at {', '.join(found) or 'no corner'}, not at each "
                             f"corner of the specification once ({odd[0]})")
    extracted = root / SIM / bench / "netlists" / f"{cell.name}.spice"
    for path in (extracted, root / EXTRACTED):
        if not path.is_file():
            raise DatasheetError(f"{path.relative_to(root)}: no such file")
    if extracted.read_bytes() != (root / EXTRACTED).read_bytes():
        raise DatasheetError(f"{SIM / bench}: its extracted {cell.name} differs from the sign-off run's; "
                             f"run {SIM_COMMAND} on the tree of the sign-off run")
    sides = read_sides(cell)
    figures = {}
    for corner in corners:
        folder = spec / corner
        taken = POINT_BENCHES[bench](folder / f"{bench}.txt", sides, cell.supply, vdd[corner])
        for name, value in taken.items():
            agree_printed(value, folder / "command.log", name)
        figures[corner] = taken
    return figures
