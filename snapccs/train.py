from __future__ import annotations

import dataclasses
import json
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import compress, fit, vt
from .characterise import ArcJob, Setup, job_program, points_program
from .grid import bound_used
from .project import spec_bound
from .tables import edge_of, middle

EDGES = ("rise", "fall")
RECEIVER = ("c1", "c2")
SAMPLE = 3              # held-out and target sample points an axis


class TrainError(RuntimeError):
    """A release 2 input is missing or garbled. The message names it."""


# SUB-GRIDS

@dataclass(frozen=True)
class SubGrid:
    slews: tuple
    loads: tuple

    def points(self) -> list[tuple[float, float]]:
        return [(s, c) for s in self.slews for c in self.loads]


def subgrid_of(slews: list, loads: list, size: int, middle_load: float) -> SubGrid:
    """size points an axis at evenly spaced indices of the committed grid, its ends included, and the
    kit's middle load, where the receiver tables are taken."""
    def pick(axis):
        n = min(size, len(axis))
        return sorted({axis[round(k * (len(axis) - 1) / (n - 1))] for k in range(n)})
    if size < 2:
        raise TrainError(f"a sub-grid of {size} points an axis holds no interval")
    return SubGrid(tuple(pick(slews)), tuple(sorted(set(pick(loads)) | {middle_load})))


