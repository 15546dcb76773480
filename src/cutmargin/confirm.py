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
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.stats import norm

from cutmargin import CutmarginError, processes
from cutmargin.processes import cores
from cutmargin.kit import model_library
from cutmargin.sizer import MISMATCH_FIGURES
from cutmargin.spice import WALL_LIMIT
from cutmargin.spread import BAND_LEVEL, SIGMA_COUNT, sigma_band

AGREEMENT  = 0.20
ROW_PREFIX = "cutmargin:agreement:"
ROW_DRIFT  = 1.0
LISTED     = re.compile(r"\(([-+]\d+(?:\.\d+)?)%\)")
OVER       = re.compile(r"\(([-+]\d+(?:\.\d+)?)%\) over (\d+) samples")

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
    failed:    str = ""
    samples:   int = 0

    @property
    def error(self):
        """Relative error; a zero in ngspice against any other prediction is infinite."""
        if self.simulated == 0.0:
            return 0.0 if self.predicted == 0.0 else math.copysign(math.inf, self.predicted)
        return (self.predicted - self.simulated) / abs(self.simulated)

    @property
    def agrees(self):
        """Within 20%, or for a figure of mismatch samples a simulated value within its band."""
        if self.failed or not (math.isfinite(self.predicted) and math.isfinite(self.simulated)):
            return False
        if self.band is None:
            return abs(self.error) <= AGREEMENT + 1e-12
        return self.band[0] <= self.simulated <= self.band[1]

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

TYPICAL   = "tt"
ROW_KINDS = ("shift", "sigma", "mc")

# figure under mismatch: bench, figure of each sample, stem of its rows
MISMATCH_BENCHES = {"hsnm_mc_mv": ("hsnm",   "snm_mv", "hsnm_mv"),
                    "rsnm_mc_mv": ("rsnm",   "snm_mv", "rsnm_mv"),
                    "wti_mc_ua":  ("ncurve", "wti_ua", "wti_ua")}

# row figure: figure under mismatch, kind of row
MISMATCH_ROWS = {f"{kind}_{stem}": (figure, kind)
                 for figure, (_, _, stem) in MISMATCH_BENCHES.items() for kind in ROW_KINDS}


def shift_band(predicted, sigma, count, level=BAND_LEVEL):
    """A simulated mean shift agrees within the 99% sampling half-width of a count-sample mean of the
    predicted sigma, plus 20% of the predicted shift, either side of the predicted shift."""
    width = norm.ppf(0.5 + 0.5 * level) * sigma / math.sqrt(count) + AGREEMENT * abs(predicted)
    return predicted - width, predicted + width


def mismatch_row(cell_name, corner_name, name, spread, count, simulated, failed=""):
    """Predicted shift, sigma or mean minus 3 sigma of a figure under mismatch against ngspice's."""
    figure, kind = MISMATCH_ROWS[name]
    scale = MISMATCH_FIGURES[figure][1]
    sigma = scale * spread.sigma
    if kind == "shift":
        predicted = scale * spread.shift
        band = shift_band(predicted, sigma, count)
    elif kind == "sigma":
        predicted = sigma
        low, high = sigma_band(count, spread.kurtosis)
        band = (low * sigma, high * sigma)
    else:
        predicted = scale * (spread.mean - SIGMA_COUNT * spread.sigma)
        band = None
    return Row(cell_name, corner_name, name, predicted, simulated, band, failed, count)


def mismatch_plan(targets, corners):
    """Corner and figure of each mismatch run: every figure at tt, and each at the corners of its target."""
    wanted = {(TYPICAL, figure) for figure in MISMATCH_BENCHES}
    wanted |= {(corner.name, target.figure) for target in targets if target.figure in MISMATCH_BENCHES
               for corner in target.corners}
    if TYPICAL not in [corner.name for corner in corners]:
        raise CutmarginError(f"the corners hold no {TYPICAL}, where every figure under mismatch is run")
    return [(corner, figure) for corner in corners for figure in MISMATCH_BENCHES if (corner.name, figure) in wanted]


def mismatch_batches(cell, netlist, plan, count, folder):
    """A nominal run and count samples in banks of each bench and corner of the plan."""
    from cutmargin.batch import bank_seeds, bank_size, bench_batch
    from cutmargin.runner import BASE_SEED
    instances = bank_size(count)
    seeds = bank_seeds(count, instances, BASE_SEED)
    batches = []
    for corner, bench in dict.fromkeys((corner, MISMATCH_BENCHES[figure][0]) for corner, figure in plan):
        place = Path(folder) / corner.name / bench
        nominal = bench_batch(cell, bench, netlist, corner, place / "nominal", None)
        batches.append(replace(nominal, name=f"{nominal.name}.nominal"))
        batches.append(bench_batch(cell, bench, netlist, corner, place / "samples", seeds, instances=instances))
    return batches


