from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from .logic import state_label
from .model import ArcTables, CellTables, PinTables, Vector
from .measure import receiver_swings
from .reduce import reduce_arc, receiver_thresholds

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# A delay that crosses zero (a slow input into a small load) has no meaningful relative error, so the
# widening target takes the shape of signoff's bound (5 % or 2 ps, whichever is larger) at a fifth of
# it: 1 % or 0.4 ps, whichever is larger. Errors are reported in units of that target (1.0 = on it).
FLOOR_NS = 0.0004
CALIB_TW = 20.0        # ns, input held high in a calibration transient
CALIB_TMAX = 0.01      # ns, coarse step: calibration only sizes windows
WINDOW_MARGIN = 2.0    # window = margin * estimated settling time
SETTLE_SLEWS = 5.0     # settling time estimate: delay + 5 output slews after the ramp
STEPS_PER_EDGE = 50    # tmax = transition / 50 (architecture section 3)


def geometric_midpoint(a: float, b: float) -> float:
    return math.sqrt(a * b)


def miss(interp: float, sim: float, pct: float) -> float:
    """|interp - sim| over the widening target max(pct % of |sim|, FLOOR_NS * pct); 1.0 is on it."""
    return abs(interp - sim) / max(abs(sim) * pct / 100.0, FLOOR_NS * pct)


def bound_used(interp: float, sim: float, pct: float, ps: float) -> float:
    """|interp - sim| over max(pct % of |sim|, ps); 1.0 is on the bound."""
    if not (pct > 0 and ps > 0):
        raise ValueError(f"a bound of {pct!r} % or {ps!r} ps is not positive")
    return abs(interp - sim) / max(abs(sim) * pct / 100.0, ps / 1000.0)


