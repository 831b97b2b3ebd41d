from __future__ import annotations

import fcntl
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import pool
from .cache import Cache
from .decks import TD, Deck, Point, edge_time
from .reduce import reduce_arc
from .spice import SpiceError, deck_id, stall_time

BATCH_POINTS = 8       # points a task at most
STEAL_POINTS = 24      # queued points per process before one more process loads the deck


MAX_LIVE = 3           # ngspice processes alive in one worker (about 80 MB each)
PROGRESS_SECONDS = 10.0   # between two progress lines


def steps(pt: Point) -> float:
    return pt.tstop / pt.tmax


def hold_runs(runs: Path):
    """An exclusive lock on the run folders, held while workers run; refuses a second run.

    Two runs on one build folder use the same worker folders, deck names and point numbers, so
    each would read the other's output files.
    """
    runs.mkdir(parents=True, exist_ok=True)
    handle = open(runs / "lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise SpiceError(f"{runs} is in use by another run; two runs on one build folder would read "
                               "each other's output") from None
    return handle


@dataclass
class Stats:
    transients: int = 0
    tran_seconds: float = 0.0
    processes: int = 0         # ngspice processes started, one model load each
    load_seconds: float = 0.0
    reduce_seconds: float = 0.0
    busy_seconds: float = 0.0  # workers' time inside tasks
    maxrss_kb: int = 0
    cached: int = 0
    tasks: int = 0
    max_live: int = 0          # most ngspice processes alive at once in one worker


@dataclass
class DeckState:
    deck: Deck
    label: str
    weight: float
    queue: list = field(default_factory=list)       # (point, key) not handed out yet, longest first
    running: int = 0                                 # points handed out and not back yet
    done: int = 0                                    # transients run for this deck
    users: int = 0                                   # programs that asked for points of this deck and run on
    finished: bool = False


