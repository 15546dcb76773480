# ============================================================================
#  equations.py   cell margins predicted from the device model
# ============================================================================

from dataclasses import dataclass, replace

import numpy as np

from cutmargin import CutmarginError
from cutmargin.measure import MeasureError, butterfly, ncurve
from cutmargin.spread import Part

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
VTC_POINTS = 301
BISECTIONS = 40
PATH_POINTS = 1001
DRV_COARSE = 0.100
DRV_STEP = 0.010
DRV_LOWEST = 0.020


class ModelLimit(CutmarginError):
    """A figure that the model of a given size cannot give, as a closed lobe."""


# ----------------------------------------------------------------------------
#  Devices of a cell at one corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    w:      float
    l:      float
    shift:  float = 0.0


class Circuit:
    """A cell's devices with sizes, and the model tables of one corner."""

    def __init__(self, cell, sizes, tables):
        self.cell = cell
        self.tables = tables
        self.devices = {}
        for name, device in cell.devices.items():
            if device["type"] not in tables:
                raise CutmarginError(f"no calibrated model of {device['type']}")
            w, l = sizes[name]
            self.devices[name] = Device(name, device["type"], device["d"], device["g"], device["s"], device["b"],
                                        w, l)

    def shifted(self, name, shift):
        return self.with_shifts({name: shift})

    def with_shifts(self, shifts):
        """The circuit with the threshold of each named device raised by its shift in V."""
        unknown = [name for name in shifts if name not in self.devices]
        if unknown:
            raise CutmarginError(f"no device {unknown[0]} in {self.cell.name}")
        other = Circuit.__new__(Circuit)
        other.cell, other.tables = self.cell, self.tables
        other.devices = dict(self.devices)
        for name, shift in shifts.items():
            other.devices[name] = replace(self.devices[name], shift=shift)
        return other

    def current(self, device, v_drain, v_gate, v_source, v_body):
        """Channel current from drain to source of an NMOS, or source to drain of a PMOS."""
        table = self.tables[device.kind]
        if device.kind == NMOS:
            return table.current(device.w, device.l, v_gate - v_source - device.shift, v_drain - v_source,
                                 v_source - v_body)
        return table.current(device.w, device.l, v_source - v_gate - device.shift, v_source - v_drain,
                             v_body - v_source)

    def junctions(self, node, v_node, levels):
        """Current into node through the junctions of every diffusion on it to its body."""
        total = np.zeros_like(np.asarray(v_node, dtype=float))
        for device in self.devices.values():
            count = (device.drain == node) + (device.source == node)
            if count:
                conductance = self.tables[device.kind].junction(device.w, device.l)
                total = total - count * conductance * (v_node - levels[device.body])
        return total


def bisect(residual, low, high, count=BISECTIONS):
    """Root of residual(v), falling in v, between low and high (arrays)."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    for _ in range(count):
        middle = 0.5 * (low + high)
        above = residual(middle) > 0.0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
#  Node currents
# ----------------------------------------------------------------------------

def _roles(circuit):
    cell = circuit.cell
    storage = cell.roles["storage"]
    return storage, cell.supply, cell.ground


def _path_current(circuit, devices, levels, node, v_node):
    """Current into node through a chain of NMOS devices from a driven line."""
    if len(devices) == 1:
        device = devices[0]
        far = device.drain if device.source == node else device.source
        v_far = levels[far]
        v_body = levels[device.body]
        if device.source == node:
            return circuit.current(device, v_far, levels[device.gate], v_node, v_body)
        return -circuit.current(device, v_node, levels[device.gate], v_far, v_body)
    inner, outer = devices
    middle = inner.drain if inner.source == node else inner.source

    def residual(v_middle):
        into = _path_current(circuit, [outer], levels, middle, v_middle)
        out = _path_current(circuit, [inner], {**levels, middle: v_middle}, node, v_node)
        return into - out + circuit.junctions(middle, v_middle, levels)

    v_middle = bisect(residual, np.zeros_like(v_node) - 0.2, np.full_like(v_node, max(levels.values()) + 0.2))
    return _path_current(circuit, [inner], {**levels, middle: v_middle}, node, v_node)


def _paths(circuit, node, levels):
    """Chains of one or two NMOS from a line in levels to node, gates in levels."""
    storage = set(circuit.cell.roles["storage"])
    chains = []
    for device in circuit.devices.values():
        if device.kind != NMOS or node not in (device.drain, device.source) or device.gate in storage:
            continue
        far = device.drain if device.source == node else device.source
        if far in levels:
            chains.append([device])
            continue
        for other in circuit.devices.values():
            if other is device or other.kind != NMOS or far not in (other.drain, other.source):
                continue
            end = other.drain if other.source == far else other.source
            if end in levels:
                chains.append([device, other])
    return chains


def path_table(circuit, node, levels, vdd):
    """Current into node through all its paths, tabulated over the node voltage.

    A two-device path needs a bisection for its middle node inside every step
    of the outer one, so the paths are solved once on a grid and read back by
    interpolation.
    """
    grid = np.linspace(-0.05 * vdd, 1.05 * vdd, PATH_POINTS)
    total = np.zeros_like(grid)
    for chain in _paths(circuit, node, levels):
        total = total + _path_current(circuit, chain, levels, node, grid)
    return grid, total


def node_current(circuit, node, v_node, v_input, levels, vdd, paths=None):
    """Current into a storage node from its inverter, its open paths and its junctions."""
    storage, supply, ground = _roles(circuit)
    other = storage[1] if node == storage[0] else storage[0]
    total = circuit.junctions(node, np.asarray(v_node, dtype=float), levels)
    for device in circuit.devices.values():
        if device.gate == other and node in (device.drain, device.source):
            v_body = levels[device.body]
            if device.kind == PMOS:
                total = total + circuit.current(device, v_node, v_input, vdd, v_body)
            else:
                total = total - circuit.current(device, v_node, v_input, 0.0, v_body)
    if paths is None:
        paths = path_table(circuit, node, levels, vdd)
    return total + np.interp(v_node, *paths)


def mode_levels(cell, mode, vdd):
    """Line voltages of a DC mode: bit lines at VDD, the mode's port open."""
    opened = {"hold": (), "read": cell.roles["read_port"], "write": cell.roles["write_port"]}[mode]
    levels = {line: vdd for line in cell.roles["bit_lines"]}
    for line in cell.roles["word_lines"]:
        levels[line] = vdd if line in opened else 0.0
    levels[cell.supply] = vdd
    levels[cell.ground] = 0.0
    return levels


