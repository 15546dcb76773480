# ============================================================================
#  bench.py   signoff command benches of a bit cell
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError
from cutmargin.cell import load_cell
from cutmargin.measure import MeasureError, butterfly, crossing, drift_pct, ncurve, read_columns, read_point
from cutmargin.spice import expose_nodes, logical_lines, run_ngspice

SWEEP_POINTS  = 1800
REPEAT_LIMIT  = 1e-6
LEVEL_LIMIT   = 1e-6
SUPPLY_LIMIT  = 1e-3
DRV_STEP      = 0.010
DRV_COARSE    = 0.100
DRV_LOWEST    = 0.050
DRV_POINTS    = 400
HOLD_NS       = 100000.0
RAMP_NS       = 1000.0
EDGE_NS       = 0.1
TRAN_MAX_NS   = 20.0
STEP_CEILING  = 8
SWEEP_SCALE   = "v-sweep"
HELD_SHARE    = 0.5
LEAK_GMIN     = 1e-15

# Mode of the lines in each testbench. The retention testbench starts in
# hold and opens the write port for its writes.
MODES = {"hsnm": "hold", "rsnm": "read", "ncurve": "write", "wtrip": "write", "drv": "hold",
         "retention": "retention", "drift": "hold", "iread": "read", "leak": "hold"}
SNM_STEMS = {"hold": "hsnm", "read": "rsnm"}

# Levels a line source may take, in units of the supply; the held supply of
# the retention testbench lies between 0 and VDD.
LEVEL_NAMES = {"{vdd}": 1.0, "{vhold}": 0.5}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CutmarginError(f"not set: {', '.join(missing)}; run under signoff")
    return {name: os.environ[name] for name in names}


def signoff_inputs():
    """Run folder, model header, cell netlist text and supply that signoff gives."""
    env = _environment()
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise CutmarginError(f"SIGNOFF_VDD is no number: {env['SIGNOFF_VDD']}") from None
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise CutmarginError(f"{env['SIGNOFF_NETLIST']}: cannot read the netlist ({error.strerror})") from None
    return Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], netlist, vdd


# ----------------------------------------------------------------------------
#  Line levels
# ----------------------------------------------------------------------------

def line_levels(cell, mode, vdd):
    """Voltage of every non-supply port in a DC mode of the cell."""
    opened = {"hold": (), "read": cell.roles["read_port"], "write": cell.roles["write_port"]}[mode]
    levels = {}
    for port in cell.ports:
        if port in (cell.supply, cell.ground):
            continue
        if port in cell.roles["bit_lines"]:
            levels[port] = vdd
        elif port in cell.roles["word_lines"]:
            levels[port] = vdd if port in opened else 0.0
        else:
            raise CutmarginError(f"{cell.path}: port {port} has no role for mode {mode}")
    return levels


def same_sweep(first, second, limit=REPEAT_LIMIT):
    """Fail unless two runs of one sweep agree within limit volts."""
    for name in first:
        a, b = first[name], second.get(name)
        if b is None or a.shape != b.shape:
            raise CutmarginError(f"repeated sweep differs in length of {name}")
        worst = float(abs(a - b).max())
        if worst > limit:
            raise CutmarginError(f"repeated sweep differs by {1e3 * worst:.3f} mV in {name}; "
                                 "the cell changed between sweeps")


# ----------------------------------------------------------------------------
#  Line sources of a netlisted testbench
# ----------------------------------------------------------------------------

def node_cell_name(cell):
    return f"{cell.name}_nodes"


def _time(token, source):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)", token)
    if not found or found.group(2).lower() not in SCALES:
        raise CutmarginError(f"{source}: '{token}' is no time")
    return float(found.group(1)) * SCALES[found.group(2).lower()]


