# ============================================================================
#  benchmark.py   batched sessions against one process a sample
# ============================================================================

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cutmargin.batch import bench_batch  # noqa: E402
from cutmargin.kit import Corner  # noqa: E402
from cutmargin.cell import load_cell  # noqa: E402
from cutmargin.runner import BASE_SEED, Batch, run  # noqa: E402

SAMPLES = 200


def timed(batches, folder, workers):
    start = time.perf_counter()
    outcomes = run(batches, folder, workers=workers)
    failed = sum(outcome.failed for outcome in outcomes.values())
    if failed:
        raise SystemExit(f"benchmark: {failed} of {len(outcomes)} runs failed")
    return time.perf_counter() - start


def main():
    workers = os.cpu_count() or 1
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    folder = ROOT / "build" / "benchmark"
    typical = Corner("tt", "tt", 1.8, 27.0)
    seeds = [BASE_SEED + k for k in range(SAMPLES)]
    batched = bench_batch(cell, "hsnm", ROOT / "build/netlist/cm10t.spice", typical, folder / "deck", seeds)
    alone = [Batch(f"{batched.name}.{index}", batched.circuit, (job,)) for index, job in enumerate(batched.jobs)]
    sessions = timed([batched], folder / "batched", workers)
    processes = timed(alone, folder / "alone", workers)
    print(f"{SAMPLES} mismatch samples of the hsnm bench at tt on {workers} cores")
    print(f"  batched in {workers} sessions      {sessions:8.1f} s")
    print(f"  one ngspice process a sample   {processes:8.1f} s")
    print(f"  ratio                          {processes / sessions:8.2f}")


if __name__ == "__main__":
    main()
