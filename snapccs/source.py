from __future__ import annotations

from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .model import Vector
from .measure import _ULP_ALLOWANCE, MeasureError, _direction, _finite, check

MERGE_V = 1e-3           # V, family points closer than this are one point
REFERENCE_REL = 1e-5     # between the reference times of one slew's vectors, as 6 digits leave them
MARGIN = 0.3             # V, table rows beyond each rail
ROW_STEP = 0.02          # V, largest spacing of the table rows
ZERO_GAP = 0.01          # of the first and last column interval
SPAN_TOL = 1e-3          # of vdd
VALUE_DIGITS = 7
REFINE = 7               # loads blended into the family inside the interval of a played load


# FAMILY

def interpolate(volts, currents, v, rail=None):
    """I at output voltages v from the family points (volts, currents) of one time per row.

    volts and currents have shape (m, n), one row of n points a time, and v has shape (m, k). With
    rail given, every row holds the point (rail, 0), and the points within MERGE_V of it become that
    point: a driver that has brought its output to the rail carries no current there, and the tail
    currents of the larger loads, a fraction of a millivolt from the rail, would otherwise drive a
    small load past it. Points whose voltages lie within MERGE_V of each other are merged into one
    at their mean voltage and mean current. Between the distinct points I follows a monotone cubic (Fritsch and Carlson), and a
    row whose points all merge gives their mean current at every v. Beyond the outermost points I is
    the line through the two nearest, with its slope dI/dV limited to zero or below, so that the
    source never drives V further from the family. The result has the shape of v.
    """
    volts = np.asarray(volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    v = np.asarray(v, dtype=float)
    if volts.ndim != 2 or currents.shape != volts.shape or volts.shape[1] == 0:
        raise MeasureError(f"family points must be two arrays of one shape (m, n > 0), got "
                           f"{volts.shape} and {currents.shape}")
    if v.ndim != 2 or v.shape[0] != volts.shape[0]:
        raise MeasureError(f"voltages must have shape ({volts.shape[0]}, k), got {v.shape}")
    for name, x in (("family voltage", volts), ("family current", currents), ("voltage", v)):
        if not np.all(np.isfinite(x)):
            raise MeasureError(f"{name} has a non-finite value")
    if rail is not None:
        near = np.abs(volts - rail) <= MERGE_V
        volts = np.concatenate((np.where(near, rail, volts), np.full((volts.shape[0], 1), float(rail))), axis=1)
        currents = np.concatenate((np.where(near, 0.0, currents), np.zeros((currents.shape[0], 1))), axis=1)
    m, n = volts.shape

    # Merge coincident points
    order = np.argsort(volts, axis=1, kind="stable")
    vs = np.take_along_axis(volts, order, axis=1)
    cs = np.take_along_axis(currents, order, axis=1)
    fresh = np.ones((m, n), dtype=bool)
    fresh[:, 1:] = np.diff(vs, axis=1) > MERGE_V
    group = np.cumsum(fresh, axis=1) - 1
    count = group[:, -1] + 1
    slot = (group + n * np.arange(m)[:, None]).ravel()
    size = np.bincount(slot, minlength=m * n).reshape(m, n)
    used = size > 0
    pv = np.full((m, n), np.inf)
    pc = np.zeros((m, n))
    pv[used] = (np.bincount(slot, weights=vs.ravel(), minlength=m * n).reshape(m, n)[used]
                / size[used])
    pc[used] = (np.bincount(slot, weights=cs.ravel(), minlength=m * n).reshape(m, n)[used]
                / size[used])

    # Monotone cubic between the distinct points, passive lines beyond them
    out = np.empty(v.shape)
    for r in range(m):
        points_v, points_i, x = pv[r, :count[r]], pc[r, :count[r]], v[r]
        if count[r] == 1:
            out[r] = points_i[0]
            continue
        cubic = PchipInterpolator(points_v, points_i, extrapolate=False)(x)
        low = min((points_i[1] - points_i[0]) / (points_v[1] - points_v[0]), 0.0)
        high = min((points_i[-1] - points_i[-2]) / (points_v[-1] - points_v[-2]), 0.0)
        out[r] = np.where(x < points_v[0], points_i[0] + low * (x - points_v[0]),
                          np.where(x > points_v[-1], points_i[-1] + high * (x - points_v[-1]), cubic))
    return out


def _pairs(t, v):
    """t and v as a row of times and a block of voltages per time, and the shape to return."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"time or voltage is not numeric: {exc}") from None
    if v.shape == t.shape:
        return t.reshape(-1), v.reshape(-1, 1), t.shape
    if v.ndim == t.ndim + 1 and v.shape[:-1] == t.shape:
        return t.reshape(-1), v.reshape(t.size, -1), v.shape
    raise MeasureError(f"voltages of shape {v.shape} do not fit times of shape {t.shape}")


def _times(t):
    t = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(t)):
        raise MeasureError("time has a non-finite value")
    return t


class Family:
    """The output_current vectors of one slew of a group's edge, as one curve per load.

    A vector of load C gives the curve V(t) = v0 + Q(t) / C with I(t) the vector's current, where Q is
    the exact integral of the piecewise linear current from the first time (v0 = 0 on a rising
    output, vdd on a falling one). Before the first time the curve sits at (v0, 0). After the last
    time it sits at its end voltage with no current, and is not held at the last current, because a
    charge-exact vector has delivered the whole C * vdd by then and any further current would drive
    the load past its rail. Times are in ns from the input edge's start, currents in mA, loads in pF,
    charge in pC. A vector that is not charge-exact is played back as it is written, because the
    playback bench judges the delivered charge, and a wrong vector must reach that figure.
    """

    def __init__(self, vectors, vdd, direction):
        sign = _direction(direction)
        vdd = _finite("vdd", vdd)
        if not vdd > 0:
            raise MeasureError(f"vdd must be positive, got {vdd!r}")
        vectors = list(vectors)
        if not vectors:
            raise MeasureError("a family needs at least one vector")
        slews = sorted({_finite("slew", v.slew) for v in vectors})
        if len(slews) != 1:
            raise MeasureError(f"a family holds one slew, got {', '.join(f'{s:g}' for s in slews)} ns")
        references = np.array([_finite("reference_time", v.reference_time) for v in vectors])
        spread = references.max() - references.min()
        if spread > REFERENCE_REL * np.abs(references).max() * (1.0 + _ULP_ALLOWANCE):
            raise MeasureError(f"reference times of slew {slews[0]:g} ns differ: "
                               f"{references.min():.9g} to {references.max():.9g} ns")
        loads = np.array([_finite("load", v.load) for v in vectors])
        if not np.all(loads > 0):
            raise MeasureError(f"loads must be positive, got {loads.min():g} pF")
        if np.unique(loads).size != loads.size:
            raise MeasureError(f"a load is given twice at slew {slews[0]:g} ns")

        self.slew = slews[0]
        self.reference_time = float(references.mean())
        self.vdd = vdd
        self.direction = direction
        self.v0 = 0.0 if sign > 0 else vdd
        self.loads = np.sort(loads)
        self._curves = []
        self.vectors = [vectors[k] for k in np.argsort(loads)]
        for k in np.argsort(loads):
            v = vectors[k]
            try:
                times, currents = check(v.times, v.currents)
            except MeasureError as exc:
                raise MeasureError(f"vector at slew {self.slew:g} ns, load {loads[k]:g} pF: {exc}") from None
            q = np.concatenate(([0.0], np.cumsum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))))
            self._curves.append((times, currents, q))
        self.times = np.unique(np.concatenate([c[0] for c in self._curves]))
        self.first_time = float(self.times[0])
        self.last_time = float(self.times[-1])

    def points(self, t):
        """Voltages (V) and currents (mA) of every curve at times t, shape t.shape + (loads,)."""
        t = _times(t)
        flat = t.reshape(-1)
        volts = np.empty((flat.size, len(self._curves)))
        currents = np.empty_like(volts)
        for j, (times, cur, q) in enumerate(self._curves):
            k = np.clip(np.searchsorted(times, flat, side="right") - 1, 0, times.size - 2)
            dt = flat - times[k]
            slope = (cur[k + 1] - cur[k]) / (times[k + 1] - times[k])
            i = cur[k] + slope * dt
            charge = q[k] + (cur[k] + 0.5 * slope * dt) * dt
            before = flat < times[0]
            after = flat > times[-1]
            i[before | after] = 0.0
            charge[before] = 0.0
            charge[after] = q[-1]
            volts[:, j] = self.v0 + charge / self.loads[j]
            currents[:, j] = i
        return volts.reshape(t.shape + (-1,)), currents.reshape(t.shape + (-1,))

    def current(self, t, v):
        """I in mA at times t (ns) and output voltages v (V), pairwise. v may instead carry one more
        axis than t, a block of voltages at each time."""
        flat, block, shape = _pairs(t, v)
        volts, currents = self.points(flat)
        return interpolate(volts, currents, block, rail=self.vdd - self.v0).reshape(shape)

    def span(self, t):
        """Lowest and highest curve voltage (V) at times t."""
        volts, _ = self.points(t)
        return volts.min(axis=-1), volts.max(axis=-1)


# BLENDING AT EQUAL CHARGE

def charge_fractions(vector) -> tuple[np.ndarray, np.ndarray, float]:
    """A vector's times, its charge fraction at each (made non-decreasing) and its whole charge."""
    times, currents = check(vector.times, vector.currents)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))))
    if charge[-1] == 0.0:
        raise MeasureError(f"vector at slew {vector.slew:g} ns, load {vector.load:g} pF carries no charge")
    return times, np.maximum.accumulate(charge / charge[-1]), float(charge[-1])


