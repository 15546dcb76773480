# ============================================================================
#  runner.py   batch ngspice sessions over a pool of workers
# ============================================================================

import multiprocessing
import os
import threading
from concurrent.futures import FIRST_COMPLETED, wait
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from cutmargin import CutmarginError
from cutmargin.processes import Pool, cores
from cutmargin.spice import SPICEINIT, run_ngspice

BASE_SEED    = 1000
SESSION_JOBS = 25
WATCH        = 0.2

# Queue of a pool worker to the command, which takes the first key of a
# session each time one more of its jobs has written every output
_reports = None


@dataclass(frozen=True)
class Job:
    """One run of a session: a nominal run (seed None), mismatch sample k,
    or a bank of instances that all draw at the one reset of seed k.

    commands are control lines in which {stem} stands for the job's own
    output stem; outputs are the file names they write, with {stem} too.
    measure is a module-level function that takes the run folder and the
    job's output paths and returns its figures. A bank's measure also takes
    the instance number, and each instance is an outcome of its own, keyed
    by the job's key, a dot and the instance.
    """
    key:       str
    commands:  tuple
    outputs:   tuple
    measure:   object
    seed:      int = None
    instances: int = 0

    @property
    def samples(self):
        return self.instances or 1

    def sample_key(self, instance):
        return f"{self.key}.{instance}" if self.instances else self.key


@dataclass(frozen=True)
class Batch:
    """Runs that share one circuit, and so one ngspice session."""
    name:      str
    circuit:   str
    jobs:      tuple
    spiceinit: str = SPICEINIT


@dataclass
class Outcome:
    key:       str
    figures:   dict = field(default_factory=dict)
    error:     str = ""
    seed:      int = None
    instance:  int = 0
    instances: int = 0

    @property
    def failed(self):
        return bool(self.error)


def first_row(folder, paths):
    """Figures of a job whose outputs are wrdata tables: each column's value in the first row."""
    from cutmargin.measure import read_columns
    figures = {}
    for path in paths:
        header = Path(path).read_text().split("\n", 1)[0].split() if Path(path).is_file() else []
        table = read_columns(path, header) if header else read_columns(path, ["?"])
        for name, values in table.items():
            figures[f"{Path(path).stem}:{name}"] = float(values[0])
    return figures


# ----------------------------------------------------------------------------
#  Session
# ----------------------------------------------------------------------------

def stem(job):
    return job.key.replace("/", "_")


def session_deck(batch):
    """The circuit with one control block that runs every job in turn.

    A mismatch sample draws its cell by setseed immediately before its
    reset, so that sample k is the same cell whatever ran before it in the
    session; its sweeps follow without another reset.
    """
    lines = [".control"]
    for job in batch.jobs:
        if job.seed is not None:
            lines += [f"setseed {job.seed}", "reset"]
        lines += [command.format(stem=stem(job)) for command in job.commands]
    lines.append(".endc")
    body = batch.circuit.rstrip("\n")
    if body.lower().endswith(".end"):
        body = body[: -len(".end")].rstrip("\n")
    return body + "\n" + "\n".join(lines) + "\n.end\n"


def worker_folder(base, name):
    """One folder for each process and thread, so that two tasks never share one."""
    return Path(base) / f"{name}.{os.getpid()}.{threading.get_ident()}"


def _report_to(queue):
    global _reports
    _reports = queue


@contextmanager
def reporting(batch, folder):
    """Report each job of a running session once its outputs exist, where a queue is set."""
    if _reports is None:
        yield
        return
    names = [[Path(folder) / name.format(stem=stem(job)) for name in job.outputs] for job in batch.jobs]
    Path(folder).mkdir(parents=True, exist_ok=True)
    for path in (path for paths in names for path in paths):
        path.unlink(missing_ok=True)
    done = threading.Event()

    def watch():
        index = 0
        while index < len(names) and not done.wait(WATCH):
            while index < len(names) and all(path.is_file() for path in names[index]):
                _reports.put((batch.jobs[0].key, batch.jobs[index].samples))
                index += 1

    watcher = threading.Thread(target=watch, daemon=True)
    watcher.start()
    try:
        yield
    finally:
        done.set()
        watcher.join()


def failed_outcomes(jobs, error):
    """An outcome of each sample of the jobs, every one failed with error."""
    return [Outcome(job.sample_key(instance), error=error, seed=job.seed, instance=instance,
                    instances=job.instances)
            for job in jobs for instance in range(job.samples)]


def measured(job, folder, paths, instance):
    """Outcome of one sample; a measurement that fails fails this sample alone."""
    outcome = Outcome(job.sample_key(instance), seed=job.seed, instance=instance, instances=job.instances)
    try:
        arguments = (folder, paths, instance) if job.instances else (folder, paths)
        outcome.figures = dict(job.measure(*arguments))
    except CutmarginError as error:
        outcome.error = str(error)
        return outcome
    if not outcome.figures:
        outcome.error = "the measurement gave no figure"
    return outcome


