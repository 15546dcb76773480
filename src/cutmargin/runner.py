# ============================================================================
#  runner.py   batch ngspice sessions over a pool of workers
# ============================================================================

import os
import threading
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cutmargin import CutmarginError
from cutmargin.spice import run_ngspice

BASE_SEED    = 1000
SESSION_JOBS = 25


@dataclass(frozen=True)
class Job:
    """One run of a session: a nominal run (seed None) or mismatch sample k.

    commands are control lines in which {stem} stands for the job's own
    output stem; outputs are the file names they write, with {stem} too.
    measure is a module-level function that takes the run folder and the
    job's output paths and returns its figures.
    """
    key:      str
    commands: tuple
    outputs:  tuple
    measure:  object
    seed:     int = None


@dataclass(frozen=True)
class Batch:
    """Runs that share one circuit, and so one ngspice session."""
    name:    str
    circuit: str
    jobs:    tuple


@dataclass
class Outcome:
    key:     str
    figures: dict = field(default_factory=dict)
    error:   str = ""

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


def run_batch(batch, base):
    """One ngspice session over a batch; any fault in the session fails all its jobs."""
    folder = worker_folder(base, batch.name)
    outputs = [name.format(stem=stem(job)) for job in batch.jobs for name in job.outputs]
    try:
        run_ngspice(session_deck(batch), folder, outputs)
    except CutmarginError as error:
        return [Outcome(job.key, error=f"session {batch.name}: {error}") for job in batch.jobs]
    outcomes = []
    for job in batch.jobs:
        paths = [folder / name.format(stem=stem(job)) for name in job.outputs]
        try:
            figures = dict(job.measure(folder, paths))
        except CutmarginError as error:
            outcomes.append(Outcome(job.key, error=str(error)))
            continue
        if not figures:
            outcomes.append(Outcome(job.key, error="the measurement gave no figure"))
            continue
        outcomes.append(Outcome(job.key, figures=figures))
    return outcomes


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
    process pool with one worker per core runs the sessions.
    """
    workers = workers or os.cpu_count() or 1
    sessions = []
    for batch in batches:
        for index, chunk in enumerate(split(batch.jobs, workers)):
            sessions.append(Batch(f"{batch.name}.{index}", batch.circuit, chunk))
    keys = [job.key for session in sessions for job in session.jobs]
    if len(set(keys)) != len(keys):
        raise CutmarginError("two jobs of one run share a key")
    Path(base).mkdir(parents=True, exist_ok=True)
    own = executor is None
    pool = ProcessPoolExecutor(max_workers=workers) if own else check_client(executor)
    outcomes = {}
    try:
        futures = [(session, pool.submit(run_batch, session, str(base))) for session in sessions]
        for session, future in futures:
            try:
                results = future.result()
            except Exception as error:  # a worker that died yields no figure
                results = [Outcome(job.key, error=f"session {session.name}: {error}") for job in session.jobs]
            for outcome in results:
                outcomes[outcome.key] = outcome
            if progress:
                progress(len(session.jobs), sum(outcome.failed for outcome in results))
    finally:
        if own:
            pool.shutdown()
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
