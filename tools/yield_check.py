# ============================================================================
#  yield_check.py   importance sampling against plain Monte Carlo
# ============================================================================

import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cutmargin import CutmarginError  # noqa: E402
from cutmargin.highsigma import plain_check  # noqa: E402
from cutmargin.cell import load_cell  # noqa: E402

LIMITS = ROOT / "signoff" / "cm10t.limits.toml"
RUNS   = ROOT / "build" / "yield"


def main(argv):
    if len(argv) != 3:
        print("usage: yield_check.py ROW CORNER LIMIT", file=sys.stderr)
        return 2
    row_name, corner, limit = argv
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        if row_name not in rows:
            raise CutmarginError(f"{LIMITS}: no row {row_name}")
        row = rows[row_name]
        bound = "min" if "min" in row else "max"
        devices = list(load_cell(ROOT / "cells" / "cm10t.toml").devices)
        found = plain_check(row["figure"], bound, float(limit), RUNS / f"{row_name}_{corner}_shift.csv",
                            RUNS / f"{row_name}_{corner}_is_{float(limit):g}.csv", devices)
    except (CutmarginError, ValueError) as error:
        print(f"yield_check.py: {error}", file=sys.stderr)
        return 1
    print(f"{row_name} at {corner}, {bound} {float(limit):g}")
    print(f"  {'part':<12} {'plain':>9} {'interval':^21} {'weighted':>9} {'interval':^21} inside narrower")
    for name, plain, weighted, inside, narrower in found:
        print(f"  {name:<12} {plain.probability:9.4f} [{plain.lower:8.4f}, {plain.upper:8.4f}] "
              f"{weighted.probability:9.4f} [{weighted.lower:8.4f}, {weighted.upper:8.4f}] "
              f"{'yes' if inside else 'no':<6} {'yes' if narrower else 'no'}")
    return 0 if all(inside and narrower for *_, inside, narrower in found) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