def read_subgrids(path: Path, jobs: list[ArcJob]) -> dict:
    """Each group's sub-grid from the committed file, checked to lie on the group's committed grid
    with its end slews and loads and the kit's middle load."""
    try:
        groups = {g["part"]: g for g in tomllib.loads(path.read_text())["group"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise TrainError(f"{path}: no [[group]] entries with part, slews and loads: {e!r}") from None
    found = {}
    for job in jobs:
        for m, widening in enumerate(job.widenings):
            part = job.part(m)
            if part not in groups:
                raise TrainError(f"{path} has no sub-grid for {part}; run make subgrids")
            try:
                sub = SubGrid(tuple(float(v) for v in groups[part]["slews"]),
                              tuple(float(v) for v in groups[part]["loads"]))
            except (KeyError, TypeError, ValueError) as e:
                raise TrainError(f"{path}: {part}: garbled slews or loads: {e!r}") from None
            for name, axis, grid in (("slews", sub.slews, widening.slews), ("loads", sub.loads, widening.loads)):
                if any(v not in grid for v in axis) or list(axis) != sorted(set(axis)) \
                        or axis[0] != grid[0] or axis[-1] != grid[-1]:
                    raise TrainError(f"{path}: the {name} of {part} are not an increasing part of its committed "
                                     "grid with both ends")
            if middle(job)[1] not in sub.loads:
                raise TrainError(f"{path}: the loads of {part} lack the kit's middle load {middle(job)[1]:g} pF")
            found[part] = sub
    return found


def sample_axis(grid: list, sub: tuple) -> list:
    """SAMPLE points of the committed grid off the sub-grid, evenly spread, the last one in the
    sub-grid's last interval. Where fewer lie off it, the sub-grid is the grid or nearly so, and the
    points spread over the whole grid with its last point."""
    off = [v for v in grid if v not in sub]
    pool = off if len(off) >= SAMPLE else list(grid)
    return sorted({pool[round(k * (len(pool) - 1) / (SAMPLE - 1))] for k in range(SAMPLE)})


# TARGETS

def edge_features(result: dict, direction: str, load: float, vdd: float) -> np.ndarray:
    return compress.features(compress.compress(edge_of(result, "out", direction), load, vdd))


def receiver_values(result: dict) -> np.ndarray:
    """C1 and C2 of both input edges, in the order of the fit's receiver columns."""
    values = np.array([edge_of(result, "in", d)[name] for d in EDGES for name in RECEIVER])
    if not np.all(values > 0):
        raise TrainError(f"receiver capacitances {values.tolist()} are not all positive")
    return values


def targets(sub: SubGrid, result: dict, tt: dict, vdd: float, tt_vdd: float, middle_load: float) -> np.ndarray:
    """One training point's row: per sub-grid point and output edge the waveform features less tt's,
    then per sub-grid slew the log ratios of C1 and C2 to tt's."""
    wave = [edge_features(result[(s, c)], d, c, vdd) - edge_features(tt[(s, c)], d, c, tt_vdd)
            for s, c in sub.points() for d in EDGES]
    rec = [np.log(receiver_values(result[(s, middle_load)]) / receiver_values(tt[(s, middle_load)]))
           for s in sub.slews]
    return np.concatenate(wave + rec)


def column_kinds(sub: SubGrid) -> np.ndarray:
    """The kind of each column of targets(): the feature's place in its waveform, then each receiver
    value. A kind shares its degrees and penalty over the sub-grid."""
    wave = np.tile(np.arange(compress.FEATURES), len(sub.points()) * len(EDGES))
    rec = compress.FEATURES + np.tile(np.arange(len(EDGES) * len(RECEIVER)), len(sub.slews))
    return np.concatenate([wave, rec])


# GROUP MODEL

@dataclass
class GroupModel:
    """The fit of one timing group: log ratios to tt on its sub-grid as functions of (V, T)."""
    part: str
    sub: SubGrid
    model: fit.Fit
    tt: dict                # (slew, load) -> tt result on the committed grid
    tt_vdd: float
    middle_load: float

    def ratios(self, point: vt.VT) -> tuple[np.ndarray, np.ndarray]:
        r = self.model.predict(np.array([[point.vdd, point.temp]]))[0]
        n = len(self.sub.slews) * len(self.sub.loads) * len(EDGES) * compress.FEATURES
        wave = r[:n].reshape(len(self.sub.slews), len(self.sub.loads), len(EDGES) * compress.FEATURES)
        rec = r[n:].reshape(len(self.sub.slews), len(EDGES) * len(RECEIVER))
        return wave, rec

    def waveforms(self, point: vt.VT, slews: list, loads: list) -> dict:
        """Predicted compressed waveforms at every (slew, load) of slews x loads: {(s, c): {edge: c}}."""
        wave, _ = self.ratios(point)
        ratio = fit.subgrid_interpolate(list(self.sub.slews), list(self.sub.loads), wave, slews, loads)
        out = {}
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                out[(s, c)] = {}
                for k, d in enumerate(EDGES):
                    tt_edge = edge_of(self.tt[(s, c)], "out", d)
                    z = edge_features(self.tt[(s, c)], d, c, self.tt_vdd) \
                        + ratio[i, j, k * compress.FEATURES:(k + 1) * compress.FEATURES]
                    predicted = compress.from_features(z, tt_edge["reference_time"])
                    predicted["q_net"] = (c if d == "rise" else -c) * point.vdd * predicted["share"]
                    out[(s, c)][d] = predicted
        return out

    def receiver(self, point: vt.VT, slews: list) -> dict:
        """Predicted C1 and C2 at each slew: {s: {"c1_rise": value, ...}}."""
        _, rec = self.ratios(point)
        axis = np.log(np.array(self.sub.slews))
        curve = PchipInterpolator(axis, rec, axis=0, extrapolate=False)
        out = {}
        for s in slews:
            ratio = curve(math.log(s))
            if not np.all(np.isfinite(ratio)):
                raise TrainError(f"{self.part}: slew {s:g} ns lies outside the sub-grid")
            values = receiver_values(self.tt[(s, self.middle_load)]) * np.exp(ratio)
            out[s] = {f"{name}_{d}": float(values[k]) for k, (d, name) in
                      enumerate((d, name) for d in EDGES for name in RECEIVER)}
        return out


# RELEASE 2

class Release2:
    """The training runs, held-out runs and fit of every timing group of the configuration's
    [release2] flavour. The tt point runs the committed grid, every other training point the group's
    sub-grid, and every held-out point a sample off the sub-grid."""

    def __init__(self, cfg: dict, root: Path, build: Path, cells: list | None = None, *, subgrids: bool = True,
                 **setup_args):
        try:
            self.plan = vt.read_plan(cfg, root)
        except vt.PlanError as e:
            raise SystemExit(f"snapccs: {e}") from None
        section = cfg["release2"]
        every = {f"{corner}/{cell}" for corner in self.plan.targets for cell in cfg["library"]["cells"]}
        unknown = [entry for entry in self.plan.excluded if entry not in every]
        if unknown:
            raise SystemExit(f"snapccs: [release2] exclude names no corner and cell: {', '.join(unknown)}")
        if cells:
            unknown = [c for c in cells if c not in cfg["library"]["cells"]]
            if unknown:
                raise SystemExit(f"snapccs: {', '.join(unknown)} not in [library] cells")
            cfg = {**cfg, "library": {**cfg["library"], "cells": list(cells)}}
        self.root = root
        self.build = build
        self.setup = Setup(cfg, root, section["flavour"], committed=True, build=build, **setup_args)
        if (self.setup.corner.vdd, self.setup.corner.temp) != (self.plan.tt.vdd, self.plan.tt.temp):
            raise SystemExit(f"snapccs: the tt point {self.plan.tt.label()} is not the corner {self.setup.corner}")
        self.subgrids = {}
        try:
            if subgrids:
                self.subgrids = read_subgrids(root / section["subgrids"], self.setup.jobs)
        except TrainError as e:
            raise SystemExit(f"snapccs: {e}") from None
        self.bound = spec_bound(root, {"limits": section["limits"]})
        self.at: dict = {}

    def job_at(self, index: int, point: vt.VT) -> ArcJob:
        key = (index, point)
        if key not in self.at:
            self.at[key] = dataclasses.replace(self.setup.jobs[index], at=point, calib={}, results=[], samples=[])
        return self.at[key]

    def heldout_points(self, job: ArcJob, m: int) -> tuple[list, list, list]:
        """Slews and loads of the held-out sample of state m, and the slews of its receiver points."""
        sub = self.subgrids[job.part(m)]
        slews = sample_axis(job.widenings[m].slews, sub.slews)
        loads = sample_axis(job.widenings[m].loads, sub.loads)
        return slews, loads, slews

    def heldout_wanted(self, job: ArcJob, m: int) -> list:
        slews, loads, receiver = self.heldout_points(job, m)
        mid = middle(job)[1]
        return [(s, c) for s in slews for c in loads] + [(s, mid) for s in receiver if mid not in loads]

    def programs(self, training=True, heldout=True) -> list:
        out = []
        if training:
            out += [job_program(job) for job in self.setup.jobs]
            for point in self.plan.training[1:]:
                for index in range(len(self.setup.jobs)):
                    out.append(points_program(self.job_at(index, point),
                                              lambda job, m: self.subgrids[job.part(m)].points()))
        if heldout:
            for point in self.plan.heldout:
                for index in range(len(self.setup.jobs)):
                    out.append(points_program(self.job_at(index, point), self.heldout_wanted))
        return out

    def fit_group(self, index: int, m: int) -> GroupModel:
        job = self.setup.jobs[index]
        part, sub, mid = job.part(m), self.subgrids[job.part(m)], middle(job)[1]
        runs = {self.plan.tt: job.results[m]}
        runs.update({p: self.job_at(index, p).results[m] for p in self.plan.training[1:]})
        inputs, results = vt.join(self.plan, runs)
        rows = [targets(sub, r, job.results[m], float(x[0]), self.plan.tt.vdd, mid)
                for x, r in zip(inputs, results)]
        model = fit.Fit().fit(inputs, np.array(rows), groups=column_kinds(sub))
        return GroupModel(part=part, sub=sub, model=model, tt=job.results[m], tt_vdd=self.plan.tt.vdd,
                          middle_load=mid)

    def groups(self):
        for index, job in enumerate(self.setup.jobs):
            for m in range(len(job.states)):
                yield index, job, m


# PREDICTIONS

def safe_name(part: str) -> str:
    """A file name for a group: '->' reads '-', '/' reads '.', '!' reads 'not' and '&' reads '+'."""
    name = part.replace("->", "-").replace("/", ".").replace("!", "not").replace("&", "+")
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name):
        raise TrainError(f"{part}: no file name")
    return name


def compressed_record(c: dict) -> dict:
    return {"start": float(c["start"]), "gaps": [float(g) for g in c["gaps"]], "cut": float(c["cut"]),
            "bump": float(c["bump"]), "share": float(c["share"]), "reference_time": float(c["reference_time"]),
            "q_net": float(c["q_net"])}


def heldout_predictions(release: Release2, index: int, m: int, model: GroupModel) -> dict:
    """The predictions of one group at every held-out point, on its sample and receiver slews."""
    job = release.setup.jobs[index]
    slews, loads, receiver = release.heldout_points(job, m)
    points = []
    for k, point in enumerate(release.plan.heldout):
        waves = model.waveforms(point, slews, loads)
        caps = model.receiver(point, receiver)
        for (s, c), edges in waves.items():
            points.append({"vdd": point.vdd, "temp": point.temp, "owner": release.plan.owner[k], "slew": s,
                           "load": c, "edges": {d: compressed_record(e) for d, e in edges.items()}})
        for s in receiver:
            points.append({"vdd": point.vdd, "temp": point.temp, "owner": release.plan.owner[k], "slew": s,
                           "receiver": caps[s]})
    return {"part": model.part, "degree": model.model.degree, "alpha": model.model.alpha,
            "cv_rms_max": float(np.max(model.model.cv_rms)), "points": points}


def write_predictions(path: Path, record: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(record, separators=(",", ":")))
    tmp.replace(path)


def read_predictions(path: Path) -> dict:
    try:
        record = json.loads(path.read_text())
        record["points"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
        raise TrainError(f"{path}: no predictions: {e!r}") from None
    return record


def predictions_path(build: Path, part: str) -> Path:
    return build / "vt" / "heldout" / f"{safe_name(part)}.json"


def train(release: Release2, runner, out=sys.stdout) -> dict:
    """Run what the cache lacks, fit every group and write its held-out predictions; returns one
    summary row a group and the seconds the fits took."""
    runner.drive(release.programs())
    start = time.monotonic()
    rows = []
    for index, job, m in release.groups():
        model = release.fit_group(index, m)
        record = heldout_predictions(release, index, m, model)
        write_predictions(predictions_path(release.build, model.part), record)
        rows.append({"part": model.part, "degree": record["degree"], "alpha": record["alpha"],
                     "cv_rms_max": record["cv_rms_max"]})
        print(f"fit: {model.part}: degree {record['degree']}, alpha {record['alpha']:g}, "
              f"cross-validated rms up to {record['cv_rms_max']:.3g}", file=out, flush=True)
    return {"groups": rows, "seconds": time.monotonic() - start}


# FIGURES

CHARGE_FRACTIONS = (0.1, 0.5, 0.9)


def predicted_charge(c: dict, t: float) -> float:
    """Delivered charge of a predicted waveform at t, straight between its fraction points, none
    before its start and all but the last fraction's remainder after its last time."""
    points = np.concatenate(([compress.t_zero(c)], compress.times(c, strict=False)))
    charges = np.concatenate(([0.0], np.asarray(compress.FRACTIONS) * c["q_net"]))
    if t <= points[0]:
        return 0.0
    if t >= points[-1]:
        return float(charges[-1])
    return float(np.interp(t, points, charges))


def predicted_figures(c: dict) -> dict:
    """Delay and slew of a predicted waveform on a lumped load, for any prediction."""
    times = compress.times(c, strict=False)
    at = {f: times[compress.FRACTIONS.index(f)] for f in (0.2, 0.5, 0.8)}
    return {"delay": float(at[0.5] - c["reference_time"]), "slew": float(at[0.8] - at[0.2])}


def compare_edge(predicted: dict, direct: dict, load: float, vdd: float, bound: dict) -> dict:
    """Figures of one predicted output edge against the direct run's edge record: delay and slew in
    units of the bound, and the worst charge difference at the direct run's 10, 50 and 90 % charge
    times in fC and in per cent of load * vdd. Every prediction gives figures, so a model that misses
    is a figure and never an error of the bench."""
    figures = predicted_figures(predicted)
    worst = 0.0
    for f in CHARGE_FRACTIONS:
        t = direct["fractions"][compress.FRACTIONS.index(f)]
        worst = max(worst, abs(predicted_charge(predicted, t) - f * direct["q_net"]))
    return {"delay_bound_used": bound_used(figures["delay"], direct["delay"], bound["pct"], bound["ps"]),
            "slew_bound_used": bound_used(figures["slew"], direct["slew"], bound["pct"], bound["ps"]),
            "charge_err_fc": worst * 1e3, "charge_err_pct": 100.0 * worst / (load * vdd)}


def compare_receiver(predicted: dict, direct: dict) -> float:
    """Worst |predicted - direct| of C1 and C2 over both input edges, in per cent of the direct value."""
    worst = 0.0
    for d in EDGES:
        edge = edge_of(direct, "in", d)
        for name in RECEIVER:
            worst = max(worst, 100.0 * abs(predicted[f"{name}_{d}"] - edge[name]) / abs(edge[name]))
    return worst


FIGURES = ("delay_bound_used", "slew_bound_used", "charge_err_fc", "charge_err_pct", "rcap_err_pct")


# SUB-GRID DENSITY

SUBGRID_TARGET = 0.5     # of each bound, which leaves the other half to the fit in (V, T)
SUBGRID_SIZES = range(4, 14)
BOUND_DIVISORS = {"delay_bound_used": 1.0, "slew_bound_used": 1.0, "charge_err_fc": 2.0, "charge_err_pct": 1.0,
                  "rcap_err_pct": 5.0}


class ExactRatios:
    """A stand-in for a fit that returns one row at any (V, T): the measured ratios of a probe point."""

    def __init__(self, row: np.ndarray):
        self.row = row

    def predict(self, inputs: np.ndarray) -> np.ndarray:
        return np.tile(self.row, (len(inputs), 1))


def probe_points(plan: vt.Plan) -> list:
    """The training points at the low supply and high temperature, and at the high supply and low
    temperature, where the ratios to tt are largest."""
    points = plan.training[1:]
    return [min(points, key=lambda p: (p.vdd, -p.temp)), max(points, key=lambda p: (p.vdd, -p.temp))]


def subgrid_miss(job: ArcJob, m: int, sub: SubGrid, probe: vt.VT, result: dict, bound: dict) -> dict:
    """The worst figures at the grid points off the sub-grid when the measured ratios at the probe
    point are interpolated from the sub-grid, and their worst share of each bound as "miss"."""
    tt, mid = job.results[m], middle(job)[1]
    row = targets(sub, result, tt, probe.vdd, job_vdd(job), mid)
    model = GroupModel(part=job.part(m), sub=sub, model=ExactRatios(row), tt=tt, tt_vdd=job_vdd(job),
                       middle_load=mid)
    widening = job.widenings[m]
    off = [(s, c) for s in widening.slews for c in widening.loads if (s, c) not in set(sub.points())]
    worst = dict.fromkeys(FIGURES, 0.0)
    if off:
        waves = model.waveforms(probe, list(widening.slews), list(widening.loads))
        for s, c in off:
            for d in EDGES:
                found = compare_edge(waves[(s, c)][d], edge_of(result[(s, c)], "out", d), c, probe.vdd, bound)
                worst = {k: max(worst[k], found.get(k, 0.0)) for k in worst}
    slews = [s for s in widening.slews if s not in sub.slews]
    for s, caps in model.receiver(probe, slews).items():
        worst["rcap_err_pct"] = max(worst["rcap_err_pct"], compare_receiver(caps, result[(s, mid)]))
    worst["miss"] = max(worst[k] / BOUND_DIVISORS[k] for k in FIGURES)
    return worst


def job_vdd(job: ArcJob) -> float:
    return job.decks[0].vdd


def choose_subgrids(release: Release2, runner, out=sys.stdout) -> list[dict]:
    """Run the committed grid of every group at the probe points and choose each group's sub-grid: the
    fewest points an axis whose worst miss at both probes is within SUBGRID_TARGET."""
    probes = probe_points(release.plan)
    everything = lambda job, m: [(s, c) for s in job.widenings[m].slews for c in job.widenings[m].loads]
    programs = [job_program(job) for job in release.setup.jobs]
    programs += [points_program(release.job_at(index, p), everything)
                 for p in probes for index in range(len(release.setup.jobs))]
    runner.drive(programs)
    rows = []
    for index, job, m in release.groups():
        widening = job.widenings[m]
        for size in SUBGRID_SIZES:
            sub = subgrid_of(widening.slews, widening.loads, size, middle(job)[1])
            misses = [subgrid_miss(job, m, sub, p, release.job_at(index, p).results[m], release.bound)
                      for p in probes]
            worst = {k: max(found[k] for found in misses) for k in [*FIGURES, "miss"]}
            full = len(sub.slews) == len(widening.slews) and len(sub.loads) == len(widening.loads)
            if worst["miss"] <= SUBGRID_TARGET or full:
                break
        rows.append({"part": job.part(m), "slews": list(sub.slews), "loads": list(sub.loads), "size": size,
                     **{k: float(v) for k, v in worst.items()}})
        print(f"subgrid: {job.part(m)}: {len(sub.slews)} x {len(sub.loads)} of {len(widening.slews)} x "
              f"{len(widening.loads)}, miss {worst['miss']:.3f} of the bound", file=out, flush=True)
    return rows


def subgrid_text(rows: list[dict], header: list[str]) -> str:
    lines = [f"# {line}".rstrip() for line in header]
    for row in rows:
        lines += ["", "[[group]]", f"part = \"{row['part']}\"",
                  f"slews = [{', '.join(repr(v) for v in row['slews'])}]",
                  f"loads = [{', '.join(repr(v) for v in row['loads'])}]",
                  *(f"{k} = {row[k]!r}" for k in ("miss", *FIGURES))]
    return "\n".join(lines) + "\n"


# COUNTS

def plan_counts(release: Release2, processes_per_deck: int) -> dict:
    """Upper bound on the transients and processes of release 2 beyond tt: per (V, T) point and arc the
    calibration, then the sub-grid of every training point, the held-out sample with its receiver
    slews, and a sample of the same size at each target corner. Each deck keeps one process over all its
    (V, T) points, and at most processes_per_deck."""
    rows = []
    points = len(release.plan.training) - 1 + len(release.plan.heldout) + len(release.plan.targets)
    for job in release.setup.jobs:
        states = len(job.states)
        training = sum(len(release.subgrids[job.part(m)].points()) for m in range(states))
        sample = sum(len(release.heldout_wanted(job, m)) for m in range(states))
        transients = (4 * states * points + training * (len(release.plan.training) - 1)
                      + sample * (len(release.plan.heldout) + len(release.plan.targets)))
        rows.append({"cell": job.cell, "arc": f"{job.arc.related_pin}->{job.arc.pin}", "sense": job.arc.timing_sense,
                     "states": states, "transients": transients, "processes": processes_per_deck * states})
    return {"rows": rows, "transients": sum(r["transients"] for r in rows),
            "processes": sum(r["processes"] for r in rows)}
