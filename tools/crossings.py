# ============================================================================
#  crossings.py   shortest benches at the crossing corners, and their report
# ============================================================================

import re
import subprocess
import sys
import textwrap
import time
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
NUMBER    = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corners():
    data = tomllib.loads((ROOT / CONFIG).read_text())
    return [corner["name"] for corner in data["corner"]]


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run_one(bench, corner):
    folder = OUT / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    # Give each run one core, since signoff sim otherwise spreads its samples over every core.
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder / "run")],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.txt").write_text(result.stdout + result.stderr)
    (folder / "exit.txt").write_text(f"{result.returncode}\n")
    return bench, corner, result.returncode


def run_all():
    jobs = [(bench, corner) for bench in BENCHES for corner in corners()]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
        for bench, corner, code in pool.map(lambda job: run_one(*job), jobs):
            print(f"{bench} at {corner}: exit {code}", flush=True)
    (OUT / "wall.txt").write_text(f"{time.monotonic() - start:.0f}\n")


# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

def printed(bench, corner):
    path = OUT / bench / corner / "sim.txt"
    return path.read_text().splitlines() if path.is_file() else None


def figures(bench, corner):
    """Figures that signoff sim printed for one bench at one corner, as text, or the fault it gave."""
    lines = printed(bench, corner)
    if lines is None:
        return None, "not run"
    for line in lines:
        match = re.match(rf"{re.escape(bench)} {re.escape(corner)}: (.*)$", line)
        if not match:
            continue
        found = dict(re.findall(r"(\w+)=([^,\s]*)", match.group(1)))
        if found:
            return found, ""
        return None, match.group(1)
    return None, "printed no figures"


def number(found, figure):
    text = found.get(figure)
    if text is None:
        return None, f"printed no {figure}"
    if not re.fullmatch(NUMBER, text):
        return None, f"printed {figure}={text}"
    return float(text), ""


def statistic(bench, corner, name):
    """The value that signoff sim judged for a row over samples, or the fault it gave."""
    lines = printed(bench, corner)
    if lines is None:
        return None, "not run"
    for line in lines:
        match = re.match(rf"row {re.escape(name)}, ([\w ]+): (.*)$", line)
        if not match:
            continue
        value = re.match(rf"({NUMBER}) ", match.group(2))
        if match.group(1) in ("met", "missed") and value:
            return float(value.group(1)), ""
        return None, match.group(2) or match.group(1)
    return None, f"printed no row {name}"


def rows_by_figure():
    limits = tomllib.loads(LIMITS.read_text())
    rows = {}
    for row in limits["spec"]:
        bench, figure = row["figure"].split(".")
        bound = "min" if "min" in row else "max"
        over = row.get("statistic", "worst") if row.get("samples") else ""
        rows.setdefault(bench, []).append((row["name"], figure, bound, row[bound], over))
    return rows


def judged(bench, corner, found, fault, name, figure, over):
    if over:
        return statistic(bench, corner, name)
    if found is None:
        return None, fault
    return number(found, figure)


def exit_status(bench, corner):
    path = OUT / bench / corner / "exit.txt"
    text = path.read_text().strip() if path.is_file() else ""
    return int(text) if re.fullmatch(r"-?\d+", text) else None


def wall_seconds():
    path = OUT / "wall.txt"
    text = path.read_text().strip() if path.is_file() else ""
    if not re.fullmatch(r"\d+", text):
        raise SystemExit(f"crossings.py: {path} holds no wall time; run crossings.py run")
    return int(text)


def nearest(values, bound):
    """Crossing and value nearest the limit: the least of a minimum, the greatest of a maximum."""
    pick = min if bound == "min" else max
    value = pick(value for _, value in values)
    where = [corner for corner, found in values if found == value]
    return ("every crossing" if len(where) == len(values) else where[0]), value


