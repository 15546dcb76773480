# ============================================================================
#  benchmark.py   one process a sample, sessions and banks
# ============================================================================

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cutmargin import CutmarginError, processes  # noqa: E402
from cutmargin.batch import bank_seeds, bank_size, bench_batch  # noqa: E402
from cutmargin.cell import load_cell  # noqa: E402
from cutmargin.kit import load_corners, select_corners  # noqa: E402
from cutmargin.preflight import check_run  # noqa: E402
from cutmargin.runner import BASE_SEED, Batch, run  # noqa: E402

SAMPLES = 200
BENCH   = "rsnm"
CORNER  = "sf_hot"
FIGURE  = "snm_mv"


def timed(batches, folder, workers):
    """Wall time of a run and the figure of each sample; any failed sample stops the benchmark."""
    start = time.perf_counter()
    outcomes = run(batches, folder, workers=workers)
    wall = time.perf_counter() - start
    failed = [outcome for outcome in outcomes.values() if outcome.failed]
    if failed:
        raise CutmarginError(f"{len(failed)} of {len(outcomes)} samples failed: {failed[0].error}")
    if len(outcomes) != SAMPLES:
        raise CutmarginError(f"{len(outcomes)} samples ran, the benchmark needs {SAMPLES}")
    return wall, np.array([outcome.figures[FIGURE] for outcome in outcomes.values()])


def measure():
    workers = processes.cores()
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    folder = ROOT / "build" / "benchmark"
    netlist = ROOT / "build/netlist/cm10t.spice"
    if not netlist.is_file():
        raise CutmarginError(f"{netlist}: no such netlist; run make netlist")
    check_run([folder])
    corner = select_corners(load_corners(ROOT / "signoff" / "cm10t.limits.toml"), [CORNER])[0]
    instances = bank_size(SAMPLES)
    seeds = [BASE_SEED + k for k in range(SAMPLES)]
    sessions = bench_batch(cell, BENCH, netlist, corner, folder / "deck", seeds)
    alone = [Batch(f"{sessions.name}.{index}", sessions.circuit, (job,)) for index, job in enumerate(sessions.jobs)]
    banks = bench_batch(cell, BENCH, netlist, corner, folder / "bank", bank_seeds(SAMPLES, instances),
                        instances=instances)

    # Runs, shortest first
    times, values = {}, {}
    for name, batches in (("banks", [banks]), ("sessions", [sessions]), ("alone", alone)):
        times[name], values[name] = timed(batches, folder / name, workers)

    print(f"{SAMPLES} mismatch samples of the {BENCH} bench at {corner.name} on {workers} cores, "
          f"{os.cpu_count()} in the machine")
    rows = (("one ngspice process a sample", "alone"),
            ("batched in sessions", "sessions"),
            (f"banks of {instances} instances", "banks"))
    print(f"  {'method':<32} {'wall s':>8} {'mean mV':>9} {'sigma mV':>9}")
    for label, name in rows:
        print(f"  {label:<32} {times[name]:8.1f} {values[name].mean():9.2f} {values[name].std(ddof=1):9.2f}")
    print(f"  ratio, one process a sample to sessions   {times['alone'] / times['sessions']:8.2f}")
    print(f"  ratio, one process a sample to banks      {times['alone'] / times['banks']:8.2f}")
    print(f"  ratio, sessions to banks                  {times['sessions'] / times['banks']:8.2f}")


if __name__ == "__main__":
    sys.exit(processes.command("benchmark", measure))
