# ============================================================================
#  processes.py   child processes that end with their command
# ============================================================================

import multiprocessing.context
import os
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cutmargin import CutmarginError, Interrupted

SIGNALS  = (signal.SIGINT, signal.SIGTERM)
GRACE    = 10.0
POLL     = 0.02

# Every pool worker and every tool the command starts leads a process group
# of its own, which its ngspice runs join, so that ending the group ends them.
_lock      = threading.RLock()
_groups    = set()
_stopping  = None
_deferred  = None
_spawning  = False


def cores():
    """Cores this process may run on, which taskset limits."""
    return len(os.sched_getaffinity(0))


# ----------------------------------------------------------------------------
#  Signals
# ----------------------------------------------------------------------------

def catch_signals():
    """SIGINT and SIGTERM end every group and raise Interrupted in the main thread.

    Returns the handlers they had, for release_signals.
    """
    return {number: signal.signal(number, _on_signal) for number in SIGNALS}


def release_signals(handlers):
    """Put back the handlers and forget a stop and its groups, so that a later command starts afresh."""
    global _stopping, _deferred
    for number, handler in handlers.items():
        signal.signal(number, handler)
    with _lock:
        _stopping, _deferred = None, None
        _groups.clear()


def _on_signal(number, frame):
    global _deferred
    if _spawning:
        # The main thread is between starting a process and recording its
        # group, so the stop waits until the group is recorded.
        _deferred = number
        return
    stop(number)


def stop(number):
    """End every group; the first stop raises Interrupted, a later one only ends groups again."""
    global _stopping
    with _lock:
        first = _stopping is None
        if first:
            _stopping = number
        groups = sorted(_groups)
    end_groups(groups)
    if first:
        raise Interrupted(number)


def members(groups):
    """Processes of the groups that are still running, zombies left out."""
    wanted, found = set(groups), []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if fields[0] != "Z" and int(fields[2]) in wanted:
            found.append(int(entry.name))
    return found


def end_groups(groups, grace=GRACE):
    """Kill every process of the groups and wait until none of them runs."""
    for group in groups:
        try:
            os.killpg(group, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    deadline = time.monotonic() + grace
    while groups and members(groups) and time.monotonic() < deadline:
        time.sleep(POLL)


def _started(start):
    """Run start() with the stop held off; it returns a process that leads its own group."""
    global _spawning, _deferred
    main = threading.current_thread() is threading.main_thread()
    if main:
        _spawning = True
    try:
        with _lock:
            if _stopping is not None:
                raise Interrupted(_stopping)
            process = start()
            _groups.add(process.pid)
    finally:
        if main:
            _spawning = False
    if main and _deferred is not None:
        number, _deferred = _deferred, None
        stop(number)
    return process


def _finished(group):
    with _lock:
        _groups.discard(group)


def command(name, action):
    """Run action() as the command name and return its exit status.

    A CutmarginError, an I/O error or a stop by signal ends the command with
    one line on stderr and a non-zero status, the signal's being 128 plus
    its number as a shell gives it.
    """
    handlers = catch_signals()
    try:
        action()
    except CutmarginError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except Interrupted as stopped:
        print(f"{name}: stopped by {stopped.name}, every worker and ngspice run ended, earlier outputs kept",
              file=sys.stderr)
        return 128 + stopped.number
    finally:
        release_signals(handlers)
    return 0


# ----------------------------------------------------------------------------
#  Tools
# ----------------------------------------------------------------------------

def run(command, timeout=None, **options):
    """subprocess.run with captured text output, in a process group of its own.

    A run past its timeout ends with its whole group, so a tool that started
    ngspice leaves none behind. The group stays in the command's session,
    where a terminal's interrupt does not reach it.
    """
    def start():
        return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                process_group=0, **options)
    try:
        process = _started(start)
    except FileNotFoundError:
        raise CutmarginError(f"{command[0]} is not on PATH") from None
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        end_groups([process.pid])
        process.communicate()
        raise
    finally:
        _finished(process.pid)
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


# ----------------------------------------------------------------------------
#  Worker pools
# ----------------------------------------------------------------------------

class WorkerProcess(multiprocessing.context.ForkProcess):
    def start(self):
        _started(self._launch)

    def _launch(self):
        super().start()
        # Both sides set the group, so that it exists before the stop can end it
        # and before the worker starts ngspice.
        try:
            os.setpgid(self.pid, self.pid)
        except (PermissionError, ProcessLookupError):
            pass
        return self


class WorkerContext(multiprocessing.context.ForkContext):
    """The fork context with workers that lead their own groups, listed in leaders."""

    def __init__(self):
        super().__init__()
        leaders = self.leaders = []

        class Process(WorkerProcess):
            def start(self):
                super().start()
                leaders.append(self.pid)

        self.Process = Process


def _worker_start(initializer, initargs):
    global _lock, _groups, _stopping, _deferred, _spawning
    os.setpgid(0, 0)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    _lock, _groups, _stopping, _deferred, _spawning = threading.RLock(), set(), None, None, False
    if initializer:
        initializer(*initargs)


class Pool(ProcessPoolExecutor):
    """A process pool whose workers each lead a group that a stop ends."""

    def __init__(self, workers, initializer=None, initargs=()):
        self.context = WorkerContext()
        super().__init__(max_workers=workers, mp_context=self.context, initializer=_worker_start,
                         initargs=(initializer, initargs))

    def shutdown(self, wait=True, *, cancel_futures=False):
        super().shutdown(wait=wait, cancel_futures=cancel_futures)
        if wait:
            for leader in self.context.leaders:
                _finished(leader)
