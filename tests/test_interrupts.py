# ============================================================================
#  test_interrupts.py   signals that stop the long commands
# ============================================================================

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from cutmargin.runner import Batch, Job, first_row, run
from projects import ROOT, calibration, scratch_project

POLL   = 0.05
POLLS  = 1200
EARLIER = "earlier output\n"

LIBRARY = f"{os.environ.get('PDK_ROOT', '')}/sky130A/libs.tech/combined/sky130.lib.spice"
CIRCUIT = f"""\
* one mismatched device
.lib {LIBRARY} tt_mm
VD d 0 0.05
VG g 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
"""

# command, output that a stop must leave as it was
COMMANDS = {
    "calibrate":          (["-m", "cutmargin.cli", "--calibration", "build/calib", "calibrate", "--corners", "tt",
                            "--workers", "2"], "build/calib/tt.json"),
    "calibrate-mismatch": (["-m", "cutmargin.cli", "--calibration", "build/calib", "calibrate-mismatch",
                            "--workers", "2"], "build/calib/mismatch.json"),
    "confirm":            (["-m", "cutmargin.cli", "--calibration", "build/calib", "confirm", "cm6t",
                            "--corners", "tt", "--samples", "0", "--workers", "2"], "build/confirm/cm6t.csv"),
    "characterise":       (["-m", "cutmargin.cli", "characterise", "cm6t", "--corners", "tt", "--samples", "4",
                            "--workers", "2"], "build/characterise/cm6t.csv"),
    "yield":              (["-m", "cutmargin.cli", "yield", "rsnm_worst", "--corner", "tt", "--samples", "8",
                            "--workers", "2"], "build/yield/rsnm_worst_tt.csv"),
    "benchmark":          ([str(ROOT / "tools" / "benchmark.py")], None),
}


# ----------------------------------------------------------------------------
#  Processes of a session
# ----------------------------------------------------------------------------

def members(session):
    """(pid, name) of every running process of the session, zombies left out."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            name = (entry / "comm").read_text().strip()
        except (OSError, IndexError):
            continue
        if fields[0] != "Z" and int(fields[3]) == session:
            found.append((int(entry.name), name))
    return found


def interrupted(folder, arguments, number):
    """Start a command in a session of its own, signal it once ngspice runs, and return
    its exit status, its stderr and the processes of its session left afterwards."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    with open(folder / "stdout.log", "w") as out, open(folder / "stderr.log", "w") as err:
        process = subprocess.Popen([sys.executable, *arguments], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=out, stderr=err, start_new_session=True)
        try:
            for _ in range(POLLS):
                if process.poll() is not None or any(name == "ngspice" for _, name in members(process.pid)):
                    break
                time.sleep(POLL)
            assert process.poll() is None, f"the command ended before ngspice ran: {(folder / 'stderr.log').read_text()}"
            assert any(name == "ngspice" for _, name in members(process.pid)), "ngspice never started"
            workers = len(members(process.pid))
            os.kill(process.pid, number)
            status = process.wait(timeout=120)
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    left = members(process.pid)
    # A test that fails leaves no load behind
    for pid, _ in left:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    return status, (folder / "stderr.log").read_text(), left, workers


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
@pytest.mark.parametrize("name", list(COMMANDS))
def test_signal_ends_every_child(tmp_path, name, number):
    folder = scratch_project(tmp_path / "project")
    calibration(folder / "build" / "calib")
    arguments, output = COMMANDS[name]
    if output:
        (folder / output).parent.mkdir(parents=True, exist_ok=True)
        (folder / output).write_text(EARLIER)
    status, error, left, started = interrupted(folder, arguments, number)
    assert started >= 2
    assert left == []
    assert status == 128 + number
    lines = error.strip().splitlines()
    assert len(lines) == 1 and f"stopped by {signal.Signals(number).name}" in lines[0], error
    if output:
        assert (folder / output).read_text() == EARLIER


# ----------------------------------------------------------------------------
#  Progress
# ----------------------------------------------------------------------------

def test_progress_counts_samples_as_they_end(tmp_path):
    sweep = ("set wr_singlescale", "set wr_vecnames", "dc VG 0 1.8 0.0002", "wrdata {stem}.txt i(vd)")
    jobs = tuple(Job(key=f"sample/{k}", commands=sweep, outputs=("{stem}.txt",), measure=first_row, seed=1000 + k)
                 for k in range(6))
    calls = []
    outcomes = run([Batch("one", CIRCUIT, jobs)], tmp_path, workers=1,
                   progress=lambda done, failed: calls.append((done, failed)))
    assert not [outcome.error for outcome in outcomes.values() if outcome.failed]
    assert sum(done for done, _ in calls) == 6 and sum(failed for _, failed in calls) == 0
    assert len(calls) >= 3 and max(done for done, _ in calls) < 6