def _level(token, source, name):
    if token.lower() in LEVEL_NAMES:
        return LEVEL_NAMES[token.lower()]
    try:
        value = float(token)
    except ValueError:
        raise CutmarginError(f"{source}: source {name} has the level '{token}', "
                             "neither {vdd} nor 0") from None
    if value != 0.0:
        raise CutmarginError(f"{source}: source {name} is fixed at {token} V; a line is at {{vdd}} or 0")
    return 0.0


def source_levels(value, source, name):
    """Levels of a source value in units of the supply, as (time, level) pairs."""
    text = value.strip()
    if text.lower().startswith("pwl"):
        inner = re.fullmatch(r"(?is)pwl\s*\((.*)\)", text)
        tokens = inner.group(1).split() if inner else []
        if not tokens or len(tokens) % 2:
            raise CutmarginError(f"{source}: source {name} has a garbled PWL '{text}'")
        pairs = [(_time(tokens[k], source), _level(tokens[k + 1], source, name))
                 for k in range(0, len(tokens), 2)]
        times = [time for time, _ in pairs]
        if times[0] != 0.0 or any(b <= a for a, b in zip(times, times[1:])):
            raise CutmarginError(f"{source}: source {name} has PWL times that do not rise from 0")
        return pairs
    if len(text.split()) != 1:
        raise CutmarginError(f"{source}: source {name} has the value '{text}', not one level")
    return [(0.0, _level(text, source, name))]


def check_lines(text, cell, mode, source="testbench"):
    """Fail unless a netlisted testbench drives every line of the cell at its
    level in mode, and drives no net that is not the cell's.

    Each line and the supply need one source to ground. In a DC mode the
    source holds one level; in the retention mode it starts at the hold level
    and reaches the write level at its highest. Any other source must force
    a storage node, by name VF..., or sit on a storage net.
    """
    node = node_cell_name(cell)
    lines = logical_lines(text)
    instances = [line.split() for line in lines
                 if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == node.lower()]
    if len(instances) != 1:
        raise CutmarginError(f"{source}: {len(instances)} instances of {node}, a testbench has one")
    pins = list(cell.ports) + list(cell.roles["storage"])
    nets = [net.lower() for net in instances[0][1:-1]]
    if len(nets) != len(pins):
        raise CutmarginError(f"{source}: {node} is given {len(nets)} nets for its {len(pins)} pins")
    net_of = dict(zip(pins, nets))
    if net_of[cell.ground] not in ("0", "gnd"):
        raise CutmarginError(f"{source}: {cell.ground} of {node} is on {net_of[cell.ground]}, not on ground")
    driven = [port for port in cell.ports if port != cell.ground]
    if len({net_of[port] for port in driven}) != len(driven):
        raise CutmarginError(f"{source}: two lines of {node} share a net")

    sources = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "vV":
            continue
        if len(words) < 4:
            raise CutmarginError(f"{source}: the source line '{line}' has no value")
        name = words[0].upper()
        if name in sources:
            raise CutmarginError(f"{source}: two sources named {name}")
        sources[name] = (words[1].lower(), words[2].lower(), " ".join(words[3:]))

    port_of = {net_of[port]: port for port in driven}
    storage = {net_of[node_name] for node_name in cell.roles["storage"]}
    found = {}
    for name, (plus, minus, value) in sources.items():
        if plus in port_of:
            port = port_of[plus]
            if port in found:
                raise CutmarginError(f"{source}: {found[port][0]} and {name} both drive {port}")
            if minus not in ("0", "gnd"):
                raise CutmarginError(f"{source}: source {name} of {port} returns to {minus}, not to ground")
            found[port] = (name, source_levels(value, source, name))
        elif plus not in storage and minus not in storage and not name.startswith("VF"):
            raise CutmarginError(f"{source}: source {name} drives {plus}, which is no line of {cell.name}")

    if mode == "retention":
        start, peak = line_levels(cell, "hold", 1.0), line_levels(cell, "write", 1.0)
    else:
        start = peak = line_levels(cell, mode, 1.0)
    start, peak = {**start, cell.supply: 1.0}, {**peak, cell.supply: 1.0}
    for port in driven:
        if port not in found:
            raise CutmarginError(f"{source}: no source on {port} of {cell.name}")
        name, levels = found[port]
        if mode != "retention" and len(levels) != 1:
            raise CutmarginError(f"{source}: source {name} of {port} changes level in a {mode} bench")
        first, highest = levels[0][1], max(level for _, level in levels)
        if first != start[port] or highest != peak[port]:
            raise CutmarginError(f"{source}: {port} starts at {first:g} and reaches {highest:g} of VDD, "
                                 f"where {cell.name} in {mode} needs {start[port]:g} and {peak[port]:g}")