def blend(first, second, weight: float, *, slew: float, load: float, reference_time: float) -> Vector:
    """The vector a weight of the way from first to second at equal charge fraction.

    At each fraction the time after the vector's reference time is interpolated linearly, and so is
    the whole charge. dt/df of the blend is then the weighted sum of the two, which gives its current
    at each fraction, and the current is scaled so that its trapezoid holds the blended charge.
    """
    if not 0.0 < weight < 1.0:
        raise MeasureError(f"a blend weight of {weight!r} lies outside (0, 1)")
    parts = []
    for vector in (first, second):
        times, fractions, charge = charge_fractions(vector)
        fractions, index = np.unique(fractions, return_index=True)
        parts.append((times[index] - vector.reference_time, fractions,
                      np.asarray(vector.currents, dtype=float)[index], charge))
    fractions = np.unique(np.concatenate([p[1] for p in parts]))
    after = [np.interp(fractions, f, t) for t, f, _, _ in parts]
    times = (1 - weight) * after[0] + weight * after[1] + reference_time
    keep = np.concatenate(([True], np.diff(times) > 1e-12 * max(1.0, abs(times[-1]))))
    times, fractions = times[keep], fractions[keep]
    charge = (1 - weight) * parts[0][3] + weight * parts[1][3]
    slowness = np.zeros(times.size)                       # dt / dQ, ns / pC
    started = np.ones(times.size, dtype=bool)
    for share, (t, f, i, q) in ((1 - weight, parts[0]), (weight, parts[1])):
        current = np.interp(fractions, f, i)
        started &= current != 0.0
        slowness += share * np.where(current != 0.0, q / np.where(current != 0.0, current, 1.0), 0.0) / q
    currents = np.where(started, 1.0 / np.where(started, slowness, 1.0), 0.0)
    whole = float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))
    if whole == 0.0:
        raise MeasureError(f"the blend at load {load:g} pF carries no charge")
    return Vector(slew=slew, load=load, reference_time=reference_time, times=list(times),
                  currents=list(currents * charge / whole))


