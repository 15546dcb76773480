# ============================================================================
#  measure.py   figures from simulated curves
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError


class MeasureError(CutmarginError):
    """Input that no figure can be taken from."""


# ----------------------------------------------------------------------------
#  Simulator output
# ----------------------------------------------------------------------------

def _read_table(path, names):
    """Header and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return header, table


def read_columns(path, names):
    """Columns of an ngspice wrdata file of a sweep."""
    header, table = _read_table(path, names)
    if len(table) < 3:
        raise MeasureError(f"{path}: {len(table)} data rows, a sweep needs at least 3")
    return {name: table[:, header.index(name)] for name in names}


def read_point(path, names):
    """Values of an ngspice wrdata file of one operating point."""
    header, table = _read_table(path, names)
    if len(table) != 1:
        raise MeasureError(f"{path}: {len(table)} data rows, an operating point has 1")
    return {name: float(table[0, header.index(name)]) for name in names}


# ----------------------------------------------------------------------------
#  Butterfly
# ----------------------------------------------------------------------------

# A falling transfer curve may rise by this share of its swing in one step,
# which allows solver noise near the rails and nothing more.
RISE_LIMIT = 0.01


@dataclass(frozen=True)
class Butterfly:
    snm:         float
    upper_left:  float
    lower_right: float
    closed:      bool


def _curve(x, y, label, falling=True):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{label}: x and y differ in shape {x.shape} and {y.shape}")
    if x.size < 3:
        raise MeasureError(f"{label}: {x.size} points, a transfer curve needs at least 3")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{label}: a value is not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0.0):
        raise MeasureError(f"{label}: the swept voltage repeats a value")
    if not falling:
        return x, y
    swing = float(np.ptp(y))
    if swing <= 0.0 or y[0] <= y[-1] or np.max(np.diff(y)) > RISE_LIMIT * swing:
        raise MeasureError(f"{label}: the output does not fall with the input")
    return x, y


def _rotated(x, y, label):
    u = (x - y) / math.sqrt(2.0)
    v = (x + y) / math.sqrt(2.0)
    if u[0] > u[-1]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0.0):
        raise MeasureError(f"{label}: the curve turns back on the 45 degree axis, "
                           "so it is no falling transfer curve")
    return u, v


def butterfly(forward, reverse, tolerance=1e-9):
    """Largest squares of a butterfly, by the rotated-axis method.

    forward is (q, qb) with Q forced and QB read; reverse is (qb, q) with QB
    forced and Q read. Both are plotted with Q on x and QB on y.
    """
    q1, qb1 = _curve(*forward, "forward curve")
    qb2, q2 = _curve(*reverse, "reverse curve")
    u1, v1 = _rotated(q1, qb1, "forward curve")
    u2, v2 = _rotated(q2, qb2, "reverse curve")

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not low < high:
        raise MeasureError("the two transfer curves share no span on the 45 degree axis")
    grid = np.union1d(u1[(u1 >= low) & (u1 <= high)], u2[(u2 >= low) & (u2 <= high)])
    grid = np.union1d(grid, [low, high])
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)
    sign = np.where(gap > tolerance, 1, np.where(gap < -tolerance, -1, 0))

    # Metastable crossings: the forward curve passes from above to below.
    # With more than one, a third stable state sits between them, and the
    # eyes of the two data states are the outer lobes.
    signed = np.flatnonzero(sign)
    falls = [(a, b) for a, b in zip(signed[:-1], signed[1:]) if sign[a] > 0 and sign[b] < 0]
    if not falls:
        return Butterfly(snm=0.0, upper_left=0.0, lower_right=0.0, closed=True)
    last_above, first_below = falls[0][0], falls[-1][1]

    start = last_above
    while start > 0 and sign[start - 1] > 0:
        start -= 1
    end = first_below
    while end < len(sign) - 1 and sign[end + 1] < 0:
        end += 1
    upper_left = float(np.max(gap[start:last_above + 1])) / math.sqrt(2.0)
    lower_right = float(np.max(-gap[first_below:end + 1])) / math.sqrt(2.0)
    return Butterfly(snm=min(upper_left, lower_right), upper_left=upper_left,
                     lower_right=lower_right, closed=False)


# ----------------------------------------------------------------------------
#  N-curve
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class NCurve:
    stable_low:  float
    unstable:    float
    stable_high: float
    wti:         float
    wtv:         float
    sinm:        float
    svnm:        float


def _zero_crossings(v, i, tolerance):
    """Zero crossings of i(v) as (voltage, slope sign), in sweep order."""
    sign = np.where(i > tolerance, 1, np.where(i < -tolerance, -1, 0))
    crossings = []
    signed = np.flatnonzero(sign)
    if signed.size == 0:
        return crossings
    # A sweep that ends on zero current ends on a crossing
    if signed[0] > 0:
        crossings.append((float(v[0]), int(sign[signed[0]])))
    for a, b in zip(signed[:-1], signed[1:]):
        if sign[a] == sign[b]:
            continue
        if b == a + 1:
            at = v[a] - i[a] * (v[b] - v[a]) / (i[b] - i[a])
        else:
            at = 0.5 * (v[a + 1] + v[b - 1])
        crossings.append((float(at), int(sign[b])))
    if signed[-1] < len(sign) - 1:
        crossings.append((float(v[-1]), -int(sign[signed[-1]])))
    return crossings


def ncurve(v, i, tolerance=1e-12):
    """Figures of an N-curve: v the forced node, i the current driven into it.

    The curve must cross zero three times, stable (rising), unstable (falling)
    and stable again, in the order of rising v.
    """
    v, i = _curve(v, i, "N-curve", falling=False)
    crossings = _zero_crossings(v, i, tolerance)
    slopes = [slope for _, slope in crossings]
    if slopes != [1, -1, 1]:
        described = ", ".join(f"{'rising' if s > 0 else 'falling'} at {at:.4f} V" for at, s in crossings)
        raise MeasureError(f"N-curve crosses zero {len(crossings)} times ({described or 'never'}); "
                           "it needs a rising, a falling and a rising crossing")
    (low, _), (middle, _), (high, _) = crossings
    read_lobe = (v >= low) & (v <= middle)
    write_lobe = (v >= middle) & (v <= high)
    return NCurve(stable_low=low, unstable=middle, stable_high=high,
                  wti=float(max(0.0, -np.min(i[write_lobe]))) if write_lobe.any() else 0.0,
                  wtv=high - middle,
                  sinm=float(max(0.0, np.max(i[read_lobe]))) if read_lobe.any() else 0.0,
                  svnm=middle - low)


# ----------------------------------------------------------------------------
#  Crossing of two nodes
# ----------------------------------------------------------------------------

def crossing(x, first, second):
    """Swept value where first and second cross, in the order of the sweep.

    The two nodes must cross exactly once; a sweep that never trips, or a
    difference that changes sign more than once, is refused.
    """
    x = np.asarray(x, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if x.ndim != 1 or not x.shape == first.shape == second.shape or x.size < 3:
        raise MeasureError(f"crossing: {x.size}, {first.size} and {second.size} values, "
                           "three equal lengths of at least 3 needed")
    gap = first - second
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(gap))):
        raise MeasureError("crossing: a value is not finite")
    step = np.diff(x)
    if not (np.all(step > 0.0) or np.all(step < 0.0)):
        raise MeasureError("crossing: the swept value does not move one way")
    signs = np.sign(gap)
    signed = np.flatnonzero(signs)
    changes = [(a, b) for a, b in zip(signed[:-1], signed[1:]) if signs[a] != signs[b]]
    if signs[0] == 0:
        raise MeasureError("crossing: the nodes start equal")
    if not changes:
        raise MeasureError("crossing: the nodes never cross")
    if len(changes) > 1:
        raise MeasureError(f"crossing: the nodes cross {len(changes)} times")
    a, b = changes[0]
    return float(x[a] - gap[a] * (x[b] - x[a]) / (gap[b] - gap[a]))


# ----------------------------------------------------------------------------
#  Drift over temperature
# ----------------------------------------------------------------------------

def drift_pct(cold, hot):
    """Change of a margin from cold to hot, in percent of its cold value."""
    if not (math.isfinite(cold) and math.isfinite(hot)):
        raise MeasureError(f"margins {cold} and {hot} are not both finite")
    if cold <= 0.0:
        raise MeasureError(f"the margin at the cold end is {cold:g}, so no drift relative to it exists")
    return 100.0 * abs(cold - hot) / cold


# ----------------------------------------------------------------------------
#  Transient waveforms
# ----------------------------------------------------------------------------

def read_transient(path, names, stop_ns, tolerance_ns=0.01):
    """Columns of a transient wrdata file, with time in ns, that reach stop_ns."""
    table = read_columns(path, ["time", *names])
    time = 1e9 * table.pop("time")
    step = np.diff(time)
    if np.any(step < 0.0):
        raise MeasureError(f"{path}: time falls from one row to the next")
    # ngspice repeats a timepoint at some breakpoints; the later row is kept.
    keep = np.append(step > 0.0, True)
    time = time[keep]
    table = {name: values[keep] for name, values in table.items()}
    if time[-1] < stop_ns - tolerance_ns:
        raise MeasureError(f"{path}: the transient stopped at {time[-1]:.3f} ns, before {stop_ns:g} ns")
    return time, table


def crossing_time(time, wave, level, rising, after=-math.inf):
    """First instant after `after` at which wave passes level upward (rising) or downward."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError(f"crossing time: {time.size} times for {wave.size} values")
    above = wave >= level if rising else wave <= level
    for index in range(1, time.size):
        if time[index] <= after or not above[index] or above[index - 1]:
            continue
        t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at > after:
            return float(at)
    edge = "rises through" if rising else "falls through"
    raise MeasureError(f"the waveform never {edge} {level:.4g} after {after:.4g}")


