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
from cutmargin.bank import bank, checked_count, output_name, restore_header
from cutmargin.bench import (DRV_LOWEST, DRV_STEP, deck_from_testbench, lowest_bistable, ncurve_figures,
                             scan_butterflies, scan_outputs, snm_figures, supplies, wtrip_figures)
from cutmargin.bench import POINT_BENCHES, read_sides
from cutmargin.kit import model_library
from cutmargin.measure import MeasureError
from cutmargin.runner import BASE_SEED, Batch, Job
from cutmargin.spice import BANK_SPICEINIT, logical_lines

# Most cell instances of one bank; a bank of 50 cm10t cells takes some
# 0.3 GB and 20 s of one core.
BANK_MOST = 50

# bench: testbench stem, mode, output names
BENCHES = {
    "hsnm":   ("hsnm", "hold", ("hsnm_forward.txt", "hsnm_reverse.txt", "hsnm_repeat.txt")),
    "rsnm":   ("rsnm", "read", ("rsnm_forward.txt", "rsnm_reverse.txt", "rsnm_repeat.txt")),
    "ncurve": ("ncurve", "write", ("ncurve.txt", "ncurve_qb.txt")),
    "wtrip":  ("wtrip", "write", ("wtrip.txt",)),
    "drv":    ("drv", "hold", None),
    "iread":  ("iread", "read", ("iread.txt",)),
    "leak":   ("leak", "hold", ("leak.txt",)),
}


# ----------------------------------------------------------------------------
#  Measurements of one sample
# ----------------------------------------------------------------------------

def measure_snm(folder, paths, vdd):
    """A sample whose butterfly has a closed lobe fails, rather than giving a margin of 0."""
    result, figures = snm_figures(paths, vdd)
    if result.closed:
        raise MeasureError("a lobe of the butterfly is closed")
    return figures


def measure_ncurve(folder, paths):
    return ncurve_figures(*paths)


def measure_wtrip(folder, paths, swept, vdd):
    return wtrip_figures(paths[0], swept, vdd)


def measure_point(folder, paths, bench, sides, supply, vdd):
    return POINT_BENCHES[bench](paths[0], sides, supply, vdd)


def measure_drv(folder, paths, levels, supply):
    """Lowest supply of the 10 mV scan from VDD down with two open lobes."""
    butterflies = scan_butterflies(paths, levels, supply)
    drv, at_drv = lowest_bistable(levels[:len(butterflies)], butterflies)
    return {"drv_mv": 1e3 * drv, "drv_snm_mv": 1e3 * at_drv.snm}


def measure_instance(folder, paths, instance, columns, measure):
    """Figures of one instance of a bank, from its own outputs under the single deck's column names."""
    count = len(paths) // len(columns)
    own = paths[instance * count:(instance + 1) * count]
    for path in own:
        restore_header(path, columns[instance])
    return measure(folder, own)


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


def bank_size(samples, most=BANK_MOST):
    """Instances of each bank of a run of samples: the largest count up to most that divides
    the samples into whole banks, so that it follows from the count of samples alone."""
    if samples < 1:
        raise CutmarginError(f"a run of {samples} samples has no bank")
    return next(size for size in range(min(samples, most), 0, -1) if samples % size == 0)


def bank_seeds(samples, instances, base=BASE_SEED):
    """Seeds of the banks that hold samples, each bank of instances cells."""
    checked_count(instances)
    if samples < 1 or samples % instances:
        raise CutmarginError(f"{samples} samples do not fill banks of {instances} instances")
    return [base + k for k in range(samples // instances)]


def bench_batch(cell, bench, netlist, corner, folder, seeds, testbenches="build/benches", window=None,
                instances=None):
    """One batch of a bench at one corner: a nominal run when seeds is None, else one job a seed.

    With instances, each seed's job is a bank of that many cells, which all
    draw their mismatch at the seed's one reset, so that sample (seed,
    instance, instances) is the same cell in every run.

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
    measure = {"hsnm":   functools.partial(measure_snm, vdd=corner.vdd),
               "rsnm":   functools.partial(measure_snm, vdd=corner.vdd),
               "ncurve": measure_ncurve,
               "wtrip":  functools.partial(measure_wtrip, swept=cell.roles["bit_lines"][0].lower(),
                                           vdd=corner.vdd),
               "iread":  functools.partial(measure_point, bench="iread", sides=read_sides(cell),
                                           supply=cell.supply, vdd=corner.vdd),
               "leak":   functools.partial(measure_point, bench="leak", sides=read_sides(cell),
                                           supply=cell.supply, vdd=corner.vdd)}.get(bench)
    if bench == "drv":
        top, lowest = window or (corner.vdd, DRV_LOWEST)
        levels = supplies(top, DRV_STEP, lowest)
        outputs = tuple(scan_outputs(levels))
        params = {"drv_top": f"{top:g}", "drv_step": f"{DRV_STEP:g}", "drv_lowest": f"{lowest:g}"}
        measure = functools.partial(measure_drv, levels=levels, supply=f"v({cell.supply.lower()})")
    deck = deck_from_testbench(Path(testbenches) / f"{cell.name}_{stem}.spice", cell, folder, header,
                               Path(netlist).read_text(), f"{corner.vdd:g}", mode=mode, params=params)
    circuit, control = split_deck(deck)
    if seeds is not None and instances is not None:
        banked = bank(circuit, control, checked_count(instances))
        names = tuple("{stem}_" + output_name(name, instance) for instance in range(instances) for name in outputs)
        measure = functools.partial(measure_instance, columns=banked.columns, measure=measure)
        commands = job_commands(banked.control)
        jobs = tuple(Job(f"{bench}/{corner.name}/sample{seed - BASE_SEED}", commands, names, measure, seed=seed,
                         instances=instances) for seed in seeds)
        return Batch(f"{cell.name}.{bench}.{corner.name}", banked.circuit, jobs, BANK_SPICEINIT)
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


def sample_figures(outcomes, prefix):
    """Values of each figure over the samples under prefix that ran, and the outcomes of those that failed.

    Every sample that ran must give the same figures, so that each figure's
    count is the count of samples that ran.
    """
    values, failed, names = {}, [], None
    for key, outcome in outcomes.items():
        if not key.startswith(prefix):
            continue
        if outcome.failed:
            failed.append(outcome)
            continue
        if names is None:
            names = sorted(outcome.figures)
        if sorted(outcome.figures) != names:
            raise MeasureError(f"sample {key} gives the figures {', '.join(sorted(outcome.figures)) or 'none'}, "
                               f"the first sample gave {', '.join(names) or 'none'}")
        for name, value in outcome.figures.items():
            values.setdefault(name, []).append(value)
    return values, failed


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
