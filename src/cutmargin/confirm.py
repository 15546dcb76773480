# ============================================================================
#  confirm.py   predicted margins against the benches in ngspice
# ============================================================================

import csv
import fnmatch
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cutmargin import CutmarginError, processes
from cutmargin.processes import cores
from cutmargin.kit import model_library
from cutmargin.spice import WALL_LIMIT

AGREEMENT  = 0.20
ROW_PREFIX = "cutmargin:agreement:"
ROW_DRIFT  = 1.0
LISTED     = re.compile(r"\(([-+]\d+(?:\.\d+)?)%\)")

# figure: bench arguments after the cell description, each testbench of the cell
BENCHES = {
    "hsnm_mv": ["snm", "--testbench", "build/benches/{cell}_hsnm.spice", "--mode", "hold", "--figure", "hsnm_mv"],
    "rsnm_mv": ["snm", "--testbench", "build/benches/{cell}_rsnm.spice", "--mode", "read", "--figure", "rsnm_mv"],
    "wti_ua":  ["ncurve", "--testbench", "build/benches/{cell}_ncurve.spice"],
    "drv_mv":  ["drv", "--testbench", "build/benches/{cell}_drv.spice",
                "--retention", "build/benches/{cell}_retention.spice"],
}


def bench_arguments(cell, figure):
    """Bench arguments of a figure, with the cell's own testbenches."""
    return [argument.format(cell=cell) for argument in BENCHES[figure]]


@dataclass(frozen=True)
class Row:
    cell:      str
    corner:    str
    figure:    str
    predicted: float
    simulated: float
    band:      tuple = None

    @property
    def error(self):
        """Relative error; a zero in ngspice against any other prediction is infinite."""
        if self.simulated == 0.0:
            return 0.0 if self.predicted == 0.0 else math.copysign(math.inf, self.predicted)
        return (self.predicted - self.simulated) / abs(self.simulated)

    @property
    def agrees(self):
        """Within 20%, or for a sample sigma within the sampling band of its count."""
        if self.band is None:
            return abs(self.error) <= AGREEMENT + 1e-12
        if not self.predicted > 0.0:
            return False
        return self.band[0] <= self.simulated / self.predicted <= self.band[1]

    @property
    def key(self):
        return f"{ROW_PREFIX}{self.figure}/{self.cell}/{self.corner}"


# ----------------------------------------------------------------------------
#  Bench runs
# ----------------------------------------------------------------------------

def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise CutmarginError(f"{source}: unparsed line '{line}'")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise CutmarginError(f"{source}: '{value}' of {name} is no number") from None
    return figures


def run_bench(cell_path, netlist, corner, figure, folder):
    """One bench on the schematic netlist at one corner, as signoff would run it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {model_library()} {corner.process}\n.temp {corner.temp:g}\n")
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(header.resolve()),
                       SIGNOFF_NETLIST=str(Path(netlist).resolve()),
                       SIGNOFF_DIR=str(folder.resolve()),
                       SIGNOFF_VDD=f"{corner.vdd:g}",
                       SIGNOFF_TEMP=f"{corner.temp:g}",
                       PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    arguments = bench_arguments(Path(cell_path).stem, figure)
    command = [sys.executable, "-m", "cutmargin.bench", arguments[0], "--cell", str(cell_path), *arguments[1:]]
    try:
        result = processes.run(command, env=environment, timeout=WALL_LIMIT)
    except subprocess.TimeoutExpired:
        raise CutmarginError(f"{figure} at {corner.name} still ran after {WALL_LIMIT:g} s") from None
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CutmarginError(f"{figure} at {corner.name} failed: {result.stderr.strip()}")
    figures = parse_figures(result.stdout, folder / "bench.log")
    if figure not in figures:
        raise CutmarginError(f"{figure} at {corner.name} printed no {figure}")
    return figures[figure]


def confirm(cell, cell_path, netlist, sizes, corners, figures, predictor, folder, workers=None):
    """Predicted and simulated value of each figure at each corner."""
    jobs = [(corner, figure) for corner in corners for figure in figures]
    workers = workers or cores()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        simulated = list(pool.map(
            lambda job: run_bench(cell_path, netlist, job[0], job[1],
                                  Path(folder) / job[0].name / job[1]), jobs))
    return [Row(cell.name, corner.name, figure, predictor.value(figure, sizes, corner), value)
            for (corner, figure), value in zip(jobs, simulated)]


# ----------------------------------------------------------------------------
#  Mismatch spread
# ----------------------------------------------------------------------------

SIGMA_BENCHES = {"hsnm": "hold", "rsnm": "read"}


def sigma_rows(cell, netlist, sizes, predictor, corner, count, folder, executor=None, workers=None,
               progress=None):
    """Each lobe's predicted sigma against the spread of count mismatch samples in ngspice,
    and the predicted mean minus 3 sigma of the smaller lobe against the samples' own."""
    from cutmargin.batch import bank_seeds, bank_size, bench_batch, sample_figures, spread
    from cutmargin.calibrate import sampling_band
    from cutmargin.runner import BASE_SEED, run
    seeds = bank_seeds(count, bank_size(count), BASE_SEED)
    batches = [bench_batch(cell, bench, netlist, corner, Path(folder) / bench, seeds, instances=bank_size(count))
               for bench in SIGMA_BENCHES]
    outcomes = run(batches, Path(folder) / "run", executor=executor, workers=workers, progress=progress)
    band = sampling_band(count)
    predicted = sigma_predictions(cell, sizes, predictor, corner)
    rows = []
    for bench in SIGMA_BENCHES:
        values, failed = sample_figures(outcomes, f"{bench}/")
        if failed:
            raise CutmarginError(f"{len(failed)} of {count} {bench} samples at {corner.name} failed: {failed[0].error}")
        lobes = {name: spread(values.get(name, [])) for name in ("upper_left_mv", "lower_right_mv", "snm_mv")}
        if any(lobe.count != count for lobe in lobes.values()):
            raise CutmarginError(f"{count} {bench} samples at {corner.name} were run, but not every one gave "
                                 "both lobes and the margin")
        for lobe in ("upper_left_mv", "lower_right_mv"):
            figure = f"sigma_{bench}_{lobe}"
            rows.append(Row(cell.name, corner.name, figure, predicted[figure], lobes[lobe].sigma, band))
        rows.append(Row(cell.name, corner.name, f"mc_{bench}_mv", predicted[f"mc_{bench}_mv"],
                        lobes["snm_mv"].mean - 3.0 * lobes["snm_mv"].sigma))
    return rows


