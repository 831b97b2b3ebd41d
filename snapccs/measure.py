from __future__ import annotations

import numpy as np

DIRECTIONS = ("rise", "fall")

# A value exactly on a limit (0.999 of 1.8 V against 1e-3 * 1.8 V) must pass; floating-point
# products put it a few ulp either side.
_ULP_ALLOWANCE = 1e-9


class MeasureError(ValueError):
    """A waveform that cannot be measured, or a measurement that fails its own check."""


# CHECKS

def check(t, *ys):
    """A time axis and the waveforms sampled on it as float arrays; every measurement starts here.

    Raises MeasureError on fewer than 2 samples, a length mismatch, a non-1-D array, a
    non-finite value, or time that is not strictly increasing.
    """
    try:
        t = np.asarray(t, dtype=float)
        ys = tuple(np.asarray(y, dtype=float) for y in ys)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"waveform is not numeric: {exc}") from None
    if t.ndim != 1:
        raise MeasureError(f"time must be 1-D, got shape {t.shape}")
    if t.size < 2:
        raise MeasureError(f"need at least 2 samples, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time has a non-finite value")
    steps = np.diff(t)
    if not np.all(steps > 0):
        k = int(np.argmax(steps <= 0))
        raise MeasureError(f"time is not strictly increasing at sample {k + 1}: "
                           f"{t[k]!r} then {t[k + 1]!r}")
    for n, y in enumerate(ys):
        if y.shape != t.shape:
            raise MeasureError(f"waveform {n} has shape {y.shape}, time has {t.shape}")
        if not np.all(np.isfinite(y)):
            raise MeasureError(f"waveform {n} has a non-finite value")
    return (t, *ys)


def _direction(direction):
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction must be 'rise' or 'fall', got {direction!r}")
    return 1.0 if direction == "rise" else -1.0


def _finite(name, x):
    x = float(x)
    if not np.isfinite(x):
        raise MeasureError(f"{name} is not finite: {x!r}")
    return x


# CROSSINGS

def crossings(t, y, level, direction):
    """Times where y reaches `level` in `direction`, by linear interpolation between samples.

    A rise is a segment with y[k] < level <= y[k+1]; a fall one with y[k] > level >= y[k+1].
    A sample exactly on the level therefore counts once (at that sample's time).
    """
    t, y = check(t, y)
    level = _finite("level", level)
    _direction(direction)
    offset = y - level
    if direction == "rise":
        k = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        k = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-offset[k]) / (offset[k + 1] - offset[k])


def _in_window(t, y, level, direction, t_from, t_to):
    found = crossings(t, y, level, direction)
    low = -np.inf if t_from is None else _finite("t_from", t_from)
    high = np.inf if t_to is None else _finite("t_to", t_to)
    found = found[(found >= low) & (found <= high)]
    if found.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:g} between "
                           f"{low:g} and {high:g}")
    return found


def first_crossing(t, y, level, direction, t_from=None, t_to=None):
    """Earliest `direction` crossing of `level` in [t_from, t_to]; raises if there is none."""
    return float(_in_window(t, y, level, direction, t_from, t_to)[0])


def last_crossing(t, y, level, direction, t_from=None, t_to=None):
    """Latest `direction` crossing of `level` in [t_from, t_to]; raises if there is none."""
    return float(_in_window(t, y, level, direction, t_from, t_to)[-1])


def _window(window):
    if window is None:
        return None, None
    t0, t1 = window
    return t0, t1


# DELAY AND SLEW

def delay(t, vin, vout, vdd, in_dir, out_dir, in_pct=50.0, out_pct=50.0, window=None):
    """Last output crossing of out_pct * vdd minus last input crossing of in_pct * vdd.

    Both are the last crossings inside `window` = (t0, t1) (whole record if None), so a glitch
    before the settled transition is not measured.
    """
    t, vin, vout = check(t, vin, vout)
    t0, t1 = _window(window)
    t_in = last_crossing(t, vin, in_pct / 100.0 * vdd, in_dir, t0, t1)
    t_out = last_crossing(t, vout, out_pct / 100.0 * vdd, out_dir, t0, t1)
    return t_out - t_in


def slew(t, v, vdd, direction, lower_pct=20.0, upper_pct=80.0, derate=1.0, window=None):
    """Transition time as the Liberty tables hold it: time between the last crossings of the two
    thresholds inside `window`, divided by `derate`.

    slew_derate_from_library means table value * derate = time between the slew thresholds, so
    30-70 % trip points with derate 0.5 give twice the 30-70 % time. The kit's derate is 1.0.
    """
    t, v = check(t, v)
    derate = _finite("derate", derate)
    if not 0.0 < derate <= 1.0:
        raise MeasureError(f"slew_derate_from_library must be in (0, 1], got {derate!r}")
    if not 0.0 <= lower_pct < upper_pct <= 100.0:
        raise MeasureError(f"slew thresholds must satisfy 0 <= lower < upper <= 100, "
                           f"got {lower_pct!r}, {upper_pct!r}")
    t0, t1 = _window(window)
    t_lower = last_crossing(t, v, lower_pct / 100.0 * vdd, direction, t0, t1)
    t_upper = last_crossing(t, v, upper_pct / 100.0 * vdd, direction, t0, t1)
    measured = t_upper - t_lower if direction == "rise" else t_lower - t_upper
    if not measured > 0.0:
        raise MeasureError(f"{direction} slew {lower_pct:g}-{upper_pct:g} % is not positive: "
                           f"{measured:g}")
    return measured / derate


