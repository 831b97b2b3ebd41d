from __future__ import annotations

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import logic
from .cache import code_version, models_hash
from .decks import TD, Point, edge_time, render_arc_deck, supply_nodes
from .extract import ExtractError, flavour_netlist
from .grid import LIMIT, GridFileError, Widening, bilinear, read_committed, sample_misses, unseen_sample
from .logic import state_label
from .model import Corner
from .project import spec_bound
from .runner import Runner, ask
from .spice import deck_id, ngspice_version
from .states import arc_groups, part_name
from .tables import QUANTITIES, nldm_values, quantities

CALIB_TW = 20.0        # ns, input held high
CALIB_TMAX = 0.01      # ns, coarse, because calibration only sizes windows


WINDOW_MARGIN = 2.0    # times the settling estimate
SETTLE_SLEWS = 5.0     # output slews after the delay


STEPS_PER_EDGE = 50    # per fastest output slew


# SETUP

class Setup:
    """Everything a run of one netlist flavour needs: kit, corner, header, cells and arc jobs. A fault
    in the configuration or the kit raises SystemExit.

    With committed set, every timing group runs on its grid from the committed grid file plus its
    unseen sample. Without it, every group widens the kit's grid. A bench passes the corner, the
    section file and the netlist reader (cell -> ports, text) that signoff gives it.
    """

    def __init__(self, cfg: dict, root: Path, flavour: str | None = None, committed: bool = True,
                 build: Path | None = None, *, corner: Corner | None = None, models: Path | None = None,
                 netlist=None):
        self.cfg = cfg
        self.root = root
        self.flavour = flavour or cfg["library"]["flavours"][0]
        if self.flavour not in cfg["library"]["flavours"]:
            raise SystemExit(f"snapccs: flavour {self.flavour} is not in [library] flavours")
        flavour_cfg = cfg["flavour"][self.flavour]

        # Kit, corner and netlists
        try:
            self.kit = kitmod.Kit(cfg["kit"])
            c = cfg["corner"]
            self.corner = corner or Corner(name=c["name"], process=c["process"], vdd=float(c["vdd"]),
                                           temp=float(c["temp"]))
            shipped = {k.name: k for k in self.kit.shipped_corners()}
            if self.corner.name in shipped:
                kit_corner = shipped[self.corner.name]
                if (kit_corner.process, kit_corner.vdd, kit_corner.temp) != \
                        (self.corner.process, self.corner.vdd, self.corner.temp):
                    raise SystemExit(f"snapccs: corner {self.corner.name} is {kit_corner} in the kit, "
                                     f"the configuration says {self.corner}")
            self.models = models or self.kit.write_models(self.corner.process, (build or root / "build") / "models")
            self.header = self.kit.header(cfg["kit"]["header_corner"])
            self.cells = [self.kit.cell(cfg["kit"]["header_corner"], name) for name in cfg["library"]["cells"]]
            self.netlist = netlist or flavour_netlist(self.kit, root, flavour_cfg)
            self.netlists = {c.name: self.netlist(c.name) for c in self.cells}
        except (kitmod.KitError, ExtractError) as e:
            raise SystemExit(f"snapccs: {e}")

        # Arc jobs
        self.bound = spec_bound(root, flavour_cfg)
        excluded = set(flavour_cfg.get("exclude", []))
        grid = cfg["grid"]
        self.jobs = []
        known = set()
        for cell in self.cells:
            ports, text = self.netlists[cell.name]
            supplies = supply_nodes(cell)
            for arc in cell.arcs:
                part = part_name(cell.name, arc)
                try:
                    groups = arc_groups(cell, arc)
                except logic.FunctionError as e:
                    raise SystemExit(f"snapccs: {e}")
                group_names = [part_name(cell.name, arc, when) for _, when in groups]
                known.update([part, *group_names])
                kept = [group for group, name in zip(groups, group_names)
                        if part not in excluded and name not in excluded]
                if not kept:
                    continue
                decks = [render_arc_deck(cell=cell.name, flavour=self.flavour, corner=self.corner,
                                         models=self.models.parent, netlist_text=text, ports=ports,
                                         related=arc.related_pin, pin=arc.pin, sense=arc.timing_sense,
                                         side=side, supplies=supplies)
                         for side, _ in kept]
                widenings = [Widening(slews=list(arc.index_1), loads=list(arc.index_2),
                                      widen_pct=float(grid["widen_pct"]), max_points=int(grid["max_points"]))
                             for _ in kept]
                self.jobs.append(ArcJob(cell=cell.name, arc=arc, decks=decks, states=[side for side, _ in kept],
                                        widenings=widenings, conditions=[when for _, when in kept]))

        # Receiver models left out
        self.receiver_excluded = set(flavour_cfg.get("receiver_exclude", []))
        names = {c.name for c in self.cells}
        unknown = sorted(p for p in self.receiver_excluded - {f"{c.name}/{p}" for c in self.cells for p in c.inputs}
                         if p.split("/", 1)[0] in names or "/" not in p)
        if unknown:
            raise SystemExit(f"snapccs: [flavour.{self.flavour}] receiver_exclude names no input pin of the cells: "
                             f"{', '.join(unknown)}")

        # Unknown exclusions
        unknown = sorted(p for p in excluded - known if p.split("/", 1)[0] in names or "/" not in p)
        if unknown:
            raise SystemExit(f"snapccs: [flavour.{self.flavour}] exclude names no arc or group of the cells: "
                             f"{', '.join(unknown)}")

        # Committed grids
        self.grid_file = None
        if committed:
            self.grid_file = grid["committed"].format(flavour=self.flavour) if "committed" in grid else None
            if not self.grid_file:
                raise SystemExit("snapccs: [grid] names no committed grid file "
                                 "(committed = \"configs/grids/{flavour}.toml\")")
            self.commit_grids(root / self.grid_file)

    def commit_grids(self, path: Path) -> None:
        """Put every job on its committed grids, with the unseen sample of each. A grid must hold the
        kit's index points, because the receiver tables are taken at the kit's middle slew and load."""
        try:
            grids = read_committed(path, [job.part(m) for job in self.jobs for m in range(len(job.states))])
        except GridFileError as e:
            raise SystemExit(f"snapccs: {e}")
        for job in self.jobs:
            for m, widening in enumerate(job.widenings):
                found = grids[job.part(m)]
                lacking = [v for v in job.arc.index_1 if v not in found["slews"]] + \
                    [v for v in job.arc.index_2 if v not in found["loads"]]
                if lacking:
                    raise SystemExit(f"snapccs: {path}: the grid of {job.part(m)} lacks the kit's index points "
                                     f"{', '.join(f'{v:g}' for v in lacking)}")
                if not found["unseen_worst"] <= LIMIT:
                    raise SystemExit(f"snapccs: {path}: {job.part(m)} missed the bound at its widening's unseen "
                                     f"midpoints by {found['unseen_worst']:.3f}; it must be excluded or regridded")
                widening.slews, widening.loads, widening.done = list(found["slews"]), list(found["loads"]), True
                job.samples.append(unseen_sample(widening.slews, widening.loads))

    def thresholds(self) -> dict:
        names = [f"{a}_{d}" for a in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                      "slew_upper_threshold_pct") for d in ("rise", "fall")]
        values = {n: float(getattr(self.header, n)) for n in names}
        values["slew_derate_from_library"] = float(self.header.slew_derate_from_library)
        return values

    def versions(self) -> dict:
        return {"ngspice": ngspice_version(), "code": code_version(),
                "models": models_hash(self.models, self.kit.root.parent),
                "thresholds": self.thresholds()}

    def out_path(self, build: Path) -> Path:
        rel = Path(self.cfg["library"]["out"].format(flavour=self.flavour, corner=self.corner.name))
        if rel.parts[0] != "build":
            raise SystemExit(f"snapccs: [library] out = {rel} must lie under build/")
        return build.joinpath(*rel.parts[1:])


