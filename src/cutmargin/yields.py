# ============================================================================
#  yields.py   mismatch yield of a figure against its limit
# ============================================================================

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import norm

from cutmargin import CutmarginError

SAMPLE_NAMES = ("seed", "instance", "instances")


@dataclass(frozen=True)
class Yield:
    count:     int
    failed:    int
    failing:   int
    mean:      float
    sigma:     float
    least:     float
    greatest:  float
    distance:  float
    tail:      float
    counted:   float


def passes(value, bound, limit):
    """A sample meets an 'at least' limit when equal to it, and an 'at most' one likewise."""
    return value >= limit if bound == "min" else value <= limit


def yield_figures(values, bound, limit, failed=0):
    """Statistics of the samples that ran against a limit.

    failed counts the samples whose run failed; they are reported and taken
    as failing samples in the counted failure probability, never dropped.
    The distance is that of the mean from the limit in sigma, positive on
    the passing side, and the tail is the normal estimate of the failure
    probability at that distance.
    """
    if bound not in ("min", "max"):
        raise CutmarginError(f"a limit is 'min' or 'max', not '{bound}'")
    values = [float(value) for value in values]
    if len(values) < 2:
        raise CutmarginError(f"{len(values)} samples ran, a yield needs at least 2")
    if not all(math.isfinite(value) for value in values):
        raise CutmarginError("a sample value is not finite")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    if sigma == 0.0:
        raise CutmarginError("the samples have no spread, so no distance in sigma exists")
    failing = sum(not passes(value, bound, limit) for value in values)
    distance = (mean - limit) / sigma if bound == "min" else (limit - mean) / sigma
    return Yield(count=count, failed=failed, failing=failing, mean=mean, sigma=sigma,
                 least=min(values), greatest=max(values), distance=distance,
                 tail=float(norm.sf(distance)), counted=(failing + failed) / (count + failed))


# ----------------------------------------------------------------------------
#  Sample files
# ----------------------------------------------------------------------------

def write_samples(path, figure, samples):
    """A row with the count of samples, then one row a sample: its seed, its instance, the
    instances of its bank, and its value, or 'failed' where the sample failed."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    with scratch.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["samples", len(samples)])
        writer.writerow([*SAMPLE_NAMES, figure])
        for seed, instance, instances, value in samples:
            writer.writerow([seed, instance, instances, "failed" if value is None else f"{value:.6g}"])
    scratch.replace(path)


def read_samples(path, figure):
    """Values and the count of failed samples of a sample file.

    The count in its first row must match its rows, and its last row must
    end in a line end, so that a file cut before its last row or inside its
    last value fails. Each sample is named once, by its seed and its instance
    in a bank whose size every sample of that seed gives alike.
    """
    path = Path(path)
    if not path.is_file():
        raise CutmarginError(f"{path}: no such file")
    text = path.read_text()
    rows = list(csv.reader(text.splitlines()))
    if not rows or len(rows[0]) != 2 or rows[0][0] != "samples" or not rows[0][1].isdigit():
        raise CutmarginError(f"{path}: the first row is not 'samples,COUNT'")
    if rows[1:2] != [[*SAMPLE_NAMES, figure]]:
        raise CutmarginError(f"{path}: the header is not '{','.join(SAMPLE_NAMES)},{figure}'")
    count = int(rows[0][1])
    if len(rows) - 2 != count:
        raise CutmarginError(f"{path}: {len(rows) - 2} samples, the file says {count}; the file is cut or padded")
    if not text.endswith("\n"):
        raise CutmarginError(f"{path}: the last row has no line end, so the file is cut inside it")
    values, failed, named, banks = [], 0, set(), {}
    for number, row in enumerate(rows[2:], start=3):
        if len(row) != 4 or not all(field.isdigit() for field in row[:3]):
            raise CutmarginError(f"{path}:{number}: expected a seed, an instance, a bank size and a value, "
                                 f"got {row}")
        seed, instance, instances = (int(field) for field in row[:3])
        if instances < 1 or instance >= instances:
            raise CutmarginError(f"{path}:{number}: instance {instance} is not one of a bank of {instances}")
        if banks.setdefault(seed, instances) != instances:
            raise CutmarginError(f"{path}:{number}: seed {seed} has banks of {banks[seed]} and {instances}")
        if (seed, instance) in named:
            raise CutmarginError(f"{path}:{number}: seed {seed}, instance {instance} is given twice")
        named.add((seed, instance))
        if row[3] == "failed":
            failed += 1
            continue
        try:
            values.append(float(row[3]))
        except ValueError:
            raise CutmarginError(f"{path}:{number}: '{row[3]}' is no number") from None
    if not values and not failed:
        raise CutmarginError(f"{path}: no samples")
    return values, failed


# ----------------------------------------------------------------------------
#  DRV window
# ----------------------------------------------------------------------------

EDGES = ("has no two lobes even at", "both lobes are still open at")


def window_edges(samples):
    """Samples whose DRV scan ended at an edge of its window, from (sample, error) pairs.

    Such a sample's DRV lies outside the window rather than its run having
    failed, so it is run again over the whole supply range.
    """
    return [sample for sample, error in samples
            if error and not error.startswith("session ") and any(edge in error for edge in EDGES)]
