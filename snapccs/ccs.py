from __future__ import annotations

import numpy as np

from .measure import (MeasureError, _direction, _finite, _trapz, check,
                      crossings, cumulative_charge, first_crossing, last_crossing)

# Charge fractions of the edge's net charge
FRACTIONS = ((0.01, 0.02, 0.05)
             + tuple(round(0.05 * k, 2) for k in range(2, 20))      # 0.10 .. 0.95
             + (0.98, 0.99, 0.995, 0.999))

BUMP_MIN = 1e-3          # of the edge's net charge
SCALE_RANGE = (0.8, 1.25)
DUP_REL = 1e-9
REFINE_REL = 2e-3        # of |q_net|, an interval's trapezoid against its charge
MAX_POINTS = 96
RAIL_TOL = 1e-3          # of vdd
SIGNIFICANT = 6
TAIL_MIN = 1e-4          # of |q_net|, carried by the last interval
TAIL_END = 1e-5          # of |q_net|, still to come at the end


def _edge_samples(t, i, t_start, t_end):
    """The samples from t_start to t_end with interpolated ends, and their charge from t_start."""
    t, i = check(t, i)
    t_start = _finite("t_start", t_start)
    t_end = _finite("t_end", t_end)
    if not (t[0] <= t_start < t_end <= t[-1]):
        raise MeasureError(f"edge [{t_start:g}, {t_end:g}] is not an increasing interval inside "
                           f"the data [{t[0]:g}, {t[-1]:g}]")
    inner = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inner], [t_end]))
    iw = np.concatenate(([np.interp(t_start, t, i)], i[inner], [np.interp(t_end, t, i)]))
    return tw, iw, cumulative_charge(tw, iw, t_start)


def compress(t, i_load, c_load, vdd, direction, t_start, t_end):
    """Reduce one output edge to the times of its charge fractions, its bump and its last charge zero
    before the 1 % point. Charge is counted from t_start with i_load positive into the load, so
    q(t) = c_load * (V(t) - V(t_start)) in any consistent units."""
    sign = _direction(direction)
    c_load = _finite("c_load", c_load)
    vdd = _finite("vdd", vdd)
    if not (c_load > 0 and vdd > 0):
        raise MeasureError(f"c_load and vdd must be positive, got {c_load!r}, {vdd!r}")
    tw, _, q = _edge_samples(t, i_load, t_start, t_end)
    if not sign * q[-1] > 0:
        raise MeasureError(f"{direction} edge delivers a net charge of {q[-1]:.6g} against its direction")

    # Take fractions of the net charge, not of c_load * vdd: at 125 C the leakage of the off network
    # holds a settled output a few mV inside its rails.
    s = q / q[-1]

    times = []
    for f in FRACTIONS:
        x = crossings(tw, s, f, "rise")
        if x.size == 0:
            raise MeasureError(f"{direction} edge never reaches fraction {f:g} of its net charge "
                               f"(largest fraction {s.max():.6g})")
        times.append(float(x[-1]))

    bump = None
    before = tw <= times[0]
    k_min = int(np.argmin(s[before]))
    s_min = float(s[before][k_min])
    if s_min <= -BUMP_MIN:
        t_x = float(tw[before][k_min])
        half = 0.5 * s_min
        bump = {
            "start": first_crossing(tw, s, 0.05 * s_min, "fall", t_to=t_x),
            "down": first_crossing(tw, s, half, "fall", t_to=t_x),
            "extremum": t_x,
            "up": last_crossing(tw, s, half, "rise", t_x, times[0]),
            "end": last_crossing(tw, s, 0.0, "rise", t_x, times[0]),
            "b": s_min * abs(float(q[-1])),
        }
    zeros = crossings(tw, s, 0.0, "rise")
    zeros = zeros[zeros <= times[0]]
    t_zero = float(zeros[-1]) if zeros.size else float(tw[0])
    return {"q_net": float(q[-1]), "times": times, "bump": bump, "t_zero": t_zero,
            "direction": direction, "c_load": c_load, "vdd": vdd}


def integral(times, currents):
    """Trapezoidal integral of a vector (times strictly increasing)."""
    times, currents = check(times, currents)
    return _trapz(times, currents)


def refine(t, i_load, pts, tol):
    """Insert interval midpoints until each interval's trapezoid holds its charge within tol."""
    t, i_load = check(t, i_load)
    pts = np.asarray(pts, dtype=float)
    q = cumulative_charge(t, i_load, t[0])
    for _ in range(MAX_POINTS):
        cur = np.interp(pts, t, i_load)
        trap = np.diff(pts) * 0.5 * (cur[1:] + cur[:-1])
        true = np.diff(np.interp(pts, t, q))
        bad = np.abs(trap - true) > tol
        if not bad.any():
            return pts
        mids = 0.5 * (pts[:-1] + pts[1:])[bad]
        pts = np.sort(np.concatenate((pts, mids)))
        if len(pts) > MAX_POINTS:
            break
    raise MeasureError(f"vector needs more than {MAX_POINTS} points to hold its charge within "
                       f"{tol:.3g} an interval")


def significant(x, digits=SIGNIFICANT):
    """x rounded to the digits written to the Liberty."""
    return np.array([float(f"{v:.{digits}g}") for v in np.atleast_1d(np.asarray(x, dtype=float))])