def refined(family: Family, load: float) -> Family:
    """The family with REFINE vectors blended in, at geometric steps inside the grid interval that holds
    load; unchanged on a grid load. A load outside the family's raises."""
    loads = family.loads
    if not loads[0] <= load <= loads[-1]:
        raise MeasureError(f"load {load:g} pF lies outside the family's {loads[0]:g} .. {loads[-1]:g} pF")
    if np.any(loads == load):
        return family
    j = int(np.searchsorted(loads, load)) - 1
    low, high = family.vectors[j], family.vectors[j + 1]
    added = []
    for k in range(1, REFINE + 1):
        c = loads[j] * (loads[j + 1] / loads[j]) ** (k / (REFINE + 1))
        added.append(blend(low, high, (c - loads[j]) / (loads[j + 1] - loads[j]), slew=family.slew, load=c,
                           reference_time=family.reference_time))
    return Family(family.vectors + added, family.vdd, family.direction)


# SOURCE

class Source:
    """The driver at input slew `slew`, from the families of the grid slews on either side, and with
    its family refined around the load it plays into.

    Between two grid slews every load's vector is blended at equal charge fraction, with
    u = (slew - lower.slew) / (upper.slew - lower.slew) and the reference time interpolated in u. A
    blend at equal time after the reference time mixed a transition under way with one not yet begun
    where the delay grows with the slew, and gave buf_2 falling at 1.244 ns into 0.86 fF a slew of
    81.0 ps against the transistor's 42.9 ps (42.96 ps at equal fraction). Given a load between two
    grid loads, REFINE vectors blended linearly in load join the family inside that interval, because
    the driver's I(V) between two curves 3.5 times apart in load is not a cubic of them (clkbuf_8
    falling at 1.244 ns into 0.486 pF: 8 % slow). Time t is in the base whose origin is the start of
    the input edge of this slew.
    """

    def __init__(self, lower: Family, upper: Family | None = None, slew: float | None = None,
                 load: float | None = None):
        slew = lower.slew if slew is None else _finite("slew", slew)
        if upper is None:
            if slew != lower.slew:
                raise MeasureError(f"slew {slew:g} ns needs two families, got the one of {lower.slew:g} ns")
            family, u = lower, 0.0
        else:
            if not lower.slew < upper.slew:
                raise MeasureError(f"families must be given in increasing slew, got {lower.slew:g} "
                                   f"then {upper.slew:g} ns")
            if lower.direction != upper.direction or lower.vdd != upper.vdd:
                raise MeasureError(f"families of {lower.slew:g} and {upper.slew:g} ns differ in "
                                   f"direction or vdd")
            if not np.array_equal(lower.loads, upper.loads):
                raise MeasureError(f"families of {lower.slew:g} and {upper.slew:g} ns have other loads")
            if not lower.slew <= slew <= upper.slew:
                raise MeasureError(f"slew {slew:g} ns lies outside the families' "
                                   f"[{lower.slew:g}, {upper.slew:g}] ns")
            u = (slew - lower.slew) / (upper.slew - lower.slew)
            if u == 0.0:
                family = lower
            elif u == 1.0:
                family = upper
            else:
                reference = (1 - u) * lower.reference_time + u * upper.reference_time
                family = Family([blend(a, b, u, slew=slew, load=a.load, reference_time=reference)
                                 for a, b in zip(lower.vectors, upper.vectors)], lower.vdd, lower.direction)
        if load is not None:
            family = refined(family, _finite("load", load))

        self.slew = slew
        self.u = u
        self.family = family
        self.reference_time = family.reference_time
        self.vdd = family.vdd
        self.direction = family.direction
        self.v0 = family.v0
        self.times = family.times
        self.first_time = float(self.times[0])
        self.last_time = float(self.times[-1])

    def current(self, t, v):
        """I in mA at deck times t (ns) and output voltages v (V), as `Family.current`."""
        return self.family.current(t, v)

    def span(self, t):
        """Lowest and highest voltage (V) of the family at deck times t, inside which I(t, V) does not
        extrapolate."""
        return self.family.span(_times(t))


