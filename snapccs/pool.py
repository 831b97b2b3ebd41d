from __future__ import annotations

import functools
import multiprocessing as mp
import os
import time
import traceback
from dataclasses import dataclass, field
from multiprocessing.connection import wait
from pathlib import Path

from .cache import Cache
from .decks import Deck
from .spice import PipeSession, ProcessFault, deck_id, runnable, session_text


# TASKS

@dataclass
class Task:
    """Points of one deck for one worker. close lists the decks whose processes are no longer needed."""
    deck: Deck
    points: list
    keys: list
    reducer: object          # a module-level function(deck, pt, t, vectors, meas, thresholds=...)
    thresholds: dict
    cache: Cache
    label: str
    close: list = field(default_factory=list)


@dataclass
class TaskResult:
    results: list            # per point, None where it failed
    errors: list             # (index, message) per failed point
    transients: int
    tran_seconds: float
    loads: int               # processes started
    load_seconds: float
    reduce_seconds: float    # reading and reducing output
    busy_seconds: float      # whole task
    live: list               # deck ids alive after the task


# WORKER

class Worker:
    """A worker's ngspice processes, one per deck, alive from task to task."""

    def __init__(self, run_dir: Path):
        self.dir = Path(run_dir)
        self.sessions: dict[str, PipeSession] = {}
        self.maxrss_kb = 0
        self.processes = 0

    def drop(self, key: str, kill=False) -> None:
        session = self.sessions.pop(key, None)
        if session is None:
            return
        if kill:
            session.kill()
        else:
            session.close()
        self.maxrss_kb = max(self.maxrss_kb, session.maxrss_kb)

    def serve(self, task: Task) -> TaskResult:
        """Run the task's points, storing each point's figures in the cache as it is measured.

        A point whose figures can't be measured fails alone. When the process can't go on, the point
        it was running fails and the rest go to one fresh process. If that one fails too, its point and
        all after it fail.
        """
        for key in task.close:
            self.drop(key)
        key = deck_id(task.deck)
        results = [None] * len(task.points)
        errors = []
        start = time.monotonic()
        stats = {"transients": 0, "tran_seconds": 0.0, "loads": 0, "load_seconds": 0.0, "reduce_seconds": 0.0}

        def where(j):
            return f"{task.label}: point ({task.points[j].describe()})"

        def on_result(j, figures):
            task.cache.put(task.keys[j], figures)
            results[j] = figures

        pending = list(range(len(task.points)))
        retried = False
        reduce_fn = functools.partial(task.reducer, thresholds=task.thresholds)
        load = key not in self.sessions
        while pending or load:
            try:
                session = self.sessions.get(key)
                if session is None:
                    session = PipeSession(task.deck, self.dir, key)
                    self.sessions[key] = session
                    self.processes += 1
                    stats["loads"] += 1
                    stats["load_seconds"] += session.load_seconds
                load = False
                before = (session.transients, session.tran_seconds, session.reduce_seconds)
                try:
                    session.run([task.points[j] for j in pending], reduce_fn,
                                lambda i, figures: on_result(pending[i], figures),
                                lambda i, message: errors.append((pending[i], f"{where(pending[i])}: {message}")))
                finally:
                    stats["transients"] += session.transients - before[0]
                    stats["tran_seconds"] += session.tran_seconds - before[1]
                    stats["reduce_seconds"] += session.reduce_seconds - before[2]
                pending = []
            except ProcessFault as fault:
                self.drop(key, kill=True)
                rest = pending
                if fault.index is not None:
                    j = pending[fault.index]
                    errors.append((j, f"{where(j)}: {fault} (stand-alone deck: {self.reproduce(task, j)})"))
                    rest = pending[fault.index + 1:]
                if retried:
                    errors += [(j, f"{where(j)}: not run, the fresh process failed too: {fault}") for j in rest]
                    if load and not rest:
                        errors.append((None, f"{task.label}: {fault}"))
                    rest = []
                    load = False
                retried = True
                pending = rest
        errors.sort(key=lambda e: (e[0] is None, e[0] or 0))
        return TaskResult(results=results, errors=errors, live=list(self.sessions),
                          busy_seconds=time.monotonic() - start, **stats)

    def reproduce(self, task: Task, j: int) -> Path:
        """A batch deck of one failed point, to run by hand."""
        path = self.dir / f"failed_{deck_id(task.deck)}_{j}.sp"
        path.write_text(runnable(task.deck, session_text(task.deck, [task.points[j]])))
        return path

    def close(self) -> None:
        for key in list(self.sessions):
            self.drop(key)


def workers_default() -> int:
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def _worker_main(conn, run_dir: str):
    worker = Worker(Path(run_dir))
    try:
        while True:
            task = conn.recv()
            if task is None:
                break
            conn.send(("done", worker.serve(task)))
    except BaseException:
        conn.send(("crash", traceback.format_exc()))
    finally:
        worker.close()
        conn.send(("closed", {"maxrss_kb": worker.maxrss_kb, "processes": worker.processes}))


# POOL

class PoolError(RuntimeError):
    """A worker process crashed. The message holds its traceback."""


class Pool:
    """Worker processes, each with its own run folder build/runs/w<k>, kept for the whole run so that
    their ngspice processes outlive a task."""

    def __init__(self, runs: Path, workers: int):
        ctx = mp.get_context("spawn")
        self.conns = []
        self.procs = []
        for k in range(workers):
            run_dir = Path(runs) / f"w{k}"
            run_dir.mkdir(parents=True, exist_ok=True)
            ours, theirs = ctx.Pipe()
            proc = ctx.Process(target=_worker_main, args=(theirs, str(run_dir)), daemon=True)
            proc.start()
            theirs.close()
            self.conns.append(ours)
            self.procs.append(proc)
        self.reports: list | None = None

    def __len__(self):
        return len(self.conns)

    def submit(self, worker: int, task) -> None:
        self.conns[worker].send(task)

    def next_result(self):
        """(worker, result) of the next task to finish, waiting as long as that takes. A worker that
        crashed or ended raises PoolError."""
        ready = wait(self.conns)
        k = self.conns.index(ready[0])
        try:
            kind, value = self.conns[k].recv()
        except EOFError:
            raise PoolError(f"worker {k} ended without a word (exit {self.procs[k].exitcode})")
        if kind != "done":
            raise PoolError(f"worker {k} crashed:\n{value}")
        return k, value

    def close(self) -> list[dict]:
        """Stop every worker and return what each reported of its ngspice processes (None for a worker
        that could not be reached)."""
        if self.reports is not None:
            return self.reports
        reports = []
        for k, conn in enumerate(self.conns):
            try:
                conn.send(None)
                while True:
                    kind, value = conn.recv()
                    if kind == "closed":
                        reports.append(value)
                        break
            except (EOFError, OSError, BrokenPipeError):
                reports.append(None)
        for proc in self.procs:
            proc.join()
        self.reports = reports
        return reports

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
