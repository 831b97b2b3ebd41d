from __future__ import annotations

import functools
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


@dataclass
class WorkItem:
    """A chunk of at most MAX_CHUNK points of one cell, arc deck and flavour."""
    cell: str
    deck: spice.Deck
    points: list
    keys: list
    thresholds: dict
    cache: spice.Cache
    reducer: object = reduce_arc   # a module-level function, so the spawned worker can load it

    @property
    def npoints(self):
        return len(self.points)


def run_item(item: WorkItem, run_dir: Path):
    """Worker side: one ngspice session; returns the reduced points and the session's figures."""
    res = spice.run_session(item.deck, item.points, run_dir,
                            functools.partial(item.reducer, thresholds=item.thresholds),
                            label=f"{item.cell} ({item.deck.flavour})",
                            store=lambda k, r: item.cache.put(item.keys[k], r))
    return res


def steps(pt: spice.Point) -> float:
    return pt.tstop / pt.tmax


def chunk(points: list, keys: list, limit: int) -> list[tuple[list, list]]:
    """Split into ceil(n / limit) chunks balanced by estimated step count (longest first)."""
    n = len(points)
    if n == 0:
        return []
    k = math.ceil(n / limit)
    bins = [([], [], 0.0) for _ in range(k)]
    order = sorted(range(n), key=lambda i: (-steps(points[i]), i))
    for i in order:
        b = min((b for b in range(k) if len(bins[b][0]) < limit), key=lambda b: (bins[b][2], b))
        pts, ks, w = bins[b]
        bins[b] = (pts + [points[i]], ks + [keys[i]], w + steps(points[i]))
    return [(p, ks) for p, ks, _ in bins if p]


@dataclass
class Stats:
    transients: int = 0
    sessions: int = 0
    tran_seconds: float = 0.0
    session_seconds: float = 0.0
    maxrss_kb: int = 0
    cached: int = 0


class Runner:
    """Runs what the cache lacks, in balanced chunks over a process pool."""

    def __init__(self, cache: spice.Cache, runs: Path, workers: int, chunk_points: int, thresholds: dict,
                 out=sys.stdout, reducer=reduce_arc):
        self.reducer = reducer
        self.cache = cache
        self.runs = runs
        self.workers = workers
        self.chunk_points = chunk_points
        self.thresholds = thresholds
        self.stats = Stats()
        self.out = out
        self.memo: dict = {}        # results of this run by key: a point asked for again is not a cache hit

    def run(self, requests: list[tuple[str, spice.Deck, spice.Point]]) -> list[dict]:
        """requests: (cell, deck, point). Returns the reduced result of each, from cache or ngspice."""
        from . import pool
        keys = [self.cache.key(d, p) for _, d, p in requests]
        results = self.memo
        missing: dict[tuple, list] = {}
        for (cell, deck, pt), key in zip(requests, keys):
            if key in results:
                continue
            hit = self.cache.get(key)
            if hit is not None:
                results[key] = hit
                self.stats.cached += 1
                continue
            group = missing.setdefault((cell, id(deck)), [deck, [], []])
            if key not in group[2]:
                group[1].append(pt)
                group[2].append(key)
        items = []
        for (cell, _), (deck, pts, ks) in missing.items():
            for cp, ck in chunk(pts, ks, self.chunk_points):
                items.append(WorkItem(cell, deck, cp, ck, self.thresholds, self.cache, self.reducer))
        if items:
            print(f"ngspice: {sum(i.npoints for i in items)} transients in {len(items)} sessions "
                  f"on {min(self.workers, len(items))} workers", file=self.out, flush=True)
        outs = pool.run_items(run_item, items, self.runs, self.workers,
                              label=lambda it: f"{it.cell} {it.npoints} points", out=self.out)
        for item, res in zip(items, outs):
            for key, r in zip(item.keys, res.results):
                results[key] = r
            self.stats.transients += res.transients
            self.stats.sessions += 1
            self.stats.tran_seconds += res.tran_seconds
            self.stats.session_seconds += res.wall_seconds
            self.stats.maxrss_kb = max(self.stats.maxrss_kb, res.maxrss_kb)
        return [results[k] for k in keys]


def characterise(jobs: list[ArcJob], runner: Runner, out=sys.stdout) -> None:
    """Calibrate every arc, then widen every arc's grid in rounds until all are done."""
    reqs = [(j.cell, j.deck, p) for j in jobs for p in calib_points(j.arc)]
    res = runner.run(reqs)
    for (cell, deck, p), r in zip(reqs, res):
        job = next(j for j in jobs if j.deck is deck)
        job.calib[(p.slew, p.load)] = r
    rnd = 0
    while not all(j.widening.done for j in jobs):
        rnd += 1
        active = [j for j in jobs if not j.widening.done]
        reqs, owners = [], []
        for j in active:
            for s, c in j.widening.needed():
                reqs.append((j.cell, j.deck, j.point(s, c)))
                owners.append(j)
        res = runner.run(reqs)
        values: dict = {}
        for j, (cell, deck, p), r in zip(owners, reqs, res):
            values.setdefault(id(j), {})[(p.slew, p.load)] = r
        for j in active:
            table = values[id(j)]
            j.results.update(table)
            added = j.widening.update(lambda s, c, t=table: quantities(t[(s, c)]))
            print(f"round {rnd}: {j.cell} {j.arc.related_pin}->{j.arc.pin}: "
                  f"{len(j.widening.slews)} x {len(j.widening.loads)} grid, {added} midpoints added",
                  file=out, flush=True)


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


def plan(jobs: list[ArcJob], chunk_points: int) -> dict:
    """Upper bound on transients and sessions: every check fails until each axis holds max_points."""
    rows = []
    for j in jobs:
        w = Widening(slews=list(j.widening.slews), loads=list(j.widening.loads),
                     widen_pct=j.widening.widen_pct, max_points=j.widening.max_points)
        seen: set = set()
        sessions = math.ceil(4 / chunk_points)
        while not w.done:
            new = [p for p in w.needed() if p not in seen]
            seen.update(new)
            sessions += math.ceil(len(new) / chunk_points)
            w.update(None)
        rows.append({"cell": j.cell, "arc": f"{j.arc.related_pin}->{j.arc.pin}", "calib": 4,
                     "transients": 4 + len(seen), "sessions": sessions,
                     "max_grid": f"{len(w.slews)} x {len(w.loads)}"})
    return {"rows": rows, "transients": sum(r["transients"] for r in rows),
            "sessions": sum(r["sessions"] for r in rows)}


def check_caps(p: dict, transients: int, sessions: int) -> None:
    """The configuration's counts are its limits: the plan must stay within the stated caps."""
    if p["transients"] > transients:
        raise SystemExit(f"snapccs plan: {p['transients']} transients exceed the cap {transients}")
    if p["sessions"] > sessions:
        raise SystemExit(f"snapccs plan: {p['sessions']} sessions exceed the cap {sessions}")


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
    summary = {"arcs": arcs, "transients": stats.transients, "sessions": stats.sessions,
               "cached": stats.cached, "tran_seconds": stats.tran_seconds,
               "session_seconds": stats.session_seconds, "wall_seconds": wall,
               "ngspice_maxrss_kb": stats.maxrss_kb, "workers": runner.workers}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1))
    return summary