# TABLE FILE

def rows(vdd, step=ROW_STEP):
    """The table's voltages: uniform from -MARGIN to vdd + MARGIN, spaced at most `step`."""
    vdd = _finite("vdd", vdd)
    step = _finite("step", step)
    if not (vdd > 0 and step > 0):
        raise MeasureError(f"vdd and step must be positive, got {vdd!r}, {step!r}")
    n = int(np.ceil((vdd + 2 * MARGIN) / step * (1 - _ULP_ALLOWANCE))) + 1
    return np.linspace(-MARGIN, vdd + MARGIN, n)


def columns(source: Source, stop, start=0.0):
    """The table's times (ns): 0, a column of zero current just before the source's first time, the
    source's times, a zero column just after its last time, and `stop`. The deck's time is the
    source's plus `start`, the deck time of the input edge's start."""
    stop = _finite("stop", stop)
    start = _finite("start", start)
    times = source.times + start
    if not times[0] > 0:
        raise MeasureError(f"source at slew {source.slew:g} ns starts at {times[0]:g} ns, "
                           f"not after the deck's time 0")
    if not stop > times[-1]:
        raise MeasureError(f"stop time {stop:g} ns is not after the source's last time "
                           f"{times[-1]:g} ns")
    before = times[0] - ZERO_GAP * (times[1] - times[0])
    after = times[-1] + ZERO_GAP * (times[-1] - times[-2])

    # A zero column that would reach 0 or the stop time is left to that column
    out = [0.0]
    if before > 0:
        out.append(before)
    out.extend(times)
    if after < stop:
        out.append(after)
    out.append(stop)
    return np.array(out)


