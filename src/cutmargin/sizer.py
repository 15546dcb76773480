# ============================================================================
#  sizer.py   smallest cell meeting its margin targets
# ============================================================================

import itertools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cutmargin import CutmarginError
from cutmargin import equations
from cutmargin.cell import Miss, read_toml
from cutmargin.kit import check_kit, select_corners
from cutmargin.measure import MeasureError
from cutmargin.spread import minimum_spread

GROUPS         = ("pull_up", "pull_down", "read_access", "write_access")
COARSE_WIDTHS  = (0.42, 0.63, 0.84, 1.26, 1.68)
SHORT          = 0.15
LONG           = 0.25
ACCESS_LENGTHS = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
GRID           = 0.01
MIN_WIDTH      = 0.42
DIFF_SPACING   = 0.27
GATE_SPACING   = 0.28
FIGURES        = ("hsnm_mv", "rsnm_mv", "hsnm_mc_mv", "rsnm_mc_mv", "wti_ua", "wti_mc_ua", "drv_mv")

# figure under mismatch: mode of its parts, scale from SI units
MISMATCH_FIGURES = {"hsnm_mc_mv": ("hold",  1e3),
                    "rsnm_mc_mv": ("read",  1e3),
                    "wti_mc_ua":  ("write", 1e6)}


@dataclass(frozen=True)
class Target:
    figure:  str
    bound:   str
    limit:   float
    guard:   float
    corners: tuple

    def goal(self):
        return self.limit + self.guard if self.bound == "min" else self.limit - self.guard

    def met(self, value):
        return value >= self.goal() if self.bound == "min" else value <= self.goal()

    def shortfall(self, value):
        """Distance of a value past the goal as a share of the limit, 0 where the goal is met."""
        gap = self.goal() - value if self.bound == "min" else value - self.goal()
        return max(0.0, gap) / self.limit


# ----------------------------------------------------------------------------
#  Specification
# ----------------------------------------------------------------------------

SPEC_KEYS   = ("cell", "kit", "nearest", "targets")
TARGET_KEYS = ("min", "max", "guard", "corners")


def nearest_mode(path):
    """Whether the spec asks for the nearest size when no allowed size meets every target."""
    path = Path(path)
    nearest = read_toml(path, "spec").get("nearest", False)
    if not isinstance(nearest, bool):
        raise CutmarginError(f"{path}: nearest is {nearest!r}, not true or false")
    return nearest


def load_spec(path, cell, corners):
    path = Path(path)
    data = read_toml(path, "spec")
    unknown = [key for key in data if key not in SPEC_KEYS]
    if unknown:
        raise CutmarginError(f"{path}: unknown key '{unknown[0]}'; known are {', '.join(SPEC_KEYS)}")
    nearest_mode(path)
    if "kit" in data:
        try:
            check_kit(data["kit"])
        except CutmarginError as error:
            raise CutmarginError(f"{path}: {error}") from None
    if data.get("cell") != cell.name:
        raise CutmarginError(f"{path}: the spec is for '{data.get('cell')}', not {cell.name}")
    entries = data.get("targets")
    if not isinstance(entries, dict) or not entries:
        raise CutmarginError(f"{path}: no [targets] table")
    targets = []
    for figure, entry in entries.items():
        if figure not in FIGURES:
            raise CutmarginError(f"{path}: unknown figure '{figure}'; known are {', '.join(FIGURES)}")
        if not isinstance(entry, dict):
            raise CutmarginError(f"{path}: target {figure} is no table")
        unknown = [key for key in entry if key not in TARGET_KEYS]
        if unknown:
            raise CutmarginError(f"{path}: target {figure} has an unknown key '{unknown[0]}'; "
                                 f"known are {', '.join(TARGET_KEYS)}")
        bounds = [key for key in ("min", "max") if key in entry]
        if len(bounds) != 1:
            raise CutmarginError(f"{path}: target {figure} needs one of min or max")
        limit, guard = entry[bounds[0]], entry.get("guard")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (limit, guard)) \
                or guard < 0:
            raise CutmarginError(f"{path}: target {figure} needs a number and a guard of 0 or more")
        if limit <= 0:
            raise CutmarginError(f"{path}: target {figure} is {limit:g}, and a margin target must be above 0")
        names = entry.get("corners", [corner.name for corner in corners])
        try:
            chosen = tuple(select_corners(corners, names))
        except CutmarginError as error:
            raise CutmarginError(f"{path}: target {figure}: {error}") from None
        targets.append(Target(figure, bounds[0], float(limit), float(guard), chosen))
    return targets