def write_delay(time, word, node, vdd, start):
    """Time from the word line at half supply, rising after start, to node rising to 90% of it."""
    trigger = crossing_time(time, word, 0.5 * vdd, rising=True, after=start)
    return crossing_time(time, node, 0.9 * vdd, rising=True, after=trigger) - trigger


# ----------------------------------------------------------------------------
#  Half-select disturbance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Disturbance:
    disturbed: int
    least:     float
    cases:     tuple


def disturbance(time, gaps, windows, expected, half):
    """Cells whose data differs from the expected at the end of each case.

    gaps maps a cell to its Q - QB over time; windows holds the start,
    sampling and end instants of each case, expected the data of every cell
    after it (None where never written), and half the cells that it
    half-selects. A gap of exactly zero at the sampling instant decides no
    value, so it counts as disturbed. The least |Q - QB| is taken over the
    half-selected cells whose data was known before the case.
    """
    if not (len(windows) == len(expected) == len(half)):
        raise MeasureError(f"{len(windows)} windows, {len(expected)} expectations and {len(half)} "
                           "half-selected lists do not match")
    if not windows:
        raise MeasureError("no cases to judge")
    time = np.asarray(time, dtype=float)
    if time[-1] < windows[-1][2] - 1e-6 or time[0] > windows[0][0] + 1e-6:
        raise MeasureError(f"the waveforms cover {time[0]:g} to {time[-1]:g}, not every case")
    disturbed, least, cases = 0, math.inf, []
    previous = {cell: None for cell in gaps}
    for (start, sample, end), after, selected_half in zip(windows, expected, half):
        flipped = []
        for cell, bit in after.items():
            if bit is None:
                continue
            if cell not in gaps:
                raise MeasureError(f"no waveform of cell {cell}")
            value = float(np.interp(sample, time, gaps[cell]))
            if value == 0.0 or (value > 0.0) != bool(bit):
                flipped.append(cell)
        inside = (time >= start) & (time <= end)
        for cell in selected_half:
            if previous.get(cell) is None:
                continue
            least = min(least, float(np.min(np.abs(np.asarray(gaps[cell])[inside]))))
        disturbed += len(flipped)
        cases.append(tuple(flipped))
        previous = after
    if not math.isfinite(least):
        raise MeasureError("no case half-selects a cell of known data")
    return Disturbance(disturbed=disturbed, least=least, cases=tuple(cases))


