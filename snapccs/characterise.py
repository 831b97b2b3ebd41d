from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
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


def quantities(res: dict) -> dict:
    """NLDM figures of one reduced transient, keyed by Liberty table name."""
    q = {}
    for e in res["edges"]:
        q["cell_" + e["out"]] = e["delay"]
        q[e["out"] + "_transition"] = e["slew"]
    return q


@dataclass
class Widening:
    """Grid widening of one arc by geometric midpoints (architecture section 3)."""
    slews: list
    loads: list
    widen_pct: float
    max_points: int
    checked: dict = field(default_factory=dict)    # (axis, lo, hi, other) -> worst miss (1.0 = target)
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
        for axis, a, b, o in self.pairs():
            if (axis, a, b, o) in self.checked:
                continue
            pts.append((geometric_midpoint(a, b), o) if axis == "slew" else (o, geometric_midpoint(a, b)))
        return list(dict.fromkeys(pts))

    def update(self, value) -> int:
        """value(slew, load) -> dict of QUANTITIES; None counts every check as failed (the plan's
        upper bound). Returns the number of midpoints added."""
        fails = {"slew": {}, "load": {}}
        for axis, a, b, o in self.pairs():
            key = (axis, a, b, o)
            if key in self.checked:
                continue
            m = geometric_midpoint(a, b)
            if value is None:
                self.checked[key] = math.inf
                fails[axis][(a, b)] = math.inf
                continue
            if axis == "slew":
                lo, hi, mid = value(a, o), value(b, o), value(m, o)
            else:
                lo, hi, mid = value(o, a), value(o, b), value(o, m)
            err = max(miss(interp_linear(a, b, lo[q], hi[q], m), mid[q], self.widen_pct)
                      for q in QUANTITIES)
            self.checked[key] = err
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

    def residual(self) -> tuple[float, tuple]:
        """Worst interpolation miss over the final grid's intervals, in units of the target
        (1.0 = 1 % or 0.4 ps), with where it is."""
        if any(math.isinf(e) for e in self.checked.values()):
            raise ValueError("a planned widening has no measured residual")
        worst = (0.0, None)
        for key in self.pairs():
            e = self.checked.get(key)
            if e is None:
                raise ValueError(f"interval {key} was never checked")
            if e > worst[0]:
                worst = (e, key)
        return worst


@dataclass
class ArcJob:
    cell: str
    arc: object                    # model.Arc
    deck: spice.Deck
    widening: Widening
    calib: dict = field(default_factory=dict)   # (slew, load) -> reduced calibration result
    results: dict = field(default_factory=dict)  # (slew, load) -> reduced result of every point run

    def estimate(self, slew, load):
        """Bilinear estimate of (delay, output slew) per edge from the four calibration corners."""
        s0, s1 = self.arc.index_1[0], self.arc.index_1[-1]
        c0, c1 = self.arc.index_2[0], self.arc.index_2[-1]
        out = []
        for k in range(2):
            vals = {}
            for name in ("delay", "slew"):
                tab = [[self.calib[(s, c)]["edges"][k][name] for c in (c0, c1)] for s in (s0, s1)]
                vals[name] = bilinear([s0, s1], [c0, c1], tab, slew, load)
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
                 processes_per_deck: int, out=sys.stdout, reducer=reduce_arc):
        if workers < 1 or processes_per_deck < 1:
            raise ValueError(f"{workers} workers and {processes_per_deck} processes a deck: both must be 1 or more")
        self.reducer = reducer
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
            if unheld:
                d = max(unheld, key=lambda d: (decks[d].weight, len(decks[d].queue), d))
                return d, math.ceil(len(decks[d].queue) / share(d))
            if full:
                return None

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
            self.stats.max_live = max(self.stats.max_live, len(live[k] - to_close[k]))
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
                failures += [message for _, message in result.errors]
        finally:
            if workers is not None:
                for report in workers.close():
                    if report is not None:
                        self.stats.maxrss_kb = max(self.stats.maxrss_kb, report["maxrss_kb"])
        if failures:
            more = f" (and {len(failures) - 3} more)" if len(failures) > 3 else ""
            raise spice.SpiceError("; ".join(failures[:3]) + more)


def job_program(job: ArcJob, out=sys.stdout):
    """The transients of one arc: calibration, then widening rounds until the grid holds."""
    calib = calib_points(job.arc)
    results = yield [(job.cell, job.deck, p) for p in calib]
    for p, r in zip(calib, results):
        job.calib[(p.slew, p.load)] = r
    round_number = 0
    while not job.widening.done:
        round_number += 1
        points = [job.point(s, c) for s, c in job.widening.needed()]
        results = yield [(job.cell, job.deck, p) for p in points]
        table = {(p.slew, p.load): r for p, r in zip(points, results)}
        job.results.update(table)
        added = job.widening.update(lambda s, c: quantities(table[(s, c)]))
        print(f"round {round_number}: {job.cell} {job.arc.related_pin}->{job.arc.pin}: "
              f"{len(job.widening.slews)} x {len(job.widening.loads)} grid, {added} midpoints added",
              file=out, flush=True)


def characterise(jobs: list[ArcJob], runner: Runner, out=sys.stdout) -> None:
    """Calibrate every arc and widen its grid until it holds; each arc goes on at its own pace."""
    expected = {spice.deck_id(j.deck): 4 + len(j.widening.needed()) for j in jobs}
    runner.drive([job_program(j, out) for j in jobs], expected)


