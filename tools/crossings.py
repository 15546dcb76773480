# ============================================================================
#  crossings.py   shortest benches at the crossing corners, and their report
# ============================================================================

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/cm10t_crossings.toml"
LIMITS    = ROOT / "signoff" / "cm10t.limits.toml"
OUT       = ROOT / "build" / "crossings"
REPORT    = ROOT / "doc" / "reports" / "crossings.rst"
BENCHES   = ("hsnm", "rsnm", "ncurve", "drv", "halfsel", "pattern")
AT_ONCE   = 2


def corners():
    data = tomllib.loads((ROOT / CONFIG).read_text())
    return [corner["name"] for corner in data["corner"]]


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run_one(bench, corner):
    folder = OUT / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / "run")],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.txt").write_text(result.stdout + result.stderr)
    return bench, corner, result.returncode


def run_all():
    jobs = [(bench, corner) for bench in BENCHES for corner in corners()]
    with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
        for bench, corner, code in pool.map(lambda job: run_one(*job), jobs):
            print(f"{bench} at {corner}: exit {code}", flush=True)


# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

def figures(bench, corner):
    """Figures that signoff sim printed for one bench at one corner, or the fault it gave."""
    path = OUT / bench / corner / "sim.txt"
    if not path.is_file():
        return None, "not run"
    for line in path.read_text().splitlines():
        match = re.match(rf"{re.escape(bench)} {re.escape(corner)}: (.*)$", line)
        if not match:
            continue
        found = dict(re.findall(r"(\w+)=(-?[0-9.eE+-]+)", match.group(1)))
        if found:
            return {name: float(value) for name, value in found.items()}, ""
        return None, match.group(1)
    return None, "printed no figures"


def rows_by_figure():
    limits = tomllib.loads(LIMITS.read_text())
    rows = {}
    for row in limits["spec"]:
        bench, figure = row["figure"].split(".")
        bound = "min" if "min" in row else "max"
        rows.setdefault(bench, []).append((row["name"], figure, bound, row[bound], row.get("stretch", False)))
    return rows


def report(commit):
    rows = rows_by_figure()
    lines = [".. " + "=" * 76, "..  crossings.rst   cm10t at the crossings of its corner ranges", ".. " + "=" * 76, "",
             "Crossing study of cm10t", "=======================", "",
             "1 Runs", "------", "",
             "Each bench ran on the extracted cells at each crossing corner of",
             "signoff/cm10t_crossings.toml with ``python3 tools/crossings.py run``, which",
             "calls ``signoff sim signoff/cm10t_crossings.toml BENCH --corner CORNER``,",
             f"on the tree of commit {commit}, on {date.today().isoformat()}. This report was",
             "written from those runs by ``python3 tools/crossings.py report``.", "",
             "2 Results", "---------", "",
             "The next table gives each figure that a specification row judges, at each",
             "crossing, against that row's limit. A row that names fewer corners is",
             "still held to its limit here, since a crossing lies inside the ranges.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 14 18 16 20 14 18", "",
             "   * - Bench", "     - Corner", "     - Row", "     - Figure", "     - Limit", "     - Value"]
    misses = []
    for bench in BENCHES:
        for corner in corners():
            found, fault = figures(bench, corner)
            for name, figure, bound, limit, stretch in rows.get(bench, []):
                if found is None:
                    value, status = "no value", fault
                    misses.append((bench, corner, name, fault))
                else:
                    value = found.get(figure)
                    met = value is not None and (value >= limit if bound == "min" else value <= limit)
                    status = "met" if met else "missed"
                    if not met:
                        misses.append((bench, corner, name, f"{value} against {bound} {limit:g}"))
                    value = f"{value:g}"
                limit_text = f"{'at least' if bound == 'min' else 'at most'} {limit:g}"
                lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {figure}",
                          f"     - {limit_text}", f"     - {value}, {status}"]
    lines += ["", "3 Findings", "----------", ""]
    if misses:
        lines += ["The crossings in the next table miss a row or gave no value.", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 15 20 20 45", "",
                  "   * - Bench", "     - Corner", "     - Row", "     - Outcome"]
        for bench, corner, name, outcome in misses:
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {outcome}"]
    else:
        lines.append("Every bench meets every row at every crossing.")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"written to {REPORT}, {len(misses)} misses")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("run", "report"):
        sys.exit("usage: crossings.py run | report COMMIT")
    if argv[1] == "run":
        run_all()
    else:
        report(argv[2] if len(argv) > 2 else "unknown")


if __name__ == "__main__":
    main(sys.argv)
