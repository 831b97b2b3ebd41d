from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.spatial import ConvexHull

V_SPAN = (1.55, 2.00)         # V, the training range
T_SPAN = (-40.0, 125.0)       # C
HULL_TOL = 1e-9               # of the scaled box, for a target on the hull's edge


class PlanError(ValueError):
    """The sample plan breaks one of its rules. The message names the point."""


@dataclass(frozen=True)
class VT:
    vdd: float       # V
    temp: float      # C

    def label(self) -> str:
        return f"{self.vdd:g} V, {self.temp:g} C"


@dataclass
class Plan:
    """Training and held-out (V, T) points of the predicted corners. The shipped tt point is the
    first training point, and held-out point k belongs to the target owner[k]."""
    tt: VT
    training: list                # [VT], tt first
    heldout: list                 # [VT]
    targets: dict                 # name -> VT
    owner: list                   # target name of each held-out point
    written: list                 # target names whose libraries are written
    excluded: list = field(default_factory=list)   # "<corner>/<cell>" left out of a written corner

    def judged(self, corner: str, cell: str) -> bool:
        """Whether the heldout rows judge a cell at a corner: the corner is written and the cell is
        not left out of it."""
        return corner in self.written and f"{corner}/{cell}" not in self.excluded


# SAMPLE PLAN

def scaled(point: VT) -> np.ndarray:
    return np.array([(point.vdd - V_SPAN[0]) / (V_SPAN[1] - V_SPAN[0]),
                     (point.temp - T_SPAN[0]) / (T_SPAN[1] - T_SPAN[0])])


def nearest_target(point: VT, targets: dict) -> str:
    """The target nearest to point, with volts and degrees scaled by the training ranges; a tie goes
    to the first name in alphabetical order."""
    return min(sorted(targets), key=lambda name: float(np.linalg.norm(scaled(point) - scaled(targets[name]))))


def inside_hull(point: VT, training: list) -> bool:
    hull = ConvexHull(np.array([scaled(p) for p in training]))
    return bool(np.all(hull.equations[:, :2] @ scaled(point) + hull.equations[:, 2] <= HULL_TOL))


def check(plan: Plan) -> None:
    """Raise PlanError where the sample plan breaks a rule of the fit: a target or held-out point among the
    training points, a target outside their hull, fewer than three held-out points or none on either
    temperature edge or inside, a held-out point at the temperature midpoint, where a reversed
    temperature axis maps onto itself, or a target with no held-out point of its own."""
    training = set(plan.training)
    if len(training) != len(plan.training):
        raise PlanError("a training point is listed twice")
    if len(plan.training) < 4:
        raise PlanError(f"{len(plan.training)} training points; the hull needs 4 or more")
    for p in plan.training:
        if not (V_SPAN[0] <= p.vdd <= V_SPAN[1] and T_SPAN[0] <= p.temp <= T_SPAN[1]):
            raise PlanError(f"training point {p.label()} lies outside {V_SPAN[0]:g}..{V_SPAN[1]:g} V, "
                            f"{T_SPAN[0]:g}..{T_SPAN[1]:g} C")
    if plan.tt != plan.training[0]:
        raise PlanError(f"the first training point must be tt at {plan.tt.label()}")
    for name, p in plan.targets.items():
        if p in training:
            raise PlanError(f"target {name} at {p.label()} is a training point")
        if not inside_hull(p, plan.training):
            raise PlanError(f"target {name} at {p.label()} lies outside the hull of the training points")
    temps = [p.temp for p in plan.training]
    edges = (min(temps), max(temps))
    midpoint = 0.5 * (edges[0] + edges[1])
    if len(plan.heldout) < 3:
        raise PlanError(f"{len(plan.heldout)} held-out points, 3 or more are needed")
    for p in plan.heldout:
        if p in training:
            raise PlanError(f"held-out point {p.label()} is a training point")
        if math.isclose(p.temp, midpoint, abs_tol=1e-9):
            raise PlanError(f"held-out point {p.label()} lies at the temperature midpoint {midpoint:g} C")
        if not inside_hull(p, plan.training):
            raise PlanError(f"held-out point {p.label()} lies outside the hull of the training points")
    if not any(p.temp == edges[0] for p in plan.heldout):
        raise PlanError(f"no held-out point on the {edges[0]:g} C edge")
    if not any(p.temp == edges[1] for p in plan.heldout):
        raise PlanError(f"no held-out point on the {edges[1]:g} C edge")
    if not any(edges[0] < p.temp < edges[1] for p in plan.heldout):
        raise PlanError("no held-out point inside the temperature range")
    for name in plan.targets:
        if name not in plan.owner:
            raise PlanError(f"target {name} has no held-out point nearer to it than to another target")
    unknown = [name for name in plan.written if name not in plan.targets]
    if unknown:
        raise PlanError(f"written corners {', '.join(unknown)} are not targets of the specification")
    stray = [entry for entry in plan.excluded if entry.split("/", 1)[0] not in plan.written or "/" not in entry]
    if stray:
        raise PlanError(f"excluded {', '.join(stray)} name no written corner as <corner>/<cell>")


def read_targets(path: Path) -> dict:
    """The [[corner]] entries of the locked limits, by name."""
    try:
        corners = tomllib.loads(path.read_text())["corner"]
        return {c["name"]: VT(float(c["vdd"]), float(c["temp"])) for c in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise PlanError(f"{path}: no [[corner]] entries with name, vdd and temp: {e!r}") from None


def read_plan(cfg: dict, root: Path) -> Plan:
    """The sample plan of the configuration's [release2] table, checked."""
    try:
        section = cfg["release2"]
        tt = VT(float(cfg["corner"]["vdd"]), float(cfg["corner"]["temp"]))
        training = [tt] + [VT(float(v), float(t)) for v, t in section["training"]]
        heldout = [VT(float(v), float(t)) for v, t in section["heldout"]]
        written = list(section["written"])
        excluded = list(section.get("exclude", []))
        limits = root / section["limits"]
    except (KeyError, TypeError, ValueError) as e:
        raise PlanError(f"[release2] needs limits, training and heldout as [V, T] pairs and written: {e!r}") from None
    targets = read_targets(limits)
    plan = Plan(tt=tt, training=training, heldout=heldout, targets=targets,
                owner=[nearest_target(p, targets) for p in heldout], written=written, excluded=excluded)
    check(plan)
    return plan


# JOIN

def join(plan: Plan, runs: dict) -> tuple[np.ndarray, list]:
    """The training inputs (V, T) and the results of each training point, in the sample plan's order. runs
    maps a VT to its results; a training point without results raises PlanError."""
    missing = [p.label() for p in plan.training if p not in runs]
    if missing:
        raise PlanError(f"no results for training points {', '.join(missing)}")
    inputs = np.array([[p.vdd, p.temp] for p in plan.training])
    return inputs, [runs[p] for p in plan.training]
