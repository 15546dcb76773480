# ============================================================================
#  hand_checks.py   read current and hold leakage checked by hand
# ============================================================================

import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cutmargin import CutmarginError  # noqa: E402
from cutmargin.bench import LEAK_GMIN, deck_from_testbench, iread_figures, leak_figures, read_sides  # noqa: E402
from cutmargin.cell import load_cell, load_sizing  # noqa: E402
from cutmargin.equations import NMOS, Circuit, bisect  # noqa: E402
from cutmargin.kit import model_library  # noqa: E402
from cutmargin.measure import read_columns  # noqa: E402
from cutmargin.model import load_corner  # noqa: E402
from cutmargin.spice import run_ngspice  # noqa: E402

VDD         = 1.8
TEMP        = 27.0
STACK_STEP  = 0.001
TERMINALS   = ("d", "g", "s", "b")


# ----------------------------------------------------------------------------
#  Cell netlist and held state
# ----------------------------------------------------------------------------

def cell_netlist(cell, sizes):
    """The cell as a subcircuit of kit devices, one line a device."""
    rows = [f".subckt {cell.name} " + " ".join(cell.ports)]
    for name, device in cell.devices.items():
        w, l = sizes[name]
        rows.append(f"X{name} {device['d']} {device['g']} {device['s']} {device['b']} "
                    f"sky130_fd_pr__{device['type']} w={w} l={l}")
    return "\n".join(rows + [".ends"]) + "\n"


def held_levels(cell, vdd):
    """Net voltages of the cell holding 0 on its first storage node in hold, the stacked nodes left out."""
    low, high = cell.roles["storage"]
    levels = {low: 0.0, high: vdd, cell.supply: vdd, cell.ground: 0.0}
    levels.update({line: vdd for line in cell.roles["bit_lines"]})
    levels.update({line: 0.0 for line in cell.roles["word_lines"]})
    return levels


def is_off(device, levels, vdd):
    gate = levels[device["g"]]
    return gate == 0.0 if device["type"] == NMOS else gate == vdd


# ----------------------------------------------------------------------------
#  Read current from the fitted model
# ----------------------------------------------------------------------------

def model_read_current(cell, sizes, calibration, vdd=VDD):
    """Current in A through the read access device and the pull-down in series,
    on the side holding 0, from the calibrated model at tt."""
    _, tables = load_corner(calibration)
    circuit = Circuit(cell, sizes, tables)
    low, high = cell.roles["storage"]
    line = read_sides(cell)[0][1]
    access = next(circuit.devices[name] for name in cell.roles["read_access"]
                  if low in (cell.devices[name]["d"], cell.devices[name]["s"]))
    pull_down = next(circuit.devices[name] for name in cell.roles["pull_down"]
                     if cell.devices[name]["d"] == low)
    if access.drain != line or access.source != low or pull_down.gate != high:
        raise CutmarginError(f"{cell.path}: the read path of {low} is not {line}, {access.name} and "
                             f"{pull_down.name} in series")

    def residual(v_low):
        return (circuit.current(access, vdd, vdd, v_low, 0.0)
                - circuit.current(pull_down, v_low, vdd, 0.0, 0.0))

    v_low = float(bisect(residual, 0.0, vdd))
    return float(circuit.current(pull_down, v_low, vdd, 0.0, 0.0)), v_low


# ----------------------------------------------------------------------------
#  Leakage from single devices
# ----------------------------------------------------------------------------

def single_device_deck(cell, sizes, levels, vdd):
    """Every off device alone on ideal sources at its held-state terminal voltages.

    Each terminal is fed through its own 0 V source, whose current is the
    current into that terminal. The terminals on stacked nodes share one
    swept source, and each stacked node is later placed where the currents
    into its devices sum to zero.
    """
    stacked = set(cell.roles["stacked"])
    for net, level in levels.items():
        if level not in (0.0, vdd):
            raise CutmarginError(f"{net} is held at {level} V, neither 0 nor VDD")
    lines = [f".lib {model_library()} tt", f".temp {TEMP:g}", f".option gmin={LEAK_GMIN:g}",
             "VSTACK stack 0 0", f"VHIGH high 0 {vdd:g}", "VLOW low 0 0"]
    names = []
    for name, device in cell.devices.items():
        if not is_off(device, levels, vdd):
            continue
        nets = []
        for terminal in TERMINALS:
            net = device[terminal]
            source = "stack" if net in stacked else ("high" if levels[net] == vdd else "low")
            node = f"{name.lower()}_{terminal}"
            lines.append(f"V{node} {source} {node} 0")
            nets.append(node)
            names.append(node)
        w, l = sizes[name]
        lines.append(f"X{name} {' '.join(nets)} sky130_fd_pr__{device['type']} w={w} l={l}")
    steps = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt = 8",
             f"dc VSTACK 0 {vdd:g} {STACK_STEP:g}",
             *[f"let {node} = i(V{node})" for node in names],
             "wrdata single.txt v(stack) " + " ".join(names), ".endc"]
    return "\n".join(["* off devices of the held cell, each alone", *lines, *steps, ".end"]) + "\n", names