# ARC JOBS

@dataclass
class ArcJob:
    """One arc in every sensitizing side state, each state a timing group that widens its own grid.
    The simulation windows come from the slowest state, so that every state runs long enough."""
    cell: str
    arc: object                    # model.Arc
    decks: list                    # [Deck], one per side state
    states: list                   # [{side input: 0 or 1}], in the decks' order
    widenings: list                # [Widening], one per side state
    conditions: list = field(default_factory=list)   # when of each group, or None
    calib: dict = field(default_factory=dict)   # (slew, load) -> [reduced calibration result per state]
    results: list = field(default_factory=list)  # per state: {(slew, load): reduced result}
    samples: list = field(default_factory=list)  # per state, unseen sample points
    at: object = None              # vt.VT of a (V, T) point, None for the deck's own corner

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

    def point(self, slew, load) -> Point:
        est = self.estimate(slew, load)
        rise, fall = edge_time(slew, "rise"), edge_time(slew, "fall")
        settle = [edge + max(e["delay"], 0.0) + SETTLE_SLEWS * e["slew"] for edge, e in zip((rise, fall), est)]
        tw = WINDOW_MARGIN * settle[0] + 0.05
        tstop = TD + rise + tw + WINDOW_MARGIN * settle[1] + 0.05
        tmax = min(e["slew"] for e in est) / STEPS_PER_EDGE
        return Point(slew=slew, load=load, tw=round_sig(tw), tstop=round_sig(tstop), tmax=round_sig(tmax),
                     kind="arc", **at_point(self.at))

    def part(self, m: int) -> str:
        return part_name(self.cell, self.arc, self.conditions[m])


