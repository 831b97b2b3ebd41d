from __future__ import annotations

import multiprocessing as mp
import os
import traceback
from multiprocessing.connection import wait
from pathlib import Path


def workers_default() -> int:
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def _worker_main(conn, run_dir: str):
    from .spice import Worker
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


class PoolError(RuntimeError):
    """A worker process crashed; the message holds its traceback."""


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
        """(worker, result) of the next task to finish; waits as long as that takes."""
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
        """Stop every worker; returns what each reported of its ngspice processes."""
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
