# ============================================================================
#  cli.py   command line of cutmargin
# ============================================================================

import argparse
import math
import sys
import time
from pathlib import Path

from cutmargin import CutmarginError, processes
from cutmargin.calibrate import add_calibrate_command, load_mismatch
from cutmargin.cell import load_cell, load_sizing, read_toml
from cutmargin.compare import add_compare_command
from cutmargin.kit import load_corners, select_corners
from cutmargin.model import load_corner
from cutmargin.preflight import check_run, writable
from cutmargin.sizer import (MISMATCH_FIGURES, Predictor, load_spec, nearest_mode, size, sizing_text,
                             write_sizing)

LIMITS        = Path("signoff/cm10t.limits.toml")
CROSSINGS     = Path("signoff/cm10t_crossings.toml")
CALIBRATION   = Path("build/calib")
SHORT_CORNERS = ("tt", "ss_hot", "ff_hot")


# ----------------------------------------------------------------------------
#  Arguments
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """An argument parser whose error is one line, without the usage."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def whole(least, other=None):
    """Type of a whole-number option of least or more, or the single other value."""
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            value = None
        if value is None or (value < least and value != other):
            also = f" or {other}" if other is not None else ""
            raise argparse.ArgumentTypeError(f"needs a whole number of {least} or more{also}, not '{text}'")
        return value
    return parse


def finite(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"needs a finite number, not '{text}'")
    return value


# ----------------------------------------------------------------------------
#  Models
# ----------------------------------------------------------------------------

class Models:
    """Calibrated tables of each corner and the mismatch table, read on first use."""

    def __init__(self, folder=CALIBRATION):
        self.folder = Path(folder)
        self._tables = {}
        self._mismatch = None

    def tables(self, corner):
        if corner not in self._tables:
            self._tables[corner] = load_corner(self.folder / f"{corner}.json")[1]
        return self._tables[corner]

    def check(self, corners, mismatch):
        """Read every table a run will need, so that a missing calibration stops it before any simulation."""
        for corner in corners:
            self.tables(corner.name)
        if mismatch and self._mismatch is None:
            self._mismatch = load_mismatch(self.folder / "mismatch.json")

    def sigma_vt(self, device, w, l):
        """sigma(Vt) in V; the mismatch table keeps mV."""
        if self._mismatch is None:
            self._mismatch = load_mismatch(self.folder / "mismatch.json")
        return 1e-3 * self._mismatch.sigma_vt(device, w, l)


def predictor(cell, folder=CALIBRATION, corners=(), mismatch=False):
    models = Models(folder)
    models.check(corners, mismatch)
    return Predictor(cell, models.tables, models.sigma_vt)


def check_copy():
    """Refuse to run from the project's root with a copy of cutmargin other than the clone's own."""
    own = Path(__file__).resolve().parent
    clone = Path("src") / "cutmargin"
    if (clone / "cli.py").is_file() and clone.resolve() != own:
        raise CutmarginError(f"this cutmargin is the copy in {own}, not the clone's {clone}; "
                             "run make install and use .venv/bin/cutmargin")


def laid_out(cell):
    from cutmargin.characterise import CONFIG
    return cell.name in [entry.get("name") for entry in read_toml(CONFIG).get("cell", [])]


# ----------------------------------------------------------------------------
#  Commands
# ----------------------------------------------------------------------------

def command_size(args):
    cell = load_cell(Path("cells") / f"{args.cell}.toml")
    spec = Path(args.spec or f"specs/{args.cell}.toml")
    out = Path(args.out or f"sizing/{args.cell}.toml")
    targets = load_spec(spec, cell, load_corners(LIMITS))
    writable(out.parent)
    started = time.perf_counter()
    sizes, worst, evaluated, misses = size(cell, targets, predictor(cell, args.calibration), nearest_mode(spec))
    write_sizing(out, sizing_text(cell, sizes, spec.as_posix(), targets, worst, misses))
    print(f"{out}: {len(sizes)} devices sized from {spec}, {evaluated} candidates evaluated "
          f"in {time.perf_counter() - started:.1f} s")
    missed = {miss.figure: miss for miss in misses or []}
    for target in targets:
        value, corner = worst[target.figure]
        mark = "  missed" if target.figure in missed else ""
        print(f"  {target.figure:<11} {value:9.1f} at {corner:<8} ({target.bound} {target.limit:g}, "
              f"guard {target.guard:g}){mark}")
    if missed:
        print(f"no allowed size meets every target; the nearest size misses {len(missed)}:")
        for miss in missed.values():
            target = next(target for target in targets if target.figure == miss.figure)
            print(f"  {miss.figure} {miss.value:.1f} at {miss.corner}, goal {target.bound} {miss.goal:g}, "
                  f"missed at {', '.join(miss.corners)}")


def command_predict(args):
    cell = load_cell(Path("cells") / f"{args.cell}.toml")
    sizing = Path(args.sizing or f"sizing/{args.cell}.toml")
    sizes = load_sizing(sizing, cell)
    model = predictor(cell, args.calibration)
    corners = select_corners(load_corners(LIMITS), args.corners.split(","))
    print(f"{'corner':<8} {'hsnm_mv':>9} {'rsnm_mv':>9} {'drv_mv':>9} {'sigma_hsnm_mv':>14} {'wti_ua':>9}")
    for corner in corners:
        values = [model.value(figure, sizes, corner) for figure in ("hsnm_mv", "rsnm_mv", "drv_mv")]
        sigma = model.sigma_hsnm(sizes, corner)
        wti = model.value("wti_ua", sizes, corner)
        print(f"{corner.name:<8} {values[0]:9.1f} {values[1]:9.1f} {values[2]:9.0f} {sigma:14.2f} {wti:9.2f}")
    print()
    print(f"{'corner':<8} {'figure':<11} {'nominal':>9} {'mean':>9} {'sigma':>9} {'mean-3sd':>9} {'1% of 40':>9}")
    for corner in corners:
        for figure, (_, scale) in MISMATCH_FIGURES.items():
            spread = model.spread(figure, sizes, corner)
            row = [scale * value for value in (spread.nominal, spread.mean, spread.sigma,
                                               spread.mean - 3.0 * spread.sigma, spread.quantile)]
            print(f"{corner.name:<8} {figure:<11} " + " ".join(f"{value:9.2f}" for value in row))


def command_confirm(args):
    from cutmargin.confirm import (BENCHES, check_pending, confirm, mismatch_jobs, mismatch_plan, mismatch_rows,
                                   pending_rows, write_table)
    cell_path = Path("cells") / f"{args.cell}.toml"
    cell = load_cell(cell_path)
    sizes = load_sizing(Path("sizing") / f"{args.cell}.toml", cell)
    netlist = Path("build/netlist") / f"{args.cell}.spice"
    if not netlist.is_file():
        raise CutmarginError(f"{netlist}: no such netlist; run make netlist")
    every = load_corners(LIMITS)
    corners = select_corners(every, args.corners.split(",")) if args.corners else every
    figures = args.figures.split(",")
    unknown = [figure for figure in figures if figure not in BENCHES]
    if unknown:
        raise CutmarginError(f"no bench gives {unknown[0]}; known are {', '.join(BENCHES)}")
    plan = []
    if args.samples:
        plan = mismatch_plan(load_spec(Path("specs") / f"{args.cell}.toml", cell, every), every)
    needed = list(dict.fromkeys(corners + [corner for corner, _ in plan]))
    model = predictor(cell, args.calibration, needed, mismatch=bool(plan))
    check_run([Path("build/confirm") / args.cell])
    rows = confirm(cell, cell_path, netlist, sizes, corners, figures, model,
                   Path("build/confirm") / args.cell, args.workers)
    if plan:
        from cutmargin.batch import bank_size
        from cutmargin.runner import Progress
        with Progress(mismatch_jobs(plan, args.samples),
                      f"{args.cell} mismatch, banks of {bank_size(args.samples)}") as progress:
            rows += mismatch_rows(cell, netlist, sizes, model, plan, args.samples,
                                  Path("build/confirm") / args.cell / "mismatch", workers=args.workers,
                                  progress=progress)
    table = Path("build/confirm") / f"{args.cell}.csv"
    write_table(table, rows)
    print(f"{'corner':<8} {'figure':<16} {'predicted':>10} {'simulated':>10} {'error':>8}  {'band':<19}")
    for row in rows:
        band = f"{row.band[0]:8.2f} to {row.band[1]:<8.2f}" if row.band else "20%"
        mark = "" if row.agrees else ("  failed" if row.failed else "  miss")
        print(f"{row.corner:<8} {row.figure:<16} {row.predicted:10.2f} {row.simulated:10.2f} "
              f"{100 * row.error:+7.1f}%  {band:<19}{mark}")
    print(f"written to {table}")
    failed = [row for row in rows if row.failed]
    if failed:
        raise CutmarginError(f"{len(failed)} rows failed, the first {failed[0].key}: {failed[0].failed}")
    if args.pending:
        problems = check_pending(rows, pending_rows(args.pending))
        if problems:
            raise CutmarginError(f"{args.pending}: " + "; ".join(problems))


def command_characterise(args):
    from cutmargin.characterise import characterise, extracted_netlist, select_benches, write_rows
    cell = load_cell(Path("cells") / f"{args.cell}.toml")
    benches = select_benches(args.benches)
    corners = load_corners(LIMITS)
    if args.corners:
        corners = select_corners(corners, args.corners.split(","))
    check_run([Path("build/characterise") / args.cell], ("ngspice", "signoff") if laid_out(cell) else ("ngspice",))
    netlist = extracted_netlist(cell) or Path("build/netlist") / f"{args.cell}.spice"
    if not netlist.is_file():
        raise CutmarginError(f"{netlist}: no such netlist; run make netlist")
    rows = characterise(cell, netlist, corners, Path("build/characterise") / args.cell, args.samples,
                        workers=args.workers, benches=benches)
    table = Path("build/characterise") / f"{args.cell}.csv"
    write_rows(table, rows)
    print(f"{netlist} characterised, written to {table}")


def command_datasheet(args):
    from cutmargin.datasheet import CHECK_OUT, OUTPUT, PLOTS, check, generate
    if args.check:
        check(Path("."), args.commit)
        print(f"{OUTPUT} and {PLOTS} agree with the run regenerated in {CHECK_OUT}")
        return
    _, names = generate(Path("."), OUTPUT, PLOTS, args.commit)
    print(f"{OUTPUT} written with {len(names)} plots in {PLOTS}")


# row figure of the specification: batch bench and its figure
YIELD_FIGURES = {"rsnm.rsnm_mv": ("rsnm", "snm_mv"), "hsnm.hsnm_mv": ("hsnm", "snm_mv"),
                 "ncurve.wti_ua": ("ncurve", "wti_ua"), "drv.drv_mv": ("drv", "drv_mv")}


def command_yield(args):
    from cutmargin.batch import bank_seeds, bank_size, bench_batch
    from cutmargin.bench import DRV_LOWEST
    from cutmargin.characterise import drv_window, extracted_netlist
    from cutmargin.runner import Progress, run
    from cutmargin.yields import window_edges, write_samples, yield_figures
    cell = load_cell(Path("cells") / "cm10t.toml")
    rows = {row["name"]: row for row in read_toml(LIMITS).get("spec", [])}
    if args.row not in rows:
        raise CutmarginError(f"{LIMITS}: no row {args.row}; the rows are {', '.join(rows)}")
    row = rows[args.row]
    if row["figure"] not in YIELD_FIGURES:
        raise CutmarginError(f"row {args.row} has figure {row['figure']}, which no yield run measures")
    bench, figure = YIELD_FIGURES[row["figure"]]
    bound = "min" if "min" in row else "max"
    corners = load_corners(LIMITS) + load_corners(CROSSINGS)
    corner = select_corners(corners, [args.corner])[0]
    if args.method != "kit":
        from cutmargin.highsigma import PARTS, shifted_yield
        if row["figure"] not in PARTS:
            raise CutmarginError(f"row {args.row} has figure {row['figure']}, which the method {args.method} "
                                 f"does not run; it runs {', '.join(PARTS)}")
        check_run([Path("build/yield")], ("ngspice", "signoff"))
        model = predictor(cell, args.calibration, [corner], mismatch=True)
        sizes = load_sizing(Path("sizing") / "cm10t.toml", cell)
        limit = row[bound] if args.limit is None else args.limit
        return shifted_yield(args, cell, args.row, row["figure"], bound, limit, corner, extracted_netlist(cell),
                             model, sizes)
    if args.limit is not None:
        raise CutmarginError("--limit is taken by the methods shift and is only")
    folder = Path("build/yield") / f"{args.row}_{corner.name}"
    check_run([folder], ("ngspice", "signoff"))
    netlist = extracted_netlist(cell)
    instances = args.instances or bank_size(args.samples)
    seeds = bank_seeds(args.samples, instances, args.seed)
    window = None
    if bench == "drv":
        nominal = run([bench_batch(cell, bench, netlist, corner, folder / "nominal", None)], folder / "run",
                      workers=args.workers)
        outcome = next(iter(nominal.values()))
        if outcome.failed:
            raise CutmarginError(f"the nominal DRV run failed: {outcome.error}")
        drv = outcome.figures["drv_mv"] / 1e3
        window = drv_window(corner, drv)
    batch = bench_batch(cell, bench, netlist, corner, folder / "samples", seeds, window=window, instances=instances)
    print(f"{args.samples} samples in {len(seeds)} banks of {instances} instances")
    with Progress(args.samples, f"{args.row} at {corner.name}") as progress:
        outcomes = run([batch], folder / "run", workers=args.workers, progress=progress)
    found = {(outcome.seed, outcome.instance): outcome for outcome in outcomes.values()}
    edges = window_edges([(name, outcome.error) for name, outcome in found.items()]) if window else []
    if edges:
        again = sorted({seed for seed, _ in edges})
        wide = bench_batch(cell, bench, netlist, corner, folder / "wide", again, window=(corner.vdd, DRV_LOWEST),
                           instances=instances)
        with Progress(len(again) * instances, f"{len(edges)} samples over the whole supply range") as progress:
            rerun = run([wide], folder / "run_wide", workers=args.workers, progress=progress)
        rerun = {(outcome.seed, outcome.instance): outcome for outcome in rerun.values()}
        found.update({name: rerun[name] for name in edges})
    for (seed, instance), outcome in sorted(found.items()):
        if outcome.failed:
            print(f"  seed {seed} instance {instance} failed: {outcome.error}")
    samples = [(seed, instance, instances, None if outcome.failed else outcome.figures[figure])
               for (seed, instance), outcome in sorted(found.items())]
    table = Path("build/yield") / f"{args.row}_{corner.name}.csv"
    write_samples(table, row["figure"], samples)
    result = yield_figures([value for *_, value in samples if value is not None], bound, row[bound],
                           failed=sum(value is None for *_, value in samples))
    print(f"{args.row} at {corner.name}, {row['figure']}, {bound} {row[bound]:g}, "
          f"seeds {seeds[0]} to {seeds[-1]}, banks of {instances} instances, {netlist}")
    if window:
        print(f"  window    {window[0]:g} V to {window[1]:g} V, {len(edges)} samples run again "
              f"from {corner.vdd:g} V")
    for name in ("count", "failed", "failing", "mean", "sigma", "least", "greatest", "distance", "tail", "counted"):
        print(f"  {name:<9} {getattr(result, name):.6g}")
    print(f"written to {table}")


def main(argv=None):
    parser = Parser(prog="cutmargin")
    parser.add_argument("--calibration", default=str(CALIBRATION), help="folder of the calibration")
    sub = parser.add_subparsers(dest="command", required=True)

    sizing = sub.add_parser("size", help="write sizing/CELL.toml from specs/CELL.toml")
    sizing.add_argument("cell")
    sizing.add_argument("--spec", help="spec file, default specs/CELL.toml")
    sizing.add_argument("--out", help="sizing file, default sizing/CELL.toml")
    sizing.set_defaults(handler=command_size)

    predict = sub.add_parser("predict", help="predicted margins of a sized cell")
    predict.add_argument("cell")
    predict.add_argument("--sizing", help="sizing file, default sizing/CELL.toml")
    predict.add_argument("--corners", default=",".join(SHORT_CORNERS))
    predict.set_defaults(handler=command_predict)

    confirming = sub.add_parser("confirm", help="predicted margins against ngspice on the schematic")
    confirming.add_argument("cell")
    confirming.add_argument("--corners", default="",
                            help="corners of the nominal figures, every corner of the specification by default")
    confirming.add_argument("--samples", type=whole(2, 0), default=200,
                            help="mismatch samples of each figure under mismatch at tt and at the corners of "
                                 "its target in specs/CELL.toml, 0 for none")
    confirming.add_argument("--figures", default="hsnm_mv,rsnm_mv,drv_mv,wti_ua")
    confirming.add_argument("--pending", help="check the misses against this pending list")
    confirming.add_argument("--workers", type=whole(1), help="benches run at once, default the core count")
    confirming.set_defaults(handler=command_confirm)

    characterising = sub.add_parser("characterise", help="every bench at every corner with mismatch samples")
    characterising.add_argument("cell")
    characterising.add_argument("--corners", default="", help="corners to run, all by default")
    characterising.add_argument("--samples", type=whole(2), default=40, help="mismatch samples at each corner")
    characterising.add_argument("--benches", default="", help="benches to run, all by default")
    characterising.add_argument("--workers", type=whole(1), help="ngspice sessions at once, default the core count")
    characterising.set_defaults(handler=command_characterise)

    sheet = sub.add_parser("datasheet", help="doc/datasheet.rst and its plots from the sign-off and confirm runs")
    sheet.add_argument("--check", action="store_true",
                       help="regenerate into build/datasheet and fail where the committed datasheet differs")
    sheet.add_argument("--commit", help="commit of the tree the runs were made on, HEAD by default")
    sheet.set_defaults(handler=command_datasheet)

    yielding = sub.add_parser("yield", help="mismatch yield of a specification row at one corner")
    yielding.add_argument("row", help="row of the specification, such as rsnm_worst")
    yielding.add_argument("--corner", required=True, help="a corner of the specification or of the crossings")
    yielding.add_argument("--samples", type=whole(2), default=1000)
    yielding.add_argument("--seed", type=int, default=1000, help="seed of the first bank")
    yielding.add_argument("--instances", type=whole(1),
                          help="cell instances of each bank, by default the most up to 50 that divide the samples")
    yielding.add_argument("--workers", type=whole(1), help="ngspice sessions at once, default the core count")
    yielding.add_argument("--method", choices=("kit", "shift", "is"), default="kit",
                          help="the kit's mismatch draw, drawn gate shifts, or importance sampling of them")
    yielding.add_argument("--limit", type=finite, help="limit in place of the row's, for the methods shift and is")
    yielding.set_defaults(handler=command_yield)

    add_calibrate_command(sub)
    add_compare_command(sub)

    args = parser.parse_args(argv)
    def action():
        check_copy()
        args.handler(args)
    return processes.command(f"cutmargin {args.command}", action)


if __name__ == "__main__":
    sys.exit(main())