class Runner:
    """Runs what the cache lacks on a pool of workers, each keeping one ngspice process per deck.

    Work is a set of programs (generators): each yields a list of (cell, deck, point) and is sent
    their figures when all are in, from the cache or from ngspice. A deck's queued points go to the
    workers that hold a process of it; an idle worker takes a deck nobody holds (the largest first),
    or loads one more process of a deck with a long queue, up to processes_per_deck.
    """

    def __init__(self, cache: Cache, runs: Path, workers: int, thresholds: dict,
                 processes_per_deck: int, out=sys.stdout, reducer=reduce_arc, keep_stalls=False):
        if workers < 1 or processes_per_deck < 1:
            raise ValueError(f"{workers} workers and {processes_per_deck} processes a deck: both must be 1 or more")
        self.reducer = reducer
        self.keep_stalls = keep_stalls      # a stalled transient goes back to its program as a record
        self.cache = cache
        self.runs = runs
        self.workers = workers
        self.per_deck = processes_per_deck
        self.thresholds = thresholds
        self.stats = Stats()
        self.out = out
        self.memo: dict = {}        # results of this run by key: a point asked for again is not a cache hit

    def run(self, requests: list[tuple[str, Deck, Point]]) -> list[dict]:
        """requests: (cell, deck, point). Returns the reduced result of each, from cache or ngspice."""
        box = {}

        def program():
            box["results"] = yield requests

        self.drive([program()])
        return box["results"]

    def drive(self, programs: list, expected: dict | None = None) -> None:
        """Run the programs to their end. expected maps a deck id to the points it will likely run,
        which sets how many processes a deck gets while others wait for work."""
        expected = expected or {}
        decks: dict[str, DeckState] = {}
        queued: set = set()
        waiting: list = []                  # [program, keys, deck ids]
        failures: list[str] = []
        live: list[set] = [set() for _ in range(self.workers)]
        inflight: dict[int, tuple] = {}
        to_close: list[set] = [set() for _ in range(self.workers)]
        workers = None
        lock = None
        clock = {"start": 0.0, "last": 0.0}

        def advance(prog, value, used):
            try:
                requests = prog.send(value)
            except StopIteration:
                for d in used:
                    decks[d].users -= 1
                    if decks[d].users == 0 and not decks[d].queue:
                        decks[d].finished = True
                        for k in range(self.workers):
                            if d in live[k]:
                                to_close[k].add(d)
                return
            keys = []
            for cell, deck, pt in requests:
                key = self.cache.key(deck, pt)
                keys.append(key)
                d = deck_id(deck)
                if d not in decks:
                    decks[d] = DeckState(deck, f"{cell} ({deck.flavour})", expected.get(d, 1.0))
                if d not in used:
                    used.add(d)
                    decks[d].users += 1
                if key in self.memo or key in queued:
                    continue
                hit = self.cache.get(key)
                if hit is not None:
                    self.memo[key] = hit
                    self.stats.cached += 1
                    continue
                decks[d].queue.append((pt, key))
                queued.add(key)
            for d in used:
                decks[d].queue.sort(key=lambda item: -steps(item[0]))
            waiting.append([prog, keys, used])

        def holders(d):
            return [k for k in range(self.workers) if d in live[k]]

        def share(d):
            """Processes deck d gets while every deck has work: its part of the workers by weight."""
            total = sum(state.weight for state in decks.values() if not state.finished)
            return min(self.per_deck, max(1, int(self.workers * decks[d].weight / total)))

        def choose(k):
            """The deck worker k serves next and how many points it takes (0: load only), or None."""
            mine = [d for d in live[k] if decks[d].queue]
            if mine:
                d = max(mine, key=lambda d: (len(decks[d].queue), d))
                return d, math.ceil(len(decks[d].queue) / (2 * len(holders(d))))
            open_decks = [d for d, state in decks.items() if not state.finished and len(holders(d)) < self.per_deck
                          and d not in live[k]]

            # a deck nobody holds, the largest first; its first points are spread over its share
            unheld = [d for d in open_decks if decks[d].queue and not holders(d)]
            full = len([d for d in live[k] if not decks[d].finished]) >= MAX_LIVE
            if unheld and full and not inflight:
                # Close a process whose deck waits on nothing, so that a deck nobody holds is not left waiting.
                # Only a program on several decks gets here, and only when no task runs, so an arc's
                # deck is never loaded twice by one worker.
                idle = sorted(d for d in live[k] if not decks[d].finished)
                if not idle:
                    return None
                live[k].discard(idle[0])
                to_close[k].add(idle[0])
                full = False
            if full:
                return None
            if unheld:
                d = max(unheld, key=lambda d: (decks[d].weight, len(decks[d].queue), d))
                return d, math.ceil(len(decks[d].queue) / share(d))

            # one more process for a long queue
            long = [d for d in open_decks if decks[d].queue and len(decks[d].queue) >= STEAL_POINTS * len(holders(d))]
            if long:
                d = max(long, key=lambda d: (len(decks[d].queue) / len(holders(d)), d))
                return d, math.ceil(len(decks[d].queue) / (len(holders(d)) + 1))

            # a load ahead of the work, up to the deck's share
            short = [d for d in open_decks if len(holders(d)) < share(d)]
            if short:
                return max(short, key=lambda d: (decks[d].weight, d)), 0
            return None

        def progress(final=False):
            now = time.monotonic()
            if final or now - clock["last"] >= PROGRESS_SECONDS:
                clock["last"] = now
                print(progress_line(decks, now - clock["start"]), file=self.out, flush=True)

        def dispatch(k):
            pick = choose(k)
            if pick is None:
                return
            d, n = pick
            state = decks[d]
            n = min(n, BATCH_POINTS, len(state.queue))
            batch, state.queue = state.queue[:n], state.queue[n:]
            live[k].add(d)
            alive = len(live[k] - to_close[k])
            if alive > MAX_LIVE:
                raise RuntimeError(f"the scheduler would keep {alive} processes alive in worker {k}, "
                                   f"more than {MAX_LIVE}")
            self.stats.max_live = max(self.stats.max_live, alive)
            task = pool.Task(deck=state.deck, points=[pt for pt, _ in batch], keys=[key for _, key in batch],
                              reducer=self.reducer, thresholds=self.thresholds, cache=self.cache,
                              label=state.label, close=sorted(to_close[k]))
            live[k] -= to_close[k]
            to_close[k] = set()
            inflight[k] = (d, task.keys)
            state.running += len(task.keys)
            workers.submit(k, task)
            self.stats.tasks += 1

        for prog in programs:
            advance(prog, None, set())
        try:
            while True:
                ready = [w for w in waiting if all(key in self.memo for key in w[1])]
                while ready:
                    for w in ready:
                        waiting.remove(w)
                        advance(w[0], [self.memo[key] for key in w[1]], w[2])
                    ready = [w for w in waiting if all(key in self.memo for key in w[1])]
                if not failures and any(state.queue for state in decks.values()):
                    if workers is None:
                        n = sum(len(state.queue) for state in decks.values())
                        print(f"ngspice: {n} transients queued on {self.workers} workers", file=self.out,
                              flush=True)
                        lock = hold_runs(self.runs)
                        workers = pool.Pool(self.runs, self.workers)
                        clock["start"] = clock["last"] = time.monotonic()
                    for k in range(self.workers):
                        if k not in inflight:
                            dispatch(k)
                if not inflight:
                    if waiting and not failures:
                        raise RuntimeError("the scheduler stalled: programs wait for points no worker takes")
                    break
                k, result = workers.next_result()
                d, keys = inflight.pop(k)
                decks[d].running -= len(keys)
                decks[d].done += result.transients
                live[k] = set(result.live)
                self.stats.transients += result.transients
                self.stats.tran_seconds += result.tran_seconds
                self.stats.processes += result.loads
                self.stats.load_seconds += result.load_seconds
                self.stats.reduce_seconds += result.reduce_seconds
                self.stats.busy_seconds += result.busy_seconds
                for key, figures in zip(keys, result.results):
                    queued.discard(key)
                    if figures is not None:
                        self.memo[key] = figures
                failures += self.take_errors(keys, result.errors)
                progress()
        finally:
            if workers is not None:
                for report in workers.close():
                    if report is not None:
                        self.stats.maxrss_kb = max(self.stats.maxrss_kb, report["maxrss_kb"])
            if lock is not None:
                lock.close()
        if workers is not None:
            progress(final=True)
        if failures:
            more = f" (and {len(failures) - 3} more)" if len(failures) > 3 else ""
            raise SpiceError("; ".join(failures[:3]) + more)


    def take_errors(self, keys: list[str], errors: list) -> list[str]:
        """The messages that fail the run. With keep_stalls, a point that ngspice ended with "Timestep
        too small" is cached and returned to its program as {"stalled": time in ns}, because that is
        a fact of this deck and ngspice build, which the program can answer with another point."""
        failures = []
        for index, message in errors:
            at = stall_time(message) if self.keep_stalls and index is not None else None
            if at is None:
                failures.append(message)
                continue
            record = {"stalled": at}
            self.cache.put(keys[index], record)
            self.memo[keys[index]] = record
        return failures