# ----------------------------------------------------------------------------
#  Read-back of a pattern
# ----------------------------------------------------------------------------

# A bit reads back as the sign of BL - BLB at the sense instant, and counts as
# an error when the split in the expected direction is under this.
SPLIT_LIMIT = 0.050


@dataclass(frozen=True)
class Readback:
    lines:  tuple
    errors: int
    least:  float


def decode_reads(time, splits, instants, expected):
    """Bits read back and their errors.

    splits holds BL - BLB of each column over time, instants the sense time of
    each read, expected the bits each read should give, column 0 first. The
    least split is taken in the expected direction, so a bit of the wrong sign
    gives a negative one.
    """
    if len(instants) != len(expected):
        raise MeasureError(f"{len(instants)} reads and {len(expected)} expected rows")
    if not instants:
        raise MeasureError("no reads to decode")
    time = np.asarray(time, dtype=float)
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasureError(f"a sense instant lies outside the waveforms, {time[0]:g} to {time[-1]:g}")
    lines, errors, least = [], 0, math.inf
    for instant, (row, bits) in zip(instants, expected):
        if len(bits) != len(splits):
            raise MeasureError(f"row {row} expects {len(bits)} bits from {len(splits)} columns")
        read = ""
        for column, bit in enumerate(bits):
            if bit not in "01":
                raise MeasureError(f"row {row}, column {column} is read before it was written")
            split = float(np.interp(instant, time, splits[column]))
            read += "1" if split > 0.0 else "0" if split < 0.0 else "x"
            directed = split if bit == "1" else -split
            least = min(least, directed)
            if directed < SPLIT_LIMIT:
                errors += 1
        lines.append(f"{row} {read}")
    return Readback(lines=tuple(lines), errors=errors, least=least)
