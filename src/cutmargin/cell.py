# ============================================================================
#  cell.py   cell descriptions and sizing files
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cutmargin import CutmarginError

ROLES = ("storage", "bit_lines", "read_port", "write_port", "word_lines")
DEVICE_TYPES = ("nfet_01v8", "pfet_01v8")

# A sizing file prints each prediction to 0.1, so a miss may print on its goal.
PRINTED = 0.05


@dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple
    supply:  str
    ground:  str
    devices: dict
    roles:   dict
    path:    Path


@dataclass(frozen=True)
class Margin:
    figure: str
    value:  float
    corner: str
    bound:  str
    limit:  float
    guard:  float

    def goal(self):
        return self.limit + self.guard if self.bound == "min" else self.limit - self.guard

    def past(self):
        """How far the value lies past the goal, negative where the goal is met."""
        return self.goal() - self.value if self.bound == "min" else self.value - self.goal()


@dataclass(frozen=True)
class Miss:
    figure:  str
    value:   float
    corner:  str
    goal:    float
    corners: tuple


def read_toml(path, kind="file"):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CutmarginError(f"{path}: no such {kind}") from None
    except tomllib.TOMLDecodeError as error:
        raise CutmarginError(f"{path}: not valid TOML ({error})") from None


# ----------------------------------------------------------------------------
#  Cell description
# ----------------------------------------------------------------------------

def load_cell(path):
    path = Path(path)
    data = read_toml(path)
    try:
        name = data["name"]
        ports = tuple(data["ports"])
        supply, ground = data["supply"], data["ground"]
        devices = dict(data["devices"])
        roles = {key: tuple(value) for key, value in data["roles"].items()}
    except (KeyError, TypeError) as error:
        raise CutmarginError(f"{path}: missing or malformed entry {error}") from None
    for key in ROLES:
        if key not in roles:
            raise CutmarginError(f"{path}: no role '{key}'")
    for key in (supply, ground, *roles["bit_lines"], *roles["word_lines"]):
        if key not in ports:
            raise CutmarginError(f"{path}: '{key}' is not a port")
    for key in (*roles["read_port"], *roles["write_port"]):
        if key not in roles["word_lines"]:
            raise CutmarginError(f"{path}: port line '{key}' is not a word line")
    if len(roles["storage"]) != 2:
        raise CutmarginError(f"{path}: storage names {len(roles['storage'])} nodes, not 2")
    for device, terminals in devices.items():
        if terminals.get("type") not in DEVICE_TYPES:
            raise CutmarginError(f"{path}: device {device} has no known type")
        if any(terminals.get(pin) is None for pin in "dgsb"):
            raise CutmarginError(f"{path}: device {device} lacks a terminal")
    return Cell(name, ports, supply, ground, devices, roles, path)


# ----------------------------------------------------------------------------
#  Sizing file
# ----------------------------------------------------------------------------

def load_sizing(path, cell):
    path = Path(path)
    data = read_toml(path)
    if data.get("cell") != cell.name:
        raise CutmarginError(f"{path}: sizes are for '{data.get('cell')}', not {cell.name}")
    sizes = data.get("devices", {})
    for device in cell.devices:
        entry = sizes.get(device)
        if not isinstance(entry, dict) or not all(isinstance(entry.get(k), (int, float)) for k in "wl"):
            raise CutmarginError(f"{path}: no w and l for device {device}")
    extra = set(sizes) - set(cell.devices)
    if extra:
        raise CutmarginError(f"{path}: devices not in the cell: {', '.join(sorted(extra))}")
    sizing_misses(path, data)
    return {device: (float(sizes[device]["w"]), float(sizes[device]["l"])) for device in cell.devices}


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def sizing_misses(path, data):
    """Targets missed at the nearest size, or None where the sizes meet every target.

    A file of the nearest size holds a [misses] table, empty where nothing
    is missed, and any other file holds none.
    """
    nearest = data.get("nearest", False)
    if not isinstance(nearest, bool):
        raise CutmarginError(f"{path}: nearest is {nearest!r}, not true or false")
    table = data.get("misses")
    if not nearest:
        if table is not None:
            raise CutmarginError(f"{path}: a [misses] table in sizes that are not the nearest size")
        return None
    if not isinstance(table, dict):
        raise CutmarginError(f"{path}: no [misses] table, which the nearest size must have")
    misses = {}
    for figure, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"value", "corner", "goal", "corners"} \
                or not finite(entry["value"]) or not finite(entry["goal"]) or not isinstance(entry["corner"], str) \
                or not isinstance(entry["corners"], list) or entry["corner"] not in entry["corners"] \
                or not all(isinstance(name, str) for name in entry["corners"]):
            raise CutmarginError(f"{path}: garbled miss {figure}; a miss has a value, its corner, the goal "
                                 "and every corner missed")
        misses[figure] = Miss(figure, float(entry["value"]), entry["corner"], float(entry["goal"]),
                              tuple(entry["corners"]))
    return misses


def load_margins(path, cell):
    """Predicted margins of a sizing file, and its misses, which must agree with them.

    The misses are None where the file is not of the nearest size.
    """
    path = Path(path)
    load_sizing(path, cell)
    data = read_toml(path)
    table = data.get("predicted")
    if not isinstance(table, dict) or not table:
        raise CutmarginError(f"{path}: no [predicted] table")
    margins = {}
    for figure, entry in table.items():
        bounds = [key for key in ("min", "max") if isinstance(entry, dict) and key in entry]
        if len(bounds) != 1 or set(entry) != {"value", "corner", bounds[0], "guard"} \
                or not all(finite(entry[key]) for key in ("value", bounds[0], "guard")) \
                or not isinstance(entry["corner"], str):
            raise CutmarginError(f"{path}: garbled prediction {figure}")
        margins[figure] = Margin(figure, float(entry["value"]), entry["corner"], bounds[0],
                                 float(entry[bounds[0]]), float(entry["guard"]))
    misses = sizing_misses(path, data)
    for margin in margins.values():
        if margin.past() > PRINTED and margin.figure not in (misses or {}):
            raise CutmarginError(f"{path}: {margin.figure} misses its goal of {margin.goal():g}, "
                                 "and no [misses] entry names it")
    for miss in (misses or {}).values():
        margin = margins.get(miss.figure)
        if margin is None or margin.past() < -PRINTED or (miss.value, miss.corner) != (margin.value, margin.corner) \
                or not math.isclose(miss.goal, margin.goal(), rel_tol=1e-9):
            raise CutmarginError(f"{path}: the miss of {miss.figure} differs from its prediction")
    return margins, misses
