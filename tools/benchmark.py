# ============================================================================
#  benchmark.py   batched sessions against one process a sample
# ============================================================================

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cutmargin import CutmarginError, processes  # noqa: E402
from cutmargin.batch import bench_batch  # noqa: E402
from cutmargin.kit import Corner  # noqa: E402
from cutmargin.cell import load_cell  # noqa: E402
from cutmargin.preflight import check_run  # noqa: E402
from cutmargin.runner import BASE_SEED, Batch, run  # noqa: E402

SAMPLES = 200


def timed(batches, folder, workers):
    start = time.perf_counter()
    outcomes = run(batches, folder, workers=workers)
    failed = sum(outcome.failed for outcome in outcomes.values())
    if failed:
        raise CutmarginError(f"{failed} of {len(outcomes)} runs failed")
    return time.perf_counter() - start


def measure():
    workers = processes.cores()
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    folder = ROOT / "build" / "benchmark"
    netlist = ROOT / "build/netlist/cm10t.spice"
    if not netlist.is_file():
        raise CutmarginError(f"{netlist}: no such netlist; run make netlist")
    check_run([folder])
    typical = Corner("tt", "tt", 1.8, 27.0)
    seeds = [BASE_SEED + k for k in range(SAMPLES)]
    batched = bench_batch(cell, "hsnm", netlist, typical, folder / "deck", seeds)
    alone = [Batch(f"{batched.name}.{index}", batched.circuit, (job,)) for index, job in enumerate(batched.jobs)]
    sessions = timed([batched], folder / "batched", workers)
    apart = timed(alone, folder / "alone", workers)
    print(f"{SAMPLES} mismatch samples of the hsnm bench at tt on {workers} cores")
    print(f"  batched in {workers} sessions      {sessions:8.1f} s")
    print(f"  one ngspice process a sample   {apart:8.1f} s")
    print(f"  ratio                          {apart / sessions:8.2f}")


if __name__ == "__main__":
    sys.exit(processes.command("benchmark", measure))