def sigma_predictions(cell, sizes, predictor, corner):
    """Predicted sigma of each lobe, and mean minus 3 sigma of the smaller lobe, of each bench in mV."""
    from cutmargin import equations
    circuit = predictor.circuit(sizes, corner)
    sigmas = {name: predictor.sigma_vt(device["type"], *sizes[name]) for name, device in cell.devices.items()}
    predicted = {}
    for bench, mode in SIGMA_BENCHES.items():
        mean = equations.snm(circuit, mode, corner.vdd)
        upper, lower = equations.sigma_snm(circuit, mode, corner.vdd, sigmas)
        predicted[f"sigma_{bench}_upper_left_mv"] = 1e3 * upper
        predicted[f"sigma_{bench}_lower_right_mv"] = 1e3 * lower
        predicted[f"mc_{bench}_mv"] = 1e3 * min(mean.upper_left - 3.0 * upper, mean.lower_right - 3.0 * lower)
    return predicted


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    with scratch.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "figure", "predicted", "simulated", "error_pct", "agrees"])
        for row in rows:
            writer.writerow([row.cell, row.corner, row.figure, f"{row.predicted:.3f}",
                             f"{row.simulated:.3f}", f"{100 * row.error:.1f}", "yes" if row.agrees else "no"])
    scratch.replace(path)


# ----------------------------------------------------------------------------
#  Pending rows
# ----------------------------------------------------------------------------

def pending_rows(path):
    """Key and reason of every row of a pending list, in file order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CutmarginError(f"{path}: no such file") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise CutmarginError(f"{path}:{number}: a row needs a key and a reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


def pending_keys(path):
    return [key for key, _ in pending_rows(path)]


def listed_error(reason):
    """The error in percent that a row was listed at, as '(+25.0%)' in its reason, or None."""
    found = LISTED.findall(reason)
    return float(found[0]) if len(found) == 1 else None


def check_pending(rows, pending):
    """Problems between the misses of a run and the agreement rows of the pending list.

    pending holds (key, reason) pairs. Every miss needs its own row, which
    gives the error it was listed at; a row naming a figure, cell and corner
    of the run needs a miss of that size and sign, within ROW_DRIFT percentage
    points; and no wider row may cover an item of the run.
    """
    problems = []
    run = {row.key: row for row in rows}
    rows_here = {key: reason for key, reason in pending if key.startswith(ROW_PREFIX)}
    for key, reason in rows_here.items():
        if key in run:
            error = 100 * run[key].error
            listed = listed_error(reason)
            if run[key].agrees:
                problems.append(f"{key} is pending, but the prediction agrees ({error:+.1f}%): remove the row")
            elif listed is None:
                problems.append(f"{key} gives no error it was listed at, as (+25.0%) in its reason")
            elif not math.isfinite(error) or abs(error - listed) > ROW_DRIFT or error * listed <= 0.0:
                problems.append(f"{key} was listed at {listed:+.1f}% and now misses by {error:+.1f}%: "
                                "update the row")
        elif any(ch in key for ch in "*?[") and any(fnmatch.fnmatchcase(item, key) for item in run):
            problems.append(f"{key} covers figures of this run: narrow it to FIGURE/CELL/CORNER")
    for key, row in run.items():
        if not row.agrees and key not in rows_here:
            problems.append(f"{key} misses by {100 * row.error:+.1f}% and has no pending row")
    return problems