def run_batch(batch, base):
    """One ngspice session over a batch; any fault in the session fails all its jobs."""
    folder = worker_folder(base, batch.name)
    outputs = [name.format(stem=stem(job)) for job in batch.jobs for name in job.outputs]
    try:
        run_ngspice(session_deck(batch), folder, outputs, spiceinit=batch.spiceinit)
    except CutmarginError as error:
        return failed_outcomes(batch.jobs, f"session {batch.name}: {error}")
    outcomes = []
    for job in batch.jobs:
        paths = [folder / name.format(stem=stem(job)) for name in job.outputs]
        outcomes.extend(measured(job, folder, paths, instance) for instance in range(job.samples))
    return outcomes


def run_reported(batch, base):
    """run_batch in a pool worker that reports each job as its outputs appear."""
    with reporting(batch, worker_folder(base, batch.name)):
        return run_batch(batch, base)


# ----------------------------------------------------------------------------
#  Pool
# ----------------------------------------------------------------------------

def split(jobs, workers, most=SESSION_JOBS):
    """Jobs dealt into consecutive chunks of near equal size, at least one a
    worker where there are jobs enough, and never more than most in one.

    The cap keeps a session's length set by its count of jobs, so a long
    batch on few workers never runs into the wall limit of one ngspice run.
    """
    jobs = list(jobs)
    if most < 1:
        raise CutmarginError(f"a session holds at least one job, not {most}")
    count = max(1, min(len(jobs), max(workers, -(-len(jobs) // most))))
    size, extra = divmod(len(jobs), count)
    chunks, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        chunks.append(tuple(jobs[start:end]))
        start = end
    return [chunk for chunk in chunks if chunk]


def check_client(executor):
    """Refuse a dask client whose workers could not be told apart; a process pool passes."""
    threads = getattr(executor, "nthreads", None)
    if callable(threads):
        counts = threads()
        if not counts:
            raise CutmarginError("the dask client has no workers")
    return executor


def run(batches, base, executor=None, workers=None, progress=None):
    """Every job of every batch, each batch split over the workers; returns outcomes by key.

    executor is any object with submit() returning futures, such as a
    concurrent.futures pool or a dask.distributed client. Without one a
    process pool with one worker per core runs the sessions, and progress
    counts each job as its outputs appear rather than when its session ends.
    """
    workers = workers or cores()
    sessions = []
    for batch in batches:
        for index, chunk in enumerate(split(batch.jobs, workers)):
            sessions.append(Batch(f"{batch.name}.{index}", batch.circuit, chunk, batch.spiceinit))
    keys = [job.sample_key(instance) for session in sessions for job in session.jobs
            for instance in range(job.samples)]
    if len(set(keys)) != len(keys):
        raise CutmarginError("two jobs of one run share a key")
    Path(base).mkdir(parents=True, exist_ok=True)
    own = executor is None
    reports = multiprocessing.SimpleQueue() if own and progress else None
    pool = Pool(workers, _report_to, (reports,)) if own else check_client(executor)
    sizes = {session.jobs[0].key: sum(job.samples for job in session.jobs) for session in sessions}
    counted = dict.fromkeys(sizes, 0)
    results = {}
    try:
        task = run_reported if reports is not None else run_batch
        pending = {pool.submit(task, session, str(base)): session for session in sessions}
        while pending:
            # Futures of another executor, such as dask's, are taken in turn
            if own:
                finished, _ = wait(pending, timeout=WATCH, return_when=FIRST_COMPLETED)
            else:
                finished = [next(iter(pending))]
            # Reports are read before the sessions that ended, which sent theirs first
            while reports is not None and not reports.empty():
                first, count = reports.get()
                count = min(count, sizes[first] - counted[first])
                if count:
                    counted[first] += count
                    progress(count, 0)
            for future in finished:
                session = pending.pop(future)
                try:
                    found = future.result()
                except Exception as error:  # a worker that died yields no figure
                    found = failed_outcomes(session.jobs, f"session {session.name}: {error}")
                results[session.jobs[0].key] = found
                if progress:
                    first = session.jobs[0].key
                    progress(sizes[first] - counted[first], sum(outcome.failed for outcome in found))
    finally:
        if own:
            pool.shutdown(cancel_futures=True)
    outcomes = {}
    for session in sessions:
        for outcome in results[session.jobs[0].key]:
            outcomes[outcome.key] = outcome
    return outcomes


class Progress:
    """A rich progress bar of runs done, failed and left."""

    def __init__(self, total, label):
        from rich.progress import BarColumn, MofNCompleteColumn, Progress as Bar, TextColumn
        self.failed = 0
        self.total = total
        self.bar = Bar(TextColumn(label), BarColumn(), MofNCompleteColumn(),
                       TextColumn("{task.fields[failed]} failed, {task.fields[left]} left"))
        self.task = self.bar.add_task(label, total=total, failed=0, left=total)

    def __enter__(self):
        self.bar.start()
        return self

    def __exit__(self, *exception):
        self.bar.stop()

    def __call__(self, done, failed):
        self.failed += failed
        completed = self.bar.tasks[0].completed + done
        self.bar.update(self.task, advance=done, failed=self.failed, left=self.total - completed)