def arc_tables(job: ArcJob) -> ArcTables:
    w = job.widening
    res = job.results
    tab = {q: [[None] * len(w.loads) for _ in w.slews] for q in QUANTITIES}
    vec = {"rise": [], "fall": []}
    for i, s in enumerate(w.slews):
        for k, c in enumerate(w.loads):
            r = res[(s, c)]
            for q, v in quantities(r).items():
                tab[q][i][k] = v
            for e in r["edges"]:
                vec[e["out"]].append(Vector(slew=s, load=c, reference_time=e["reference_time"],
                                            times=e["times"], currents=e["currents"]))
    return ArcTables(arc=job.arc, index_1=list(w.slews), index_2=list(w.loads),
                     cell_rise=tab["cell_rise"], cell_fall=tab["cell_fall"],
                     rise_transition=tab["rise_transition"], fall_transition=tab["fall_transition"],
                     output_current_rise=vec["rise"], output_current_fall=vec["fall"])


def pin_tables(pin: str, job: ArcJob, thresholds: dict) -> PinTables:
    """Receiver tables of an input pin from its arc's transients at the kit's middle load.

    Pin rise_capacitance and fall_capacitance are the charge from the edge's start to the far slew
    threshold over that swing, at the kit's middle slew: (c1 * s1 + c2 * s2) / (s1 + s2).
    """
    w = job.widening
    mid_load = job.arc.index_2[len(job.arc.index_2) // 2]
    mid_slew = job.arc.index_1[len(job.arc.index_1) // 2]
    rc = {(n, d): [] for n in ("c1", "c2") for d in ("rise", "fall")}
    for s in w.slews:
        r = job.results[(s, mid_load)]
        for e in r["edges"]:
            rc[("c1", e["in"])].append(e["c1"])
            rc[("c2", e["in"])].append(e["c2"])
    pin_cap = {}
    for e in job.results[(mid_slew, mid_load)]["edges"]:
        s1, s2 = receiver_swings(e["in"], *receiver_thresholds(thresholds, e["in"]))
        pin_cap[e["in"]] = (e["c1"] * s1 + e["c2"] * s2) / (s1 + s2)
    return PinTables(pin=pin, capacitance=0.5 * (pin_cap["rise"] + pin_cap["fall"]),
                     rise_capacitance=pin_cap["rise"], fall_capacitance=pin_cap["fall"], index_1=list(w.slews),
                     receiver_capacitance1_rise=rc[("c1", "rise")], receiver_capacitance1_fall=rc[("c1", "fall")],
                     receiver_capacitance2_rise=rc[("c2", "rise")], receiver_capacitance2_fall=rc[("c2", "fall")])


def build_tables(st) -> list[CellTables]:
    """CellTables of every configured cell, in the configuration's order."""
    out = []
    for cell in st.cells:
        jobs = [j for j in st.jobs if j.cell == cell.name]
        arcs = [arc_tables(j) for j in jobs]
        pins = []
        for p in cell.pins:
            if p.direction != "input":
                continue
            job = next((j for j in jobs if j.arc.related_pin == p.name), None)
            if job is None:
                raise ValueError(f"{cell.name}: input pin {p.name} has no characterised arc")
            pins.append(pin_tables(p.name, job, st.thresholds()))
        out.append(CellTables(cell=cell, arcs=arcs, pins=pins))
    return out


def plan(jobs: list[ArcJob], processes_per_deck: int) -> dict:
    """Upper bound on transients and ngspice processes: every check fails until each axis holds
    max_points, and every deck is loaded by processes_per_deck processes."""
    rows = []
    for j in jobs:
        w = Widening(slews=list(j.widening.slews), loads=list(j.widening.loads),
                     widen_pct=j.widening.widen_pct, max_points=j.widening.max_points)
        seen: set = set()
        while not w.done:
            seen.update(w.needed())
            w.update(None)
        rows.append({"cell": j.cell, "arc": f"{j.arc.related_pin}->{j.arc.pin}", "calib": 4,
                     "transients": 4 + len(seen), "processes": processes_per_deck,
                     "max_grid": f"{len(w.slews)} x {len(w.loads)}"})
    return {"rows": rows, "transients": sum(r["transients"] for r in rows),
            "processes": sum(r["processes"] for r in rows)}


def check_caps(p: dict, transients: int, processes: int) -> None:
    """The configuration's counts are its limits: the plan must stay within the stated caps."""
    if p["transients"] > transients:
        raise SystemExit(f"snapccs plan: {p['transients']} transients exceed the cap {transients}")
    if p["processes"] > processes:
        raise SystemExit(f"snapccs plan: {p['processes']} ngspice processes exceed the cap {processes}")


def write_summary(st, runner: "Runner", wall: float, path: Path) -> dict:
    """build/summary.json: widening per arc and the run's counts (read by perf.py and the docs)."""
    import json
    stats = runner.stats
    arcs = []
    for j in st.jobs:
        err, where = j.widening.residual()
        arcs.append({"cell": j.cell, "arc": f"{j.arc.related_pin}->{j.arc.pin}", "sense": j.arc.timing_sense,
                     "slews": len(j.widening.slews), "loads": len(j.widening.loads),
                     "residual_of_target": err, "residual_at": list(where) if where else None,
                     "checks": len(j.widening.checked)})
    summary = {"arcs": arcs, "transients": stats.transients, "processes": stats.processes,
               "cached": stats.cached, "tran_seconds": stats.tran_seconds, "load_seconds": stats.load_seconds,
               "reduce_seconds": stats.reduce_seconds, "busy_seconds": stats.busy_seconds,
               "tasks": stats.tasks, "decks": len(st.jobs), "max_live": stats.max_live, "wall_seconds": wall,
               "ngspice_maxrss_kb": stats.maxrss_kb, "workers": runner.workers}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1))
    return summary