# ----------------------------------------------------------------------------
#  Predictions
# ----------------------------------------------------------------------------

class Predictor:
    """Model figures of a cell, remembered by sizes and corner."""

    def __init__(self, cell, tables, sigma_vt):
        self.cell = cell
        self.tables = tables
        self.sigma_vt = sigma_vt
        self._memory = {}

    def circuit(self, sizes, corner):
        return equations.Circuit(self.cell, sizes, self.tables(corner.name))

    def value(self, figure, sizes, corner):
        key = (figure, corner.name, tuple(sorted(sizes.items())))
        if key not in self._memory:
            self._memory[key] = self._compute(figure, sizes, corner)
        return self._memory[key]

    def _compute(self, figure, sizes, corner):
        circuit = self.circuit(sizes, corner)
        if figure == "hsnm_mv":
            return 1e3 * equations.snm(circuit, "hold", corner.vdd).snm
        if figure == "rsnm_mv":
            return 1e3 * equations.snm(circuit, "read", corner.vdd).snm
        if figure == "wti_ua":
            return 1e6 * min(equations.write_currents(circuit, corner.vdd))
        if figure == "drv_mv":
            return 1e3 * equations.drv(circuit, corner.vdd)
        if figure in MISMATCH_FIGURES:
            return MISMATCH_FIGURES[figure][1] * self.spread(figure, sizes, corner).quantile
        raise CutmarginError(f"no prediction of {figure}")

    def sigmas(self, sizes):
        return {name: self.sigma_vt(device["type"], *sizes[name]) for name, device in self.cell.devices.items()}

    def spread(self, figure, sizes, corner):
        """Mismatch spread of a figure in SI units, its 40-sample statistic's 1% quantile with it."""
        key = ("spread", figure, corner.name, tuple(sorted(sizes.items())))
        if key not in self._memory:
            circuit = self.circuit(sizes, corner)
            mode = MISMATCH_FIGURES[figure][0]
            if mode == "write":
                parts = equations.write_parts(circuit, corner.vdd, self.sigmas(sizes))
            else:
                parts = equations.lobe_parts(circuit, mode, corner.vdd, self.sigmas(sizes))
            self._memory[key] = minimum_spread(*parts)
        return self._memory[key]

    def sigma_hsnm(self, sizes, corner):
        return 1e3 * self.spread("hsnm_mc_mv", sizes, corner).sigma


# ----------------------------------------------------------------------------
#  Search
# ----------------------------------------------------------------------------

def groups(cell):
    """Devices sized together: each role's devices, a device in its first role only."""
    taken, result = set(), []
    for role in GROUPS:
        members = tuple(name for name in cell.roles.get(role, ()) if name not in taken)
        if members:
            result.append((role, members))
            taken.update(members)
    loose = set(cell.devices) - taken
    if loose:
        raise CutmarginError(f"{cell.path}: devices in no sized role: {', '.join(sorted(loose))}")
    return result


def area(sizes):
    """Area estimate in um2: each device with its share of diffusion and gate spacing."""
    return sum((w + DIFF_SPACING) * (l + GATE_SPACING) for w, l in sizes.values())


def expand(grouping, choice):
    return {name: size for (_, members), size in zip(grouping, choice) for name in members}