# CHARGE

def _trapz(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _segment(t, y, t0, t1):
    """Samples of y on [t0, t1] with both ends interpolated (t0 < t1 within the data)."""
    t0 = _finite("t0", t0)
    t1 = _finite("t1", t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"interval [{t0:g}, {t1:g}] is not an increasing interval inside "
                           f"the data [{t[0]:g}, {t[-1]:g}]")
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return times, values


def charge(t, i, t0, t1):
    """Trapezoidal integral of i from t0 to t1, both ends interpolated (t0 < t1 within the data).

    In pC when i is in mA and t in ns, as the characteriser passes them.
    """
    t, i = check(t, i)
    times, currents = _segment(t, i, t0, t1)
    return _trapz(times, currents)


def cumulative_charge(t, i, t0):
    """q at every sample: charge(t, i, t0, t_k) after t0, 0 before it."""
    t, i = check(t, i)
    t0 = _finite("t0", t0)
    if not (t[0] <= t0 <= t[-1]):
        raise MeasureError(f"t0 = {t0:g} lies outside the data [{t[0]:g}, {t[-1]:g}]")
    i0 = np.interp(t0, t, i)
    q = np.zeros_like(t)
    after = np.nonzero(t > t0)[0]
    if after.size:
        k = after[0]
        times = np.concatenate(([t0], t[k:]))
        currents = np.concatenate(([i0], i[k:]))
        q[k:] = np.cumsum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return q


# SETTLING

def _residual(t, v, target, t_end):
    t, v = check(t, v)
    if t_end is None:
        v_end = v[-1]
    else:
        t_end = _finite("t_end", t_end)
        if not t[0] <= t_end <= t[-1]:
            raise MeasureError(f"t_end = {t_end:g} lies outside the data [{t[0]:g}, {t[-1]:g}]")
        v_end = np.interp(t_end, t, v)
    return float(v_end - _finite("target", target))


def settled(t, v, target, vdd, tol=1e-3, t_end=None):
    """True when |v(t_end) - target| <= tol * vdd (t_end defaults to the last sample)."""
    limit = tol * vdd
    return abs(_residual(t, v, target, t_end)) <= limit * (1.0 + _ULP_ALLOWANCE)


def require_settled(t, v, target, vdd, tol=1e-3, t_end=None):
    """As `settled`, but raise MeasureError naming the residual; return the residual."""
    residual = _residual(t, v, target, t_end)
    limit = tol * vdd
    if not abs(residual) <= limit * (1.0 + _ULP_ALLOWANCE):
        raise MeasureError(f"not settled: v - target = {residual:.6g} at the end, limit "
                           f"{limit:.6g} ({tol:g} of {vdd:g})")
    return residual


# RECEIVER CAPACITANCE

def receiver_swings(direction, delay_pct, far_pct):
    """Shares of vdd of the receiver's two regions: edge start to the delay threshold, then on to the
    far threshold."""
    return (delay_pct if direction == "rise" else 100.0 - delay_pct) / 100.0, abs(far_pct - delay_pct) / 100.0


def receiver_caps(t, vin, iin, vdd, direction, t_start, t_end, delay_pct=50.0, far_pct=None):
    """CCS receiver capacitances of one input edge from the current into the pin, positive on
    both edges.

    c1: charge from t_start to the delay-threshold crossing over the swing to it;
    c2: charge from there to the far threshold (80 % rising, 20 % falling by default) over
        |far_pct - delay_pct| % of vdd;
    c_edge: charge from t_start to t_end over vdd (rise_capacitance, fall_capacitance).
    The crossings are the last ones in [t_start, t_end].
    """
    t, vin, iin = check(t, vin, iin)
    sign = _direction(direction)
    if far_pct is None:
        far_pct = 80.0 if direction == "rise" else 20.0
    if not 0.0 < delay_pct < 100.0 or not 0.0 < far_pct < 100.0:
        raise MeasureError(f"thresholds must lie inside (0, 100) %, got {delay_pct!r}, {far_pct!r}")
    if sign * (far_pct - delay_pct) <= 0:
        raise MeasureError(f"far threshold {far_pct:g} % is not past the delay threshold "
                           f"{delay_pct:g} % on a {direction} edge")
    t_delay = last_crossing(t, vin, delay_pct / 100.0 * vdd, direction, t_start, t_end)
    t_far = last_crossing(t, vin, far_pct / 100.0 * vdd, direction, t_start, t_end)
    share1, share2 = receiver_swings(direction, delay_pct, far_pct)
    swing1, swing2 = share1 * vdd, share2 * vdd
    c1 = sign * charge(t, iin, t_start, t_delay) / swing1
    c2 = sign * charge(t, iin, t_delay, t_far) / swing2
    c_edge = sign * charge(t, iin, t_start, t_end) / vdd
    return {"c1": c1, "c2": c2, "c_edge": c_edge}
