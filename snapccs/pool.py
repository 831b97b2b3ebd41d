"""Thin job control: a process pool over work items, one run folder a worker, progress per item."""
from __future__ import annotations

import multiprocessing as mp
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

_worker_dir: Path | None = None


def _init(queue, runs: str):
    global _worker_dir
    wid = queue.get()
    _worker_dir = Path(runs) / f"w{wid}"
    _worker_dir.mkdir(parents=True, exist_ok=True)


def _call(fn, item):
    return fn(item, _worker_dir)


def workers_default() -> int:
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run_items(fn, items: list, runs: Path, workers: int, label=lambda item: str(item), out=sys.stdout):
    """Run fn(item, run_dir) for each item; returns results in item order. The first failure stops all."""
    if not items:
        return []
    workers = max(1, min(workers, len(items)))
    ctx = mp.get_context("spawn")
    queue = ctx.Manager().Queue()
    for w in range(workers):
        queue.put(w)
    results = [None] * len(items)
    t0 = time.monotonic()
    done_points = 0
    total_points = sum(getattr(it, "npoints", 1) for it in items)
    with ProcessPoolExecutor(max_workers=workers, mp_context=ctx, initializer=_init,
                             initargs=(queue, str(runs))) as ex:
        futs = {ex.submit(_call, fn, it): k for k, it in enumerate(items)}
        try:
            for f in as_completed(futs):
                k = futs[f]
                results[k] = f.result()
                done_points += getattr(items[k], "npoints", 1)
                rate = done_points / max(time.monotonic() - t0, 1e-9)
                print(f"  {label(items[k])}: {done_points}/{total_points} points, "
                      f"{rate:.1f} transients/s", file=out, flush=True)
        except BaseException:
            for g in futs:
                g.cancel()
            raise
    return results