def table(source: Source, stop, step=ROW_STEP, start=0.0):
    """The table2d of a source as (times in ns, voltages in V, currents in A by voltage row).

    The current is the exact I(t, V) of the source at every column and row. Columns before the
    source's first time and after its last hold zero, and rows beyond the family's voltages hold
    its passive extrapolation. table2d interpolates bilinearly between them.

    Rows are at most ROW_STEP (20 mV) apart, 121 rows at 1.8 V. The step was measured with the
    first form of the family (straight lines in V, no rail point) on the rising and falling vectors
    of clkbuf_1 at all 13 slews of the committed sample, along the curves V(t) of the grid loads. From
    each vector's second time to its 98 % point the table's current error integrated to at most
    1.16 % of C * vdd at 20 mV rows and 1.04 % at 1 mV rows, so the rows added at most 0.14 % (0.04 %
    at 10 mV, 5.7 % at 40 mV), and the rest came from the straight lines between the columns. It was
    not measured again with the cubic. Values take about 13 bytes each, so a source of 1300 columns
    writes about 2 MB.
    """
    times = columns(source, stop, start)
    volts = rows(source.vdd, step)
    block = np.broadcast_to(volts, (times.size, volts.size))
    values = 1e-3 * source.current(times - start, block).T
    return times, volts, values