def passive_twins(names):
    """Pairs of crossings that differ only in their passive corner."""
    data = {corner["name"]: corner for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]}
    twins = {}
    for name in names:
        corner = data[name]
        if "res" in corner or "cap" in corner:
            base = (corner["process"], corner["vdd"], corner["temp"])
            twins.setdefault(base, []).append(name)
    return [sorted(pair) for pair in twins.values() if len(pair) == 2]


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
             "still held to its limit here, since a crossing lies inside the ranges. A",
             "row over mismatch samples takes the value that signoff sim judged over its",
             "samples, and its statistic follows the figure's name.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 14 18 16 20 14 18", "",
             "   * - Bench", "     - Corner", "     - Row", "     - Figure", "     - Limit", "     - Value"]
    misses, values = [], {}
    for bench in BENCHES:
        for corner in corners():
            found, fault = figures(bench, corner)
            for name, figure, bound, limit, over in rows.get(bench, []):
                value, why = judged(bench, corner, found, fault, name, figure, over)
                if value is None:
                    text, status = "no value", why
                    misses.append((bench, corner, name, why))
                else:
                    values.setdefault(name, (bench, bound, limit, []))[3].append((corner, value))
                    met = value >= limit if bound == "min" else value <= limit
                    text, status = f"{value:g}", "met" if met else "missed"
                    if not met:
                        misses.append((bench, corner, name, f"{value:g} against {bound} {limit:g}"))
                limit_text = f"{'at least' if bound == 'min' else 'at most'} {limit:g}"
                lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {figure + (', ' + over) * bool(over)}",
                          f"     - {limit_text}", f"     - {text}, {status}"]
    lines += ["", "3 Findings", "----------", ""]
    if misses:
        lines += ["The crossings in the next table miss a row or gave no value.", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 15 20 20 45", "",
                  "   * - Bench", "     - Corner", "     - Row", "     - Outcome"]
        for bench, corner, name, outcome in misses:
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {outcome}"]
    else:
        lines += ["Every bench meets every row at every crossing.", ""]
    lines += findings(rows, values) + run_lines()
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"written to {REPORT}, {len(misses)} misses")


UNITS = {"hsnm": "mV", "rsnm": "mV", "ncurve": "uA", "drv": "mV", "halfsel": "cells", "pattern": "bits"}


def findings(rows, values):
    lines = ["The next table gives, for each row, the crossing where its figure lies",
             "nearest the limit, the least value of a minimum and the greatest of a",
             "maximum.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 20 24 24 32", "",
             "   * - Row", "     - Crossing", "     - Value", "     - Limit"]
    for name, (bench, bound, limit, found) in values.items():
        where, value = nearest(found, bound)
        unit = UNITS[bench]
        limit_text = f"{'at least' if bound == 'min' else 'at most'} {limit:g} {unit}"
        lines += [f"   * - {name}", f"     - {where}", f"     - {value:g} {unit}", f"     - {limit_text}"]
    lines.append("")
    pairs = passive_twins(corners())
    same = [pair for pair in pairs if all(figures(bench, pair[0]) == figures(bench, pair[1]) for bench in BENCHES)]
    for pair in pairs:
        verdict = "give the same figures at every bench" if pair in same else "differ at one bench or more"
        lines += wrapped(f"The crossings {pair[0]} and {pair[1]}, which differ only in their passive "
                         f"corner, {verdict}.")
    if same:
        lines += wrapped("The extracted netlists carry their parasitics as fixed capacitors, and the cells "
                         "hold no resistor or capacitor device of the PDK, so the PDK's passive corners leave "
                         "the simulated circuit unchanged.")
    return lines


def wrapped(text):
    return textwrap.wrap(text, width=78) + [""]


def run_lines():
    jobs = [(bench, corner) for bench in BENCHES for corner in corners()]
    codes = [exit_status(bench, corner) for bench, corner in jobs]
    minutes, seconds = divmod(wall_seconds(), 60)
    lines = ["4 Run", "-----", "",
             "The figures of the run of section 1 are listed in the next table.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 50 50", "",
             "   * - Quantity", "     - Value",
             "   * - Wall time", f"     - {minutes} min {seconds} s",
             "   * - signoff sim processes", f"     - {len(jobs)}, for {len(BENCHES)} benches at {len(corners())} crossings",
             "   * - Processes at once", f"     - {AT_ONCE}, each given one core",
             "   * - Processes with a nonzero exit status",
             f"     - {sum(code != 0 for code in codes if code is not None)}",
             "   * - Processes with no recorded exit status", f"     - {sum(code is None for code in codes)}"]
    return lines


def main(argv):
    if len(argv) < 2 or argv[1] not in ("run", "report"):
        sys.exit("usage: crossings.py run | report COMMIT")
    if argv[1] == "run":
        run_all()
    else:
        report(argv[2] if len(argv) > 2 else "unknown")


if __name__ == "__main__":
    main(sys.argv)