def trim_tail(times, currents, share=TAIL_MIN):
    """The length of the vector once its last points are dropped until the last interval carries
    `share` of the whole integral, with the same sign."""
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    n = len(times)
    while n > 2:
        whole = integral(times[:n], currents[:n])
        last = 0.5 * (currents[n - 2] + currents[n - 1]) * (times[n - 1] - times[n - 2])
        if whole != 0.0 and last / whole >= share:
            break
        n -= 1
    return n


def vector(t, i_load, comp, t_end, t_ref0):
    """One output_current vector (times from t_ref0, currents) of a compressed edge, scaled so that its
    trapezoidal integral is comp["q_net"]. Raises when the scale factor is outside SCALE_RANGE."""
    t, i_load = check(t, i_load)
    t_zero = _finite("t_zero", comp["t_zero"])
    t_end = _finite("t_end", t_end)
    t_ref0 = _finite("t_ref0", t_ref0)
    q_net = _finite("q_net", comp["q_net"])
    if not (t[0] <= t_zero < t_end <= t[-1]):
        raise MeasureError(f"edge [{t_zero:g}, {t_end:g}] is not an increasing interval inside "
                           f"the data [{t[0]:g}, {t[-1]:g}]")
    if q_net == 0.0:
        raise MeasureError("the edge carries no charge")
    fractions = np.asarray(comp["times"], dtype=float)
    if fractions.size == 0 or fractions[0] < t_zero or fractions[-1] >= t_end:
        raise MeasureError(f"fraction times outside the edge [{t_zero:g}, {t_end:g}]")

    # Charge still to come
    q = cumulative_charge(t, i_load, t[0])
    remaining = (np.interp(t_end, t, q) - q) / q_net
    t_last = first_crossing(t, remaining, TAIL_END, "fall", fractions[-1], t_end)

    # Stop at a turn against the edge after the 99 % point. A tail that wanders about its last
    # fraction can turn before that fraction's last crossing, and its points after the turn are dropped.
    sign = 1.0 if q_net > 0 else -1.0
    turns = crossings(t, sign * i_load, 0.0, "fall")
    turns = turns[(turns > fractions[FRACTIONS.index(0.99)]) & (turns < t_last)]
    turned = bool(turns.size)
    if turned:
        t_last = float(turns[0])

    # Vector points
    pts = np.sort(np.asarray([t_zero, *fractions[fractions < t_last], t_last], dtype=float))
    tol = DUP_REL * max(abs(t_zero), abs(t_last), t_last - t_zero)
    keep = np.concatenate(([True], np.diff(pts) > tol))
    pts = pts[keep]
    if pts[-1] < t_last:             # the end merged with a duplicate
        pts[-1] = t_last
    pts = refine(t, i_load, pts, abs(q_net) * REFINE_REL)

    # Round the times first
    times = significant(pts - t_ref0)
    times = times[np.concatenate(([True], np.diff(times) > 0))]
    if times.size < 2:
        raise MeasureError(f"vector of {pts.size} points has fewer than 2 distinct times at "
                           f"{SIGNIFICANT} significant digits")
    cur = np.interp(times + t_ref0, t, i_load)

    # Trim a flat tail, because OpenSTA 3.1 turns a last step of about zero volts into a NaN and
    # ccs_ceff then aborts.
    if turned and sign * cur[-1] < 0:
        cur[-1] = 0.0            # rounding overshot the turn
    n = trim_tail(times, cur)
    times, cur = times[:n], cur[:n]

    # Scale to the edge's charge
    q_raw = integral(times, cur)
    scale_ref = float(np.max(np.abs(cur))) * (t_last - t_zero)
    if scale_ref == 0.0 or abs(q_raw) <= 1e-12 * scale_ref:
        raise MeasureError(f"unscaled vector integrates to about 0 ({q_raw:g}); cannot scale "
                           f"to q_net = {q_net:g}")
    factor = q_net / q_raw
    lo, hi = SCALE_RANGE
    if not lo <= factor <= hi:
        raise MeasureError(f"charge scale factor {factor:.6g} outside [{lo:g}, {hi:g}]: the "
                           f"vector's points do not represent the waveform (q_raw {q_raw:.6g}, "
                           f"q_net {q_net:.6g})")
    return times, significant(cur * factor)


def check_vector_charge(times, currents, c_load, vdd, direction, tol_pc=0.0005):
    """Return the vector's charge less sign * c_load * vdd, and raise when its magnitude exceeds
    tol_pc (in pC)."""
    sign = _direction(direction)
    r = integral(times, currents) - sign * c_load * vdd
    if not abs(r) <= tol_pc:
        raise MeasureError(f"{direction} vector charge is off by {r:.6g} (limit {tol_pc:g}) "
                           f"against {sign * c_load * vdd:.6g}")
    return r


def reaches_rail(times, currents, c_load, vdd, direction, v0):
    """Play a vector back into c_load from v0. Returns the end voltage and whether the voltage crosses
    20, 50 and 80 % of vdd and ends within RAIL_TOL * vdd of its rail."""
    _direction(direction)
    times, currents = check(times, currents)
    v = _finite("v0", v0) + cumulative_charge(times, currents, times[0]) / c_load
    v_end = float(v[-1])
    rail = vdd if direction == "rise" else 0.0
    ok = abs(v_end - rail) <= RAIL_TOL * vdd
    for pct in (20, 50, 80):
        ok = ok and crossings(times, v, pct / 100.0 * vdd, direction).size > 0
    return v_end, bool(ok)