class Search:
    def __init__(self, targets, predictor):
        self.targets = targets
        self.predictor = predictor
        pairs = [(target, corner) for target in targets for corner in target.corners]
        self.orders = ([pair for pair in pairs if pair[0].figure not in MISMATCH_FIGURES],
                       [pair for pair in pairs if pair[0].figure in MISMATCH_FIGURES])
        self.evaluated = 0

    def met(self, target, sizes, corner):
        """A figure the model cannot give, such as the WTI of a cell that
        writes itself, counts as a target not met."""
        try:
            return target.met(self.predictor.value(target.figure, sizes, corner))
        except (MeasureError, equations.ModelLimit):
            return False

    def feasible(self, sizes):
        """All targets met; the pair that failed last is tried first next time.

        A figure under mismatch costs twenty model butterflies, so the nominal
        figures are always tried first.
        """
        self.evaluated += 1
        for order in self.orders:
            for index, (target, corner) in enumerate(order):
                if not self.met(target, sizes, corner):
                    order.insert(0, order.pop(index))
                    return False
        return True

    def shortfall(self, target, sizes, corner):
        try:
            return target.shortfall(self.predictor.value(target.figure, sizes, corner))
        except (MeasureError, equations.ModelLimit):
            return math.inf

    def worst_shortfall(self, sizes, beaten=math.inf):
        """Greatest shortfall of a candidate, or the first that reaches beaten.

        A candidate stops at the first shortfall that reaches beaten, since
        it can no longer be nearer than the one that set it; that pair is
        tried first next time.
        """
        self.evaluated += 1
        greatest = 0.0
        for order in self.orders:
            for index, (target, corner) in enumerate(order):
                greatest = max(greatest, self.shortfall(target, sizes, corner))
                if greatest >= beaten:
                    order.insert(0, order.pop(index))
                    return greatest
        return greatest

    def misses(self, sizes):
        """Targets not met at the sizes, each at its worst corner with every corner it misses."""
        found = []
        for target in self.targets:
            corners = tuple(corner.name for corner in target.corners if not self.met(target, sizes, corner))
            if corners:
                value, corner = self.worst(sizes, [target])[target.figure]
                found.append(Miss(target.figure, value, corner, target.goal(), corners))
        return found

    def worst(self, sizes, targets=None):
        result = {}
        for target in self.targets if targets is None else targets:
            values = [(self.predictor.value(target.figure, sizes, corner), corner.name)
                      for corner in target.corners]
            result[target.figure] = min(values) if target.bound == "min" else max(values)
        return result


def group_options(role):
    """Coarse sizes of a group: the calibrated widths at the shortest length,
    and a minimum-width device at the long length standing for a weakened one.
    A read access may also grow in length, which raises the cell ratio. In a
    6T cell the same access writes, so there the longer access also costs
    write-ability."""
    options = [(w, SHORT) for w in COARSE_WIDTHS] + [(MIN_WIDTH, LONG)]
    if role == "read_access":
        options += [(MIN_WIDTH, l) for l in ACCESS_LENGTHS if l not in (SHORT, LONG)]
    return options


def _shrink(search, grouping, current, index, axis):
    """Smallest width (axis 0) or length (axis 1) on the fine grid that keeps every target."""
    size = current[index]
    floor = MIN_WIDTH if axis == 0 else SHORT
    low, high = 0, int(round((size[axis] - floor) / GRID))
    while low < high:
        middle = (low + high) // 2
        trial = list(current)
        changed = list(size)
        changed[axis] = round(floor + middle * GRID, 2)
        trial[index] = tuple(changed)
        if search.feasible(expand(grouping, trial)):
            high = middle
        else:
            low = middle + 1
    return round(floor + low * GRID, 2)


def reached(search, target, sizes, corner):
    try:
        return f"{search.predictor.value(target.figure, sizes, corner):.1f}"
    except (MeasureError, equations.ModelLimit) as error:
        return f"no figure, {error}"


def unreachable(search, targets, largest):
    missed = sorted({f"{target.figure} at {corner.name} (needs {target.bound} {target.goal():g}, "
                     f"reaches {reached(search, target, largest, corner)})"
                     for target in targets for corner in target.corners
                     if not search.met(target, largest, corner)})
    return CutmarginError("no allowed size meets every target; at the largest: " + "; ".join(missed))


def nearest(search, grouping, choices):
    """The nearest size is the candidate whose greatest shortfall past a goal,
    divided by that target's limit, is least; of equals the first in area order wins."""
    best, least = None, math.inf
    for choice in choices:
        shortfall = search.worst_shortfall(expand(grouping, choice), least)
        if shortfall < least:
            best, least = choice, shortfall
    return best, least


