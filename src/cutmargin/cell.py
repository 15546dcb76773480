# ============================================================================
#  cell.py   cell descriptions and sizing files
# ============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from cutmargin import CutmarginError

ROLES = ("storage", "bit_lines", "read_port", "write_port", "word_lines")
DEVICE_TYPES = ("nfet_01v8", "pfet_01v8")


@dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple
    supply:  str
    ground:  str
    devices: dict
    roles:   dict
    path:    Path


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
    return {device: (float(sizes[device]["w"]), float(sizes[device]["l"])) for device in cell.devices}