# ----------------------------------------------------------------------------
#  Netlisted testbenches
# ----------------------------------------------------------------------------

def deck_from_testbench(path, cell, folder, header, netlist_text, vdd, mode=None, params=None):
    """A netlisted xschem testbench with signoff's models and cell in place of its own.

    The testbench instantiates the cell with its storage nodes as pins, so the
    cell netlist gets the same pins and name. Its own models, its default
    supply and its own copies of the cell are dropped. Each entry of params
    replaces the testbench's own .param line of that name. With a mode, the
    line sources are first held to the cell description.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CutmarginError(f"{path}: cannot read the testbench ({error.strerror})") from None
    if mode is not None:
        check_lines(text, cell, mode, source=path)
    values = {"vdd": vdd, **(params or {})}
    own = {cell.name.lower(), node_cell_name(cell).lower()}
    kept, inside, models, instances, given = [], None, 0, 0, {}
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower() if words else ""
        if inside is not None:
            if first == ".ends":
                inside = None
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in own:
            inside = words[1]
            continue
        if first == ".lib":
            models += 1
            continue
        setting = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
        if setting and setting.group(1).lower() in values:
            if line.count("=") != 1:
                raise CutmarginError(f"{path}: '{line}' sets more than {setting.group(1)}")
            given[setting.group(1).lower()] = given.get(setting.group(1).lower(), 0) + 1
            continue
        if first == ".end":
            continue
        if first.startswith("x") and words[-1].lower() == node_cell_name(cell).lower():
            instances += 1
        kept.append(line)
    if inside is not None:
        raise CutmarginError(f"{path}: subcircuit {inside} has no .ends")
    if models != 1:
        raise CutmarginError(f"{path}: {models} model libraries, a testbench loads one")
    if instances != 1:
        raise CutmarginError(f"{path}: {instances} instances of {node_cell_name(cell)}, a testbench has one")
    for name in params or {}:
        if given.get(name.lower()) != 1:
            raise CutmarginError(f"{path}: {given.get(name.lower(), 0)} .param lines of {name}, "
                                 "the bench replaces one")
    nodes, _ = expose_nodes(netlist_text, cell.name, list(cell.roles["storage"]))
    nodes = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell.name)}(\s)", rf"\g<1>{node_cell_name(cell)}\g<2>",
                   nodes, count=1)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "cell_nodes.spice").write_text(nodes)
    settings = [f".param {name}={value}" for name, value in values.items()]
    return "\n".join([f"* {Path(path).name} with the cell under test", f".include {header}",
                      *settings, f".include {Path(folder) / 'cell_nodes.spice'}",
                      *kept, ".end"]) + "\n"


def check_temperatures(log, wanted):
    """Fail unless the analyses ran at the wanted temperatures, in order."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if len(found) != len(wanted) or any(abs(a - b) > 1e-6 for a, b in zip(found, wanted)):
        raise CutmarginError(f"analyses ran at {found} C, the bench asked for {list(wanted)} C")


def run_testbench(cell, testbench, mode, folder, outputs, analyses, params=None):
    """Run a netlisted testbench on signoff's cell; under signoff every
    analysis must run at the corner's temperature."""
    _, header, netlist, vdd = signoff_inputs()
    deck = deck_from_testbench(testbench, cell, folder, header, netlist, f"{vdd:g}", mode=mode, params=params)
    log = run_ngspice(deck, folder, outputs)
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature:
        try:
            wanted = float(temperature)
        except ValueError:
            raise CutmarginError(f"SIGNOFF_TEMP is no number: {temperature}") from None
        check_temperatures(log, [wanted] * analyses)
    return log