def size(cell, targets, predictor, nearest_size=False):
    """Smallest-area coarse choice that meets every target, then shrunk on the fine grid.

    Where no choice meets every target and the spec asks for the nearest
    size, the nearest coarse choice is returned unshrunk, with the targets
    it misses. The misses are None where the spec does not ask.
    """
    grouping = groups(cell)
    search = Search(targets, predictor)
    choices = sorted(itertools.product(*(group_options(role) for role, _ in grouping)),
                     key=lambda choice: (area(expand(grouping, choice)), choice))
    start = next((choice for choice in choices if search.feasible(expand(grouping, choice))), None)
    if start is None:
        if not nearest_size:
            raise unreachable(search, targets, expand(grouping, choices[-1]))
        choice, shortfall = nearest(search, grouping, choices)
        if not math.isfinite(shortfall):
            raise unreachable(search, targets, expand(grouping, choices[-1]))
        sizes = expand(grouping, choice)
        return sizes, search.worst(sizes), search.evaluated, search.misses(sizes)

    # Shrink widths, then read access lengths
    current = list(start)
    changed = True
    while changed:
        changed = False
        for index, (w, l) in enumerate(current):
            narrowest = _shrink(search, grouping, current, index, 0)
            if narrowest < w - 1e-9:
                current[index] = (narrowest, l)
                changed = True
            if grouping[index][0] == "read_access" and l > SHORT + 1e-9:
                shortest = _shrink(search, grouping, current, index, 1)
                if shortest < l - 1e-9:
                    current[index] = (current[index][0], shortest)
                    changed = True
    sizes = expand(grouping, current)
    if not search.feasible(sizes):
        raise CutmarginError("the shrunk sizes lost a target; the search is inconsistent")
    return sizes, search.worst(sizes), search.evaluated, [] if nearest_size else None


# ----------------------------------------------------------------------------
#  Sizing file
# ----------------------------------------------------------------------------

RULE = "# " + "=" * 76
SECTION = "# " + "-" * 76


def sizing_text(cell, sizes, spec_path, targets, worst, misses=None):
    width = max(len(name) for name in cell.devices)
    lines = [RULE, f"#  {cell.name}.toml   device sizes of the {cell.name} bit cell", RULE, "",
             f"# Written by cutmargin size from {spec_path}. Change the spec and run",
             "# the sizer again rather than editing this file.", "",
             f'cell      = "{cell.name}"',
             'generator = "cutmargin size"',
             f'spec      = "{spec_path}"',
             'unit      = "um"']
    if misses is not None:
        lines.append("nearest   = true")
    lines += ["", SECTION, "#  Devices", SECTION, "", "[devices]"]
    for name in cell.devices:
        w, l = sizes[name]
        lines.append(f"{name:<{width}} = {{ w = {w:.2f}, l = {l:.2f} }}")
    lines += ["", SECTION, "#  Predicted margins at the worst corner", SECTION, "", "[predicted]"]
    figure_width = max(len(target.figure) for target in targets)
    for target in targets:
        value, corner = worst[target.figure]
        lines.append(f'{target.figure:<{figure_width}} = {{ value = {value:.1f}, corner = "{corner}", '
                     f'{target.bound} = {target.limit:g}, guard = {target.guard:g} }}')
    if misses is not None:
        lines += ["", SECTION, "#  Targets missed", SECTION, "", "[misses]"]
        if not misses:
            lines.append("# Every target is met at these sizes.")
        for miss in misses:
            corners = ", ".join(f'"{name}"' for name in miss.corners)
            lines.append(f'{miss.figure:<{figure_width}} = {{ value = {miss.value:.1f}, corner = "{miss.corner}", '
                         f'goal = {miss.goal:g}, corners = [{corners}] }}')
    return "\n".join(lines) + "\n"


def write_sizing(path, text):
    """Write through a temporary name, so an interrupted run keeps the old file."""
    path = Path(path)
    tomllib.loads(text)
    scratch = path.with_name(path.name + ".part")
    scratch.write_text(text)
    scratch.replace(path)