def round_sig(x: float, sig: int = 4) -> float:
    return float(f"{x:.{sig}g}")


def at_point(at) -> dict:
    """Point's vdd and temp of a (V, T) point, none for the deck's own corner."""
    return {} if at is None else {"vdd": at.vdd, "temp": at.temp}


def calib_points(arc, at=None) -> list[Point]:
    pts = []
    for s in (arc.index_1[0], arc.index_1[-1]):
        for c in (arc.index_2[0], arc.index_2[-1]):
            edges = edge_time(s, "rise") + edge_time(s, "fall")
            pts.append(Point(slew=s, load=c, tw=CALIB_TW, tstop=round_sig(TD + edges + 2 * CALIB_TW),
                             tmax=CALIB_TMAX, kind="calib", **at_point(at)))
    return pts


def job_program(job: ArcJob, out=sys.stdout):
    """The transients of one arc in every side state: calibration, then either its committed grids with
    the unseen sample, or widening rounds until each state's grid holds."""
    # Calibration
    n = len(job.decks)
    calib = calib_points(job.arc, job.at)
    results = yield from ask([(job.part(m), deck, p) for p in calib for m, deck in enumerate(job.decks)])
    for k, p in enumerate(calib):
        job.calib[(p.slew, p.load)] = results[k * n:(k + 1) * n]
    name = f"{job.cell} {job.arc.related_pin}->{job.arc.pin}"

    # Committed grids
    if job.samples:
        asked = [(m, job.point(s, c)) for m, w in enumerate(job.widenings) for s, c in w.points() + job.samples[m]]
        results = yield from ask([(job.part(m), job.decks[m], p) for m, p in asked])
        for (m, p), r in zip(asked, results):
            job.results[m][(p.slew, p.load)] = r
        grids = ", ".join(f"{len(w.slews)} x {len(w.loads)}" for w in job.widenings)
        print(f"done: {name}: committed grids {grids} and {len(job.samples[0])} unseen points a group",
              file=out, flush=True)
        return

    # Widening rounds
    round_number = 0
    while not all(w.done for w in job.widenings):
        round_number += 1
        asked = [(m, job.point(s, c)) for m, w in enumerate(job.widenings) if not w.done for s, c in w.needed()]
        results = yield from ask([(job.part(m), job.decks[m], p) for m, p in asked])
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
        print(f"round {round_number}: {name}: " + "; ".join(notes), file=out, flush=True)


def points_program(job: ArcJob, wanted):
    """Calibration, which sizes every point's window as characterisation does, then the points that
    wanted(job, m) lists for each side state; results go to job.results[m]."""
    n = len(job.decks)
    calib = calib_points(job.arc, job.at)
    results = yield from ask([(job.part(m), deck, p) for p in calib for m, deck in enumerate(job.decks)])
    for k, p in enumerate(calib):
        job.calib[(p.slew, p.load)] = results[k * n:(k + 1) * n]
    asked = [(m, job.point(s, c)) for m in range(n) for s, c in wanted(job, m)]
    results = yield from ask([(job.part(m), job.decks[m], p) for m, p in asked])
    for (m, p), r in zip(asked, results):
        job.results[m][(p.slew, p.load)] = r


def expected_points(job: ArcJob, m: int) -> int:
    """The transients a group will likely run, which weighs its deck in the scheduler."""
    if job.samples:
        return 4 + len(job.widenings[m].points()) + len(job.samples[m])
    return 4 + len(job.widenings[m].needed())


