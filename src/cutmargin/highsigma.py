# ============================================================================
#  highsigma.py   yield runs on drawn threshold shifts
# ============================================================================

import csv
import json
import time
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError
from cutmargin.batch import bench_batch
from cutmargin.bench import node_cell_name
from cutmargin.importance import (counted_estimate, failure_flags, failure_points, mixture_draw, Part,
                                  weighted_estimate)
from cutmargin.runner import Batch, Job, Progress, run
from cutmargin.shifts import alter_lines, device_map, instance_name, shifted_netlist

# row figure: bench, sizer figure, figure of each part, scale from SI units
PARTS = {"rsnm.rsnm_mv":  ("rsnm",   "rsnm_mc_mv", ("upper_left_mv", "lower_right_mv"), 1e3),
         "ncurve.wti_ua": ("ncurve", "wti_mc_ua",  ("wti_q_ua", "wti_qb_ua"),           1e6)}

PROGRESS_LEAST = 50


# ----------------------------------------------------------------------------
#  Shifted bench
# ----------------------------------------------------------------------------

class ShiftedBench:
    """A bench on the nominal models whose only mismatch is the drawn gate shifts.

    A point holds each device's shift in its own sigma(Vt), in the order of
    the cell description. Every point is one job of a session that sets all
    shifts by alter before its sweeps, so no job needs a reset.
    """

    def __init__(self, cell, bench, netlist, corner, folder, sigma_vt, workers=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        text = Path(netlist).read_text()
        self.devices = device_map(text, cell)
        self.sigmas = np.array([sigma_vt(device.kind, device.w, device.l) for device in self.devices])
        shifted = self.folder / "shifted.spice"
        shifted.write_text(shifted_netlist(text, cell))
        base = bench_batch(cell, bench, shifted, corner, self.folder / "deck", None)
        self.name = base.name
        self.circuit = base.circuit
        self.job = base.jobs[0]
        self.instance = instance_name(base.circuit, node_cell_name(cell))
        self.workers = workers
        self.calls = 0
        self.simulations = 0
        self.failed = 0

    def jobs(self, points, tag):
        return [Job(f"{tag}/{index}", tuple(alter_lines(self.instance, self.devices, self.sigmas * point))
                    + self.job.commands, self.job.outputs, self.job.measure)
                for index, point in enumerate(points)]

    def __call__(self, points, label=None):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        self.calls += 1
        tag = f"call{self.calls}"
        jobs = self.jobs(points, tag)
        batch = Batch(f"{self.name}.{tag}", self.circuit, tuple(jobs))
        if label and len(jobs) >= PROGRESS_LEAST:
            with Progress(len(jobs), label) as progress:
                outcomes = run([batch], self.folder / "run", workers=self.workers, progress=progress)
        else:
            outcomes = run([batch], self.folder / "run", workers=self.workers)

        # A session fails as a whole on one sample's fault, so its samples
        # run again one a session, and only a sample that fails alone counts.
        again = [job for job in jobs if outcomes[job.key].error.startswith("session ")]
        if again:
            alone = [Batch(f"{self.name}.{tag}.alone{index}", self.circuit, (job,)) for index, job in enumerate(again)]
            outcomes.update(run(alone, self.folder / "run", workers=self.workers))
        results = [None if outcomes[job.key].failed else outcomes[job.key].figures for job in jobs]
        self.simulations += len(jobs)
        self.failed += sum(result is None for result in results)
        return results


def bench_parts(figure, model, sizes, corner, devices, bound, limit):
    """Parts of a row's figure with each device's deviation at one sigma from the sizer."""
    if figure not in PARTS:
        raise CutmarginError(f"the figure {figure} has no parts for importance sampling; "
                             f"known are {', '.join(PARTS)}")
    _, predicted, names, scale = PARTS[figure]
    spread = model.spread(predicted, sizes, corner)
    parts = []
    for name, part in zip(names, spread.parts):
        by_device = dict(zip(sorted(sizes), part.deviations))
        parts.append(Part(name.removesuffix("_mv").removesuffix("_ua"), name, bound, float(limit),
                          tuple(scale * by_device[device.name] for device in devices)))
    return parts


# ----------------------------------------------------------------------------
#  Sample files
# ----------------------------------------------------------------------------

def write_points(path, devices, points, components, weights, results, figures):
    """One row a sample: its component, weight, shift of each device in sigma and its figures."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    with scratch.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["sample", "component", "weight", *[device.name for device in devices], *figures])
        for index, (point, component, weight, result) in enumerate(zip(points, components, weights, results)):
            values = ["failed"] * len(figures) if result is None else [f"{result[name]:.6g}" for name in figures]
            writer.writerow([index, component, f"{weight:.6e}", *[f"{value:.6f}" for value in point], *values])
    scratch.replace(path)


def read_points(path, devices, figures):
    """Weights and results of a sample file, a result None where its simulation failed."""
    path = Path(path)
    if not path.is_file():
        raise CutmarginError(f"{path}: no such file")
    text = path.read_text()
    rows = list(csv.reader(text.splitlines()))
    header = ["sample", "component", "weight", *devices, *figures]
    if not rows or rows[0] != header:
        raise CutmarginError(f"{path}: the header is not {','.join(header)}")
    if not text.endswith("\n") or len(rows) < 3:
        raise CutmarginError(f"{path}: fewer than 2 samples, or the last row is cut")
    weights, results = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header) or row[0] != str(number - 2):
            raise CutmarginError(f"{path}:{number}: expected sample {number - 2} with {len(header)} fields")
        values = row[-len(figures):]
        try:
            weights.append(float(row[2]))
            results.append(None if values == ["failed"] * len(figures) else
                           {name: float(value) for name, value in zip(figures, values)})
        except ValueError:
            raise CutmarginError(f"{path}:{number}: a weight or figure is no number") from None
    return np.array(weights), results


def plain_check(figure, bound, limit, plain_path, weighted_path, devices):
    """Plain Monte Carlo at a limit against importance sampling at the same limit, for each part and the cell.

    Each row holds the part, both estimates, whether the weighted one lies
    inside the plain interval, and whether its own interval is the narrower.
    """
    names = PARTS[figure][2]
    parts = [Part(name, name, bound, float(limit), (1.0,)) for name in names]
    _, plain = read_points(plain_path, devices, names)
    weights, weighted = read_points(weighted_path, devices, names)
    counted = failure_flags(parts, plain)
    found = failure_flags(parts, weighted)
    rows = []
    for name in counted:
        reference = counted_estimate(counted[name])
        estimate = weighted_estimate(found[name], weights)
        rows.append((name, reference, estimate))

    # The sum of the parts counts a sample once for each part that fails in
    # it, so plain Monte Carlo gives it the normal interval of that count.
    plain_sum = sum(counted[name].astype(int) for name in names)
    reference = weighted_estimate(plain_sum, np.ones(plain_sum.size))
    rows.append(("sum", reference, weighted_estimate(sum(found[name].astype(int) for name in names), weights)))
    return [(name, reference, estimate, reference.lower <= estimate.probability <= reference.upper,
             estimate.upper - estimate.lower < reference.upper - reference.lower)
            for name, reference, estimate in rows]


def write_summary(path, summary):
    path = Path(path)
    scratch = path.with_name(path.name + ".part")
    scratch.write_text(json.dumps(summary, indent=1) + "\n")
    scratch.replace(path)


def estimate_record(estimate):
    low, high = estimate.sigma_interval
    return {"probability": estimate.probability, "lower": estimate.lower, "upper": estimate.upper,
            "sigma": estimate.sigma, "sigma_low": low, "sigma_high": high,
            "failing": estimate.failing, "count": estimate.count}


# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

def print_estimate(name, estimate):
    low, high = estimate.sigma_interval
    print(f"  {name:<14} {estimate.probability:10.3e}  [{estimate.lower:9.3e}, {estimate.upper:9.3e}]  "
          f"{estimate.sigma:6.3f} sigma  [{low:6.3f}, {high:6.3f}]  {estimate.failing:5d} of {estimate.count}")


def shifted_yield(args, cell, row, figure, bound, limit, corner, netlist, model, sizes):
    """Plain Monte Carlo (method shift) or importance sampling (method is) of drawn gate shifts."""
    bench, _, names, _ = PARTS[figure]
    stem = f"{row}_{corner.name}_{args.method}" + ("" if args.limit is None else f"_{args.limit:g}")
    folder = Path("build/yield") / stem
    samples_path = Path("build/yield") / f"{stem}.csv"
    started = time.perf_counter()
    simulate = ShiftedBench(cell, bench, netlist, corner, folder, model.sigma_vt, workers=args.workers)
    devices = simulate.devices
    parts = bench_parts(figure, model, sizes, corner, devices, bound, limit)
    rng = np.random.default_rng(args.seed)
    summary = {"row": row, "corner": corner.name, "figure": figure, "bound": bound, "limit": limit,
               "method": args.method, "seed": args.seed, "samples": args.samples, "netlist": str(netlist),
               "sigma_vt_mv": {device.name: 1e3 * float(sigma) for device, sigma in zip(devices, simulate.sigmas)}}
    print(f"{row} at {corner.name}, {figure}, {bound} {limit:g}, method {args.method}, seed {args.seed}, "
          f"{netlist} with gate shifts on the nominal models")

    if args.method == "shift":
        points = rng.standard_normal((args.samples, len(devices)))
        components = np.zeros(args.samples, dtype=int)
        weights = np.ones(args.samples)
        results = simulate(points, f"{row} at {corner.name}, plain")
        write_points(samples_path, devices, points, components, weights, results, names)
        flags = failure_flags(parts, results)
        estimates = {name: counted_estimate(flag) for name, flag in flags.items()}
        values = np.array([min(result[name] for name in names) if result else np.nan for result in results])
        ran = values[np.isfinite(values)]
        if ran.size < 2:
            raise CutmarginError(f"{ran.size} of {args.samples} samples ran, so the figure has no percentiles")
        summary["percentiles"] = {str(level): float(np.percentile(ran, level)) for level in (1, 5, 10, 50)}
        summary["mean"], summary["sigma"] = float(ran.mean()), float(ran.std(ddof=1))
    else:
        print("failure point search")
        found, searched = failure_points(parts, simulate, len(devices), report=print)
        summary["search_simulations"] = searched
        summary["search_seconds"] = time.perf_counter() - started
        summary["points"] = {point.part.name: {"beta": point.beta, "angle": point.angle, "rounds": point.rounds,
                                               "shift_sigma": {device.name: float(value) for device, value
                                                               in zip(devices, point.point)},
                                               "shift_mv": {device.name: 1e3 * float(value * sigma) for device,
                                                            value, sigma in zip(devices, point.point,
                                                                                simulate.sigmas)}}
                             for point in found}
        for point in found:
            print(f"  {point.part.name:<14} {point.beta:.3f} sigma after {point.rounds} rounds, gradient "
                  f"{point.angle:.3f} rad off; shift in sigma: "
                  + ", ".join(f"{device.name} {value:+.2f}" for device, value in zip(devices, point.point)))
        points, components, weights = mixture_draw([point.point for point in found], args.samples, rng)
        sampled = time.perf_counter()
        results = simulate(points, f"{row} at {corner.name}, weighted")
        summary["sample_seconds"] = time.perf_counter() - sampled
        write_points(samples_path, devices, points, components, weights, results, names)
        flags = failure_flags(parts, results)
        estimates = {name: weighted_estimate(flag, weights) for name, flag in flags.items()}
        summary["weight_sum"] = float(weights.sum())

    summary["estimates"] = {name: estimate_record(estimate) for name, estimate in estimates.items()}
    summary["sum_of_parts"] = sum(estimates[part.name].probability for part in parts)
    summary["simulations"] = simulate.simulations
    summary["failed_simulations"] = simulate.failed
    summary["seconds"] = time.perf_counter() - started
    write_summary(Path("build/yield") / f"{stem}.json", summary)
    print(f"  {'part':<14} {'probability':>10}  {'95% interval':^22}  {'equivalent':>12}  {'interval':^16}  failing")
    for name, estimate in estimates.items():
        print_estimate(name, estimate)
    print(f"  sum of parts   {summary['sum_of_parts']:10.3e}")
    print(f"  simulations    {simulate.simulations}, {simulate.failed} failed and counted as failing, "
          f"{summary['seconds']:.1f} s")
    print(f"written to {samples_path} and {samples_path.with_suffix('.json')}")