def interp_linear(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def bilinear(xs, ys, table, x, y):
    """Liberty-style bilinear interpolation in the index values (as OpenSTA does), inside the grid."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    tab = np.asarray(table, float)
    if tab.shape != (len(xs), len(ys)):
        raise ValueError(f"table shape {tab.shape} does not match indices {len(xs)} x {len(ys)}")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"({x}, {y}) lies outside the grid")
    i = min(max(int(np.searchsorted(xs, x, side="right")) - 1, 0), len(xs) - 2)
    j = min(max(int(np.searchsorted(ys, y, side="right")) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * tab[i, j] + u * (1 - v) * tab[i + 1, j]
            + (1 - u) * v * tab[i, j + 1] + u * v * tab[i + 1, j + 1])


def midpoint_of(key: tuple) -> tuple[float, float]:
    """(slew, load) of the midpoint that checks one interval (axis, lo, hi, other)."""
    axis, a, b, other = key
    m = geometric_midpoint(a, b)
    return (m, other) if axis == "slew" else (other, m)


@dataclass
class Widening:
    """Grid widening of one timing group by geometric midpoints."""
    slews: list
    loads: list
    widen_pct: float
    max_points: int
    checked: dict = field(default_factory=dict)    # (axis, lo, hi, other) -> {quantity: (interpolated, simulated)}
    done: bool = False

    def pairs(self):
        out = []
        for a, b in zip(self.slews, self.slews[1:]):
            for ld in self.loads:
                out.append(("slew", a, b, ld))
        for a, b in zip(self.loads, self.loads[1:]):
            for s in self.slews:
                out.append(("load", a, b, s))
        return out

    def needed(self) -> list[tuple[float, float]]:
        pts = [(s, ld) for s in self.slews for ld in self.loads]
        for key in self.pairs():
            if key not in self.checked:
                pts.append(midpoint_of(key))
        return list(dict.fromkeys(pts))

    def error(self, key) -> float:
        """Worst miss of one checked interval over the four tables, in units of the widening target."""
        found = self.checked[key]
        if found is None:
            return math.inf
        return max(miss(interp, sim, self.widen_pct) for interp, sim in found.values())

    def update(self, value) -> int:
        """value(slew, load) -> dict of QUANTITIES; None counts every check as failed (the plan's
        upper bound). Returns the number of midpoints added."""
        fails = {"slew": {}, "load": {}}
        for key in self.pairs():
            if key in self.checked:
                continue
            axis, a, b, o = key
            if value is None:
                self.checked[key] = None
            else:
                m = geometric_midpoint(a, b)
                if axis == "slew":
                    lo, hi, mid = value(a, o), value(b, o), value(m, o)
                else:
                    lo, hi, mid = value(o, a), value(o, b), value(o, m)
                self.checked[key] = {q: (interp_linear(a, b, lo[q], hi[q], m), mid[q]) for q in QUANTITIES}
            err = self.error(key)
            if err > 1.0:
                fails[axis][(a, b)] = max(err, fails[axis].get((a, b), 0.0))
        added = 0
        for axis, attr in (("slew", "slews"), ("load", "loads")):
            axis_vals = getattr(self, attr)
            room = self.max_points - len(axis_vals)
            worst = sorted(fails[axis].items(), key=lambda kv: (-kv[1], kv[0]))[:max(room, 0)]
            if worst:
                setattr(self, attr, sorted(axis_vals + [geometric_midpoint(a, b) for (a, b), _ in worst]))
                added += len(worst)
        if added == 0:
            self.done = True
        return added

    def final_checks(self) -> list[tuple]:
        """The checked intervals of the final grid: their midpoints were simulated and are not in the table."""
        if any(found is None for found in self.checked.values()):
            raise ValueError("a planned widening has no measured residual")
        keys = self.pairs()
        for key in keys:
            if key not in self.checked:
                raise ValueError(f"interval {key} was never checked")
        return keys

    def residual(self) -> tuple[float, tuple]:
        """Worst interpolation miss over the final grid's intervals, in units of the target
        (1.0 = 1 % or 0.4 ps), with where it is."""
        worst = (0.0, None)
        for key in self.final_checks():
            e = self.error(key)
            if e > worst[0]:
                worst = (e, key)
        return worst

    def unseen(self, pct: float, ps: float) -> dict:
        """Per table, the worst miss at the final grid's midpoints in units of max(pct %, ps), with
        where it is: {quantity: (bound used, (slew, load), interpolated, simulated)}."""
        out = {}
        for key in self.final_checks():
            for q, (interp, sim) in self.checked[key].items():
                used = bound_used(interp, sim, pct, ps)
                if q not in out or used > out[q][0]:
                    out[q] = (used, midpoint_of(key), interp, sim)
        if set(out) != set(QUANTITIES):
            raise ValueError("the grid has no interval, so no table was checked between its points")
        return out


@dataclass
class ArcJob:
    """One arc in every sensitizing side state. Each state is a timing group of its own and widens
    its own grid; the simulation windows come from the slowest state, so every state runs long enough."""
    cell: str
    arc: object                    # model.Arc
    decks: list                    # [spice.Deck], one per side state
    states: list                   # [{side input: 0 or 1}], in the decks' order
    widenings: list                # [Widening], one per side state
    conditions: list = field(default_factory=list)   # the when of each state's group, or None
    calib: dict = field(default_factory=dict)   # (slew, load) -> [reduced calibration result per state]
    results: list = field(default_factory=list)  # per state: {(slew, load): reduced result}

    def __post_init__(self):
        if not self.conditions:
            self.conditions = [self.arc.when] * len(self.states)
        if not self.results:
            self.results = [{} for _ in self.states]
        sizes = {len(self.decks), len(self.states), len(self.widenings), len(self.conditions), len(self.results)}
        if len(sizes) != 1 or not self.states:
            raise ValueError(f"{self.cell} {self.arc.related_pin}->{self.arc.pin}: decks, states, widenings "
                             "and conditions must be one per side state")

    def estimate(self, slew, load):
        """Bilinear estimate of (delay, output slew) per edge from the four calibration corners, the
        largest over the side states."""
        s0, s1 = self.arc.index_1[0], self.arc.index_1[-1]
        c0, c1 = self.arc.index_2[0], self.arc.index_2[-1]
        out = []
        for k in range(2):
            vals = {}
            for name in ("delay", "slew"):
                vals[name] = max(
                    bilinear([s0, s1], [c0, c1],
                             [[self.calib[(s, c)][m]["edges"][k][name] for c in (c0, c1)] for s in (s0, s1)],
                             slew, load)
                    for m in range(len(self.states)))
            out.append(vals)
        return out

    def point(self, slew, load) -> spice.Point:
        est = self.estimate(slew, load)
        tr = slew / 0.6
        settle = [tr + max(e["delay"], 0.0) + SETTLE_SLEWS * e["slew"] for e in est]
        tw = WINDOW_MARGIN * settle[0] + 0.05
        tstop = spice.TD + tr + tw + WINDOW_MARGIN * settle[1] + 0.05
        tmax = min(e["slew"] for e in est) / STEPS_PER_EDGE
        return spice.Point(slew=slew, load=load, tw=round_sig(tw), tstop=round_sig(tstop),
                           tmax=round_sig(tmax), kind="arc")

    def part(self, m: int) -> str:
        return part_name(self.cell, self.arc, self.conditions[m])


def part_name(cell: str, arc, when: str | None = None) -> str:
    """A timing group's name in [exclude] parts and in reports: CELL/A->X/sense, and /when for a
    conditional group."""
    name = f"{cell}/{arc.related_pin}->{arc.pin}/{arc.timing_sense}"
    return f"{name}/{when}" if when else name


# SIDE STATES

def edge_of(result: dict, end: str, direction: str) -> dict:
    """The edge record of one reduced transient whose input (end "in") or output (end "out") moves in
    direction."""
    found = [e for e in result["edges"] if e[end] == direction]
    if len(found) != 1:
        raise ValueError(f"a reduced transient has {len(found)} {'input' if end == 'in' else 'output'} "
                         f"{direction} edges, expected 1")
    return found[0]


def quantities(result: dict) -> dict:
    """The NLDM entries of one point of one state: delay and transition per output edge."""
    q = {}
    for out in ("rise", "fall"):
        e = edge_of(result, "out", out)
        q["cell_" + out] = e["delay"]
        q[out + "_transition"] = e["slew"]
    return q


def round_sig(x: float, sig: int = 4) -> float:
    return float(f"{x:.{sig}g}")


def calib_points(arc) -> list[spice.Point]:
    pts = []
    for s in (arc.index_1[0], arc.index_1[-1]):
        for c in (arc.index_2[0], arc.index_2[-1]):
            tr = s / 0.6
            pts.append(spice.Point(slew=s, load=c, tw=CALIB_TW, tstop=round_sig(spice.TD + 2 * tr + 2 * CALIB_TW),
                                   tmax=CALIB_TMAX, kind="calib"))
    return pts


def steps(pt: spice.Point) -> float:
    return pt.tstop / pt.tmax


# SCHEDULING

def hold_runs(runs: Path):
    """An exclusive lock on the run folders, held while workers run; refuses a second run.

    Two runs on one build folder use the same worker folders, deck names and point numbers, so
    each would read the other's output files.
    """
    import fcntl
    runs.mkdir(parents=True, exist_ok=True)
    handle = open(runs / "lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise spice.SpiceError(f"{runs} is in use by another run; two runs on one build folder would read "
                               "each other's output") from None
    return handle


BATCH_POINTS = 8       # points a task at most
STEAL_POINTS = 24      # queued points per process before one more process loads the deck
MAX_LIVE = 3           # ngspice processes alive in one worker (about 80 MB each)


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
    deck: spice.Deck
    label: str
    weight: float
    queue: list = field(default_factory=list)       # (point, key) not handed out yet, longest first
    users: int = 0                                   # programs that asked for points of this deck and run on
    finished: bool = False


class Runner:
    """Runs what the cache lacks on a pool of workers, each keeping one ngspice process per deck.

    Work is a set of programs (generators): each yields a list of (cell, deck, point) and is sent
    their figures when all are in, from the cache or from ngspice. A deck's queued points go to the
    workers that hold a process of it; an idle worker takes a deck nobody holds (the largest first),
    or loads one more process of a deck with a long queue, up to processes_per_deck.
    """

    def __init__(self, cache: spice.Cache, runs: Path, workers: int, thresholds: dict,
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

    def run(self, requests: list[tuple[str, spice.Deck, spice.Point]]) -> list[dict]:
        """requests: (cell, deck, point). Returns the reduced result of each, from cache or ngspice."""
        box = {}

        def program():
            box["results"] = yield requests

        self.drive([program()])
        return box["results"]

    def drive(self, programs: list, expected: dict | None = None) -> None:
        """Run the programs to their end. expected maps a deck id to the points it will likely run,
        which sets how many processes a deck gets while others wait for work."""
        from . import pool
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
                d = spice.deck_id(deck)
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
            total = sum(st.weight for st in decks.values() if not st.finished)
            return min(self.per_deck, max(1, int(self.workers * decks[d].weight / total)))

        def choose(k):
            """The deck worker k serves next and how many points it takes (0: load only), or None."""
            mine = [d for d in live[k] if decks[d].queue]
            if mine:
                d = max(mine, key=lambda d: (len(decks[d].queue), d))
                return d, math.ceil(len(decks[d].queue) / (2 * len(holders(d))))
            open_decks = [d for d, st in decks.items() if not st.finished and len(holders(d)) < self.per_deck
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
            task = spice.Task(deck=state.deck, points=[pt for pt, _ in batch], keys=[key for _, key in batch],
                              reducer=self.reducer, thresholds=self.thresholds, cache=self.cache,
                              label=state.label, close=sorted(to_close[k]))
            live[k] -= to_close[k]
            to_close[k] = set()
            inflight[k] = (d, task.keys)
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
                if not failures and any(st.queue for st in decks.values()):
                    if workers is None:
                        n = sum(len(st.queue) for st in decks.values())
                        print(f"ngspice: {n} transients queued on {self.workers} workers", file=self.out,
                              flush=True)
                        lock = hold_runs(self.runs)
                        workers = pool.Pool(self.runs, self.workers)
                    for k in range(self.workers):
                        if k not in inflight:
                            dispatch(k)
                if not inflight:
                    if waiting and not failures:
                        raise RuntimeError("the scheduler stalled: programs wait for points no worker takes")
                    break
                k, result = workers.next_result()
                d, keys = inflight.pop(k)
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
        finally:
            if workers is not None:
                for report in workers.close():
                    if report is not None:
                        self.stats.maxrss_kb = max(self.stats.maxrss_kb, report["maxrss_kb"])
            if lock is not None:
                lock.close()
        if failures:
            more = f" (and {len(failures) - 3} more)" if len(failures) > 3 else ""
            raise spice.SpiceError("; ".join(failures[:3]) + more)


    def take_errors(self, keys: list[str], errors: list) -> list[str]:
        """The messages that fail the run. With keep_stalls, a point that ngspice ended with "Timestep
        too small" is cached and returned to its program as {"stalled": time in ns}, because that is
        a fact of this deck and ngspice build, which the program can answer with another point."""
        failures = []
        for index, message in errors:
            at = spice.stall_time(message) if self.keep_stalls and index is not None else None
            if at is None:
                failures.append(message)
                continue
            record = {"stalled": at}
            self.cache.put(keys[index], record)
            self.memo[keys[index]] = record
        return failures


def held_longer(pt: spice.Point, stalled_at: float) -> spice.Point:
    """The point again with its input held high tmax / 2 longer, for a transient that stalled at the
    start of its second input edge.

    ngspice 45 ends a transient with "Timestep too small" when its fixed tmax steps over the flat
    stretch before a ramp corner land on that corner within rounding (nand2_1, 0.4286 ns, 0.81 fF,
    tw 1.97 ns). Half a step more hold moves the corner off that lattice. A stall anywhere else is an
    error of the run.
    """
    corner = spice.TD + pt.slew / 0.6 + pt.tw
    if abs(stalled_at - corner) > 1e-5 * corner:
        raise spice.SpiceError(f"the transient at slew {pt.slew:g} ns, load {pt.load:g} pF stalled at "
                               f"{stalled_at:.6g} ns, not at the start of the second input edge "
                               f"({corner:.6g} ns)")
    return spice.Point(slew=pt.slew, load=pt.load, tw=float(f"{pt.tw + pt.tmax / 2:.6g}"),
                       tstop=float(f"{pt.tstop + pt.tmax / 2:.6g}"), tmax=pt.tmax, kind=pt.kind)


def ask(requests: list):
    """Yield the requests, ask once more for each point that stalled, and return every result."""
    results = list((yield requests))
    stalled = [k for k, r in enumerate(results) if "stalled" in r]
    if stalled:
        again = [(requests[k][0], requests[k][1], held_longer(requests[k][2], results[k]["stalled"]))
                 for k in stalled]
        redone = yield again
        for k, (cell, _, pt), r in zip(stalled, again, redone):
            if "stalled" in r:
                raise spice.SpiceError(f"{cell}: the transient at slew {pt.slew:g} ns, load {pt.load:g} pF "
                                       f"stalled again at {r['stalled']:.6g} ns with the longer hold")
            results[k] = r
    return results


def job_program(job: ArcJob, out=sys.stdout):
    """The transients of one arc in every side state: calibration, then widening rounds until each
    state's grid holds."""
    n = len(job.decks)
    calib = calib_points(job.arc)
    results = yield from ask([(job.cell, d, p) for p in calib for d in job.decks])
    for k, p in enumerate(calib):
        job.calib[(p.slew, p.load)] = results[k * n:(k + 1) * n]
    round_number = 0
    while not all(w.done for w in job.widenings):
        round_number += 1
        asked = [(m, job.point(s, c)) for m, w in enumerate(job.widenings) if not w.done for s, c in w.needed()]
        results = yield from ask([(job.cell, job.decks[m], p) for m, p in asked])
        for (m, p), r in zip(asked, results):
            job.results[m][(p.slew, p.load)] = r
        notes = []
        for m, w in enumerate(job.widenings):
            if w.done:
                continue
            table = job.results[m]
            added = w.update(lambda s, c, table=table: quantities(table[(s, c)]))
            label = f"{job.conditions[m]}: " if job.conditions[m] else ""
            notes.append(f"{label}{len(w.slews)} x {len(w.loads)} grid, {added} midpoints added")
        print(f"round {round_number}: {job.cell} {job.arc.related_pin}->{job.arc.pin}: " + "; ".join(notes),
              file=out, flush=True)


def characterise(jobs: list[ArcJob], runner: Runner, out=sys.stdout) -> None:
    """Calibrate every arc and widen each of its groups until it holds; each arc goes on at its own pace."""
    expected = {spice.deck_id(d): 4 + len(w.needed()) for j in jobs for d, w in zip(j.decks, j.widenings)}
    runner.drive([job_program(j, out) for j in jobs], expected)


# TABLES

def group_tables(job: ArcJob, m: int, thresholds: dict) -> ArcTables:
    """The timing group of side state m: its NLDM tables and CCS vectors on its own grid, and its
    receiver tables at the kit's middle load."""
    w, table = job.widenings[m], job.results[m]
    tab = {q: [[None] * len(w.loads) for _ in w.slews] for q in QUANTITIES}
    vec = {"rise": [], "fall": []}
    for i, s in enumerate(w.slews):
        for k, c in enumerate(w.loads):
            for out in ("rise", "fall"):
                e = edge_of(table[(s, c)], "out", out)
                tab["cell_" + out][i][k] = e["delay"]
                tab[out + "_transition"][i][k] = e["slew"]
                vec[out].append(Vector(slew=s, load=c, reference_time=e["reference_time"],
                                       times=e["times"], currents=e["currents"]))
    return ArcTables(arc=job.arc, index_1=list(w.slews), index_2=list(w.loads),
                     cell_rise=tab["cell_rise"], cell_fall=tab["cell_fall"],
                     rise_transition=tab["rise_transition"], fall_transition=tab["fall_transition"],
                     output_current_rise=vec["rise"], output_current_fall=vec["fall"],
                     state=dict(job.states[m]), when=job.conditions[m],
                     receiver=group_receiver(job, m, thresholds))


def edge_capacitance(edge: dict, thresholds: dict) -> float:
    """Charge from the edge's start to the far slew threshold over that swing: (c1 s1 + c2 s2) / (s1 + s2)."""
    s1, s2 = receiver_swings(edge["in"], *receiver_thresholds(thresholds, edge["in"]))
    return (edge["c1"] * s1 + edge["c2"] * s2) / (s1 + s2)


def middle(job: ArcJob) -> tuple[float, float]:
    """The kit's middle slew and middle load of the arc."""
    return job.arc.index_1[len(job.arc.index_1) // 2], job.arc.index_2[len(job.arc.index_2) // 2]


def group_receiver(job: ArcJob, m: int, thresholds: dict) -> PinTables:
    """Receiver tables of state m's timing group, at each slew of its grid and the kit's middle load."""
    mid_slew, mid_load = middle(job)
    table = job.results[m]
    rc = {(n, d): [] for n in ("c1", "c2") for d in ("rise", "fall")}
    for s in job.widenings[m].slews:
        for d in ("rise", "fall"):
            e = edge_of(table[(s, mid_load)], "in", d)
            rc[("c1", d)].append(e["c1"])
            rc[("c2", d)].append(e["c2"])
    cap = {d: edge_capacitance(edge_of(table[(mid_slew, mid_load)], "in", d), thresholds) for d in ("rise", "fall")}
    return PinTables(pin=job.arc.related_pin, capacitance=0.5 * (cap["rise"] + cap["fall"]),
                     rise_capacitance=cap["rise"], fall_capacitance=cap["fall"], index_1=list(job.widenings[m].slews),
                     receiver_capacitance1_rise=rc[("c1", "rise")], receiver_capacitance1_fall=rc[("c1", "fall")],
                     receiver_capacitance2_rise=rc[("c2", "rise")], receiver_capacitance2_fall=rc[("c2", "fall")])


def pin_tables(pin: str, jobs: list[ArcJob], thresholds: dict) -> PinTables:
    """Pin-level receiver tables and pin capacitances: the largest over the pin's timing groups, at
    the kit's middle load, on the slews that every one of those groups ran.

    Pin rise_capacitance and fall_capacitance are the charge from the edge's start to the far slew
    threshold over that swing, at the kit's middle slew; capacitance is their mean.
    """
    groups = [(j, m) for j in jobs for m in range(len(j.states))]
    if not groups:
        raise ValueError(f"input pin {pin} has no characterised arc")
    slews = sorted(set.intersection(*(set(j.widenings[m].slews) for j, m in groups)))
    rc = {(n, d): [] for n in ("c1", "c2") for d in ("rise", "fall")}
    for s in slews:
        for d in ("rise", "fall"):
            edges = [edge_of(j.results[m][(s, middle(j)[1])], "in", d) for j, m in groups]
            rc[("c1", d)].append(max(e["c1"] for e in edges))
            rc[("c2", d)].append(max(e["c2"] for e in edges))
    caps = []
    for j, m in groups:
        r = j.results[m][middle(j)]
        rise, fall = (edge_capacitance(edge_of(r, "in", d), thresholds) for d in ("rise", "fall"))
        caps.append((0.5 * (rise + fall), rise, fall))
    return PinTables(pin=pin, capacitance=max(c[0] for c in caps), rise_capacitance=max(c[1] for c in caps),
                     fall_capacitance=max(c[2] for c in caps), index_1=slews,
                     receiver_capacitance1_rise=rc[("c1", "rise")], receiver_capacitance1_fall=rc[("c1", "fall")],
                     receiver_capacitance2_rise=rc[("c2", "rise")], receiver_capacitance2_fall=rc[("c2", "fall")])


def build_tables(st) -> list[CellTables]:
    """CellTables of every configured cell, in the configuration's order."""
    out = []
    th = st.thresholds()
    for cell in st.cells:
        jobs = [j for j in st.jobs if j.cell == cell.name]
        arcs = [group_tables(j, m, th) for j in jobs for m in range(len(j.states))]
        pins = [pin_tables(p.name, [j for j in jobs if j.arc.related_pin == p.name], th)
                for p in cell.pins if p.direction == "input"]
        out.append(CellTables(cell=cell, arcs=arcs, pins=pins))
    return out


# COUNTS AND SUMMARY

def plan(jobs: list[ArcJob], processes_per_deck: int) -> dict:
    """Upper bound on transients and ngspice processes: every check fails until each axis of every
    group holds max_points, and every deck is loaded by processes_per_deck processes."""
    rows = []
    for j in jobs:
        seen_total, grids = 0, set()
        for start in j.widenings:
            w = Widening(slews=list(start.slews), loads=list(start.loads), widen_pct=start.widen_pct,
                         max_points=start.max_points)
            seen: set = set()
            while not w.done:
                seen.update(w.needed())
                w.update(None)
            seen_total += len(seen)
            grids.add(f"{len(w.slews)} x {len(w.loads)}")
        n = len(j.decks)
        rows.append({"cell": j.cell, "arc": f"{j.arc.related_pin}->{j.arc.pin}", "sense": j.arc.timing_sense,
                     "states": n, "calib": 4 * n, "transients": 4 * n + seen_total,
                     "processes": processes_per_deck * n, "max_grid": ", ".join(sorted(grids))})
    return {"rows": rows, "transients": sum(r["transients"] for r in rows),
            "processes": sum(r["processes"] for r in rows)}


def check_caps(p: dict, transients: int, processes: int) -> None:
    """The configuration's counts are its limits: the plan must stay within the stated caps."""
    if p["transients"] > transients:
        raise SystemExit(f"snapccs plan: {p['transients']} transients exceed the cap {transients}")
    if p["processes"] > processes:
        raise SystemExit(f"snapccs plan: {p['processes']} ngspice processes exceed the cap {processes}")


def group_summary(job: ArcJob, m: int, bound: dict) -> dict:
    """Widening of one timing group, with the worst miss per table at the midpoints it did not keep."""
    w = job.widenings[m]
    err, where = w.residual()
    unseen = {q: {"bound_used": used, "at": list(at), "written": interp, "simulated": sim}
              for q, (used, at, interp, sim) in w.unseen(bound["pct"], bound["ps"]).items()}
    return {"part": job.part(m), "cell": job.cell, "arc": f"{job.arc.related_pin}->{job.arc.pin}",
            "sense": job.arc.timing_sense, "when": job.conditions[m], "state": state_label(job.states[m]),
            "slews": len(w.slews), "loads": len(w.loads), "residual_of_target": err,
            "residual_at": list(where) if where else None, "checks": len(w.checked),
            "unseen": unseen, "unseen_worst": max(u["bound_used"] for u in unseen.values())}


def write_summary(st, runner: "Runner", wall: float, path: Path) -> dict:
    """build/summary.json: widening per timing group and the run's counts (read by perf.py, the
    unseen-midpoint gate and the docs)."""
    stats = runner.stats
    groups = [group_summary(j, m, st.bound) for j in st.jobs for m in range(len(j.states))]
    summary = {"bound": st.bound, "groups": groups, "transients": stats.transients,
               "processes": stats.processes, "cached": stats.cached, "tran_seconds": stats.tran_seconds,
               "load_seconds": stats.load_seconds, "reduce_seconds": stats.reduce_seconds,
               "busy_seconds": stats.busy_seconds, "tasks": stats.tasks,
               "decks": sum(len(j.decks) for j in st.jobs), "max_live": stats.max_live, "wall_seconds": wall,
               "ngspice_maxrss_kb": stats.maxrss_kb, "workers": runner.workers}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1))
    return summary
