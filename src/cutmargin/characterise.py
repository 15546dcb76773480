# ============================================================================
#  characterise.py   every cell bench at every corner with mismatch
# ============================================================================

import csv
import time
from pathlib import Path

from cutmargin import CutmarginError, processes
from cutmargin.processes import cores
from cutmargin.batch import BENCHES, bank_seeds, bank_size, bench_batch, sample_figures, spread
from cutmargin.cell import read_toml
from cutmargin.bench import DRV_LOWEST
from cutmargin.measure import MeasureError
from cutmargin.runner import BASE_SEED, Progress, run, split

SAMPLES     = 40
DRV_WINDOW  = 0.150
CONFIG      = "signoff/cm10t.toml"


def extracted_netlist(cell):
    """The cell as signoff extracts it, or None where the cell has no layout."""
    cells = [entry.get("name") for entry in read_toml(CONFIG).get("cell", [])]
    if cell.name not in cells:
        return None
    result = processes.run(["signoff", "extract", CONFIG, cell.name])
    path = Path("build/extracted") / f"{cell.name}.spice"
    if result.returncode != 0 or not path.is_file():
        raise CutmarginError(f"signoff extract of {cell.name} failed: {(result.stdout + result.stderr).strip()}")
    return path


def drv_window(corner, drv):
    """Supplies of the sample scan, DRV_WINDOW either side of the nominal DRV, within the supply range."""
    return round(min(corner.vdd, drv + DRV_WINDOW), 6), round(max(DRV_LOWEST, drv - DRV_WINDOW), 6)


def select_benches(names):
    """Benches named in a comma-separated list, every bench when it is empty."""
    chosen = [name for name in names.split(",") if name] if names else list(BENCHES)
    unknown = [name for name in chosen if name not in BENCHES]
    if unknown or not chosen:
        raise CutmarginError(f"no bench {unknown[0] if unknown else 'named'}; known are {', '.join(BENCHES)}")
    return tuple(dict.fromkeys(chosen))


def characterise(cell, netlist, corners, folder, samples=SAMPLES, workers=None, executor=None, report=print,
                 benches=tuple(BENCHES)):
    """Nominal value, mean, sigma, least and greatest of each figure, bench and corner."""
    folder = Path(folder)
    instances = bank_size(samples)
    seeds = bank_seeds(samples, instances, BASE_SEED)
    start = time.perf_counter()
    nominal = [bench_batch(cell, bench, netlist, corner, folder / corner.name / bench / "nominal", None)
               for corner in corners for bench in benches]
    found = run(nominal, folder / "run", executor=executor, workers=workers)
    failed = [outcome for outcome in found.values() if outcome.failed]
    if failed:
        raise CutmarginError(f"a nominal run failed: {failed[0].error}")
    batches = []
    for corner in corners:
        for bench in benches:
            window = None
            if bench == "drv":
                drv = found[f"drv/{corner.name}/nominal"].figures["drv_mv"] / 1e3
                window = drv_window(corner, drv)
            batches.append(bench_batch(cell, bench, netlist, corner, folder / corner.name / bench / "samples",
                                       seeds, window=window, instances=instances))
    total = sum(job.samples for batch in batches for job in batch.jobs)
    with Progress(total, f"{cell.name} characterise") as progress:
        sampled = run(batches, folder / "run", executor=executor, workers=workers, progress=progress)
    workers_used = workers or cores()
    processes = len(nominal) + sum(len(split(batch.jobs, workers_used)) for batch in batches)
    rows = []
    for corner in corners:
        for bench in benches:
            base = found[f"{bench}/{corner.name}/nominal"].figures
            try:
                values, lost = sample_figures(sampled, f"{bench}/{corner.name}/sample")
                spreads = {}
                for name in base:
                    ran = values.get(name, [])
                    if len(ran) + len(lost) != samples:
                        raise MeasureError(f"{len(ran)} samples gave {name} and {len(lost)} failed, "
                                           f"of {samples} run")
                    spreads[name] = spread(ran, failed=len(lost))
            except MeasureError as error:
                raise CutmarginError(f"{bench} at {corner.name}: {error}") from None
            for name, result in spreads.items():
                rows.append({"cell": cell.name, "corner": corner.name, "bench": bench, "figure": name,
                             "nominal": base[name], "mean": result.mean, "sigma": result.sigma,
                             "least": result.least, "greatest": result.most, "samples": result.count,
                             "failed": result.failed, "seeds": f"{seeds[0]}-{seeds[-1]}",
                             "instances": instances})
    report(f"{cell.name}: {len(corners)} corners, {len(benches)} benches, {samples} samples in banks of "
           f"{instances} instances, {time.perf_counter() - start:.0f} s, {processes} ngspice processes")
    return rows


def write_rows(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    with scratch.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()})
    scratch.replace(path)