# ----------------------------------------------------------------------------
#  Butterfly bench
# ----------------------------------------------------------------------------

def read_butterfly(forward_path, reverse_path, extra=()):
    forward = read_columns(forward_path, ["v(q)", "v(qb)", *extra])
    reverse = read_columns(reverse_path, ["v(qb)", "v(q)", *extra])
    result = butterfly((forward["v(q)"], forward["v(qb)"]), (reverse["v(qb)"], reverse["v(q)"]))
    return result, forward, reverse


def check_sweep(path, table, start, stop):
    """Fail unless the sweep of a wrdata table runs from start to stop volts."""
    sweep = table[SWEEP_SCALE]
    for end, found, wanted in (("starts", sweep[0], start), ("ends", sweep[-1], stop)):
        if abs(found - wanted) > LEVEL_LIMIT:
            raise MeasureError(f"{path}: the sweep {end} at {found:.6f} V, not at {wanted:g} V")


def swept_butterfly(forward_path, reverse_path, top, extra=()):
    """Butterfly of a forward and a reverse sweep that each run from 0 to top volts."""
    result, forward, reverse = read_butterfly(forward_path, reverse_path, extra=(SWEEP_SCALE, *extra))
    check_sweep(forward_path, forward, 0.0, top)
    check_sweep(reverse_path, reverse, 0.0, top)
    return result, forward, reverse


def snm_figures(paths, top):
    """Butterfly, and its lobes and margin in mV, of a forward, a reverse and a repeated forward sweep."""
    result, forward, _ = swept_butterfly(paths[0], paths[1], top)
    same_sweep(forward, read_columns(paths[2], [SWEEP_SCALE, "v(q)", "v(qb)"]))
    return result, {"upper_left_mv": 1e3 * result.upper_left, "lower_right_mv": 1e3 * result.lower_right,
                    "snm_mv": 1e3 * result.snm}


def snm(cell, testbench, mode, figure):
    folder, _, _, vdd = signoff_inputs()
    stem = SNM_STEMS[mode]
    outputs = [f"{stem}_{side}.txt" for side in ("forward", "reverse", "repeat")]
    run_testbench(cell, testbench, mode, folder, outputs, analyses=3)
    _, figures = snm_figures([folder / name for name in outputs], vdd)
    stem = figure.removesuffix("_mv")
    print(f"{stem}_upper_left_mv = {figures['upper_left_mv']:.2f}")
    print(f"{stem}_lower_right_mv = {figures['lower_right_mv']:.2f}")
    print(f"{figure} = {figures['snm_mv']:.2f}")


# ----------------------------------------------------------------------------
#  N-curve bench
# ----------------------------------------------------------------------------

NCURVE_SIDES = {"q": ("ncurve.txt", "v(q)", "iq"), "qb": ("ncurve_qb.txt", "v(qb)", "iqb")}


def ncurve_side(path, node="v(q)", current="iq"):
    """Noise margins of one forced node's N-curve in mV and uA."""
    table = read_columns(path, [node, current])
    result = ncurve(table[node], table[current])
    return {"svnm_mv": 1e3 * result.svnm, "sinm_ua": 1e6 * result.sinm,
            "wtv_mv": 1e3 * result.wtv, "wti_ua": 1e6 * result.wti}


def ncurve_figures(q_path, qb_path):
    """Figures of the Q sweep, each side's WTI, and the smaller WTI as the cell's."""
    q = ncurve_side(q_path, *NCURVE_SIDES["q"][1:])
    qb = ncurve_side(qb_path, *NCURVE_SIDES["qb"][1:])
    return {**q, "wti_q_ua": q["wti_ua"], "wti_qb_ua": qb["wti_ua"], "wti_ua": min(q["wti_ua"], qb["wti_ua"])}