def vtc(circuit, node, mode, vdd, points=VTC_POINTS):
    """Transfer curve of the inverter that drives node: (input, output)."""
    v_input = np.linspace(0.0, vdd, points)
    levels = mode_levels(circuit.cell, mode, vdd)
    paths = path_table(circuit, node, levels, vdd)

    def residual(v_node):
        return node_current(circuit, node, v_node, v_input, levels, vdd, paths)

    return v_input, bisect(residual, np.zeros(points), np.full(points, vdd))


# ----------------------------------------------------------------------------
#  Static noise margins
# ----------------------------------------------------------------------------

def snm(circuit, mode, vdd):
    """Hold or read butterfly of the model."""
    q_node, qb_node = circuit.cell.roles["storage"]
    q, qb = vtc(circuit, qb_node, mode, vdd)
    qb_in, q_out = vtc(circuit, q_node, mode, vdd)
    return butterfly((q, qb), (qb_in, q_out))


def lobe_parts(circuit, mode, vdd, sigmas):
    """Each butterfly lobe as a part: nominal value and deviation per device at one sigma.

    Central differences are taken at one sigma, because the lobes bend over
    that range and a forward difference doubles their slope.
    """
    nominal = snm(circuit, mode, vdd)
    if nominal.closed:
        raise ModelLimit(f"the model's {mode} butterfly has no two lobes")
    upper, lower = [], []
    for name in sorted(sigmas):
        high = snm(circuit.shifted(name, sigmas[name]), mode, vdd)
        low = snm(circuit.shifted(name, -sigmas[name]), mode, vdd)
        if high.closed or low.closed:
            raise ModelLimit(f"a lobe closes with {name} shifted by {1e3 * sigmas[name]:.1f} mV")
        upper.append((high.upper_left - low.upper_left) / 2.0)
        lower.append((high.lower_right - low.lower_right) / 2.0)
    return Part(nominal.upper_left, tuple(upper)), Part(nominal.lower_right, tuple(lower))


def write_parts(circuit, vdd, sigmas):
    """Each written side's WTI as a part, as lobe_parts does for the lobes."""
    nominal = write_currents(circuit, vdd)
    deviations = ([], [])
    for name in sorted(sigmas):
        high = write_currents(circuit.shifted(name, sigmas[name]), vdd)
        low = write_currents(circuit.shifted(name, -sigmas[name]), vdd)
        for side in range(2):
            deviations[side].append((high[side] - low[side]) / 2.0)
    return tuple(Part(value, tuple(part)) for value, part in zip(nominal, deviations))


# ----------------------------------------------------------------------------
#  Read disturb and write level
# ----------------------------------------------------------------------------

def _pair(circuit, role, node):
    for name in circuit.cell.roles[role]:
        device = circuit.devices[name]
        if node in (device.drain, device.source):
            return device
    raise CutmarginError(f"no {role} device on {node}")


