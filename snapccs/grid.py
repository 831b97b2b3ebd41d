from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .tables import QUANTITIES

LIMIT = 1.0             # bound used: 1.0 is the bound on a table against ngspice
# A delay near zero (a slow input into a small load) has no useful relative error, so the widening
# target has the shape of the 5 % or 2 ps bound at a fifth of it: 1 % or 0.4 ps, whichever is larger.
FLOOR_NS = 0.0004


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
    values = np.asarray(table, float)
    if values.shape != (len(xs), len(ys)):
        raise ValueError(f"table shape {values.shape} does not match indices {len(xs)} x {len(ys)}")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"({x}, {y}) lies outside the grid")
    i = min(max(int(np.searchsorted(xs, x, side="right")) - 1, 0), len(xs) - 2)
    j = min(max(int(np.searchsorted(ys, y, side="right")) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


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

    def points(self) -> list[tuple[float, float]]:
        return [(s, ld) for s in self.slews for ld in self.loads]

    def needed(self) -> list[tuple[float, float]]:
        pts = self.points()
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
        """value(slew, load) -> dict of QUANTITIES; None counts every check as failed (the upper bound
        that `snapccs plan` counts). Returns the number of midpoints added."""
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


# COMMITTED GRIDS

class GridFileError(ValueError):
    """A committed grid file that is missing, garbled, or lacks a group."""


def _axis(values, where: str) -> list[float]:
    if not isinstance(values, list) or len(values) < 2:
        raise GridFileError(f"{where} is not a list of two or more numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise GridFileError(f"{where} holds {value!r}, not a positive number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise GridFileError(f"{where} is not strictly increasing")
    return [float(v) for v in values]


def read_committed(path, parts: list[str]) -> dict[str, dict]:
    """{part: {"slews", "loads", "unseen_worst"}} of the named timing groups in a committed grid file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as e:
        raise GridFileError(f"{path}: {e.strerror or e}; `make grids` writes it") from None
    except tomllib.TOMLDecodeError as e:
        raise GridFileError(f"{path} is garbled: {e}") from None
    groups = data.get("group")
    if not isinstance(groups, list) or not groups:
        raise GridFileError(f"{path} holds no [[group]]")
    found = {}
    for k, group in enumerate(groups):
        part = group.get("part") if isinstance(group, dict) else None
        if not isinstance(part, str) or not part:
            raise GridFileError(f"{path}: group {k + 1} has no part name")
        if part in found:
            raise GridFileError(f"{path}: {part} is given twice")
        worst = group.get("unseen_worst")
        if isinstance(worst, bool) or not isinstance(worst, (int, float)) or not (math.isfinite(worst) and worst >= 0):
            raise GridFileError(f"{path}: {part} unseen_worst is {worst!r}, not a number")
        found[part] = {"slews": _axis(group.get("slews"), f"{path}: {part} slews"),
                       "loads": _axis(group.get("loads"), f"{path}: {part} loads"),
                       "unseen_worst": float(worst)}
    missing = [part for part in parts if part not in found]
    if missing:
        raise GridFileError(f"{path} has no grid for {', '.join(missing)}; `make grids` writes every group")
    return {part: found[part] for part in parts}


def toml_number(value: float) -> str:
    """A float written so that tomllib reads back exactly the same number."""
    text = repr(float(value))
    return text if ("." in text or "e" in text or "inf" in text or "nan" in text) else text + ".0"


def committed_text(groups: list[dict], header: list[str]) -> str:
    """The grid file: header comment lines, then one [[group]] with its indices and measured misses each."""
    lines = [f"# {line}" if line else "#" for line in header] + [""]
    for group in groups:
        lines += ["[[group]]", f'part = "{group["part"]}"',
                  f"slews = [{', '.join(toml_number(v) for v in group['slews'])}]",
                  f"loads = [{', '.join(toml_number(v) for v in group['loads'])}]",
                  f"residual_of_target = {toml_number(group['residual_of_target'])}",
                  f"unseen_worst = {toml_number(group['unseen_worst'])}",
                  f'unseen_table = "{group["unseen_table"]}"',
                  f"unseen_at = [{toml_number(group['unseen_at'][0])}, {toml_number(group['unseen_at'][1])}]", ""]
    return "\n".join(lines)


# UNSEEN SAMPLE

def sample_intervals(n: int) -> list[int]:
    """The first, a middle and the last of an axis's n - 1 intervals."""
    if n < 2:
        raise ValueError(f"an axis of {n} points has no interval")
    return sorted({0, (n - 2) // 2, n - 2})


def unseen_sample(slews: list, loads: list) -> list[tuple[float, float]]:
    """The fixed 3 x 3 points between grid points: slews at arithmetic and loads at geometric midpoints
    of the first, a middle and the last interval of each axis."""
    sample_slews = [0.5 * (slews[i] + slews[i + 1]) for i in sample_intervals(len(slews))]
    sample_loads = [geometric_midpoint(loads[j], loads[j + 1]) for j in sample_intervals(len(loads))]
    return [(s, c) for s in sample_slews for c in sample_loads]


def sample_misses(slews: list, loads: list, tables: dict, simulated: dict, pct: float, ps: float) -> dict:
    """Per table, the worst miss of the written table at the sample points in units of max(pct %, ps):
    {quantity: (bound used, (slew, load), interpolated, simulated)}. tables maps a quantity to its
    values on the grid; simulated maps (slew, load) to {quantity: value}."""
    if not simulated:
        raise ValueError("no sample point was simulated")
    out = {}
    for (slew, load), values in simulated.items():
        for q in QUANTITIES:
            written = bilinear(slews, loads, tables[q], slew, load)
            used = bound_used(written, values[q], pct, ps)
            if q not in out or used > out[q][0]:
                out[q] = (used, (slew, load), written, values[q])
    return out