def ncurve_bench(cell, testbench):
    folder, _, _, _ = signoff_inputs()
    outputs = [name for name, _, _ in NCURVE_SIDES.values()]
    run_testbench(cell, testbench, "write", folder, outputs, analyses=2)
    figures = ncurve_figures(*(folder / name for name in outputs))
    print(f"svnm_mv = {figures['svnm_mv']:.2f}")
    print(f"sinm_ua = {figures['sinm_ua']:.3f}")
    print(f"wtv_mv = {figures['wtv_mv']:.2f}")
    print(f"wti_q_ua = {figures['wti_q_ua']:.3f}")
    print(f"wti_qb_ua = {figures['wti_qb_ua']:.3f}")
    print(f"wti_ua = {figures['wti_ua']:.3f}")


# ----------------------------------------------------------------------------
#  Write-trip bench
# ----------------------------------------------------------------------------

def wtrip_figures(path, swept, vdd):
    """Write-trip point in mV of a bit line swept from VDD down, the cell holding Q = 1 at its start."""
    name = f"v({swept})"
    table = read_columns(path, [name, "v(q)", "v(qb)"])
    if abs(table[name][0] - vdd) > LEVEL_LIMIT:
        raise MeasureError(f"the sweep of {swept.upper()} starts at {table[name][0]:g} V, not at VDD")
    if not table["v(q)"][0] > table["v(qb)"][0]:
        raise MeasureError(f"the cell does not hold Q = 1 with {swept.upper()} at VDD")
    return {"wtp_mv": 1e3 * crossing(table[name], table["v(q)"], table["v(qb)"])}


def wtrip_bench(cell, testbench):
    folder, _, _, vdd = signoff_inputs()
    swept = cell.roles["bit_lines"][0].lower()
    run_testbench(cell, testbench, "write", folder, ["wtrip.txt"], analyses=1)
    print(f"wtp_mv = {wtrip_figures(folder / 'wtrip.txt', swept, vdd)['wtp_mv']:.2f}")


# ----------------------------------------------------------------------------
#  Read current and hold leakage benches
# ----------------------------------------------------------------------------

def read_sides(cell):
    """Each storage node with the bit line that its read access device joins it to."""
    storage, lines = cell.roles["storage"], cell.roles["bit_lines"]
    joined = {}
    for name in cell.roles["read_access"]:
        device = cell.devices[name]
        ends = (device["d"], device["s"])
        nodes = [end for end in ends if end in storage]
        found = [end for end in ends if end in lines]
        if len(nodes) != 1 or len(found) != 1 or nodes[0] in joined:
            raise CutmarginError(f"{cell.path}: read access {name} does not join one storage node to one bit line")
        joined[nodes[0]] = found[0]
    if sorted(joined) != sorted(storage):
        raise CutmarginError(f"{cell.path}: the read access devices reach {', '.join(sorted(joined)) or 'no node'}, "
                             f"not every storage node")
    return [(node, joined[node]) for node in storage]


def current_name(line):
    return f"{line.lower()}_current"


def held_point(path, sides, supply, vdd):
    """Voltages and line currents of an operating point of the cell holding 0 on its first storage node.

    A cell whose nodes lie less than HELD_SHARE of the supply apart, or the
    wrong way round, has flipped or never settled, and fails.
    """
    names = [f"v({node.lower()})" for node, _ in sides]
    point = read_point(path, names + [current_name(line) for line in [*(line for _, line in sides), supply]])
    (low, _), (high, _) = sides
    v_low, v_high = point[names[0]], point[names[1]]
    if v_high - v_low < HELD_SHARE * vdd:
        raise MeasureError(f"{path}: {low} is at {v_low:.3f} V and {high} at {v_high:.3f} V, so the cell no longer "
                           f"holds {low} = 0, and no figure is taken from it")
    return point