def lookup(times, volts, values, t, v):
    """The bilinear value of a table at pairs (t, v) inside it, as table2d computes it. Raises outside
    the table, where table2d would hold its last output instead."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    t = _times(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or values.shape != (volts.size, times.size):
        raise MeasureError(f"lookup shapes do not fit: t {t.shape}, v {v.shape}, values {values.shape}")
    if np.any(t < times[0]) or np.any(t > times[-1]) or np.any(v < volts[0]) or np.any(v > volts[-1]):
        raise MeasureError(f"lookup outside the table [{times[0]:g}, {times[-1]:g}] ns, "
                           f"[{volts[0]:g}, {volts[-1]:g}] V")
    i = np.clip(np.searchsorted(times, t, side="right") - 1, 0, times.size - 2)
    j = np.clip(np.searchsorted(volts, v, side="right") - 1, 0, volts.size - 2)
    x = (t - times[i]) / (times[i + 1] - times[i])
    y = (v - volts[j]) / (volts[j + 1] - volts[j])
    return ((1 - x) * (1 - y) * values[j, i] + x * (1 - y) * values[j, i + 1]
            + (1 - x) * y * values[j + 1, i] + x * y * values[j + 1, i + 1])


def write_table(path, times, volts, values, title="snapccs CCS driver source") -> Path:
    """Write a table2d file: times (ns) as x, voltages (V) as y and values[y][x]. The axes are written
    to full precision, the values to VALUE_DIGITS significant digits. Raises on a garbled table."""
    try:
        times = np.asarray(times, dtype=float)
        volts = np.asarray(volts, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"table is not numeric: {exc}") from None
    for name, axis in (("time", times), ("voltage", volts)):
        if axis.ndim != 1 or axis.size < 2:
            raise MeasureError(f"{name} axis must be 1-D with at least 2 values, got shape {axis.shape}")
        if not np.all(np.isfinite(axis)):
            raise MeasureError(f"{name} axis has a non-finite value")
        if not np.all(np.diff(axis) > 0):
            raise MeasureError(f"{name} axis is not strictly increasing")
    if values.shape != (volts.size, times.size):
        raise MeasureError(f"values have shape {values.shape}, the axes need {(volts.size, times.size)}")
    if not np.all(np.isfinite(values)):
        k = np.argwhere(~np.isfinite(values))[0]
        raise MeasureError(f"table value at {volts[k[0]]:g} V, {times[k[1]]:g} ns is not finite")

    # table2d reads each number as a SPICE value, so a letter other than e would scale it. repr and
    # %g write none for finite values.
    lines = [f"* {title}", f"{times.size}", f"{volts.size}",
             " ".join(repr(float(x)) for x in times),
             " ".join(repr(float(y)) for y in volts)]
    lines += [" ".join(f"{x:.{VALUE_DIGITS}g}" for x in row) for row in values]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# CHECKS

def _above(t, d):
    """Start and end of the part of each sample interval where d > 0, d linear in between."""
    t0, t1, d0, d1 = t[:-1], t[1:], d[:-1], d[1:]
    dt = t1 - t0
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = t0 + dt * d0 / (d0 - d1)
    start = np.where(d0 > 0, t0, np.where(d1 > 0, cross, t0))
    end = np.where(d1 > 0, t1, np.where(d0 > 0, cross, t0))
    return start, end


def _time_either(t, a, b):
    """Time during which a > 0 or b > 0, both linear between the samples."""
    sa, ea = _above(t, a)
    sb, eb = _above(t, b)
    both = np.maximum(0.0, np.minimum(ea, eb) - np.maximum(sa, sb))
    return float(np.sum((ea - sa) + (eb - sb) - both))


def outside_time(source: Source, t, v):
    """Time (ns) a played-back output spends outside the source's range, as (extrapolated, beyond).

    extrapolated: V_out lies more than SPAN_TOL * vdd outside the family's voltage span at that time,
    where I(t, V) is extrapolated. beyond: V_out lies outside [-MARGIN, vdd + MARGIN],
    where table2d holds its last output. t is in ns (deck base) and v in V, sampled with straight
    lines between the samples. A distance exactly on the tolerance is inside.
    """
    t, v = check(t, v)
    limit = SPAN_TOL * source.vdd * (1.0 + _ULP_ALLOWANCE)
    low, high = source.span(t)
    extrapolated = _time_either(t, low - v - limit, v - high - limit)
    beyond = _time_either(t, -MARGIN - v, v - (source.vdd + MARGIN))
    return extrapolated, beyond
