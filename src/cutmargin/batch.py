# ============================================================================
#  batch.py   netlisted testbenches as batch runs of mismatch samples
# ============================================================================

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError
from cutmargin.bench import (DRV_LOWEST, DRV_STEP, LEVEL_LIMIT, deck_from_testbench, read_butterfly,
                             same_sweep, supplies)
from cutmargin.kit import model_library
from cutmargin.measure import MeasureError, crossing, ncurve, read_columns
from cutmargin.runner import BASE_SEED, Batch, Job
from cutmargin.spice import logical_lines

# bench: testbench stem, mode, output names
BENCHES = {
    "hsnm":   ("hsnm", "hold", ("hsnm_forward.txt", "hsnm_reverse.txt", "hsnm_repeat.txt")),
    "rsnm":   ("rsnm", "read", ("rsnm_forward.txt", "rsnm_reverse.txt", "rsnm_repeat.txt")),
    "ncurve": ("ncurve", "write", ("ncurve.txt",)),
    "wtrip":  ("wtrip", "write", ("wtrip.txt",)),
    "drv":    ("drv", "hold", None),
}


# ----------------------------------------------------------------------------
#  Measurements of one sample
# ----------------------------------------------------------------------------

def measure_snm(folder, paths):
    result, forward, _ = read_butterfly(paths[0], paths[1])
    same_sweep(forward, read_columns(paths[2], ["v(q)", "v(qb)"]))
    if result.closed:
        raise MeasureError("a lobe of the butterfly is closed")
    return {"upper_left_mv": 1e3 * result.upper_left, "lower_right_mv": 1e3 * result.lower_right,
            "snm_mv": 1e3 * result.snm}


def measure_ncurve(folder, paths):
    table = read_columns(paths[0], ["v(q)", "iq"])
    result = ncurve(table["v(q)"], table["iq"])
    return {"svnm_mv": 1e3 * result.svnm, "sinm_ua": 1e6 * result.sinm,
            "wtv_mv": 1e3 * result.wtv, "wti_ua": 1e6 * result.wti}


def measure_wtrip(folder, paths, swept):
    name = f"v({swept})"
    table = read_columns(paths[0], [name, "v(q)", "v(qb)"])
    if not table["v(q)"][0] > table["v(qb)"][0]:
        raise MeasureError(f"the cell does not hold Q = 1 with {swept.upper()} at VDD")
    return {"wtp_mv": 1e3 * crossing(table[name], table["v(q)"], table["v(qb)"])}


def measure_drv(folder, paths, levels, supply):
    """Lowest supply of the 10 mV scan from VDD down with two open lobes."""
    previous = None
    for index, level in enumerate(levels):
        result, forward, reverse = read_butterfly(paths[2 * index], paths[2 * index + 1], extra=(supply,))
        for table in (forward, reverse):
            if float(np.abs(table[supply] - level).max()) > LEVEL_LIMIT:
                raise MeasureError(f"sweep {index} of the scan ran off its supply of {level} V")
        if result.closed:
            if previous is None:
                raise MeasureError(f"the hold butterfly has no two lobes even at {level} V")
            return {"drv_mv": 1e3 * previous[0], "drv_snm_mv": 1e3 * previous[1]}
        previous = (level, result.snm)
    raise MeasureError(f"both lobes are still open at {levels[-1]} V, the lowest supply scanned")


# ----------------------------------------------------------------------------
#  Batches
# ----------------------------------------------------------------------------

def split_deck(deck):
    """The circuit of a deck and the lines of its control block."""
    circuit, control, inside = [], [], False
    for line in logical_lines(deck):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            if inside or control:
                raise CutmarginError("the deck has more than one control block")
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line)
        else:
            circuit.append(line)
    if inside or not control:
        raise CutmarginError("the deck has no closed control block")
    return "\n".join(circuit) + "\n", control


def job_commands(control):
    """Control lines with {stem}_ before every file they write, and braces kept."""
    commands = []
    for line in control:
        line = line.replace("{", "{{").replace("}", "}}")
        line = re.sub(r"^(\s*wrdata\s+)(\S+)", r"\g<1>{stem}_\g<2>", line)
        if line.strip().lower() in ("quit", "exit"):
            continue
        commands.append(line)
    return tuple(commands)


def header_text(corner, mismatch):
    library = model_library()
    section = f"{corner.process}_mm" if mismatch else corner.process
    return f".lib {library} {section}\n.temp {corner.temp:g}\n"


def bench_batch(cell, bench, netlist, corner, folder, seeds, testbenches="build/benches", window=None):
    """One batch of a bench at one corner: a nominal run when seeds is None, else one job a seed.

    The DRV scan steps down by 10 mV from window[0] to window[1] in volts,
    by default from VDD to the lowest supply the bench scans. A sample whose
    lobes are closed at the top of the window, or still open at its foot,
    fails, so a window may be narrowed to the nominal DRV's neighbourhood
    without hiding a sample that lies outside it.
    """
    stem, mode, outputs = BENCHES[bench]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner, seeds is not None))
    params = None
    measure = {"hsnm": measure_snm, "rsnm": measure_snm, "ncurve": measure_ncurve,
               "wtrip": functools.partial(measure_wtrip, swept=cell.roles["bit_lines"][0].lower())}.get(bench)
    if bench == "drv":
        top, lowest = window or (corner.vdd, DRV_LOWEST)
        levels = supplies(top, DRV_STEP, lowest)
        outputs = tuple(f"drv_{side}_{index}.txt" for index in range(len(levels)) for side in ("forward", "reverse"))
        params = {"drv_top": f"{top:g}", "drv_step": f"{DRV_STEP:g}", "drv_lowest": f"{lowest:g}"}
        measure = functools.partial(measure_drv, levels=levels, supply=f"v({cell.supply.lower()})")
    deck = deck_from_testbench(Path(testbenches) / f"{cell.name}_{stem}.spice", cell, folder, header,
                               Path(netlist).read_text(), f"{corner.vdd:g}", mode=mode, params=params)
    circuit, control = split_deck(deck)
    commands = job_commands(control)
    names = tuple("{stem}_" + name for name in outputs)
    if seeds is None:
        jobs = (Job(f"{bench}/{corner.name}/nominal", commands, names, measure),)
    else:
        jobs = tuple(Job(f"{bench}/{corner.name}/sample{seed - BASE_SEED}", commands, names, measure, seed=seed)
                     for seed in seeds)
    return Batch(f"{cell.name}.{bench}.{corner.name}", circuit, jobs)


# ----------------------------------------------------------------------------
#  Statistics
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    count:  int
    failed: int
    mean:   float
    sigma:  float
    least:  float
    most:   float


def spread(values, failed=0):
    """Mean, sigma and range of the samples that ran; failed ones are counted, never dropped."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples ran, a spread needs at least 2")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a sample value is not finite")
    array = np.array(values)
    return Spread(count=len(values), failed=failed, mean=float(array.mean()), sigma=float(array.std(ddof=1)),
                  least=float(array.min()), most=float(array.max()))