def progress_line(decks: dict, seconds: float) -> str:
    """Transients done and queued, in all and for the deck with the most left, and the rate."""
    done = sum(state.done for state in decks.values())
    left = {d: len(state.queue) + state.running for d, state in decks.items()}
    queued = sum(left.values())
    line = f"progress: {done} transients done, {queued} queued, {done / max(seconds, 1e-9):.1f} a second"
    if queued:
        slowest = max(left, key=lambda d: (left[d], d))
        line += f"; slowest deck {decks[slowest].label}: {decks[slowest].done} done, {left[slowest]} queued"
    return line


def off_the_lattice(pt: Point, stalled_at: float) -> Point:
    """The point again, moved half a step off the breakpoint where ngspice stalled: the start of its
    second input edge (hold and stop time tmax / 2 longer) or its stop time (stop time tmax / 2 longer).

    ngspice 45 ends a transient with "Timestep too small" when its fixed tmax steps land on a breakpoint
    within rounding: the corner before an input edge (nand2_1, 0.4286 ns, 0.81 fF, tw 1.97 ns), or the stop
    time itself (extracted a21oi_2 B1, 0.4286 ns, 5.04 fF, tstop 6.264 ns, 4350 steps of 1.44 ps).
    Half a step moves the breakpoint off that lattice. A stall anywhere else is an error of the run.
    """
    corner = TD + edge_time(pt.slew, "rise") + pt.tw
    tw, tstop = pt.tw, pt.tstop + pt.tmax / 2
    if abs(stalled_at - corner) <= 1e-5 * corner:
        tw = pt.tw + pt.tmax / 2
    elif abs(stalled_at - pt.tstop) > 1e-5 * pt.tstop:
        raise SpiceError(f"the transient at slew {pt.slew:g} ns, load {pt.load:g} pF stalled at "
                         f"{stalled_at:.6g} ns, neither at the start of the second input edge "
                         f"({corner:.6g} ns) nor at its stop time ({pt.tstop:.6g} ns)")
    return Point(slew=pt.slew, load=pt.load, tw=float(f"{tw:.6g}"), tstop=float(f"{tstop:.6g}"), tmax=pt.tmax,
                 kind=pt.kind)


def ask(requests: list):
    """Yield the requests, ask once more for each point that stalled, and return every result."""
    results = list((yield requests))
    stalled = [k for k, r in enumerate(results) if "stalled" in r]
    if stalled:
        again = [(requests[k][0], requests[k][1], off_the_lattice(requests[k][2], results[k]["stalled"]))
                 for k in stalled]
        redone = yield again
        for k, (cell, _, pt), r in zip(stalled, again, redone):
            if "stalled" in r:
                raise SpiceError(f"{cell}: the transient at slew {pt.slew:g} ns, load {pt.load:g} pF "
                                       f"stalled again at {r['stalled']:.6g} ns, moved half a step")
            results[k] = r
    return results