def characterise(jobs: list[ArcJob], runner: Runner, out=sys.stdout) -> None:
    """Run every arc's program, each arc at its own pace."""
    expected = {deck_id(d): expected_points(j, m) for j in jobs for m, d in enumerate(j.decks)}
    runner.drive([job_program(j, out) for j in jobs], expected)


# COUNTS AND SUMMARY

def plan(jobs: list[ArcJob], processes_per_deck: int) -> dict:
    """Upper bound on transients and ngspice processes, with every deck loaded by processes_per_deck
    processes. On committed grids a group runs its grid and its unseen sample, and a widening is
    counted as if every check failed until each axis holds max_points."""
    rows = []
    for j in jobs:
        seen_total, grids = 0, set()
        for m, start in enumerate(j.widenings):
            if j.samples:
                seen_total += len(start.points()) + len(j.samples[m])
                grids.add(f"{len(start.slews)} x {len(start.loads)}")
                continue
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
    """Raise SystemExit when the counted transients or processes exceed the configuration's caps."""
    if p["transients"] > transients:
        raise SystemExit(f"snapccs plan: {p['transients']} transients exceed the cap {transients}")
    if p["processes"] > processes:
        raise SystemExit(f"snapccs plan: {p['processes']} ngspice processes exceed the cap {processes}")


def group_summary(job: ArcJob, m: int, bound: dict) -> dict:
    """One timing group's grid and its worst miss per table at points the table never saw: the unseen
    sample on committed grids, or the midpoints that the widening simulated and did not keep."""
    w = job.widenings[m]
    row = {"part": job.part(m), "cell": job.cell, "arc": f"{job.arc.related_pin}->{job.arc.pin}",
           "sense": job.arc.timing_sense, "when": job.conditions[m], "state": state_label(job.states[m]),
           "slews": len(w.slews), "loads": len(w.loads)}
    if job.samples:
        found = sample_misses(w.slews, w.loads, nldm_values(job, m),
                              {point: quantities(job.results[m][point]) for point in job.samples[m]},
                              bound["pct"], bound["ps"])
        row.update({"grid": "committed", "sample": [list(point) for point in job.samples[m]]})
    else:
        err, where = w.residual()
        found = w.unseen(bound["pct"], bound["ps"])
        row.update({"residual_of_target": err, "residual_at": list(where) if where else None,
                    "checks": len(w.checked)})
    unseen = {q: {"bound_used": used, "at": list(at), "written": interp, "simulated": sim}
              for q, (used, at, interp, sim) in found.items()}
    return {**row, "unseen": unseen, "unseen_worst": max(u["bound_used"] for u in unseen.values())}


def grid_rows(jobs: list[ArcJob], bound: dict) -> list[dict]:
    """The grid file's groups after a widening: each group's indices and its measured misses."""
    rows = []
    for job in jobs:
        for m, w in enumerate(job.widenings):
            group = group_summary(job, m, bound)
            table = max(QUANTITIES, key=lambda q: (group["unseen"][q]["bound_used"], q))
            rows.append({"part": group["part"], "slews": list(w.slews), "loads": list(w.loads),
                         "residual_of_target": group["residual_of_target"], "unseen_worst": group["unseen_worst"],
                         "unseen_table": table, "unseen_at": group["unseen"][table]["at"]})
    return rows


def write_summary(setups: list, runner: "Runner", wall: float, path: Path) -> dict:
    """Write the run's counts, and per flavour each timing group's grid and unseen misses, to path
    (build/summary.json). perf.py, the unseen gate and the docs read it."""
    stats = runner.stats
    flavours = {}
    for setup in setups:
        flavours[setup.flavour] = {"bound": setup.bound,
                                   "groups": [group_summary(j, m, setup.bound)
                                              for j in setup.jobs for m in range(len(j.states))]}
        if setup.grid_file:
            flavours[setup.flavour]["grid_file"] = setup.grid_file
    summary = {"flavours": flavours, "transients": stats.transients,
               "processes": stats.processes, "cached": stats.cached, "tran_seconds": stats.tran_seconds,
               "load_seconds": stats.load_seconds, "reduce_seconds": stats.reduce_seconds,
               "busy_seconds": stats.busy_seconds, "tasks": stats.tasks,
               "decks": sum(len(j.decks) for setup in setups for j in setup.jobs), "max_live": stats.max_live,
               "wall_seconds": wall, "ngspice_maxrss_kb": stats.maxrss_kb, "workers": runner.workers}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1))
    return summary