def iread_figures(path, sides, supply, vdd):
    """Current drawn from each bit line in uA, and as the read current that of the side holding 0."""
    point = held_point(path, sides, supply, vdd)
    figures = {f"iread_{line.lower()}_ua": 1e6 * point[current_name(line)] for _, line in sides}
    line = sides[0][1]
    figures["iread_ua"] = figures[f"iread_{line.lower()}_ua"]
    if not figures["iread_ua"] > 0.0:
        raise MeasureError(f"{path}: {line} gives {figures['iread_ua']:.4g} uA, no read current into the cell")
    return figures


def leak_figures(path, sides, supply, vdd):
    """Current from the supply into the held cell in pA, and from each bit line apart from it."""
    point = held_point(path, sides, supply, vdd)
    figures = {"leak_pa": 1e12 * point[current_name(supply)]}
    figures.update({f"leak_{line.lower()}_pa": 1e12 * point[current_name(line)] for _, line in sides})
    if not figures["leak_pa"] > 0.0:
        raise MeasureError(f"{path}: {supply} gives {figures['leak_pa']:.4g} pA, no current into the held cell")
    return figures


POINT_BENCHES = {"iread": iread_figures, "leak": leak_figures}


def point_bench(cell, testbench, name):
    folder, _, _, vdd = signoff_inputs()
    run_testbench(cell, testbench, MODES[name], folder, [f"{name}.txt"], analyses=1)
    figures = POINT_BENCHES[name](folder / f"{name}.txt", read_sides(cell), cell.supply, vdd)
    for figure, value in figures.items():
        print(f"{figure} = {value:.3f}")


# ----------------------------------------------------------------------------
#  Data retention bench
# ----------------------------------------------------------------------------

def supplies(top, step, lowest=DRV_LOWEST):
    """Supplies from top down in steps, ending on lowest itself, as the testbench scans them."""
    count = int((top - lowest) / step + 1e-6) + 1
    levels = [round(top - k * step, 6) for k in range(count)]
    return levels if levels[-1] <= lowest + 1e-9 else levels + [lowest]


def lowest_bistable(levels, butterflies):
    """Lowest supply of the unbroken run, from the top, with two open lobes."""
    if not butterflies or len(butterflies) > len(levels):
        raise MeasureError(f"{len(butterflies)} butterflies for {len(levels)} supplies")
    if butterflies[0].closed:
        raise MeasureError(f"the hold butterfly has no two lobes even at {levels[0]} V")
    for index, result in enumerate(butterflies):
        if result.closed:
            return levels[index - 1], butterflies[index - 1]
    raise MeasureError(f"both lobes are still open at {levels[-1]} V, the lowest supply scanned")


def scan_outputs(levels):
    return [f"drv_{side}_{index}.txt" for index in range(len(levels)) for side in ("forward", "reverse")]


def scan_butterflies(paths, levels, supply):
    """Hold butterflies of a scan's forward and reverse sweeps, paired in paths, down to the first
    with a closed lobe; each sweep runs from 0 to its supply and holds that supply."""
    butterflies = []
    for index, level in enumerate(levels):
        result, forward, reverse = swept_butterfly(paths[2 * index], paths[2 * index + 1], level, extra=(supply,))
        for table in (forward, reverse):
            worst = float(np.abs(table[supply] - level).max())
            if worst > LEVEL_LIMIT:
                raise MeasureError(f"sweep {index} of the scan ran {1e3 * worst:.3f} mV off its supply "
                                   f"of {level} V")
        butterflies.append(result)
        if result.closed:
            break
    return butterflies


def scan(cell, testbench, folder, top, step, lowest):
    """Hold butterflies at each supply of a scan, down to the first with a closed lobe."""
    levels = supplies(top, step, lowest)
    outputs = scan_outputs(levels)
    run_testbench(cell, testbench, "hold", folder, outputs, analyses=2 * len(levels),
                  params={"drv_top": f"{top:g}", "drv_step": f"{step:g}", "drv_lowest": f"{lowest:g}"})
    return levels, scan_butterflies([folder / name for name in outputs], levels, f"v({cell.supply.lower()})")