def off_currents(cell, sizes, folder, vdd=VDD):
    """Current in A from the supply side, and from each bit line, into the off devices of the held cell."""
    levels = held_levels(cell, vdd)
    deck, names = single_device_deck(cell, sizes, levels, vdd)
    run_ngspice(deck, folder, ["single.txt"])
    table = read_columns(Path(folder) / "single.txt", ["v(stack)", *names])
    sweep = table["v(stack)"]
    at = {}
    for node in cell.roles["stacked"]:
        into = sum(table[f"{name.lower()}_{terminal}"] for name, device in cell.devices.items()
                   for terminal in TERMINALS if device[terminal] == node and f"{name.lower()}_{terminal}" in table)
        if np.isscalar(into) or not into[0] < 0.0 < into[-1]:
            raise CutmarginError(f"the currents into {node} do not change sign over the sweep")
        index = int(np.argmax(into > 0.0))
        share = -into[index - 1] / (into[index] - into[index - 1])
        at[node] = float(sweep[index - 1] + share * (sweep[index] - sweep[index - 1]))
    high = cell.roles["storage"][1]
    feeds = {"supply": {cell.supply, high}, **{line: {line} for line in cell.roles["bit_lines"]}}
    devices = {}
    for name, device in cell.devices.items():
        stacked = [device[terminal] for terminal in TERMINALS if device[terminal] in at]
        point = at[stacked[0]] if stacked else sweep[0]
        for terminal in TERMINALS:
            column = f"{name.lower()}_{terminal}"
            if column not in table:
                continue
            for key, nets in feeds.items():
                if device[terminal] in nets:
                    share = devices.setdefault(name, {part: 0.0 for part in feeds})
                    share[key] += float(np.interp(point, sweep, table[column]))
    found = {key: sum(share[key] for share in devices.values()) for key in feeds}
    return found, at, devices


# ----------------------------------------------------------------------------
#  Benches on the schematic cell
# ----------------------------------------------------------------------------

def bench_point(cell, netlist, bench, folder, vdd=VDD):
    """Figures of the iread or leak testbench on a cell netlist at tt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {model_library()} tt\n.temp {TEMP:g}\n")
    testbench = ROOT / "build" / "benches" / f"{cell.name}_{bench}.spice"
    mode = {"iread": "read", "leak": "hold"}[bench]
    deck = deck_from_testbench(testbench, cell, folder, header, netlist, f"{vdd:g}", mode=mode)
    run_ngspice(deck, folder, [f"{bench}.txt"])
    measure = {"iread": iread_figures, "leak": leak_figures}[bench]
    return measure(folder / f"{bench}.txt", read_sides(cell), cell.supply, vdd)


def checks(cell_name="cm10t", folder=None, calibration=ROOT / "build" / "calib"):
    """Bench figures at tt beside their hand checks, as (figure, bench, hand) rows in the bench's unit."""
    cell = load_cell(ROOT / "cells" / f"{cell_name}.toml")
    sizes = load_sizing(ROOT / "sizing" / f"{cell_name}.toml", cell)
    netlist = cell_netlist(cell, sizes)
    folder = Path(folder or tempfile.mkdtemp(prefix="hand_checks_"))
    read = bench_point(cell, netlist, "iread", folder / "iread")
    leak = bench_point(cell, netlist, "leak", folder / "leak")
    model, _ = model_read_current(cell, sizes, Path(calibration) / "tt.json")
    single, stacked, devices = off_currents(cell, sizes, folder / "single")
    rows = [("iread_ua", read["iread_ua"], 1e6 * model), ("leak_pa", leak["leak_pa"], 1e12 * single["supply"])]
    rows += [(f"leak_{line.lower()}_pa", leak[f"leak_{line.lower()}_pa"], 1e12 * single[line])
             for line in cell.roles["bit_lines"]]
    return rows, stacked, devices


def main(argv):
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    cell_name = argv[1] if len(argv) > 1 else "cm10t"
    rows, stacked, devices = checks(cell_name)
    print(f"{'figure':<14} {'bench':>12} {'hand':>12} {'error':>8}")
    for figure, bench, hand in rows:
        print(f"{figure:<14} {bench:12.3f} {hand:12.3f} {100 * (hand - bench) / bench:+7.1f}%")
    print()
    parts = list(next(iter(devices.values())))
    print(f"{'device':<8} " + " ".join(f"{part + ' (pA)':>14}" for part in parts))
    for name, share in devices.items():
        print(f"{name:<8} " + " ".join(f"{1e12 * share[part]:14.3f}" for part in parts))
    for node, level in stacked.items():
        print(f"{node} held at {level:.3f} V")


if __name__ == "__main__":
    main(sys.argv)