def mismatch_rows(cell, netlist, sizes, predictor, plan, count, folder, executor=None, workers=None,
                  progress=None):
    """Shift, sigma and mean minus 3 sigma of each figure and corner of the plan against count samples.

    The simulated shift is the samples' mean less the nominal run of the
    same bench at that corner. A failed sample or nominal run fails every
    row of its figure and corner, and a sample that ran without the figure
    stops the command.
    """
    from cutmargin.batch import sample_figures, spread
    from cutmargin.runner import run
    outcomes = run(mismatch_batches(cell, netlist, plan, count, folder), Path(folder) / "run",
                   executor=executor, workers=workers, progress=progress)
    rows = []
    for corner, figure in plan:
        bench, name, stem = MISMATCH_BENCHES[figure]
        predicted = predictor.spread(figure, sizes, corner)
        nominal = outcomes[f"{bench}/{corner.name}/nominal"]
        values, failed = sample_figures(outcomes, f"{bench}/{corner.name}/sample")
        failure = ""
        if nominal.failed:
            failure = f"the nominal run failed: {nominal.error}"
        elif failed:
            failure = f"{len(failed)} of {count} samples failed: {failed[0].error}"
        simulated = dict.fromkeys(ROW_KINDS, math.nan)
        if not failure:
            found = values.get(name, [])
            if name not in nominal.figures or len(found) != count:
                lost = "" if name in nominal.figures else ", and not in its nominal run"
                raise CutmarginError(f"{bench} at {corner.name} gave {name} in {len(found)} of {count} samples{lost}")
            samples = spread(found)
            simulated = {"shift": samples.mean - nominal.figures[name], "sigma": samples.sigma,
                         "mc":    samples.mean - SIGMA_COUNT * samples.sigma}
        rows += [mismatch_row(cell.name, corner.name, f"{kind}_{stem}", predicted, count, simulated[kind], failure)
                 for kind in ROW_KINDS]
    return rows


def mismatch_jobs(plan, count):
    """Runs of a plan, for a progress bar."""
    return (count + 1) * len({(corner.name, MISMATCH_BENCHES[figure][0]) for corner, figure in plan})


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


def listed_error(reason, samples=0):
    """The error in percent that a row was listed at, as '(+25.0%)' in its reason, or None.

    A row of mismatch samples lists the error of each sample count that it
    misses at, as '(+25.0%) over 200 samples', because the short and the full
    confirm draw different counts and so give different errors.
    """
    if samples:
        found = [float(error) for error, count in OVER.findall(reason) if int(count) == samples]
    else:
        found = [float(error) for error in LISTED.findall(reason)]
    return found[0] if len(found) == 1 else None


def check_pending(rows, pending):
    """Problems between the misses of a run and the agreement rows of the pending list.

    pending holds (key, reason) pairs. Every miss needs its own row, which
    gives the error it was listed at; a row naming a figure, cell and corner
    of the run needs a miss of that size and sign, within ROW_DRIFT percentage
    points; no wider row may cover an item of the run; and a failed row is a
    problem whatever the list holds. A row of mismatch samples that lists
    errors of other sample counts only needs the figure to agree at this one.
    """
    problems = []
    run = {row.key: row for row in rows}
    rows_here = {key: reason for key, reason in pending if key.startswith(ROW_PREFIX)}
    for key, reason in rows_here.items():
        if key in run and run[key].failed:
            continue
        if key in run:
            row = run[key]
            error = 100 * row.error
            listed = listed_error(reason, row.samples)
            over = f" over {row.samples} samples" if row.samples else ""
            elsewhere = row.samples and listed is None and OVER.search(reason)
            if elsewhere and not row.agrees:
                problems.append(f"{key} misses by {error:+.1f}%{over}, and its row gives no error{over}")
            elif elsewhere:
                continue
            elif row.agrees:
                problems.append(f"{key} is pending, but the prediction agrees ({error:+.1f}%{over}): "
                                f"remove the row{' or its error' + over if row.samples else ''}")
            elif listed is None:
                problems.append(f"{key} gives no error it was listed at, as (+25.0%){over} in its reason")
            elif not math.isfinite(error) or abs(error - listed) > ROW_DRIFT or error * listed <= 0.0:
                problems.append(f"{key} was listed at {listed:+.1f}%{over} and now misses by {error:+.1f}%: "
                                "update the row")
        elif any(ch in key for ch in "*?[") and any(fnmatch.fnmatchcase(item, key) for item in run):
            problems.append(f"{key} covers figures of this run: narrow it to FIGURE/CELL/CORNER")
    for key, row in run.items():
        over = f" over {row.samples} samples" if row.samples else ""
        if row.failed:
            problems.append(f"{key} failed, so no pending row can stand for it: {row.failed}")
        elif not row.agrees and key not in rows_here:
            problems.append(f"{key} misses by {100 * row.error:+.1f}%{over} and has no pending row")
    return problems