def cell_ratio(circuit, node):
    pull_down = _pair(circuit, "pull_down", node)
    access = _pair(circuit, "read_access", node)
    return (pull_down.w / pull_down.l) / (access.w / access.l)


def write_paths(circuit, node):
    """Paths to node whose every gate is a line of the write port."""
    port = set(circuit.cell.roles["write_port"])
    chains = [chain for chain in _paths(circuit, node, mode_levels(circuit.cell, "write", 1.0))
              if all(device.gate in port for device in chain)]
    if not chains:
        raise CutmarginError(f"no write path to {node}")
    return chains


def pull_up_ratio(circuit, node):
    """Pull-up W/L over the W/L of the write path, a stack counting in series."""
    pull_up = _pair(circuit, "pull_up", node)
    path = sum(1.0 / sum(device.l / device.w for device in chain) for chain in write_paths(circuit, node))
    return (pull_up.w / pull_up.l) / path


def read_disturb(circuit, node, vdd):
    """Rise of a node holding 0 while its read port is open."""
    storage = circuit.cell.roles["storage"]
    other = storage[1] if node == storage[0] else storage[0]
    levels = mode_levels(circuit.cell, "read", vdd)
    levels[other] = vdd
    paths = path_table(circuit, node, levels, vdd)

    def residual(v_node):
        return node_current(circuit, node, v_node, np.full_like(v_node, vdd), levels, vdd, paths)

    return float(bisect(residual, np.zeros(1), np.full(1, vdd))[0])


def _far_line(chain, node):
    inner_far = chain[0].drain if chain[0].source == node else chain[0].source
    if len(chain) == 1:
        return inner_far
    return chain[1].drain if chain[1].source == inner_far else chain[1].source


def write_level(circuit, node, vdd):
    """Level that the write path, its line at 0, holds a node storing 1 at."""
    storage = circuit.cell.roles["storage"]
    other = storage[1] if node == storage[0] else storage[0]
    levels = mode_levels(circuit.cell, "write", vdd)
    lines = {_far_line(chain, node) for chain in write_paths(circuit, node)}
    lines &= set(circuit.cell.roles["bit_lines"])
    if not lines:
        raise CutmarginError(f"no bit line writes {node}")
    for line in lines:
        levels[line] = 0.0
    paths = path_table(circuit, node, levels, vdd)

    def residual(v_node):
        return node_current(circuit, node, v_node, np.zeros_like(v_node), levels, vdd, paths)

    return float(bisect(residual, np.zeros(1), np.full(1, vdd))[0])


# ----------------------------------------------------------------------------
#  Write-trip current and retention
# ----------------------------------------------------------------------------

def write_current(circuit, vdd, points=VTC_POINTS, side=None):
    """Model N-curve with the write port open: WTI, WTV and SINM.

    side names the forced storage node, Q if absent; the other node follows
    its inverter.
    """
    storage = circuit.cell.roles["storage"]
    forced = storage[0] if side is None else side
    if forced not in storage:
        raise CutmarginError(f"{forced} is no storage node of {circuit.cell.name}")
    other = storage[1] if forced == storage[0] else storage[0]
    levels = mode_levels(circuit.cell, "write", vdd)
    v_forced, v_other = vtc(circuit, other, "write", vdd, points)
    current = -node_current(circuit, forced, v_forced, v_other, levels, vdd)
    return ncurve(v_forced, current)


def write_currents(circuit, vdd, points=VTC_POINTS):
    """WTI of each written side, in the order of the storage nodes."""
    return tuple(write_current(circuit, vdd, points, side).wti for side in circuit.cell.roles["storage"])


def drv(circuit, vdd):
    """Lowest supply, scanned down from vdd, at which the hold butterfly has two lobes.

    A coarse scan brackets the closing supply and a fine one resolves it, on
    the premise that a lobe once closed stays closed at lower supplies.
    """
    def is_open(level):
        return not snm(circuit, "hold", level).closed

    def scan(top, step, bottom):
        count = int((top - bottom) / step + 1e-6)
        levels = [round(top - k * step, 6) for k in range(count + 1)]
        return levels if levels[-1] <= bottom + 1e-9 else levels + [bottom]

    if not is_open(vdd):
        raise ModelLimit(f"the model's hold butterfly has no two lobes at {vdd} V")
    top = vdd
    for level in scan(vdd, DRV_COARSE, DRV_LOWEST)[1:]:
        if not is_open(level):
            break
        top = level
    else:
        raise ModelLimit(f"the model keeps two lobes down to {top} V, the lowest scanned")
    for level in scan(top, DRV_STEP, max(DRV_LOWEST, top - DRV_COARSE))[1:]:
        if not is_open(level):
            return top
        top = level
    raise CutmarginError("the fine scan found no closed butterfly where the coarse one did")