def retention_timeline(cell, hold_ns=HOLD_NS, ramp_ns=RAMP_NS):
    """Events of a write, lower, hold, restore and read of 1, then of 0.

    Returns the events of the supply and of each line as (ns, level) pairs,
    with the levels '{vdd}', '{vhold}' and '0', the stop time, and for each
    value the times at the end of the hold and after the restore, in ns.
    Every line is a source to ground, and a bit line follows the supply
    except where a write drives it low.
    """
    period = hold_ns + 5 * ramp_ns
    supply, checks = [(0.0, "{vdd}")], []
    true_line, false_line = cell.roles["bit_lines"]
    bits = {line: [(0.0, "{vdd}")] for line in cell.roles["bit_lines"]}
    write = [(0.0, "0")]
    for phase, value in enumerate((1, 0)):
        start = phase * period
        low_line = false_line if value else true_line
        down = start + ramp_ns
        up = down + ramp_ns + hold_ns
        fall = [(down, "{vdd}"), (down + ramp_ns, "{vhold}"), (up, "{vhold}"), (up + ramp_ns, "{vdd}")]
        for line in cell.roles["bit_lines"]:
            driven = "0" if line == low_line else "{vdd}"
            bits[line] += [(start + 10, "{vdd}"), (start + 10 + EDGE_NS, driven),
                           (start + 80, driven), (start + 80 + EDGE_NS, "{vdd}"), *fall]
        write += [(start + 20, "0"), (start + 20 + EDGE_NS, "{vdd}"),
                  (start + 70, "{vdd}"), (start + 70 + EDGE_NS, "0")]
        supply += fall
        checks.append((value, up, up + 2 * ramp_ns))
    events = {cell.supply: supply, **bits}
    for line in cell.roles["word_lines"]:
        events[line] = write if line in cell.roles["write_port"] else [(0.0, "0")]
    return events, 2 * period, checks


def retention(cell, testbench, folder, low, name="retention"):
    """Values lost by a write, hold at low volts and read, of 1 and of 0."""
    _, _, _, vdd = signoff_inputs()
    _, stop, checks = retention_timeline(cell)
    run_testbench(cell, testbench, "retention", folder / name, ["retention.txt"], analyses=1,
                  params={"vhold": f"{low:g}"})
    supply = f"v({cell.supply.lower()})"
    table = read_columns(folder / name / "retention.txt", ["time", "v(q)", "v(qb)", supply])
    time_ns = 1e9 * table["time"]
    if time_ns[-1] < checks[-1][2]:
        raise CutmarginError(f"the retention transient stopped at {time_ns[-1]:.1f} ns")
    for _, held, read in checks:
        for instant, level in ((held, low), (read, vdd)):
            found = float(np.interp(instant, time_ns, table[supply]))
            if abs(found - level) > SUPPLY_LIMIT:
                raise CutmarginError(f"the retention supply is {found:.4f} V at {instant:.0f} ns, "
                                     f"the bench's timeline has {level:g} V there")
    return lost_values(time_ns, table["v(q)"] - table["v(qb)"], checks, vdd)


def lost_values(time_ns, gap, checks, vdd):
    """Values whose sign of Q - QB flipped during the hold, or that read back
    with under half the supply between Q and QB after the restore."""
    if time_ns[-1] < checks[-1][2]:
        raise CutmarginError(f"the retention transient stopped at {time_ns[-1]:.1f} ns")
    lost = []
    for value, held, read in checks:
        sign = 1.0 if value else -1.0
        during = sign * float(np.interp(held, time_ns, gap))
        after = sign * float(np.interp(read, time_ns, gap))
        if during <= 0.0 or after < 0.5 * vdd:
            lost.append(value)
    return lost


