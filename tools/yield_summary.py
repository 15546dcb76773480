# ============================================================================
#  yield_summary.py   shape and 40-sample statistics of yield runs
# ============================================================================

import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.stats import norm, skew

ROOT    = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cutmargin import CutmarginError, processes  # noqa: E402
from cutmargin.yields import read_samples  # noqa: E402

LIMITS  = ROOT / "signoff" / "cm10t.limits.toml"
SAMPLES = ROOT / "build" / "yield"
BLOCK   = 40
DEPTHS  = (2.0, 2.5, 3.0)


def tail_counts(values, bound):
    """Samples beyond each depth in sigma on the failing side, and a normal figure's expected count."""
    values = np.asarray(values, dtype=float)
    mean, sigma = values.mean(), values.std(ddof=1)
    sign = -1.0 if bound == "min" else 1.0
    return [(depth, int(np.sum(sign * (values - mean) > depth * sigma)), values.size * float(norm.sf(depth)))
            for depth in DEPTHS]


def block_statistics(values, bound, size=BLOCK):
    """Mean minus 3 sigma (plus for a max row) of each run of size consecutive samples, in the order of the file."""
    values = np.asarray(values, dtype=float)
    if values.size < size or size < 2:
        raise CutmarginError(f"{values.size} samples hold no block of {size}")
    sign = -3.0 if bound == "min" else 3.0
    blocks = [values[start:start + size] for start in range(0, values.size - size + 1, size)]
    return np.array([block.mean() + sign * block.std(ddof=1) for block in blocks])


def summary(path, row):
    bound = "min" if "min" in row else "max"
    values, failed = read_samples(path, row["figure"])
    if failed:
        raise CutmarginError(f"{path}: {failed} failed runs; the shape of the figure needs every sample")
    array = np.asarray(values)
    blocks = block_statistics(values, bound)
    lines = [f"{path.name}: {array.size} samples, mean {array.mean():.4g}, sigma {array.std(ddof=1):.4g}, "
             f"skewness {skew(array):+.3f}"]
    for depth, count, expected in tail_counts(values, bound):
        lines.append(f"  beyond {depth:<3g} sigma on the failing side  {count:4d}  (normal {expected:.1f})")
    lines.append(f"  statistic of {blocks.size} blocks of {BLOCK}  least {blocks.min():.4g}  mean {blocks.mean():.4g}"
                 f"  greatest {blocks.max():.4g}  sigma {blocks.std(ddof=1):.3g}")
    return lines


def main():
    specification = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    paths = sorted(SAMPLES.glob("*.csv"))
    if not paths:
        raise CutmarginError(f"{SAMPLES}: no sample files; run make yield")
    for path in paths:
        names = [name for name in specification if path.stem.startswith(name + "_")]
        if not names:
            raise CutmarginError(f"{path}: no row of the specification starts the file name")
        print("\n".join(summary(path, specification[max(names, key=len)])))


if __name__ == "__main__":
    sys.exit(processes.command("yield_summary", main))