def drv_bench(cell, testbench, retention_testbench):
    folder, _, _, vdd = signoff_inputs()

    # A coarse scan brackets the closing supply and a 10 mV scan resolves it,
    # on the premise that a lobe once closed stays closed at lower supplies.
    coarse, found = scan(cell, testbench, folder / "coarse", vdd, DRV_COARSE, DRV_LOWEST)
    top, _ = lowest_bistable(coarse[:len(found)], found)
    lowest = round(max(DRV_LOWEST, top - DRV_COARSE), 6)
    fine, found = scan(cell, testbench, folder / "fine", top, DRV_STEP, lowest)
    drv, at_drv = lowest_bistable(fine[:len(found)], found)

    lost = retention(cell, retention_testbench, folder, drv)
    print(f"drv_snm_mv = {1e3 * at_drv.snm:.3f}")
    print(f"retention_lost = {len(lost)}")
    print(f"drv_mv = {1e3 * drv:.0f}")
    if lost:
        raise CutmarginError(f"the cell lost {' and '.join(map(str, lost))} held at {drv} V, "
                             "the supply where the butterfly still has two lobes")


# ----------------------------------------------------------------------------
#  HSNM drift bench
# ----------------------------------------------------------------------------

DRIFT = {"cold": -40.0, "hot": 125.0}


def drift_bench(cell, testbench):
    folder, header, netlist_text, vdd = signoff_inputs()
    deck = deck_from_testbench(testbench, cell, folder, header, netlist_text, os.environ["SIGNOFF_VDD"],
                               mode="hold")
    outputs = [f"drift_{name}_{side}.txt" for name in DRIFT for side in ("forward", "reverse")]
    log = run_ngspice(deck, folder, outputs)
    check_temperatures(log, [temp for temp in DRIFT.values() for _ in range(2)])
    margins = {}
    for name in DRIFT:
        margins[name] = swept_butterfly(folder / f"drift_{name}_forward.txt",
                                        folder / f"drift_{name}_reverse.txt", vdd)[0].snm
    print(f"hsnm_cold_mv = {1e3 * margins['cold']:.2f}")
    print(f"hsnm_hot_mv = {1e3 * margins['hot']:.2f}")
    print(f"hsnm_drift_pct = {drift_pct(margins['cold'], margins['hot']):.3f}")


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutmargin.bench")
    sub = parser.add_subparsers(dest="bench", required=True)
    butterfly_parser = sub.add_parser("snm", help="hold or read butterfly")
    butterfly_parser.add_argument("--mode", required=True, choices=sorted(SNM_STEMS))
    butterfly_parser.add_argument("--figure", required=True, help="name of the printed figure")
    drv_parser = sub.add_parser("drv", help="data retention voltage")
    drv_parser.add_argument("--retention", required=True, help="netlisted retention testbench")
    parsers = [butterfly_parser, drv_parser]
    for name, text in (("ncurve", "N-curve with the write port open"),
                       ("wtrip", "bit-line write-trip point"),
                       ("drift", "hold butterfly at -40 and 125 C"),
                       ("iread", "read current, cell holding Q = 0"),
                       ("leak", "supply and bit-line leakage, cell holding Q = 0")):
        parsers.append(sub.add_parser(name, help=text))
    for each in parsers:
        each.add_argument("--cell", required=True, help="cell description")
        each.add_argument("--testbench", required=True, help="netlisted xschem testbench")
    args = parser.parse_args(argv)
    try:
        cell = load_cell(args.cell)
        if args.bench == "snm":
            snm(cell, args.testbench, args.mode, args.figure)
        elif args.bench == "ncurve":
            ncurve_bench(cell, args.testbench)
        elif args.bench == "wtrip":
            wtrip_bench(cell, args.testbench)
        elif args.bench == "drift":
            drift_bench(cell, args.testbench)
        elif args.bench in POINT_BENCHES:
            point_bench(cell, args.testbench, args.bench)
        else:
            drv_bench(cell, args.testbench, args.retention)
    except CutmarginError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
